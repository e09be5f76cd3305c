#!/usr/bin/env python3
"""Well bias and device stress of one run of the topology study.

usage: topology_wells.py --netlist CELLS --cell LADDER --raw RAW [--dnwell PWELL=DNWELL ...]
                         [--from SECONDS]

CELLS is the study's cell library, LADDER a two-stage ladder in it, placed in the deck as
`xdut inp inn out 0 LADDER`, and RAW the run's raw file with every node saved. Each net is
named as in the ladder (ha, n1, out, gnd). Every p-well that is not on gnd sits in a deep
n-well, whose net --dnwell names (x2.dnw for a net inside instance x2); a p-well without
one is refused.

Prints stress_v (the largest voltage across any terminal pair of any transistor),
stress_mim_v (across any MIM capacitor), well_mv (the worst forward bias of a junction
between wells or between a well and the substrate) and diffusion_mv (the worst forward bias
of a source or drain diffusion to its body), each with where and when, and then a line for
every well junction with its worst forward bias (negative when it stays reverse-biased).
Only the points at or after --from count (every point when it is not given).
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, os.pardir, "checks"))
import device_stress as ds  # noqa: E402
from rawfile import Refused  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"


def transistors(subcircuits, cell, path):
    """Every transistor of the ladder as (name, polarity, {terminal: node}), and the MIM capacitors."""
    models = {}
    found, capacitors = ds.flatten(subcircuits, cell, path, models)
    devices = [(name, "n" if models[name].startswith(NFET) else "p", dict(zip(ds.TERMINALS, nodes)))
               for name, nodes in found]
    return devices, capacitors


def ladder_node(subcircuits, cell, path, net):
    # x2.dnw names net dnw inside instance x2 of the ladder
    *instances, name = net.lower().split(".")
    if instances:
        if not all(instances) or not name:
            raise Refused(f"--dnwell net '{net}' is garbled")
        return (ds.DUT,) + tuple(instances) + (name,)
    return ds.resolver(ds.top_binding(subcircuits, cell, path), (ds.DUT,))(name)


def read_dnwells(pairs, subcircuits, cell, path):
    wells = {}
    for pair in pairs:
        pwell, equals, dnwell = pair.partition("=")
        if not equals or not pwell or not dnwell:
            raise Refused(f"--dnwell '{pair}' is not PWELL=DNWELL")
        key = ladder_node(subcircuits, cell, path, pwell)
        if key in wells:
            raise Refused(f"--dnwell names p-well {pwell} twice")
        wells[key] = ladder_node(subcircuits, cell, path, dnwell)
    return wells


def junctions(devices, dnwells, path, cell):
    """Well junctions and diffusion junctions as (name, p side, n side)."""
    wells = []
    seen = set()
    used = set()
    for name, polarity, terminal in devices:
        body = terminal["body"]
        if polarity == "p" and ("n", body) not in seen:
            seen.add(("n", body))
            wells.append((f"n-well {ds.display(body)} to substrate", ds.GROUND, body))
        if polarity == "n" and body != ds.GROUND and ("p", body) not in seen:
            seen.add(("p", body))
            if body not in dnwells:
                raise Refused(f"{path}: {cell}: p-well {ds.display(body)} of {name} is not on gnd "
                              "and --dnwell names no deep n-well for it")
            dnwell = dnwells[body]
            used.add(body)
            wells.append((f"p-well {ds.display(body)} to deep n-well {ds.display(dnwell)}", body, dnwell))
            if ("d", dnwell) not in seen:
                seen.add(("d", dnwell))
                wells.append((f"deep n-well {ds.display(dnwell)} to substrate", ds.GROUND, dnwell))
    unused = [ds.display(key) for key in dnwells if key not in used]
    if unused:
        raise Refused(f"--dnwell names {', '.join(unused)}, which is no p-well of {cell} off gnd")
    diffusions = []
    for name, polarity, terminal in devices:
        for side in ("drain", "source"):
            if polarity == "n":
                diffusions.append((f"{name} {side} to body", terminal["body"], terminal[side]))
            else:
                diffusions.append((f"{name} {side} to body", terminal[side], terminal["body"]))
    return wells, diffusions


def window_start(text):
    if text is None:
        return None
    try:
        start = float(text)
    except ValueError:
        raise Refused(f"--from '{text}' is not a time in seconds")
    if not np.isfinite(start) or start < 0:
        raise Refused(f"--from '{text}' is not a time in seconds")
    return start


class Window(ds.Voltages):
    """The run's voltages from a start time on."""

    def __init__(self, path, start):
        super().__init__(path)
        self.keep = slice(None)
        if start is not None:
            self.keep = self.time >= start
            if not self.keep.any():
                raise Refused(f"{path}: no point at or after --from {start:g} s, "
                              f"the run ends at {self.time[-1]:g} s")
            self.time = self.time[self.keep]

    def __call__(self, node):
        if node == ds.GROUND:
            return np.zeros_like(self.time)
        return super().__call__(node)[self.keep]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--raw", required=True)
    parser.add_argument("--dnwell", action="append", default=[])
    parser.add_argument("--from", dest="start", default=None)
    args = parser.parse_args(argv)

    step = args.netlist
    try:
        subcircuits = ds.read_netlist(args.netlist)
        cell = args.cell.lower()
        devices, capacitors = transistors(subcircuits, cell, args.netlist)
        dnwells = read_dnwells(args.dnwell, subcircuits, cell, args.netlist)
        wells, diffusions = junctions(devices, dnwells, args.netlist, cell)
        start = window_start(args.start)
        step = args.raw
        voltage = Window(args.raw, start)
        pairs = [(name, [terminal[key] for key in ds.TERMINALS]) for name, _, terminal in devices]
        stress = ds.worst(ds.transistor_pairs(pairs, voltage), voltage.time)
        plates = ds.worst(ds.capacitor_plates(capacitors, voltage), voltage.time)
        each = list(ds.forward_biases(wells, voltage))
        well = ds.worst(each, voltage.time)
        diffusion = ds.worst(ds.forward_biases(diffusions, voltage), voltage.time)
    except Refused as refusal:
        print(f"topology_wells: {refusal}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"topology_wells: {step}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    ds.print_stress(stress, plates)
    for key, found in (("well_mv", well), ("diffusion_mv", diffusion)):
        print(f"{key} = {1e3 * max(found[0], 0.0):.6g}")
        print(f"worst {key[:-3]} junction: {found[1]}, {1e3 * found[0]:.6g} mV forward, {ds.at(found[2])}")
    for label, values in each:
        index = int(np.argmax(values))
        print(f"junction {label}: {1e3 * float(values[index]):.6g} mV forward at most, {ds.at(voltage.time[index])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
