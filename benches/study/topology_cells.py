#!/usr/bin/env python3
"""Types out the cell library of the topology study.

usage: topology_cells.py [--split-units N] [--aux-fingers K] [--reference FILE] [--generated FILE]
       > topology_cells.spice

The library is regular, so it is written by this script and not by hand. The committed
benches/study/topology_cells.spice is its output with the default sizes; the study writes
other sizes into its run folders. The readings are explained in "Circuit of the stages".
"""
import argparse
import os
import sys

UNIT = "W=30 L=30"
NMOS = "sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=8"
PMOS = "sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=16"
MIM1 = "sky130_fd_pr__cap_mim_m3_1"
MIM2 = "sky130_fd_pr__cap_mim_m3_2"

# ladder variants: name, comment, storage ("conv" or "split"), stage-2 reading
# ("aligned" or "crossed"), auxiliary reading (None, "a" or "b"), and the well ties
VARIANTS = [
    ("conv", "conventional", "conv", None, None, "own"),
    ("aux_a", "auxiliary PMOS alone, reading A", "conv", None, "a", "own"),
    ("aux_b", "auxiliary PMOS alone, reading B", "conv", None, "b", "own"),
    ("split_al", "split capacitors alone, aligned", "split", "aligned", None, "own"),
    ("split_cr", "split capacitors alone, crossed", "split", "crossed", None, "own"),
    ("both_al_a", "both, aligned, reading A", "split", "aligned", "a", "own"),
    ("both_al_b", "both, aligned, reading B", "split", "aligned", "b", "own"),
    ("both_cr_a", "both, crossed, reading A", "split", "crossed", "a", "own"),
    ("both_cr_b", "both, crossed, reading B", "split", "crossed", "b", "own"),
    ("both_al_a1", "both, aligned, reading A, auxiliary pair in stage 1 only", "split", "aligned", "a1", "own"),
    ("both_al_b1", "both, aligned, reading B, auxiliary pair in stage 1 only", "split", "aligned", "b1", "own"),
]

# well ties of the split ladders, studied on the chosen reading
TIES = {
    "own": "each PMOS of stage 1 in its own n-well on its own half, each NMOS of stage 2 "
           "in its own p-well on its own source",
    "shared": "both PMOS of stage 1 in one n-well on half a, both NMOS of stage 2 in one "
              "p-well on half a",
    "nwout": "both PMOS of stage 1 in n-wells on out, each NMOS of stage 2 in its own p-well "
             "on its own source",
    "sub": "each PMOS of stage 1 in its own n-well on its own half, both NMOS of stage 2 on "
           "the substrate (gnd), with no deep n-well",
    "dyn": "each PMOS of stage 1 in its own n-well, held at the higher of its pumped node and its "
           "half by a selector pair; each NMOS of stage 2 in its own p-well on its own source, in a "
           "deep n-well dw held at the higher of the two halves",
}


def units(name, plus, minus, model, count):
    """count MIM units in parallel from plus to minus, named name1 to nameN."""
    return [f"{name}{k} {plus} {minus} {model} {UNIT}" for k in range(1, count + 1)]


def pump():
    return (["* pump capacitors, inp to a and inn to b, 6 units of 30 x 30 um each side",
             ".subckt pump inp inn a b"]
            + units("xca", "a", "inp", MIM1, 6) + units("xcb", "b", "inn", MIM1, 6)
            + [".ends pump"])


def stage():
    return [
        "* one stage with two output halves",
        "* mn1 and mp1 serve half a (pumped by inp), mn2 and mp2 half b (pumped by inn).",
        "* A conventional stage ties vha to vhb and vla to vlb.",
        ".subckt stage inp inn vla vlb vha vhb pwa pwb nwa nwb a b",
        f"xmn1 a b vla pwa {NMOS}",
        f"xmn2 b a vlb pwb {NMOS}",
        f"xmp1 a b vha nwa {PMOS}",
        f"xmp2 b a vhb nwb {PMOS}",
        "xpump inp inn a b pump",
        ".ends stage",
    ]


def split(count):
    return (["* split storage: Cs1b from half a to the complementary line inn, Cs1a from half b",
             f"* to inp, {count} unit(s) of 30 x 30 um each",
             ".subckt split vha vhb inp inn"]
            + units("xcs1b", "vha", "inn", MIM1, count) + units("xcs1a", "vhb", "inp", MIM1, count)
            + [".ends split"])


def storage():
    return ["* conventional storage: one stacked unit to gnd, as drawn in ccdd_conv3",
            ".subckt storage node gnd",
            f"xlow node gnd {MIM1} {UNIT}",
            f"xup gnd node {MIM2} {UNIT}",
            ".ends storage"]


def aux(fingers):
    size = f"sky130_fd_pr__pfet_01v8_lvt W={2.5 * fingers:g} L=1 nf={fingers}"
    return [
        f"* auxiliary PMOS, {fingers} finger(s) of 2.5 um at L = 1 um",
        "* reading A (equations 13 and 14): source on the output half, gate and drain on the",
        "* gate node of the main PMOS of that half, body on the well of that half",
        ".subckt aux_a a b vha vhb nwa nwb",
        f"xpa1 b b vha nwa {size}",
        f"xpa2 a a vhb nwb {size}",
        ".ends aux_a",
        "* reading B (the text after equation 16): a diode from the pumped node to the output",
        "* half, gate and drain on the output half, body on the well of that half",
        ".subckt aux_b a b vha vhb nwa nwb",
        f"xpa1 vha vha a nwa {size}",
        f"xpa2 vhb vhb b nwb {size}",
        ".ends aux_b",
    ]


def selector():
    return ["* well selector: w follows the higher of x and y, through two PMOS of one 2.5 um finger",
            ".subckt sel x y w",
            "xs1 w y x w sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1",
            "xs2 w x y w sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1",
            ".ends sel"]


def reservoir():
    return (["* output reservoir: 13 x 2 stacked units, as drawn in ccdd_conv3",
             ".subckt reservoir out gnd"]
            + units("xl", "out", "gnd", MIM1, 26) + units("xu", "gnd", "out", MIM2, 26)
            + [".ends reservoir"])


def ladder(name, comment, storage_kind, reading, aux_reading, ties):
    lines = [f"* {comment}" + ("" if ties == "own" else f"; ties: {TIES[ties]}"),
             f".subckt lad_{name} inp inn out gnd"]
    if storage_kind == "conv":
        lines += ["x1 inp inn gnd gnd n1 n1 gnd gnd n1 n1 a1 b1 stage",
                  "xs n1 gnd storage",
                  "x2 inp inn n1 n1 out out n1 n1 out out a2 b2 stage"]
        halves = ("n1", "n1")
        wells = ("n1", "n1")
    else:
        wells = {"own": ("ha", "hb"), "shared": ("ha", "ha"), "nwout": ("out", "out"),
                 "sub": ("ha", "hb"), "dyn": ("nwa", "nwb")}[ties]
        lines.append(f"x1 inp inn gnd gnd ha hb gnd gnd {wells[0]} {wells[1]} a1 b1 stage")
        lines.append("xc ha hb inp inn split")
        sources = ("ha", "hb") if reading == "aligned" else ("hb", "ha")
        pwells = {"own": sources, "shared": ("ha", "ha"), "nwout": sources, "sub": ("gnd", "gnd"),
                  "dyn": sources}[ties]
        lines.append(f"x2 inp inn {sources[0]} {sources[1]} out out {pwells[0]} {pwells[1]} out out a2 b2 stage")
        halves = ("ha", "hb")
        if ties == "dyn":
            lines += ["xsa a1 ha nwa sel", "xsb b1 hb nwb sel", "xsd ha hb dw sel"]
    lines.append("xr out gnd reservoir")
    if aux_reading:
        # "a1" and "b1" place the pair of the reading in the first stage only
        lines.append(f"xa1 a1 b1 {halves[0]} {halves[1]} {wells[0]} {wells[1]} aux_{aux_reading[0]}")
        if not aux_reading.endswith("1"):
            lines.append(f"xa2 a2 b2 out out out out aux_{aux_reading}")
    lines.append(f".ends lad_{name}")
    return lines


def conv3():
    return ["* conventional three-stage ladder, the stages of ccdd_conv3 at schematic level",
            ".subckt lad_conv3 inp inn out gnd",
            "x1 inp inn gnd gnd n1 n1 gnd gnd n1 n1 a1 b1 stage",
            "xs1 n1 gnd storage",
            "x2 inp inn n1 n1 n2 n2 n1 n1 n2 n2 a2 b2 stage",
            "xs2 n2 gnd storage",
            "x3 inp inn n2 n2 out out n2 n2 out out a3 b3 stage",
            "xr out gnd reservoir",
            ".ends lad_conv3"]


def aux3_own():
    return ["* three split stages of the chosen reading from the library cells, with static ties:",
            "* each PMOS in its own n-well on its own half, each NMOS of stages 2 and 3 in its own",
            "* p-well on its own source; the deep n-wells are given to the post script as out",
            ".subckt lad_aux3_own inp inn out gnd",
            "x1 inp inn gnd gnd ha hb gnd gnd ha hb a1 b1 stage",
            "xc1 ha hb inp inn split",
            "x2 inp inn ha hb h2a h2b ha hb h2a h2b a2 b2 stage",
            "xc2 h2a h2b inp inn split",
            "x3 inp inn h2a h2b out out h2a h2b out out a3 b3 stage",
            "xr out gnd reservoir",
            "xa1 a1 b1 ha hb ha hb aux_b",
            "xa2 a2 b2 h2a h2b h2a h2b aux_b",
            "xa3 a3 b3 out out out out aux_b",
            ".ends lad_aux3_own"]


def read_netlist(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise SystemExit(f"topology_cells.py: {path}: cannot read: {error.strerror or error}")


def reference_ladders(path):
    """The stages of reference/split_stage.spice, copied in, and two ladders built from them."""
    text = read_netlist(path)
    lines = [f"* copied from {os.path.basename(path)}, the reference of the chosen reading"]
    lines += text.rstrip("\n").splitlines()
    lines += ["* end of the copy", "",
              "* two stages of the reference: split first stage and plain last stage",
              ".subckt lad_ref2 inp inn out gnd",
              "x1 inp inn ha hb gnd split_stage_first",
              "x2 inp inn ha hb out gnd plain_stage_last",
              "xr out gnd reservoir",
              ".ends lad_ref2", "",
              "* three stages of the reference",
              ".subckt lad_ref3 inp inn out gnd",
              "x1 inp inn ha hb gnd split_stage_first",
              "x2 inp inn ha hb h2a h2b gnd split_stage_upper",
              "x3 inp inn h2a h2b out gnd plain_stage_last",
              "xr out gnd reservoir",
              ".ends lad_ref3"]
    return lines


def generated_ladder(path):
    """The generated netlist of a three-stage ladder, copied in, and lad_gen3 from its top cell."""
    text = read_netlist(path)
    top = os.path.basename(path).removesuffix(".spice")
    copy = text.rstrip("\n").splitlines()
    try:
        start = copy.index(f".subckt {top} inp inn out gnd")
        end = copy.index(f".ends {top}", start)
    except ValueError:
        raise SystemExit(f"topology_cells.py: {path}: no subckt {top} with ports inp inn out gnd")

    # the charge run reads ha and hb, which the generated top cell calls h1a and h1b
    names = {"h1a": "ha", "h1b": "hb"}
    body = [line.split() for line in copy[start + 1:end] if line.strip()]
    nets = {net for fields in body for net in fields[1:]}
    missing = sorted({"h1a", "h1b", "h2a", "h2b"} - nets)
    if missing:
        raise SystemExit(f"topology_cells.py: {path}: {top} has no net {' '.join(missing)}")
    if nets & set(names.values()):
        raise SystemExit(f"topology_cells.py: {path}: {top} already has a net ha or hb")
    lines = [f"* copied from {os.path.basename(path)}, the generated netlist", *copy,
             "* end of the copy", "",
             f"* the top cell {top} line for line, with h1a and h1b renamed ha and hb",
             ".subckt lad_gen3 inp inn out gnd"]
    lines += [" ".join(names.get(field, field) for field in fields) for fields in body]
    lines.append(".ends lad_gen3")
    return lines


def library(split_units, aux_fingers, reference=None, generated=None):
    header = [
        "* topology study: cells of the two-stage ladders",
        f"* written by benches/study/topology_cells.py --split-units {split_units} "
        f"--aux-fingers {aux_fingers}; not hand-written",
        "* Devices are kit models at the sizes of the drawn cells (nmos_pair, pmos_pair,",
        "* pump_pair, one stacked storage unit and the reservoir of ccdd_conv3). Each stage brings",
        "* a and b out as ports, so the auxiliary PMOS of each reading is placed in the ladder.",
        "* Every NMOS and PMOS body is a port, so each ladder names the net of every well.",
        "* Deep n-wells hold no device; the study names their nets to the post script.",
        "* Stage 1 is the first stage (NMOS on gnd). Stage 2 is the plain last stage: both PMOS",
        "* feed out and share the n-well on out.",
    ]
    blocks = [pump(), stage(), split(split_units), storage(), aux(aux_fingers), selector(), reservoir()]
    for variant in VARIANTS:
        blocks.append(ladder(*variant))
    for ties in ("shared", "nwout", "sub", "dyn"):
        blocks.append(ladder(f"both_al_b_{ties}", "both, aligned, reading B", "split", "aligned", "b", ties))
    blocks.append(conv3())
    blocks.append(aux3_own())
    if reference:
        blocks.append(reference_ladders(reference))
    if generated:
        blocks.append(generated_ladder(generated))
    text = "\n".join(header) + "\n"
    for block in blocks:
        text += "\n" + "\n".join(block) + "\n"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--split-units", type=int, default=3)
    parser.add_argument("--aux-fingers", type=int, default=4)
    parser.add_argument("--reference", help="reference/split_stage.spice, to add lad_ref2 and lad_ref3")
    parser.add_argument("--generated", help="netlists/ccdd_aux3.spice, to add lad_gen3")
    args = parser.parse_args(argv)
    for key, value in (("--split-units", args.split_units), ("--aux-fingers", args.aux_fingers)):
        if value < 1 or value > 12:
            print(f"topology_cells.py: {key} {value}: must be 1 to 12", file=sys.stderr)
            return 1
    sys.stdout.write(library(args.split_units, args.aux_fingers, args.reference, args.generated))
    return 0


if __name__ == "__main__":
    sys.exit(main())
