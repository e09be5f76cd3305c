#!/usr/bin/env python3
import argparse
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, os.pardir, os.pardir, "checks"))
import netlist_edit  # noqa: E402
from rawfile import Refused as RawRefused, read_raw  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"
# the pumped node of each drive line, and the split half that rides on it
LINES = {"inp": ("a", "b"), "inn": ("b", "a")}
# the bench places the ladder as xdut
DUT = "xdut"
# points a period on the even grid, as the deck steps at period/200
POINTS = 200


class Refused(Exception):
    pass


# resistor mesh

def transfer_matrix(resistors, port, nodes):
    """Voltage at each of nodes per ampere drawn from each of nodes, with the port held at 0 V."""
    names = sorted({name for first, second, _ in resistors for name in (first, second)} - {port})
    index = {name: k for k, name in enumerate(names)}
    for node in nodes:
        if node not in index:
            raise Refused(f"node {node} is not on the resistor mesh of {port}")
    if port not in {name for first, second, _ in resistors for name in (first, second)}:
        raise Refused(f"port {port} is not on its resistor mesh")
    conductance = np.zeros((len(names), len(names)))
    for first, second, resistance in resistors:
        if resistance <= 0:
            raise Refused(f"resistor {first} to {second} of {resistance} Ohm")
        for node, other in ((first, second), (second, first)):
            if node == port:
                continue
            conductance[index[node], index[node]] += 1 / resistance
            if other != port:
                conductance[index[node], index[other]] -= 1 / resistance
    columns = np.zeros((len(names), len(nodes)))
    for k, node in enumerate(nodes):
        columns[index[node], k] = 1.0
    try:
        voltages = np.linalg.solve(conductance, columns)
    except np.linalg.LinAlgError:
        raise Refused(f"the resistor mesh of {port} is not connected to its port")
    return np.array([voltages[index[node]] for node in nodes])


def effective_resistance(resistors, port, targets):
    """Resistance from the port to the targets tied together."""
    block = transfer_matrix(resistors, port, list(targets))
    return 1.0 / np.sum(np.linalg.inv(block))


# kit and run

def mim_parameters(run_sp):
    try:
        with open(run_sp) as handle:
            text = handle.read()
    except OSError as error:
        raise Refused(f"{run_sp}: cannot read: {error.strerror}")
    include = re.search(r"^\.include\s+(\S*parameters_cap_\w+\.spice)\s*$", text, re.MULTILINE)
    factor = re.search(r"^\.param\s+corner_factor\s*=\s*(\S+)", text, re.MULTILINE)
    switch = re.search(r"^\.param\s+MC_PR_SWITCH\s*=\s*(\S+)", text, re.MULTILINE)
    period = re.search(r"^\.param\s+period\s*=\s*(\S+)", text, re.MULTILINE)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE)
    if not (include and factor and period and vdd):
        raise Refused(f"{run_sp}: no capacitor parameter file, corner_factor, period or vdd")
    if switch and netlist_edit.spice_number(switch.group(1)) != 0:
        raise Refused(f"{run_sp}: a process sample, whose MIM capacitance is drawn at random")
    corner_factor = float(factor.group(1))
    try:
        with open(include.group(1)) as handle:
            kit = handle.read()
    except OSError as error:
        raise Refused(f"{include.group(1)}: cannot read: {error.strerror}")
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(name + r"\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}", kit)
        if not match:
            raise Refused(f"{include.group(1)}: {name} is not of the form {{A+corner_factor*B}}")
        values[name] = float(match.group(1)) + corner_factor * float(match.group(2))
    return (values["sw_cap_mim_ca"], values["sw_cap_mim_dw"],
            netlist_edit.spice_number(period.group(1)), netlist_edit.spice_number(vdd.group(1)))


def mim_capacitance(element, area_cap, delta):
    sizes = {}
    for word in element.rest:
        key, _, value = word.partition("=")
        sizes[key.lower()] = netlist_edit.spice_number(value)
    if sizes.get("w") is None or sizes.get("l") is None:
        raise Refused(f"line {element.number}: {element.name} has no w and l")
    return area_cap * (sizes["w"] + delta * 1e6) * (sizes["l"] + delta * 1e6)


def log_figure(folder, key):
    for name in ("ngspice.log", "run.log"):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            with open(path) as handle:
                values = re.findall(rf"^{key} = (\S+)$", handle.read(), re.MULTILINE)
            if not values:
                raise Refused(f"{path}: no {key} printed")
            return float(values[-1])
    raise Refused(f"{folder}: no ngspice.log or run.log")


# drop at the plates

def wave(waves, node):
    if node == "gnd":
        return None
    for name in (f"v({node})", f"v({DUT}.{node})"):
        if name in waves:
            return waves[name]
    raise Refused(f"steady.raw: node {node} is not saved")


def fundamental(time, values, period):
    phase = 2 * np.pi * time / period
    span = time[-1] - time[0]
    return (2 / span * np.trapezoid(values * np.cos(phase), time),
            2 / span * np.trapezoid(values * np.sin(phase), time))


def line_drop(netlist, waves, line, area_cap, delta, period, stages):
    resistors = [(element.nodes[0], element.nodes[1], element.value) for element in netlist_edit.elements(netlist)
                 if element.kind == "R" and netlist_edit.base(element.nodes[0]) == line]
    time = waves["time"]
    drive = waves[f"v({line})"]

    # every capacitor that draws from the line, at the piece where it hangs
    loads = []
    for element in netlist_edit.elements(netlist):
        ends = [node for node in element.nodes if netlist_edit.base(node) == line]
        if not ends or element.kind == "R":
            continue
        if element.kind == "X" and element.model != MIM:
            raise Refused(f"cells.spice:{element.number}: {element.name} ({element.model}) on {line} is not read")
        if len(ends) == 2:
            continue
        other = netlist_edit.base(next(node for node in element.nodes if node not in ends))
        capacitance = element.value if element.kind == "C" else mim_capacitance(element, area_cap, delta)
        far = wave(waves, other)
        loads.append((ends[0], other, element.kind, capacitance, np.zeros_like(time) if far is None else far))

    nodes = sorted({load[0] for load in loads})
    transfer = transfer_matrix(resistors, line, nodes)
    where = {node: k for k, node in enumerate(nodes)}

    # the plates lag the port by the drop that their own currents make, so the mesh is solved as an RC
    # network, harmonic by harmonic, driven by the port and by the far ends of the capacitors
    spectrum = np.fft.rfft
    omega = 2j * np.pi * np.fft.rfftfreq(len(time), time[1] - time[0])
    held = np.zeros(len(nodes))
    far_charge = np.zeros((len(nodes), len(omega)), dtype=complex)
    for node, _, _, capacitance, far in loads:
        held[where[node]] += capacitance
        far_charge[where[node]] += capacitance * spectrum(far)
    port = spectrum(drive)
    drops = np.zeros((len(nodes), len(omega)), dtype=complex)
    for k, step in enumerate(omega):
        system = np.eye(len(nodes)) + step * transfer * held[np.newaxis, :]
        drops[:, k] = np.linalg.solve(system, step * transfer @ (held * port[k] - far_charge[:, k]))
    currents = omega * (held[:, np.newaxis] * (port[np.newaxis, :] - drops) - far_charge)
    drops = np.fft.irfft(drops, len(time), axis=1)
    currents = np.fft.irfft(currents, len(time), axis=1)

    result = {"resistors": len(resistors), "loads": len(loads), "stages": {}}
    measured = waves[f"i(vm{line[2]})"]
    drawn = currents.sum(axis=0)
    result["reconstruction"] = np.sqrt(np.mean((drawn - measured) ** 2)) / np.sqrt(np.mean(measured ** 2))
    result["drive_pp"] = drive.max() - drive.min()
    drive_cos, drive_sin = fundamental(time, drive, period)
    amplitude = np.hypot(drive_cos, drive_sin)
    # the resistive estimate: every load's in-phase fundamental current through the transfer resistances
    in_phase = np.array([(lambda cos, sin: (cos * drive_cos + sin * drive_sin) / amplitude)(
        *fundamental(time, currents[where[node]], period)) for node in nodes])
    resistive = transfer @ in_phase
    pumped, half = LINES[line]
    for stage in stages:
        for kind, top in (("pump", f"x{stage}_{pumped}"), ("half", f"h{stage}{half}")):
            plates = sorted({load[0] for load in loads if load[1] == top and load[2] == "X"})
            if not plates:
                continue
            drop = np.mean([drops[where[node]] for node in plates], axis=0)
            plate = drive - drop
            current = sum(currents[where[node]] for node in plates)
            current_cos, current_sin = fundamental(time, current, period)
            resistance = effective_resistance(resistors, line, plates)
            result["stages"][(stage, kind)] = {
                "plates": len(plates),
                "resistance": resistance,
                "resistive": np.mean([resistive[where[node]] for node in plates]),
                "current_in_phase": (current_cos * drive_cos + current_sin * drive_sin) / amplitude,
                "lost_pp": (result["drive_pp"] - (plate.max() - plate.min())) / 2,
                "current_peak": np.max(np.abs(current)),
            }
    return result


def resample(waves, period, periods, points):
    """The last whole periods of the run on an even grid, which the spectra of line_drop need."""
    time = waves["time"]
    start = time[-1] - periods * period
    if start < time[0]:
        raise Refused(f"steady.raw: the run is shorter than {periods} periods")
    grid = start + np.arange(periods * points) * (period / points)
    return {name: np.interp(grid, time, values) for name, values in waves.items()}


def main(argv):
    parser = argparse.ArgumentParser(description="Drive amplitude lost on the extracted drive mesh at each "
                                                 "stage's pump plates, from a steady run.")
    parser.add_argument("run", help="folder of the steady run on the extracted netlist (cells.spice, run.sp, "
                                    "steady.raw, ngspice.log)")
    parser.add_argument("--short", help="folder of the same run with the drive group shorted")
    parser.add_argument("--periods", type=int, default=20, help="window at the end of the run (default 20)")
    args = parser.parse_args(argv)

    try:
        area_cap, delta, period, vdd = mim_parameters(os.path.join(args.run, "run.sp"))
        netlist = netlist_edit.read_netlist(os.path.join(args.run, "cells.spice"))
        try:
            waves = read_raw(os.path.join(args.run, "steady.raw"))
        except RawRefused as error:
            raise Refused(str(error))
        waves = resample(waves, period, args.periods, POINTS)
        stages = sorted({int(match.group(1)) for element in netlist_edit.elements(netlist)
                         for node in element.nodes for match in [re.fullmatch(r"x(\d+)_a", netlist_edit.base(node))]
                         if match})
        if not stages:
            raise Refused(f"{args.run}/cells.spice: no pumped node x<k>_a")

        print(f"run {args.run}, window {args.periods} periods of {period * 1e9:g} ns, vdd {vdd:g} V")
        print(f"mim unit 30 x 30 um: {area_cap * (30 + delta * 1e6) ** 2 * 1e12:.4f} pF")
        print("line stage device plates r_eff_ohm i_in_phase_ma own_mv hand_mv waveform_mv")
        hand = {stage: [] for stage in stages}
        waveform = {stage: [] for stage in stages}
        halves = {stage: [] for stage in stages}
        for line in LINES:
            result = line_drop(netlist, waves, line, area_cap, delta, period, stages)
            for (stage, kind), row in result["stages"].items():
                alone = row["resistance"] * row["current_in_phase"]
                print(f"{line} {stage} {kind} {row['plates']} {row['resistance']:.2f} "
                      f"{row['current_in_phase'] * 1e3:.4f} {alone * 1e3:.2f} {row['resistive'] * 1e3:.2f} "
                      f"{row['lost_pp'] * 1e3:.2f}")
                if kind == "pump":
                    hand[stage].append(row["resistive"])
                    waveform[stage].append(row["lost_pp"])
                else:
                    halves[stage].append(row["resistive"])
            print(f"{line}: {result['resistors']} resistors, {result['loads']} capacitors, current rebuilt from "
                  f"the capacitors within {100 * result['reconstruction']:.1f} % rms of i(vm{line[2]})")

        # each stage adds about twice the amplitude at its pump plates, so dV lost on both lines costs 2 dV
        estimates = {}
        for name, lost in (("hand", hand), ("waveform", waveform)):
            out_lost = sum(2 * np.mean(values) for values in lost.values())
            estimates[name] = out_lost / vdd
            print(f"{name}: output lost {out_lost * 1e3:.1f} mV, VCR {estimates[name]:.4f}")
        # not judged: the split halves' plates counted as a second pump of their stage
        out_lost = sum(2 * np.mean(hand[stage]) + (2 * np.mean(halves[stage]) if halves[stage] else 0)
                       for stage in stages)
        print(f"hand with the split halves' plates as well: output lost {out_lost * 1e3:.1f} mV, "
              f"VCR {out_lost / vdd:.4f}")
        if args.short:
            base_vcr = log_figure(args.run, "vcr")
            short_vcr = log_figure(args.short, "vcr")
            recovered = short_vcr - base_vcr
            print(f"VCR base {base_vcr:.4f}, drive shorted {short_vcr:.4f}, recovered {recovered:.4f}")
            if recovered <= 0:
                print("the short recovers nothing, so the estimate has nothing to agree with")
                return 1
            agree = True
            for name, estimate in estimates.items():
                ratio = estimate / recovered
                within = 0.5 <= ratio <= 2
                agree = agree and within
                print(f"{name} over recovered: {ratio:.2f}, {'within' if within else 'not within'} a factor of 2")
            return 0 if agree else 1
    except (Refused, netlist_edit.Refused) as error:
        print(f"drive_drop.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
