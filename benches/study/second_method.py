#!/usr/bin/env python3
"""VCR, PCE and one stage's V_DN and V_DP from a bench's saved waveforms, or a start-up run's
rise time, by a second route.

The bench measures with ngspice's avg and max over the last 20 periods. Here the
energy of each pin is integrated on its own by the trapezoid rule over the same
whole periods, and V_DN and V_DP are read off the waveform at the switching
node's own minimum and maximum.
"""
import argparse
import os
import sys

import numpy as np

# the raw-file reader lives with the checks, which share it
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, os.pardir, "checks"))
from rawfile import Refused, read_raw


def vector(vectors, name, path):
    if name not in vectors:
        raise Refused(f"{path}: no vector {name}")
    return vectors[name]


def integral(y, t):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2)


def window(time, start, stop, values):
    """Time and values on [start, stop], with both ends interpolated."""
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise Refused(f"the waveform covers {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    return t, [np.concatenate(([np.interp(start, time, v)], v[inside], [np.interp(stop, time, v)])) for v in values]


def figures(vectors, path, period, periods, rload, vin, stage=None):
    time = vector(vectors, "time", path)
    if np.any(np.diff(time) <= 0):
        raise Refused(f"{path}: time does not rise")
    stop = time[-1]
    start = stop - periods * period
    names = ["v(out)", "v(inp)", "i(vmp)", "v(inn)", "i(vmn)"]
    t, (out, inp, ip, inn, i_n) = window(time, start, stop, [vector(vectors, n, path) for n in names])
    span = t[-1] - t[0]
    energy_p = integral(inp * ip, t)
    energy_n = integral(inn * i_n, t)
    energy_load = integral(out * out / rload, t)
    result = {
        "vcr": integral(out, t) / span / vin,
        "p_in_uw": 1e6 * (energy_p + energy_n) / span,
        "p_inp_uw": 1e6 * energy_p / span,
        "p_inn_uw": 1e6 * energy_n / span,
        "p_load_uw": 1e6 * energy_load / span,
    }
    if result["p_in_uw"] <= 0:
        raise Refused(f"{path}: the drive delivers no power over the window")
    result["pce_pct"] = 100 * energy_load / (energy_p + energy_n)
    if stage is not None:
        node, low, high = stage
        names = [node] + [n for n in (low, high) if n != "0"]
        t, values = window(time, start, stop, [vector(vectors, n, path) for n in names])
        v = dict(zip(names, values))
        v["0"] = np.zeros_like(t)
        lowest, highest = np.argmin(v[node]), np.argmax(v[node])
        result["vdn_mv"] = 1e3 * (v[low][lowest] - v[node][lowest])
        result["vdp_mv"] = 1e3 * (v[node][highest] - v[high][highest])
    return result


def startup(vectors, path, period, periods, final):
    """First crossing of 90 % of FINAL by v(out), interpolated between the two samples around it,
    and the mean of v(out) over the last PERIODS periods."""
    time = vector(vectors, "time", path)
    out = vector(vectors, "v(out)", path)
    if np.any(np.diff(time) <= 0):
        raise Refused(f"{path}: time does not rise")
    target = 0.9 * final
    above = np.nonzero(out >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise Refused(f"{path}: v(out) never crosses 90 % of {final:g} V from below")
    k = above[0]
    crossing = time[k - 1] + (target - out[k - 1]) * (time[k] - time[k - 1]) / (out[k] - out[k - 1])
    t, (tail,) = window(time, time[-1] - periods * period, time[-1], [out])
    return {"rise_us": 1e6 * crossing, "tail_v": integral(tail, t) / (t[-1] - t[0])}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("raw")
    parser.add_argument("--period", type=float, default=80e-9)
    parser.add_argument("--periods", type=int, default=20)
    parser.add_argument("--rload", type=float, default=50e3)
    parser.add_argument("--vin", type=float, default=0.5)
    parser.add_argument("--stage", nargs=3, metavar=("NODE", "VL", "VH"),
                        help="switching node and its stage's rails, for V_DN and V_DP")
    parser.add_argument("--final", type=float, help="a start-up run's final value, for its rise time")
    args = parser.parse_args(argv)
    try:
        vectors = read_raw(args.raw)
        if args.final is not None:
            result = startup(vectors, args.raw, args.period, args.periods, args.final)
        else:
            stage = [n.lower() for n in args.stage] if args.stage else None
            result = figures(vectors, args.raw, args.period, args.periods, args.rload, args.vin, stage)
    except Refused as refusal:
        print(f"second_method: {refusal}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
