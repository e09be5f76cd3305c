#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
import tempfile

# net groups by base name, the text of a net before its first "__"
NET_GROUPS = {
    "drive": r"inp|inn",
    "pumped": r"x\d+_[ab]",
    "halves": r"h\d+[ab]",
    "out": r"out",
    "gnd": r"gnd",
    "wells": r"x\d+_(nwa|nwb|dnw)",
    "all": r".+",
}
# a resistor group: every resistor with an end on a node that is the gate terminal of some MOS
GATES = "gates"
GROUPS = tuple(NET_GROUPS) + (GATES,)

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
DIFFUSION = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?(meg|[fpnumkgt])?", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class Refused(Exception):
    pass


def base(node):
    return node.split("__", 1)[0]


def net_group(name, node):
    return re.fullmatch(NET_GROUPS[name], base(node)) is not None


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    scale = SCALE[match.group(3).lower()] if match.group(3) else 1.0
    return float(text[: match.start(3)] if match.group(3) else text) * scale


class Element:
    def __init__(self, number, lines, words):
        self.number = number
        self.lines = lines
        self.kind = words[0][0].upper()
        self.name = words[0]
        self.nodes = []
        self.model = None
        self.value = None
        self.rest = []
        self.changed = False


# netlist

def read_netlist(path):
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            raw = handle.read().splitlines(keepends=True)
    except OSError as error:
        raise Refused(f"{path}: cannot read: {error.strerror or error}")
    except UnicodeDecodeError:
        raise Refused(f"{path}: not a text file")

    # an element keeps its own lines, continuations included, so that an untouched one is written back as read
    items = []
    for number, line in enumerate(raw, 1):
        text = line.strip()
        if text.startswith("+"):
            if not items or not isinstance(items[-1], list) or items[-1][0] is None:
                raise Refused(f"{path}:{number}: a continuation line with no element before it")
            items[-1][2].append(line)
            items[-1][1] += " " + text[1:]
            continue
        if not text or text[0] in "*.$":
            items.append([None, None, [line]])
        else:
            items.append([number, text, [line]])

    netlist = []
    for number, text, lines in items:
        if number is None:
            netlist.append(lines)
            continue
        # an inline comment starts at a "$" after a blank
        netlist.append(parse_element(path, number, re.split(r"\s\$", text, maxsplit=1)[0].split(), lines))
    return netlist


def parse_element(path, number, words, lines):
    element = Element(number, lines, words)
    where = f"{path}:{number}"
    if element.kind in "RC":
        value = spice_number(words[3]) if len(words) >= 4 else None
        if len(words) < 4 or value is None:
            raise Refused(f"{where}: {element.name} does not hold two nodes and a number")
        element.nodes = words[1:3]
        element.value = value
        element.rest = words[4:]
    elif element.kind == "X":
        positional = []
        for word in words[1:]:
            if "=" in word:
                break
            positional.append(word)
        if len(positional) < 2:
            raise Refused(f"{where}: {element.name} has no nodes and model token")
        element.nodes = positional[:-1]
        element.model = positional[-1]
        element.rest = words[1 + len(positional):]
        if any("=" not in word for word in element.rest):
            raise Refused(f"{where}: {element.name} has a token after its parameters that is not key=value")
        if MOS.fullmatch(element.model) and len(element.nodes) != 4:
            raise Refused(f"{where}: MOS {element.name} has {len(element.nodes)} nodes, not 4")
    else:
        raise Refused(f"{where}: {element.name}: element kind {element.kind} is not read, only R, C and X")
    return element


def elements(netlist):
    return [item for item in netlist if isinstance(item, Element)]


def is_mos(element):
    return element.kind == "X" and MOS.fullmatch(element.model) is not None


def gate_nodes(netlist):
    return {element.nodes[1] for element in elements(netlist) if is_mos(element)}


def in_group(name, element, gates):
    if name == GATES:
        return any(node in gates for node in element.nodes)
    return any(net_group(name, node) for node in element.nodes)


# edits

def parse_scale(text):
    name, equals, factor_text = text.partition("=")
    if not equals:
        raise Refused(f"--scale-r {text}: expected GROUP=FACTOR")
    if name not in GROUPS:
        raise Refused(f"--scale-r {text}: unknown group '{name}', known: {', '.join(GROUPS)}")
    try:
        factor = float(factor_text)
    except ValueError:
        raise Refused(f"--scale-r {text}: factor '{factor_text}' is not a number")
    if not math.isfinite(factor) or factor < 0:
        raise Refused(f"--scale-r {text}: factor {factor_text} must be finite and not negative")
    return name, factor


def parse_pair(text):
    names = text.split(":")
    if len(names) != 2:
        raise Refused(f"--drop-c {text}: expected GROUPA:GROUPB")
    for name in names:
        if name == GATES:
            raise Refused(f"--drop-c {text}: '{GATES}' is a resistor group, not a net group")
        if name not in NET_GROUPS:
            raise Refused(f"--drop-c {text}: unknown group '{name}', known: {', '.join(NET_GROUPS)}")
    return tuple(names)


def edit(path, netlist, scales, pairs, no_diffusion, no_dummies):
    counts = {"dummies dropped": 0, "resistors scaled": 0, "resistors dropped": 0, "capacitors dropped": 0,
              "diffusions zeroed": 0}
    items = list(netlist)

    if no_dummies:
        kept = []
        for item in items:
            if isinstance(item, Element) and is_mos(item) and len({base(node) for node in item.nodes[:3]}) == 1:
                counts["dummies dropped"] += 1
                continue
            kept.append(item)
        items = kept

    if no_diffusion:
        for element in elements(items):
            if not is_mos(element):
                continue
            rest = []
            for word in element.rest:
                key, _, value = word.partition("=")
                if key.lower() in DIFFUSION and spice_number(value) != 0:
                    word = f"{key}=0"
                    element.changed = True
                rest.append(word)
            if element.changed:
                counts["diffusions zeroed"] += 1
            element.rest = rest

    # every group must hold something, so that a typo or a stale name never passes as an edit
    gates = gate_nodes(items)
    resistors = [element for element in elements(items) if element.kind == "R"]
    capacitors = [element for element in elements(items) if element.kind == "C"]
    for name, _ in scales:
        if not any(in_group(name, resistor, gates) for resistor in resistors):
            raise Refused(f"{path}: group '{name}' matches no resistor")
    nodes = {node for element in elements(items) for node in element.nodes}
    for pair in pairs:
        for name in pair:
            if not any(net_group(name, node) for node in nodes):
                raise Refused(f"{path}: group '{name}' matches no net")
        if not any(pair_holds(pair, capacitor) for capacitor in capacitors):
            raise Refused(f"{path}: no capacitor lies between group '{pair[0]}' and group '{pair[1]}'")

    factors = {}
    for resistor in resistors:
        factor = 1.0
        for name, scale in scales:
            if in_group(name, resistor, gates):
                factor *= scale
        factors[id(resistor)] = factor

    # a shorted net group takes its base name on every piece; a shorted gate resistor joins its two ends
    shorted_nets = [name for name, scale in scales if scale == 0 and name != GATES]

    def renamed(node):
        if any(net_group(name, node) for name in shorted_nets):
            return base(node)
        return node

    parent = {}

    def find(node):
        node = renamed(node)
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for resistor in resistors:
        if factors[id(resistor)] == 0:
            first, second = find(resistor.nodes[0]), find(resistor.nodes[1])
            if first != second:
                keep, drop = sorted((first, second), key=lambda node: ("__" in node, node))
                parent[drop] = keep

    edited = []
    for item in items:
        if not isinstance(item, Element):
            edited.append(item)
            continue
        nodes = [find(node) for node in item.nodes]
        if nodes != item.nodes:
            item.nodes = nodes
            item.changed = True
        if item.kind == "R":
            factor = factors[id(item)]
            if factor == 0 or nodes[0] == nodes[1]:
                counts["resistors dropped"] += 1
                continue
            if factor != 1:
                item.value *= factor
                item.changed = True
                counts["resistors scaled"] += 1
        if item.kind == "C":
            if nodes[0] == nodes[1] or any(pair_holds(pair, item) for pair in pairs):
                counts["capacitors dropped"] += 1
                continue
        edited.append(item)
    return edited, counts


def pair_holds(pair, capacitor):
    first, second = capacitor.nodes
    return ((net_group(pair[0], first) and net_group(pair[1], second))
            or (net_group(pair[1], first) and net_group(pair[0], second)))


def text_of(netlist):
    out = []
    for item in netlist:
        if not isinstance(item, Element):
            out.extend(item)
        elif not item.changed:
            out.extend(item.lines)
        else:
            ending = "\r\n" if item.lines[-1].endswith("\r\n") else "\n"
            words = [item.name] + item.nodes
            if item.kind in "RC":
                words.append(f"{item.value:.6g}")
            else:
                words.append(item.model)
            out.append(" ".join(words + item.rest) + ending)
    return "".join(out)


def write_atomic(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    handle, scratch = tempfile.mkstemp(dir=folder, prefix=".netlist_edit.")
    try:
        with os.fdopen(handle, "w", encoding="utf-8", newline="") as stream:
            stream.write(text)
        os.replace(scratch, path)
    except BaseException:
        if os.path.exists(scratch):
            os.unlink(scratch)
        raise


# parasitic capacitance by group pair

def capacitance_table(netlist):
    order = [name for name in NET_GROUPS if name != "all"]

    def group_of(node):
        return next((name for name in order if net_group(name, node)), "other")

    totals = {}
    for element in elements(netlist):
        if element.kind != "C":
            continue
        pair = tuple(sorted((group_of(element.nodes[0]), group_of(element.nodes[1])),
                            key=lambda name: order.index(name) if name in order else len(order)))
        count, total = totals.get(pair, (0, 0.0))
        totals[pair] = (count + 1, total + element.value)
    lines = ["pair capacitors total_ff"]
    for pair, (count, total) in sorted(totals.items(), key=lambda entry: -entry[1][1]):
        lines.append(f"{pair[0]}:{pair[1]} {count} {total * 1e15:.3f}")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Edit a flat Magic-extracted netlist for the extraction-loss study.")
    parser.add_argument("netlist")
    parser.add_argument("-o", "--out", help="edited netlist (may be the input)")
    parser.add_argument("--scale-r", action="append", default=[], metavar="GROUP=FACTOR",
                        help="multiply the group's resistors by FACTOR; 0 shorts them")
    parser.add_argument("--drop-c", action="append", default=[], metavar="GROUPA:GROUPB",
                        help="drop the parasitic capacitors between two net groups")
    parser.add_argument("--no-diffusion", action="store_true", help="set ad, as, pd and ps of every MOS to 0")
    parser.add_argument("--no-dummies", action="store_true",
                        help="drop every MOS with drain, gate and source on one base net")
    parser.add_argument("--capacitance", action="store_true",
                        help="print the parasitic capacitance by net-group pair and write nothing")
    args = parser.parse_args(argv)

    try:
        scales = [parse_scale(text) for text in args.scale_r]
        pairs = [parse_pair(text) for text in args.drop_c]
        netlist = read_netlist(args.netlist)
        if args.capacitance:
            netlist, _ = edit(args.netlist, netlist, scales, pairs, args.no_diffusion, args.no_dummies)
            sys.stdout.write(capacitance_table(netlist))
            return 0
        if not args.out:
            raise Refused("no --out given")
        edited, counts = edit(args.netlist, netlist, scales, pairs, args.no_diffusion, args.no_dummies)
        write_atomic(args.out, text_of(edited))
    except Refused as error:
        print(f"netlist_edit.py: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: " + ", ".join(f"{value} {key}" for key, value in counts.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
