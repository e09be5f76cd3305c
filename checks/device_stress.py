#!/usr/bin/env python3
import argparse
import re
import sys
import tomllib

import numpy as np

from rawfile import Refused, read_raw

TERMINALS = ("drain", "gate", "source", "body")
PAIRS = [(TERMINALS[i], TERMINALS[j]) for i in range(4) for j in range(i + 1, 4)]
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]")

# the bench places the top cell as `xdut inp inn out 0 CELL`
DUT = "xdut"
DECK_NODES = (("inp",), ("inn",), ("out",), ("0",))
GROUND = ("0",)

LADDERS = ("conv_ladder", "aux_ladder")
# stage kind, deep n-well, n-wells beside it and isolated p-wells in it, for each place of an auxiliary-path ladder
AUX_PLACES = {
    "first": ("split_stage_first", False, 2, 0),
    "upper": ("split_stage_upper", True, 2, 2),
    "last": ("plain_stage_last", True, 1, 2),
}


class Card:
    def __init__(self, number, name, nets, model, parameters):
        self.number = number
        self.name = name
        self.nets = nets
        self.model = model
        self.parameters = parameters
        self.kind = None


# netlist

def logical_lines(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise Refused(f"{path}: cannot read: {error.strerror or error}")
    except UnicodeDecodeError:
        raise Refused(f"{path}: not a text file")
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise Refused(f"{path}:{number}: a continuation line with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))
    return lines


def split_card(words, path, number):
    positional = []
    parameters = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value or "=" in value:
                raise Refused(f"{path}:{number}: parameter '{word}' is not key=value")
            parameters[key] = value
        elif parameters:
            raise Refused(f"{path}:{number}: '{word}' follows the parameters")
        else:
            positional.append(word)
    return positional, parameters


def read_netlist(path):
    subcircuits = {}
    current = None
    for number, line in logical_lines(path):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise Refused(f"{path}:{number}: .subckt inside .subckt {current['name']}")
            if len(words) < 2 or any("=" in word for word in words[1:]):
                raise Refused(f"{path}:{number}: cannot parse '{line}'")
            name, ports = words[1], words[2:]
            if name in subcircuits:
                raise Refused(f"{path}:{number}: .subckt {name} is defined twice")
            if len(set(ports)) != len(ports):
                raise Refused(f"{path}:{number}: .subckt {name} repeats a port")
            current = {"name": name, "ports": ports, "cards": []}
            subcircuits[name] = current
        elif words[0] == ".ends":
            if current is None or len(words) > 2 or (len(words) == 2 and words[1] != current["name"]):
                raise Refused(f"{path}:{number}: '{line}' closes no open .subckt")
            current = None
        elif words[0].startswith("x") and len(words[0]) > 1:
            if current is None:
                raise Refused(f"{path}:{number}: instance {words[0]} outside any .subckt")
            positional, parameters = split_card(words[1:], path, number)
            if len(positional) < 2:
                raise Refused(f"{path}:{number}: cannot parse '{line}'")
            current["cards"].append(Card(number, words[0], positional[:-1], positional[-1], parameters))
        else:
            raise Refused(f"{path}:{number}: cannot parse '{line}'")
    if current is not None:
        raise Refused(f"{path}: .subckt {current['name']} has no .ends")

    for subcircuit in subcircuits.values():
        for card in subcircuit["cards"]:
            classify(card, subcircuits, path)
    return subcircuits


def classify(card, subcircuits, path):
    where = f"{path}:{card.number}: {card.name}"
    if card.model in subcircuits:
        ports = subcircuits[card.model]["ports"]
        if len(card.nets) != len(ports):
            raise Refused(f"{where} has {len(card.nets)} nets, {card.model} has {len(ports)} ports")
        if card.parameters:
            raise Refused(f"{where} carries parameters on a subcircuit instance")
        card.kind = "instance"
    elif TRANSISTOR.fullmatch(card.model):
        if len(card.nets) != 4:
            raise Refused(f"{where} has {len(card.nets)} nets, a transistor has 4")
        card.kind = "transistor"
    elif MIM.fullmatch(card.model):
        if len(card.nets) != 2:
            raise Refused(f"{where} has {len(card.nets)} nets, a MIM capacitor has 2")
        card.kind = "mim"
    else:
        raise Refused(f"{where}: {card.model} is no subcircuit of the netlist, "
                      "nor a 1.8 V transistor or a MIM capacitor")


def resolver(binding, prefix):
    def node(net):
        if net == "0":
            return GROUND
        if net in binding:
            return binding[net]
        return prefix + (net,)
    return node


def top_binding(subcircuits, cell, path):
    if cell not in subcircuits:
        raise Refused(f"{path}: no .subckt {cell}")
    ports = subcircuits[cell]["ports"]
    if len(ports) != len(DECK_NODES):
        raise Refused(f"{path}: .subckt {cell} has {len(ports)} ports, the bench connects {len(DECK_NODES)}")
    return dict(zip(ports, DECK_NODES))


# models, when given, is filled with the model of each transistor by name
def flatten(subcircuits, cell, path, models=None):
    transistors = []
    capacitors = []

    def walk(name, binding, prefix, open_cells):
        node = resolver(binding, prefix)
        for card in subcircuits[name]["cards"]:
            nodes = [node(net) for net in card.nets]
            if card.kind == "instance":
                if card.model in open_cells:
                    raise Refused(f"{path}:{card.number}: {card.model} instantiates itself")
                ports = subcircuits[card.model]["ports"]
                walk(card.model, dict(zip(ports, nodes)), prefix + (card.name,), open_cells | {card.model})
            elif card.kind == "transistor":
                transistors.append((".".join(prefix + (card.name,)), nodes))
                if models is not None:
                    models[transistors[-1][0]] = card.model
            else:
                capacitors.append((".".join(prefix + (card.name,)), nodes))

    walk(cell, top_binding(subcircuits, cell, path), (DUT,), {cell})
    if not transistors:
        raise Refused(f"{path}: {cell} holds no transistor")
    if not capacitors:
        raise Refused(f"{path}: {cell} holds no MIM capacitor")
    return transistors, capacitors


# wells

def read_description(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise Refused(f"{path}: cannot read: {error.strerror or error}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise Refused(f"{path}: cannot parse: {error}")
    cell = data.get("cell")
    if not isinstance(cell, str) or not cell:
        raise Refused(f"{path}: no cell name")
    kind = data.get("kind")
    if kind not in LADDERS:
        raise Refused(f"{path}: kind {kind!r} is not {' or '.join(LADDERS)}, the kinds whose wells are known here")
    stages = data.get("stages")
    if not isinstance(stages, int) or isinstance(stages, bool) or stages < 1:
        raise Refused(f"{path}: no stage count")
    description = {"cell": cell.lower(), "kind": kind, "stages": stages}

    if kind == "conv_ladder":
        for table, key in (("pmos", "body"), ("nmos", "body"), ("dnwell", "ring")):
            description[f"{table}_{key}"] = named_net(data, path, table, key)
        return description

    if stages < 2:
        raise Refused(f"{path}: stages = {stages}, but an auxiliary-path ladder has a first and a last stage")
    for role, (stage_kind, has_ring, _, _) in AUX_PLACES.items():
        if role == "upper" and stages == 2:
            continue
        section = data.get(role)
        if not isinstance(section, dict):
            raise Refused(f"{path}: no [{role}] table, which a ladder of {stages} stages needs")
        if section.get("kind") != stage_kind:
            raise Refused(f"{path}: [{role}] kind is {section.get('kind')!r}, not {stage_kind}")
        stage = {"nmos_body": named_net(data, path, f"{role}.nmos", "body"),
                 "pmos_body": named_net(data, path, f"{role}.pmos", "body")}
        if has_ring:
            stage["ring"] = named_net(data, path, f"{role}.dnwell", "ring")
        elif "dnwell" in section:
            raise Refused(f"{path}: [{role}.dnwell] is given, but a {stage_kind} stage has no deep n-well")
        description[role] = stage
    return description


def named_net(data, path, table, key):
    section = data
    for part in table.split("."):
        section = section.get(part) if isinstance(section, dict) else None
    value = section.get(key) if isinstance(section, dict) else None
    if not isinstance(value, str) or not value:
        raise Refused(f"{path}: [{table}] names no {key} net")
    return value.lower()


def display(node):
    return "0" if node == GROUND else ".".join(node)


def junctions(subcircuits, description, netlist, design):
    cell = description["cell"]
    stages = description["stages"]
    node = resolver(top_binding(subcircuits, cell, netlist), (DUT,))
    instances = {card.name: card for card in subcircuits[cell]["cards"] if card.kind == "instance"}
    expected = [f"x{k}" for k in range(1, stages + 1)]
    if sorted(instances) != sorted(expected):
        raise Refused(f"{netlist}: {cell} holds instances {', '.join(sorted(instances)) or 'none'}, "
                      f"not x1 to x{stages} for the {stages} stages of {design}")
    if description["kind"] == "aux_ladder":
        return aux_junctions(subcircuits, description, netlist, design, node, instances, expected)

    # name, p side and n side of each junction, forward when the p side is higher
    found = []
    for k, name in enumerate(expected, 1):
        card = instances[name]
        ports = subcircuits[card.model]["ports"]

        def ladder(role):
            if role not in ports:
                raise Refused(f"{netlist}: stage {name} ({card.model}) has no port {role}, "
                              f"the well net that {design} names")
            return node(card.nets[ports.index(role)])

        nwell = ladder(description["pmos_body"])
        found.append((f"n-well of {name} ({description['pmos_body']}, {display(nwell)}) to substrate",
                      GROUND, nwell))
        if k == 1:
            continue
        pwell = ladder(description["nmos_body"])
        ring = ladder(description["dnwell_ring"])
        found.append((f"p-well of {name} ({description['nmos_body']}, {display(pwell)}) to deep n-well "
                      f"({description['dnwell_ring']}, {display(ring)})", pwell, ring))
        found.append((f"deep n-well of {name} ({description['dnwell_ring']}, {display(ring)}) to substrate",
                      GROUND, ring))
    return found


def aux_junctions(subcircuits, description, netlist, design, node, instances, expected):
    stages = description["stages"]
    found = []
    for k, name in enumerate(expected, 1):
        role = "first" if k == 1 else "last" if k == stages else "upper"
        stage_kind, has_ring, want_nwells, want_pwells = AUX_PLACES[role]
        stage = description[role]
        card = instances[name]
        subcircuit = subcircuits[card.model]
        where = f"{netlist}: stage {name} ({card.model})"
        local = resolver(dict(zip(subcircuit["ports"], (node(net) for net in card.nets))), (DUT, name))

        # every well is the body net of a transistor placed in the stage, apart from the ring
        nets = set(subcircuit["ports"])
        bodies = {"n": [], "p": []}
        for device in subcircuit["cards"]:
            if device.kind == "instance":
                raise Refused(f"{where} holds instance {device.name}, but the wells are read from "
                              "transistors placed in the stage itself")
            nets.update(device.nets)
            if device.kind == "transistor":
                polarity = device.model[len("sky130_fd_pr__")]
                if device.nets[3] not in bodies[polarity]:
                    bodies[polarity].append(device.nets[3])

        named = [("nmos", "body", stage["nmos_body"]), ("pmos", "body", stage["pmos_body"])]
        if has_ring:
            named.append(("dnwell", "ring", stage["ring"]))
        for table, key, net in named:
            if net not in nets:
                raise Refused(f"{where} has no port or net {net}, the [{role}.{table}] {key} of {design}")
        for polarity, table in (("n", "nmos"), ("p", "pmos")):
            if stage[f"{table}_body"] not in bodies[polarity]:
                raise Refused(f"{where} has no {table.upper()} with its body on {stage[f'{table}_body']}, "
                              f"the [{role}.{table}] body of {design}")

        ring = stage.get("ring")
        nwells = [net for net in bodies["p"] if net != ring]
        pwells = [net for net in bodies["n"] if local(net) != GROUND]
        if len(nwells) != want_nwells:
            raise Refused(f"{where} has PMOS bodies on {', '.join(nwells) or 'no net'} outside the deep n-well, "
                          f"but a {stage_kind} stage has {want_nwells} n-well{'s' if want_nwells > 1 else ''}")
        if len(pwells) != want_pwells:
            raise Refused(f"{where} has NMOS bodies on {', '.join(pwells) or 'no net'} off the substrate, "
                          f"but a {stage_kind} stage has {want_pwells or 'no'} isolated p-wells")

        for net in nwells:
            found.append((f"n-well of {name} ({net}, {display(local(net))}) to substrate", GROUND, local(net)))
        if not has_ring:
            continue
        for net in pwells:
            found.append((f"p-well of {name} ({net}, {display(local(net))}) to deep n-well "
                          f"({ring}, {display(local(ring))})", local(net), local(ring)))
        found.append((f"deep n-well of {name} ({ring}, {display(local(ring))}) to substrate",
                      GROUND, local(ring)))
    return found


# waveforms

def spellings(node):
    names = ["v(" + ".".join(node) + ")"]
    if len(node) > 2:
        names.append("v(" + node[0] + "." + "_".join(node[1:]) + ")")
    return names


class Voltages:
    def __init__(self, path):
        self.path = path
        self.vectors = read_raw(path)
        if "time" not in self.vectors:
            raise Refused(f"{path}: no time vector")
        self.time = self.vectors["time"]
        self.cache = {}

    def __call__(self, node):
        if node == GROUND:
            return np.zeros_like(self.time)
        if node not in self.cache:
            names = spellings(node)
            found = next((name for name in names if name in self.vectors), None)
            if found is None:
                raise Refused(f"{self.path}: no voltage of net {display(node)} ({' or '.join(names)})")
            self.cache[node] = self.vectors[found]
        return self.cache[node]


def worst(candidates, time):
    best = None
    for label, values in candidates:
        index = int(np.argmax(values))
        if best is None or values[index] > best[0]:
            best = (float(values[index]), label, float(time[index]))
    return best


def transistor_pairs(transistors, voltage):
    for name, nodes in transistors:
        terminal = dict(zip(TERMINALS, nodes))
        for first, second in PAIRS:
            yield f"{name} {first} to {second}", np.abs(voltage(terminal[first]) - voltage(terminal[second]))


def capacitor_plates(capacitors, voltage):
    for name, (top, bottom) in capacitors:
        yield f"{name} top to bottom", np.abs(voltage(top) - voltage(bottom))


def forward_biases(found, voltage):
    for label, p_side, n_side in found:
        yield label, voltage(p_side) - voltage(n_side)


def at(seconds):
    return f"at {seconds * 1e9:.3f} ns"


def print_stress(stress, plates):
    print(f"stress_v = {stress[0]:.6g}")
    print(f"worst transistor pair: {stress[1]}, {at(stress[2])}")
    # MIM capacitors are placed at out, above the 1.8 V thin-oxide rating, which is not theirs, so no row holds this figure
    print(f"stress_mim_v = {plates[0]:.6g}")
    print(f"worst MIM capacitor: {plates[1]}, {at(plates[2])}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--design", required=True)
    parser.add_argument("--raw", required=True)
    args = parser.parse_args(argv)

    step = args.netlist
    try:
        subcircuits = read_netlist(args.netlist)
        step = args.design
        description = read_description(args.design)
        step = args.netlist
        transistors, capacitors = flatten(subcircuits, description["cell"], args.netlist)
        found = junctions(subcircuits, description, args.netlist, args.design)
        step = args.raw
        voltage = Voltages(args.raw)
        stress = worst(transistor_pairs(transistors, voltage), voltage.time)
        plates = worst(capacitor_plates(capacitors, voltage), voltage.time)
        junction = worst(forward_biases(found, voltage), voltage.time)
    except Refused as refusal:
        print(f"device_stress: {refusal}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"device_stress: {step}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    print_stress(stress, plates)
    forward = junction[0] if junction[0] > 0 else 0.0
    print(f"junction_mv = {1e3 * forward:.6g}")
    if junction[0] > 0:
        print(f"worst forward junction: {junction[1]}, {at(junction[2])}")
    else:
        print(f"no junction forward-biased; least reverse bias {-1e3 * junction[0]:.6g} mV, "
              f"{junction[1]}, {at(junction[2])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
