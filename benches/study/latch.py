#!/usr/bin/env python3
"""Tables of the stage-2 latch and of the start-up well bias of a three-stage auxiliary-path ladder,
read from the raw file of a signoff sim run (settle_aux3_idle, idle or startup), outside CI.

    latch.py windows RAW [--every N]       window means of the stage-2 nets, every N periods
    latch.py period RAW [--period P]       one period of the stage-2 nets and device drives,
                                           sampled at eighths of the period (default: the last)
    latch.py rerun RUN_DIR --periods N [--unload]
                                           runs the deck of a signoff sim run folder again for
                                           a fixed N periods from its starting row, writing
                                           study.raw there whether or not the output settles;
                                           --unload takes the load rl off out at t = 0
    latch.py start RAW [--until NS]        the lower halves and the deep n-wells of stages 2
                                           and 3 every 2 ns from the start
    latch.py wells RAW [--until NS]        the first nanoseconds of a start: the p-wells of
                                           stages 2 and 3 against their deep n-wells, and the
                                           n-wells of the split halves against the substrate

The drives are those of the four stage-2 switches: v_gs of mn1 (gate b, source h1a) and mn2
(gate a, source h1b), and v_sg of mp1 (gate b, source h2a) and mp2 (gate a, source h2b). The
stress column is the larger of nwb - a and nwa - b, gate to body of a stage-2 main PMOS.
"""
import argparse
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, os.pardir, os.pardir, "checks"))
from rawfile import Refused, read_raw  # noqa: E402

PERIOD = 80e-9
INST = "xdut"


class Trace:
    def __init__(self, path):
        self.path = path
        self.data = {name.lower(): values for name, values in read_raw(path).items()}
        if "time" not in self.data:
            raise Refused(f"{path}: no time vector")
        self.time = self.data["time"]
        if len(self.time) < 2 or self.time[-1] <= 0:
            raise Refused(f"{path}: no transient points")

    def v(self, net):
        """A net of the ladder as the schematic names it (x2.a), or as the extraction does (x2_a)."""
        if net in ("out", "inp", "inn"):
            names = [f"v({net})"]
        else:
            names = [f"v({INST}.{net})", f"v({INST}.{net.replace('.', '_')})"]
        for name in names:
            if name in self.data:
                return self.data[name]
        raise Refused(f"{self.path}: no vector {names[0]}")

    def periods(self):
        total = int(round(self.time[-1] / PERIOD))
        if total < 1:
            raise Refused(f"{self.path}: shorter than one period")
        return total

    def ends_before(self, ns):
        # a run stopped at the asked time can end a rounding error short of it
        return ns > 1e9 * self.time[-1] + 1e-6

    def window(self, first, last):
        mask = (self.time >= first * PERIOD) & (self.time <= last * PERIOD)
        if mask.sum() < 2:
            raise Refused(f"{self.path}: no points in periods {first} to {last}")
        return mask


def drives(trace):
    a, b = trace.v("x2.a"), trace.v("x2.b")
    return {
        "mn1_gs": b - trace.v("h1a"),
        "mn2_gs": a - trace.v("h1b"),
        "mp1_sg": trace.v("h2a") - b,
        "mp2_sg": trace.v("h2b") - a,
        "stress": np.maximum(trace.v("x2.nwb") - a, trace.v("x2.nwa") - b),
    }


def windows(trace, every):
    nets = ("out", "h1a", "h1b", "x2.a", "x2.b", "h2a", "h2b")
    rows = [["periods"] + list(nets) + ["stress"]]
    stress = drives(trace)["stress"]
    total = trace.periods()
    starts = list(range(0, total, every))
    for start in starts:
        end = min(start + every, total)
        mask = trace.window(start, end)
        rows.append([f"{start}-{end}"] + [f"{np.mean(trace.v(net)[mask]):.3f}" for net in nets]
                    + [f"{np.max(stress[mask]):.3f}"])
    return rows


def period(trace, number):
    total = trace.periods()
    if number is None:
        number = total - 1
    if not 0 <= number < total:
        raise Refused(f"{trace.path}: period {number} outside 0 to {total - 1}")
    nets = ("inp", "x2.a", "x2.b", "h1a", "h1b", "h2a", "h2b")
    drive = drives(trace)
    rows = [["t/T"] + list(nets) + list(drive)]
    for eighth in range(9):
        when = (number + eighth / 8) * PERIOD
        row = [f"{number}+{eighth}/8"]
        row += [f"{np.interp(when, trace.time, trace.v(net)):.3f}" for net in nets]
        row += [f"{np.interp(when, trace.time, values):.3f}" for values in drive.values()]
        rows.append(row)
    return rows


def wells(trace, until_ns):
    """Forward bias (positive) of the well junctions that a start from zero charge may open."""
    pairs = (
        ("x2 p-well on h1a over x2.dnw", "h1a", "x2.dnw"),
        ("x2 p-well on h1b over x2.dnw", "h1b", "x2.dnw"),
        ("x3 p-well on h2a over x3.dnw", "h2a", "x3.dnw"),
        ("x3 p-well on h2b over x3.dnw", "h2b", "x3.dnw"),
        ("substrate over x1.nwa", None, "x1.nwa"),
        ("substrate over x1.nwb", None, "x1.nwb"),
        ("substrate over x2.nwa", None, "x2.nwa"),
        ("substrate over x2.nwb", None, "x2.nwb"),
    )
    mask = trace.time <= until_ns * 1e-9
    if mask.sum() < 2:
        raise Refused(f"{trace.path}: no points in the first {until_ns} ns")
    if trace.ends_before(until_ns):
        raise Refused(f"{trace.path}: the run ends before {until_ns} ns")
    time = trace.time[mask]
    rows = [["junction", "worst forward bias (mV)", "at (ns)"]]
    for label, anode, cathode in pairs:
        high = trace.v(anode)[mask] if anode else np.zeros(mask.sum())
        bias = high - trace.v(cathode)[mask]
        worst = int(np.argmax(bias))
        rows.append([label, f"{1e3 * bias[worst]:.1f}", f"{1e9 * time[worst]:.1f}"])
    return rows


def study_deck(lines, deck, periods, unload):
    """The run's deck with a control block that keeps the row choice and runs a fixed length."""
    out = []
    inside = False
    cut = False
    loads = 0
    for line in lines:
        if unload and line.lower().startswith("rl out 0"):
            loads += 1
            continue
        if line.startswith(".control"):
            inside = True
        if inside and line.startswith("let tper"):
            out += ["let tper = period", "let tmax = tper/200", f"let tstop = {periods}*tper",
                    "tran $&tmax $&tstop 0 $&tmax", "write study.raw", "quit 0"]
            cut = True
            continue
        if line.startswith(".endc"):
            inside = False
        elif inside and cut:
            continue
        out.append(line)
    if not cut:
        raise Refused(f"{deck}: no line 'let tper' in its control block")
    if unload and loads != 1:
        raise Refused(f"{deck}: {loads} load lines 'rl out 0', one expected")
    return "\n".join(out) + "\n"


def rerun(folder, periods, unload):
    deck = os.path.join(folder, "run.sp")
    try:
        with open(deck) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise Refused(f"{deck}: cannot read: {error.strerror}")
    text = study_deck(lines, deck, periods, unload)
    study = os.path.join(folder, "study.sp")
    with open(study, "w") as handle:
        handle.write(text)

    # ngspice can exit 0 without writing the raw file, so that of an earlier rerun goes first
    raw = os.path.join(folder, "study.raw")
    if os.path.exists(raw):
        os.remove(raw)
    with open(os.path.join(folder, "study.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "study.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0 or not os.path.exists(raw):
        raise Refused(f"{study}: ngspice exited with {status}; see study.log")
    print(raw)


def start(trace, until_ns):
    nets = ("inp", "h1a", "h1b", "x2.dnw", "h2a", "h2b", "x3.dnw")
    rows = [["t (ns)"] + list(nets) + ["h1b - x2.dnw", "h1a - x2.dnw"]]
    for step in range(0, int(until_ns) + 1, 2):
        when = step * 1e-9
        if trace.ends_before(step):
            raise Refused(f"{trace.path}: the run ends before {step} ns")
        values = {net: float(np.interp(when, trace.time, trace.v(net))) for net in nets}
        rows.append([f"{step}"] + [f"{values[net]:.3f}" for net in nets]
                    + [f"{values['h1b'] - values['x2.dnw']:.3f}", f"{values['h1a'] - values['x2.dnw']:.3f}"])
    return rows


def show(rows):
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    for row in rows:
        print("  ".join(cell.rjust(width) for cell, width in zip(row, widths)))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table", choices=("windows", "period", "wells", "start", "rerun"))
    parser.add_argument("raw", help="a raw file, or for rerun the run folder")
    parser.add_argument("--every", type=int, default=100)
    parser.add_argument("--period", type=int)
    parser.add_argument("--until", type=float, default=2000.0)
    parser.add_argument("--periods", type=int, default=600)
    parser.add_argument("--unload", action="store_true")
    args = parser.parse_args(argv)
    if args.every < 1:
        sys.exit("latch.py: --every: at least one period")
    try:
        if args.table == "rerun":
            if args.periods < 1:
                sys.exit("latch.py: --periods: at least one period")
            rerun(args.raw, args.periods, args.unload)
            return
        trace = Trace(args.raw)
        if args.table == "windows":
            show(windows(trace, args.every))
        elif args.table == "start":
            show(start(trace, args.until))
        elif args.table == "period":
            show(period(trace, args.period))
        else:
            show(wells(trace, args.until))
    except Refused as error:
        sys.exit(f"latch.py: {error}")


if __name__ == "__main__":
    main()
