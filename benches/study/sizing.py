#!/usr/bin/env python3
"""Sweep of the sizing levers of the three-stage ladders through signoff sim, outside CI."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, os.pardir, os.pardir))
CONFIG = "signoff/rectifier.toml"
BIN = "target/release/hue-ladder"

AUX = "designs/ccdd_aux3.toml"
CONV = "designs/ccdd_conv3.toml"
AUX_STAGES = ("first", "upper", "last")
AUX_SPLIT = ("first", "upper")


class Refused(Exception):
    pass


def each(sections, key, value):
    return {f"{section}.{key}": value for section in sections}


def split_units(units, columns=None):
    edits = each(AUX_SPLIT, "split.units", units)
    edits.update(each(AUX_SPLIT, "split.columns", columns or units))
    return edits


def pump_units(units, stages=AUX_STAGES):
    edits = each(stages, "pump.units", units)
    edits.update(each(stages, "pump.columns", units))
    return edits


def stack_pumps(text, prefixes=("ca", "cb")):
    """Each pump unit of cap_mim_m3_1 gains a cap_mim_m3_2 of the same size in parallel."""
    out = []
    count = 0
    names = "|".join(prefixes)
    for line in text.splitlines():
        out.append(line)
        match = re.match(rf"(X(?:{names})\d+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$", line)
        if match:
            name, top, bottom, sizes = match.groups()
            out.append(f"{name}s {top} {bottom} sky130_fd_pr__cap_mim_m3_2 {sizes}")
            count += 1
    if count == 0:
        raise Refused(f"no unit of cap_mim_m3_1 named {names} to stack")
    return "\n".join(out) + "\n"


def stack_pumps_and_halves(text):
    return stack_pumps(text, ("ca", "cb", "s1a", "s1b"))


def cross_sources(text, cells=("ccdd_aux3_upper",)):
    """The NMOS of the named stages take their source and p-well from the other half below."""
    out = []
    inside = None
    count = 0
    for line in text.splitlines():
        header = re.match(r"\.subckt\s+(\S+)", line)
        if header:
            inside = header.group(1)
        elif line.startswith(".ends"):
            inside = None
        if inside in cells:
            match = re.match(r"(Xmn[12])\s+(\S+)\s+(\S+)\s+(vla|vlb)\s+(vla|vlb)\s+(.*)$", line)
            if match:
                name, drain, gate, source, body, rest = match.groups()
                other = "vlb" if source == "vla" else "vla"
                line = f"{name} {drain} {gate} {other} {other} {rest}"
                count += 1
        out.append(line)
    if count != 2 * len(cells):
        raise Refused(f"cross_sources: {count} NMOS found in {', '.join(cells)}, {2 * len(cells)} expected")
    return "\n".join(out) + "\n"


def sink(ohms):
    """A resistor from out to gnd inside the ladder, the study's stand-in for a small load."""
    def edit(text):
        marker = "\n.ends ccdd_aux3\n"
        if marker not in text:
            raise Refused("sink: no .ends of ccdd_aux3")
        return text.replace(marker, f"\nRsink out gnd {ohms}{marker}", 1)
    return edit


def half_caps(halves, units):
    """Units of cap_mim_m3_1 (30 x 30 um) from each named split half to gnd, in the ladder's top."""
    def edit(text):
        marker = "\n.ends ccdd_aux3\n"
        if marker not in text:
            raise Refused("half_caps: no .ends of ccdd_aux3")
        lines = [f"Xg_{half}_{unit} {half} gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30"
                 for half in halves for unit in range(1, units + 1)]
        return text.replace(marker, "\n" + "\n".join(lines) + marker, 1)
    return edit

def equalizer(pairs, ohms, cell="ccdd_aux3"):
    """A resistor across each named pair of nets of a cell, the study's stand-in for a DC path
    between two nets that swing in antiphase."""
    def edit(text):
        marker = f"\n.ends {cell}\n"
        if marker not in text:
            raise Refused(f"equalizer: no .ends of {cell}")
        lines = [f"Req_{one}_{other} {one} {other} {ohms}" for one, other in pairs]
        return text.replace(marker, "\n" + "\n".join(lines) + marker, 1)
    return edit

def pmos_equalizer(gate, w, l, fingers=1):
    """A long PMOS from a to b of stage 2, gate on the named net, in an n-well of its own that a
    selector pair holds at the higher of a and b: a path between the pumped nodes that conducts
    when their means part, as in the latch."""
    def edit(text):
        marker = "\n.ends ccdd_aux3_upper\n"
        if marker not in text:
            raise Refused("pmos_equalizer: no .ends of ccdd_aux3_upper")
        model = "sky130_fd_pr__pfet_01v8_lvt"
        lines = [f"Xme b {gate} a nwe {model} W={w} L={l} nf={fingers}",
                 f"Xse1 nwe b a nwe {model} W=2.5 L=1 nf=1",
                 f"Xse2 nwe a b nwe {model} W=2.5 L=1 nf=1"]
        return text.replace(marker, "\n" + "\n".join(lines) + marker, 1)
    return edit

def stage_clamp(w, l, stack=2):
    """A stack of diode-connected PMOS from each upper half of stage 2 down to the lower half on
    the same drive line (vha to vla, vhb to vlb), in the half's own n-well: a clamp whose knee
    of a few thresholds follows the corner as the stage's latch does."""
    def edit(text):
        marker = "\n.ends ccdd_aux3_upper\n"
        if marker not in text:
            raise Refused("stage_clamp: no .ends of ccdd_aux3_upper")
        model = "sky130_fd_pr__pfet_01v8_lvt"
        lines = []
        for half in ("a", "b"):
            nodes = [f"vh{half}"] + [f"k{half}{k}" for k in range(1, stack)] + [f"vl{half}"]
            for k in range(stack):
                lines.append(f"Xk{half}{k + 1} {nodes[k + 1]} {nodes[k + 1]} {nodes[k]} nw{half} {model} W={w} L={l} nf=1")
        return text.replace(marker, "\n" + "\n".join(lines) + marker, 1)
    return edit

# one design change a point, against the product as drawn, with the netlist edits of the point
POINTS = {
    "base": (AUX, {}, ()),
    "aux_x2": (AUX, each(AUX_STAGES, "aux.fingers", 8), ()),
    "aux_x3": (AUX, each(AUX_STAGES, "aux.fingers", 12), ()),
    "split_1": (AUX, split_units(1), ()),
    "split_2": (AUX, split_units(2), ()),
    "split_4": (AUX, split_units(4), ()),
    "split_x10": (AUX, split_units(30), ()),
    "pmos_x1_5": (AUX, each(AUX_STAGES, "pmos.fingers", 24), ()),
    "pmos_upper_x1_5": (AUX, each(("upper", "last"), "pmos.fingers", 24), ()),
    "pmos_l0_7": (AUX, each(AUX_STAGES, "pmos.l_um", 0.7), ()),
    "pmos_upper_l0_7": (AUX, each(("upper", "last"), "pmos.l_um", 0.7), ()),
    "aux_l0_7": (AUX, each(AUX_STAGES, "aux.l_um", 0.7), ()),
    "nmos_x2": (AUX, each(AUX_STAGES, "nmos.fingers", 16), ()),
    "pumps_8": (AUX, pump_units(8), ()),
    "pumps_9": (AUX, pump_units(9), ()),
    "pumps_stacked": (AUX, {}, (stack_pumps,)),
    "nmos_4": (AUX, each(AUX_STAGES, "nmos.fingers", 4), ()),
    "pumps_5": (AUX, pump_units(5), ()),
    "cross2": (AUX, {}, (cross_sources,)),
    "sink_1u": (AUX, {}, (sink("2.3meg"),)),
    "sink_2u": (AUX, {}, (sink("1.15meg"),)),
    "sink_3u": (AUX, {}, (sink("770k"),)),
    "conv_base": (CONV, {}, ()),
    "conv_pumps_8": (CONV, {"pump.units": 8, "pump.columns": 8}, ()),
    "conv_pumps_9": (CONV, {"pump.units": 9, "pump.columns": 9}, ()),
    "conv_pumps_stacked": (CONV, {}, (stack_pumps,)),
}


# the grid of split units, auxiliary fingers and main PMOS fingers, every stage alike
for split in (3, 4, 5):
    for aux in (4, 8, 12):
        for pmos in (16, 20, 24):
            edits = split_units(split)
            edits.update(each(AUX_STAGES, "aux.fingers", aux))
            edits.update(each(AUX_STAGES, "pmos.fingers", pmos))
            POINTS[f"grid_s{split}_a{aux}_p{pmos}"] = (AUX, edits, ())

# the NMOS cut to four fingers, alone and with the other levers
def nmos(fingers, width=2.5):
    edits = each(AUX_STAGES, "nmos.fingers", fingers)
    edits.update(each(AUX_STAGES, "nmos.finger_w_um", width))
    return edits


for width in (2.5, 1.5, 1.0):
    POINTS[f"n4_w{width}"] = (AUX, nmos(4, width), ())
for name, extra in (("s4", split_units(4)), ("a8", each(AUX_STAGES, "aux.fingers", 8)),
                    ("s4_a8", {**split_units(4), **each(AUX_STAGES, "aux.fingers", 8)}),
                    ("s4_p20", {**split_units(4), **each(AUX_STAGES, "pmos.fingers", 20)}),
                    ("s4_a8_p20", {**split_units(4), **each(AUX_STAGES, "aux.fingers", 8),
                                   **each(AUX_STAGES, "pmos.fingers", 20)})):
    POINTS[f"n4_{name}"] = (AUX, {**nmos(4), **extra}, ())
POINTS["n4_cross2"] = (AUX, nmos(4), (cross_sources,))

# levers on the sized ladder, four NMOS fingers a device
POINTS["sized_a8"] = (AUX, each(AUX_STAGES, "aux.fingers", 8), ())
POINTS["sized_p20_upper"] = (AUX, each(("upper", "last"), "pmos.fingers", 20), ())
POINTS["sized_p20"] = (AUX, each(AUX_STAGES, "pmos.fingers", 20), ())
for current, ohms in (("0u5", "4.6meg"), ("1u", "2.3meg"), ("2u", "1.15meg"), ("3u", "770k")):
    POINTS[f"sized_sink_{current}"] = (AUX, {}, (sink(ohms),))
POINTS["sized_pumps_8"] = (AUX, pump_units(8), ())
POINTS["sized_pumps_stacked"] = (AUX, {}, (stack_pumps,))
POINTS["sized_all_stacked"] = (AUX, {}, (stack_pumps_and_halves,))
POINTS["sized_a12"] = (AUX, each(AUX_STAGES, "aux.fingers", 12), ())
POINTS["sized_a8_s4"] = (AUX, {**each(AUX_STAGES, "aux.fingers", 8), **split_units(4)}, ())

# cuts of the NMOS of the sized ladder for the nmos_width_cut fault, every finger of legal width;
# under four fingers the first stage's pair is interleaved, as common centroid needs four, and
# two fingers a device are the least that the pair takes
for width in (2.5, 2.0, 1.5, 1.0):
    POINTS[f"cut_f2_w{width}"] = (AUX, {**each(AUX_STAGES, "nmos.fingers", 2),
                                       **each(AUX_STAGES, "nmos.finger_w_um", width),
                                       "first.nmos.placement": "interleaved"}, ())
    if width < 2.5:
        POINTS[f"cut_f4_w{width}"] = (AUX, each(AUX_STAGES, "nmos.finger_w_um", width), ())


def edit_toml(text, path, edits):
    """The description with each dotted key set, keeping every other line as it is."""
    lines = text.splitlines()
    for dotted, value in edits.items():
        section, _, key = dotted.rpartition(".")
        header = f"[{section}]" if section else None
        inside = header is None
        done = False
        for number, line in enumerate(lines):
            stripped = line.strip()
            if stripped.startswith("["):
                inside = stripped == header
                continue
            if inside and re.match(rf"{re.escape(key)}\s*=", stripped):
                lines[number] = f"{key} = {value!r}" if not isinstance(value, str) else f'{key} = "{value}"'
                done = True
                break
        if not done:
            raise Refused(f"{path}: key {dotted}: not found")
    return "\n".join(lines) + "\n"


# second sizing unit, start-up bias: the selector pairs of the deep n-wells (stages 2 and 3) and of
# the split halves' n-wells (stages 1 and 2), one change a point
DNW_STAGES = ("upper", "last")
POINTS["dnw_l0_35"] = (AUX, each(DNW_STAGES, "dnwell.l_um", 0.35), ())
POINTS["dnw_l0_5"] = (AUX, each(DNW_STAGES, "dnwell.l_um", 0.5), ())
POINTS["dnw_f2"] = (AUX, each(DNW_STAGES, "dnwell.fingers", 2), ())
POINTS["dnw_f4"] = (AUX, each(DNW_STAGES, "dnwell.fingers", 4), ())
POINTS["dnw_l0_35_f2"] = (AUX, {**each(DNW_STAGES, "dnwell.l_um", 0.35), **each(DNW_STAGES, "dnwell.fingers", 2)}, ())
POINTS["dnw_l0_35_f4"] = (AUX, {**each(DNW_STAGES, "dnwell.l_um", 0.35), **each(DNW_STAGES, "dnwell.fingers", 4)}, ())
for fingers in (8, 10, 12, 16, 24):
    POINTS[f"dnw_l0_35_f{fingers}"] = (AUX, {**each(DNW_STAGES, "dnwell.l_um", 0.35),
                                             **each(DNW_STAGES, "dnwell.fingers", fingers)}, ())
for fingers in (16, 24):
    POINTS[f"dnw_l0_5_f{fingers}"] = (AUX, {**each(DNW_STAGES, "dnwell.l_um", 0.5),
                                            **each(DNW_STAGES, "dnwell.fingers", fingers)}, ())
# the two deep n-wells apart: stage 2's on the first stage's halves, stage 3's on stage 2's
POINTS["dnw_upper16_last4"] = (AUX, {**each(DNW_STAGES, "dnwell.l_um", 0.35), "upper.dnwell.fingers": 16,
                                     "last.dnwell.fingers": 4}, ())
POINTS["dnw_upper4_last16"] = (AUX, {**each(DNW_STAGES, "dnwell.l_um", 0.35), "upper.dnwell.fingers": 4,
                                     "last.dnwell.fingers": 16}, ())
POINTS["sel_l0_35"] = (AUX, each(AUX_SPLIT, "selector.l_um", 0.35), ())
POINTS["all_sel_l0_35"] = (AUX, {**each(DNW_STAGES, "dnwell.l_um", 0.35), **each(AUX_SPLIT, "selector.l_um", 0.35)}, ())
# second sizing unit, idle latch: capacitance from split halves to gnd, which cuts the swing of a
# half against its pumped node and so gives the stage-2 devices back part of the drive swing
for units in (1, 3, 6):
    POINTS[f"hcap1_u{units}"] = (AUX, {}, (half_caps(("h1a", "h1b"), units),))
    POINTS[f"hcap2_u{units}"] = (AUX, {}, (half_caps(("h2a", "h2b"), units),))
    POINTS[f"hcap12_u{units}"] = (AUX, {}, (half_caps(("h1a", "h1b", "h2a", "h2b"), units),))
for ohms in ("1meg", "10meg"):
    POINTS[f"eq_h1_{ohms}"] = (AUX, {}, (equalizer((("h1a", "h1b"),), ohms),))
    POINTS[f"eq_h12_{ohms}"] = (AUX, {}, (equalizer((("h1a", "h1b"), ("h2a", "h2b")), ohms),))
    POINTS[f"eq_ab_{ohms}"] = (AUX, {}, (equalizer((("a", "b"),), ohms, "ccdd_aux3_upper"),))
# ground capacitance on the halves with a release path across the stage-2 pumped nodes
for units in (3, 6):
    for ohms in ("1meg", "3meg"):
        POINTS[f"hcap12_u{units}_eq_ab_{ohms}"] = (AUX, {}, (
            half_caps(("h1a", "h1b", "h2a", "h2b"), units),
            equalizer((("a", "b"),), ohms, "ccdd_aux3_upper")))
for gate in ("dnw", "vla"):
    for l in (5, 20):
        POINTS[f"hcap12_u3_pe_{gate}_l{l}"] = (AUX, {}, (
            half_caps(("h1a", "h1b", "h2a", "h2b"), 3), pmos_equalizer(gate, 0.42, l)))
for ohms in ("100k", "300k"):
    POINTS[f"eq_ab_{ohms}"] = (AUX, {}, (equalizer((("a", "b"),), ohms, "ccdd_aux3_upper"),))
for l in (2, 5):
    POINTS[f"pe_dnw_l{l}"] = (AUX, {}, (pmos_equalizer("dnw", 0.42, l),))
for w, l in ((1, 1), (0.42, 4)):
    tag = f"w{w}_l{l}".replace(".", "_")
    POINTS[f"clamp_{tag}"] = (AUX, {}, (stage_clamp(w, l),))
    POINTS[f"clamp_{tag}_eq_ab_1meg"] = (AUX, {}, (stage_clamp(w, l),
                                                   equalizer((("a", "b"),), "1meg", "ccdd_aux3_upper")))
POINTS["hcap2_u3_eq_ab_1meg"] = (AUX, {}, (half_caps(("h2a", "h2b"), 3),
                                           equalizer((("a", "b"),), "1meg", "ccdd_aux3_upper")))
# split units of one stage only, which the compiler refuses to draw (the split stages of a ladder
# share their width), so the units past the kept ones are taken out of the netlist: a half that
# swings less gives the stage-2 switches more drive
def keep_split_units(stage, keep):
    def edit(text):
        cell = f"ccdd_aux3_{stage}"
        out, inside, dropped = [], None, 0
        for line in text.splitlines():
            header = re.match(r"\.subckt\s+(\S+)", line)
            if header:
                inside = header.group(1)
            elif line.startswith(".ends"):
                inside = None
            match = re.match(r"Xs1[ab](\d+)\s", line)
            if inside == cell and match and int(match.group(1)) > keep:
                dropped += 1
                continue
            out.append(line)
        if dropped == 0:
            raise Refused(f"keep_split_units: no split unit past {keep} in {cell}")
        return "\n".join(out) + "\n"
    return edit


for stage in ("first", "upper"):
    for units in (1, 2):
        POINTS[f"split_{stage}{units}"] = (AUX, {}, (keep_split_units(stage, units),))


def check_extracted(names):
    # an extracted run reads the point's layout, which the netlist edits never reach
    edited = [name for name in names if POINTS[name][2]]
    if edited:
        raise Refused(f"--extracted: the netlist edits of {', '.join(edited)} would not reach the layout")


def figures(text):
    """The key = value lines of a run log, as floats."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^([a-z_][a-z0-9_]*) = (\S+)$", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise Refused(f"{match.group(1)}: not a number: {match.group(2)}")
    return values


def prepare(study, name):
    design, edits, netlist_edits = POINTS[name]
    folder = os.path.join(study, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, design)) as handle:
        text = edit_toml(handle.read(), design, edits)
    described = os.path.join(folder, os.path.basename(design))
    with open(described, "w") as handle:
        handle.write(text)
    built = os.path.join(folder, "build")
    subprocess.run([os.path.join(ROOT, BIN), "build", described, "--out", built],
                   check=True, stdout=subprocess.DEVNULL)
    netlist = os.path.join(built, "netlists", os.path.basename(design).replace(".toml", ".spice"))
    for edit in netlist_edits:
        with open(netlist) as handle:
            text = edit(handle.read())
        with open(netlist, "w") as handle:
            handle.write(text)
    return folder


def run(folder, bench, corner, extracted=False):
    out = os.path.join(folder, f"{bench}_{corner}" + ("_rc" if extracted else ""))
    log = out + ".txt"
    netlist = [] if extracted else ["--schematic"]
    with open(log, "w") as handle:
        subprocess.run(["signoff", "sim", CONFIG, bench, "-D", f"built={os.path.join(folder, 'build')}",
                        "--corner", corner, "--samples", "0", "-j", "1", "--out", out] + netlist,
                       cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    values = {}
    for part in ("run.log", "post.log"):
        path = os.path.join(out, "spec", bench, corner, part)
        if os.path.exists(path):
            with open(path) as handle:
                values.update(figures(handle.read()))
    return values


COLUMNS = ("periods", "vcr", "pce_pct", "ripple_mv", "error_pct", "vdn_mv", "vdp_mv", "droop_mv",
           "split_droop_mv", "stress_v", "junction_mv", "rise_us", "ic_out", "ic_x2_a", "ic_x2_b")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--points", default=",".join(POINTS))
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--benches", default="steady,model_aux")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--extracted", action="store_true",
                        help="run on the R and C extraction of the point's layout")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "study", "sizing"))
    args = parser.parse_args()

    study = os.path.abspath(args.out)
    names = args.points.split(",")
    for name in names:
        if name not in POINTS:
            sys.exit(f"sizing.py: point {name}: not in the table of points")
    if args.extracted:
        try:
            check_extracted(names)
        except Refused as error:
            sys.exit(f"sizing.py: {error}")
    folders = {}
    for name in names:
        try:
            folders[name] = prepare(study, name)
        except (Refused, subprocess.CalledProcessError) as error:
            print(f"{name} refused: {error}", file=sys.stderr)
    names = [name for name in names if name in folders]

    tasks = []
    for name in names:
        conv = POINTS[name][0] == CONV
        for bench in args.benches.split(","):
            if conv != bench.startswith(("model_conv", "conv_")):
                continue
            for corner in args.corners.split(","):
                tasks.append((name, bench, corner))
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda task: run(folders[task[0]], task[1], task[2], args.extracted),
                                tasks))

    table = os.path.join(study, "results.txt")
    tree = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    with open(table, "a") as handle:
        handle.write(f"# tree {tree}, sizing.py --points {args.points} --corners {args.corners}"
                     f" --benches {args.benches}{' --extracted' if args.extracted else ''}\n")
        handle.write("point bench corner " + " ".join(COLUMNS) + "\n")
        for (name, bench, corner), values in zip(tasks, results):
            row = [name, bench, corner] + [f"{values[key]:.4g}" if key in values else "-" for key in COLUMNS]
            handle.write(" ".join(row) + "\n")
            print(" ".join(row))


if __name__ == "__main__":
    main()
