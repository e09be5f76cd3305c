#!/usr/bin/env python3
"""Spread of VCR and PCE over the mismatch samples of a signoff spec run, beside the nominal tt
run, and one sample run again on its own from a copy of its run folder."""
import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys

ROWS = {"vcr": ("vcr", "vcr_mismatch", "vcr"), "pce": ("pce", "pce_mismatch", "pce_pct")}


class Refused(Exception):
    pass


def read_values(path):
    if not os.path.isfile(path):
        raise Refused(f"{path}: not found")
    nominal, samples = {}, {"vcr": {}, "pce": {}}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:3] != ["row", "where", "value"]:
            raise Refused(f"{path}: line 1: expected the header row,where,value,...")
        for line, fields in enumerate(reader, start=2):
            if len(fields) < 3:
                raise Refused(f"{path}: line {line}: expected row,where,value, got {','.join(fields)!r}")
            row, where, text = fields[:3]
            for kind, (plain, mismatch, _) in ROWS.items():
                if row not in (plain, mismatch):
                    continue
                try:
                    value = float(text)
                except ValueError:
                    raise Refused(f"{path}: line {line}: value {text!r} of {row} is not a number")
                if row == plain and where == "tt":
                    nominal[kind] = value
                elif row == mismatch:
                    match = re.fullmatch(r"tt sample (\d+)", where)
                    if not match:
                        raise Refused(f"{path}: line {line}: {row} at {where!r} is not a tt sample")
                    samples[kind][int(match.group(1))] = value
    for kind, (plain, mismatch, _) in ROWS.items():
        if kind not in nominal:
            raise Refused(f"{path}: no {plain} row at tt")
        if len(samples[kind]) < 2:
            raise Refused(f"{path}: {len(samples[kind])} {mismatch} samples, at least 2 needed for a spread")
    if sorted(samples["vcr"]) != sorted(samples["pce"]):
        raise Refused(f"{path}: the vcr_mismatch and pce_mismatch rows name different samples")
    return nominal, samples


def spread(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return {"min": min(values), "max": max(values), "mean": mean, "sigma": sigma}


def run_alone(folder, init, work):
    """Runs the sample's own deck again in WORK, with the .spiceinit that signoff ran it with,
    and gives the figures that it prints."""
    for name in ("run.sp", "cells.spice"):
        if not os.path.isfile(os.path.join(folder, name)):
            raise Refused(f"{folder}: no {name}")
    if not os.path.isfile(init):
        raise Refused(f"{init}: not found")
    if os.path.exists(work):
        raise Refused(f"{work}: already there")
    os.makedirs(work)
    for name in os.listdir(folder):
        if name.endswith((".sp", ".spice")):
            shutil.copy(os.path.join(folder, name), work)
    # signoff runs ngspice with this file (ngbehavior=hsa among others), and a run without it
    # gives other figures
    shutil.copy(init, os.path.join(work, ".spiceinit"))
    out = subprocess.run(["ngspice", "-b", "run.sp"], capture_output=True, text=True, cwd=work)
    with open(os.path.join(work, "run.log"), "w") as handle:
        handle.write(out.stdout + out.stderr)
    if out.returncode != 0:
        raise Refused(f"{work}/run.log: ngspice exited with {out.returncode}")
    figures = {}
    for line in out.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the spec folder of a signoff run, holding values.csv and steady/")
    parser.add_argument("--sample", type=int, default=1)
    parser.add_argument("--work", required=True, help="a new folder for the sample's run")
    args = parser.parse_args(argv)
    try:
        nominal, samples = read_values(os.path.join(args.spec, "values.csv"))
        if args.sample not in samples["vcr"]:
            raise Refused(f"{args.spec}/values.csv: no sample {args.sample}")
        for kind in ("vcr", "pce"):
            values = list(samples[kind].values())
            figures = spread(values)
            print(f"{kind}: nominal {nominal[kind]:g}, {len(values)} samples from {figures['min']:g} to "
                  f"{figures['max']:g}, mean {figures['mean']:.6g}, sigma {figures['sigma']:.3g}")
        folder = os.path.join(args.spec, "steady", f"tt_sample_{args.sample}")
        init = os.path.join(os.path.dirname(os.path.abspath(args.spec)), "spice", ".spiceinit")
        figures = run_alone(folder, init, args.work)
        agree = True
        for kind, (_, _, printed) in ROWS.items():
            if printed not in figures:
                raise Refused(f"{args.work}/run.log: no {printed} line")
            again = float(figures[printed])
            kept = samples[kind][args.sample]
            same = abs(again - kept) <= 1e-5 * abs(kept)
            agree = agree and same
            print(f"sample {args.sample} {kind}: {kept:g} in the run, {again:g} alone, "
                  f"{'the same' if same else 'different'}")
    except Refused as refusal:
        print(f"mismatch: {refusal}", file=sys.stderr)
        return 1
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
