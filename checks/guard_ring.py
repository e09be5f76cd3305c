#!/usr/bin/env python3
import argparse
import math
import os
import sys
import tomllib

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "cap2m": (97, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# rule values in um
RING_OUTSIDE = 0.4      # nwell.5a
RING_INSIDE = 1.03      # nwell.6
TAP_ENCLOSURE = 0.18    # difftap.10
LICON_REACH = 1.0
SUBSTRATE_MARGIN = 1.0

RING_ROLE = "vh"
SELECTOR_ROLE = "dnw"

# kinds whose deep n-well a selector pair holds, and kinds with a split n-well a half
SELECTOR_KINDS = ("split_stage_upper", "plain_stage_last")
SPLIT_KINDS = ("split_stage_first", "split_stage_upper")

# stage tables and stage count of an auxiliary-path ladder
AUX_LADDER = "aux_ladder"
AUX_PLACES = (("first", "split_stage_first"), ("upper", "split_stage_upper"),
              ("last", "plain_stage_last"))
AUX_STAGES = (2, 10)


class Refused(Exception):
    pass


def expected_dnwells(description):
    # a ladder has one deep n-well in every stage but the first
    if "dnwell" not in description:
        return 0
    if description["kind"] in ("conv_ladder", AUX_LADDER):
        return description["stages"] - 1
    return 1


def read_description(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise Refused(f"cannot read the description: {error.strerror or error}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise Refused(f"cannot parse the description: {error}")
    cell = data.get("cell")
    if not isinstance(cell, str) or not cell:
        raise Refused("the description has no cell name")
    if os.sep in cell or cell in (os.curdir, os.pardir):
        raise Refused(f"cell name {cell!r} is not a file name")
    kind = data.get("kind")
    description = {"cell": cell, "kind": kind}
    if kind == AUX_LADDER:
        return read_aux_ladder(data, description)
    if kind in SELECTOR_KINDS and "dnwell" not in data:
        raise Refused(f"a {kind} description needs a [dnwell] table with ring = \"{SELECTOR_ROLE}\"")
    if kind == "split_stage_first" and "dnwell" in data:
        raise Refused("a split_stage_first description has its NMOS on the substrate, "
                      "so it takes no [dnwell] table")
    if description["kind"] == "conv_ladder":
        stages = data.get("stages")
        if not isinstance(stages, int) or isinstance(stages, bool) or stages < 1:
            raise Refused("the ladder description gives no stage count")
        description["stages"] = stages
    if "dnwell" in data:
        table = data["dnwell"]
        if not isinstance(table, dict):
            raise Refused("[dnwell] is not a table")
        ring = table.get("ring")
        if not isinstance(ring, str) or not ring:
            raise Refused("[dnwell] names no ring net")
        description["dnwell"] = {"ring": ring}
        if kind in SELECTOR_KINDS:
            description["dnwell"]["sources"] = read_sources(table)
    return description


def read_sources(table, title="[dnwell]"):
    sources = table.get("sources")
    if sources is None:
        raise Refused(f"{title} names no selector sources (the two p-well nets)")
    if (not isinstance(sources, list) or len(sources) != 2
            or not all(isinstance(name, str) and name for name in sources)
            or sources[0] == sources[1]):
        raise Refused(f"{title} sources must name the two p-well nets, as [\"vla\", \"vlb\"], "
                      f"not {sources!r}")
    return tuple(sources)


def read_aux_ladder(data, description):
    least, most = AUX_STAGES
    stages = data.get("stages")
    if not isinstance(stages, int) or isinstance(stages, bool):
        raise Refused(f"the aux_ladder description gives no stage count "
                      f"(stages = {least} to {most})")
    if not least <= stages <= most:
        raise Refused(f"stages = {stages}, but an aux_ladder has {least} to {most} stages")
    if "dnwell" in data:
        raise Refused("an aux_ladder description gives its deep n-wells in [upper.dnwell] and "
                      "[last.dnwell], so it takes no [dnwell] table")

    for place, kind in AUX_PLACES:
        table = data.get(place)
        if place == "upper" and stages == 2:
            if table is not None:
                raise Refused("a ladder of 2 stages has no split upper stage, so it takes no "
                              "[upper] table")
            continue
        if not isinstance(table, dict):
            raise Refused(f"the aux_ladder description has no [{place}] table (its {kind})")
        if table.get("kind") != kind:
            raise Refused(f"[{place}] kind is {table.get('kind')!r}, the {place} stage of an "
                          f"aux_ladder is a {kind}")
        title = f"[{place}.dnwell]"
        if kind == "split_stage_first":
            if "dnwell" in table:
                raise Refused(f"[{place}] is a {kind}, which has its NMOS on the substrate, "
                              f"so it takes no {title} table")
            continue
        if "dnwell" not in table:
            raise Refused(f"[{place}] is a {kind} and needs a {title} table with "
                          f"ring = \"{SELECTOR_ROLE}\"")
        dnwell = table["dnwell"]
        if not isinstance(dnwell, dict):
            raise Refused(f"{title} is not a table")
        ring = dnwell.get("ring")
        if not isinstance(ring, str) or not ring:
            raise Refused(f"{title} names no ring net")
        if ring != SELECTOR_ROLE:
            raise Refused(f"{title} ring names {ring}, but a ring can only be on {SELECTOR_ROLE} "
                          f"in an aux_ladder description, where a selector pair holds it")
        read_sources(dnwell, title)

    # the p-well nets differ from stage to stage, so the check takes them from the layout
    description["stages"] = stages
    description["dnwell"] = {"ring": SELECTOR_ROLE, "sources": None}
    return description


def allowed_role(kind):
    return SELECTOR_ROLE if kind in SELECTOR_KINDS or kind == AUX_LADDER else RING_ROLE


def role_refusal(kind, role):
    allowed = allowed_role(kind)
    text = f"[dnwell] ring names {role}, but a ring can only be on {allowed}"
    if kind in SELECTOR_KINDS:
        return text + f" in a {kind} description, where a selector pair holds it"
    if role == SELECTOR_ROLE:
        where = f" in a {kind} description" if isinstance(kind, str) else ""
        return text + (f"{where} (a ring on {SELECTOR_ROLE} is held by selectors, "
                       f"in {' and '.join(SELECTOR_KINDS)} only)")
    return text


def um(value, dbu):
    return int(round(value / dbu))


def place(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


def first_point(region):
    # lowest-left vertex of the region, a point that lies on it
    best = None
    for polygon in region.each():
        for point in polygon.each_point_hull():
            if best is None or (point.x, point.y) < (best.x, best.y):
                best = point
    return best


def inner_point(polygon):
    trapezoid = polygon.decompose_trapezoids()[0]
    points = list(trapezoid.each_point())
    x = sum(p.x for p in points) / len(points)
    y = sum(p.y for p in points) / len(points)
    return db.Point(int(round(x)), int(round(y)))


def disc(radius, vertices=128):
    return db.Polygon([db.Point(int(round(radius * math.cos(2 * math.pi * k / vertices))),
                                int(round(radius * math.sin(2 * math.pi * k / vertices))))
                       for k in range(vertices)])


def load_layout(path, cell_name):
    if not os.path.isfile(path):
        raise Refused("no such file")
    if os.path.getsize(path) == 0:
        raise Refused("the file is empty")
    source = db.Layout()
    try:
        source.read(path)
    except RuntimeError as error:
        raise Refused(f"cannot read the GDS: {str(error).split(' in Layout.read')[0]}")
    cell = source.cell(cell_name)
    if cell is None:
        raise Refused(f"the GDS has no cell {cell_name}")

    # flat copy of the drawn layers, polygons only, so that no text reaches the extraction
    work = db.Layout()
    work.dbu = source.dbu
    top = work.create_cell(cell_name)
    for layer, datatype in LAYERS.values():
        target = work.layer(layer, datatype)
        index = source.find_layer(layer, datatype)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
        top.shapes(target).insert(db.Region(shapes))
    if top.bbox().empty():
        raise Refused(f"cell {cell_name} holds no shapes on the drawn layers")
    return work, top


class Stage:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.flat = {name: db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()
                     for name, pair in LAYERS.items()}
        self.l2n = None

    def dnwells(self):
        polygons = list(self.flat["dnwell"].each())
        polygons.sort(key=lambda p: (p.bbox().left, p.bbox().bottom))
        return polygons

    # net tracing
    def extract(self):
        layout, top = self.layout, self.top
        area = layout.insert_layer(db.LayerInfo())
        margin = um(SUBSTRATE_MARGIN, self.dbu)
        corner = top.bbox().p1 - db.Vector(margin // 2, margin // 2)
        top.shapes(area).insert(top.bbox().enlarged(margin, margin))

        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        drawn = {name: l2n.make_polygon_layer(layout.layer(*pair), name)
                 for name, pair in LAYERS.items()}
        extent = l2n.make_polygon_layer(area, "extent")

        nwell, dnwell, tap, diff = drawn["nwell"], drawn["dnwell"], drawn["tap"], drawn["diff"]
        poly, nsdm, psdm = drawn["poly"], drawn["nsdm"], drawn["psdm"]
        layers = dict(drawn)
        layers["pwell"] = dnwell - nwell
        layers["substrate"] = extent - nwell - dnwell
        layers["pbody"] = extent - nwell
        layers["ntap"] = tap & nsdm
        layers["ptap"] = tap & psdm
        gate = diff & poly
        layers["ngate"] = gate & nsdm
        layers["pgate"] = gate & psdm
        layers["nsd"] = (diff & nsdm) - poly
        layers["psd"] = (diff & psdm) - poly
        # via3 over capm joins the top plate to met4, elsewhere it joins met3 to met4
        layers["via3_capm"] = drawn["via3"] & drawn["capm"]
        layers["via3_met3"] = drawn["via3"] - drawn["capm"]
        # and via4 over cap2m likewise joins that top plate to met5
        layers["via4_cap2m"] = drawn["via4"] & drawn["cap2m"]
        layers["via4_met4"] = drawn["via4"] - drawn["cap2m"]
        for name in ("pwell", "substrate", "pbody", "ntap", "ptap", "ngate", "pgate",
                     "nsd", "psd", "via3_capm", "via3_met3", "via4_cap2m", "via4_met4"):
            l2n.register(layers[name], name)

        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"),
                            {"SD": layers["nsd"], "G": layers["ngate"], "P": poly,
                             "W": layers["pbody"]})
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                            {"SD": layers["psd"], "G": layers["pgate"], "P": poly, "W": nwell})

        joins = [
            ("nwell", "dnwell"), ("ntap", "nwell"),
            ("pbody", "pwell"), ("pbody", "substrate"), ("ptap", "pbody"),
            ("licon", "ntap"), ("licon", "ptap"), ("licon", "nsd"), ("licon", "psd"),
            ("licon", "poly"), ("li", "licon"), ("mcon", "li"), ("met1", "mcon"),
            ("via1", "met1"), ("met2", "via1"), ("via2", "met2"), ("met3", "via2"),
            ("via3_met3", "met3"), ("met4", "via3_met3"),
            ("via3_capm", "capm"), ("met4", "via3_capm"),
            ("via4_met4", "met4"), ("met5", "via4_met4"),
            ("via4_cap2m", "cap2m"), ("met5", "via4_cap2m"),
        ]
        for name in {name for pair in joins for name in pair}:
            l2n.connect(layers[name])
        for first, second in joins:
            l2n.connect(layers[first], layers[second])
        l2n.connect_global(layers["substrate"], "gnd")
        l2n.extract_netlist()
        netlist = l2n.netlist()
        netlist.combine_devices()

        self.l2n = l2n
        self.layers = layers
        self.circuit = netlist.circuit_by_name(top.name)
        self.substrate = self.probe("pbody", corner)
        if self.substrate is None:
            raise Refused("the substrate could not be traced")
        self.devices = []
        for device in self.circuit.each_device():
            kind = device.device_class().name
            terminals = {}
            for terminal in ("S", "D", "G", "B"):
                index = device.device_class().terminal_id(terminal)
                net = device.net_for_terminal(index)
                terminals[terminal] = net.cluster_id if net is not None else None
            self.devices.append((kind, terminals))

    def probe(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], point)
        return None if net is None else net.cluster_id

    def terminal_count(self, net):
        return self.circuit.net_by_cluster_id(net).terminal_count()

    def channels_on(self, net, kind=None):
        # source and drain as an unordered pair, as the extraction orients them at random
        return [(device_kind, terminals, {terminals["S"], terminals["D"]})
                for device_kind, terminals in self.devices
                if net in (terminals["S"], terminals["D"])
                and (kind is None or device_kind == kind)]


def resolve_roles(stage, pwell_nets):
    nmos = [(t, c) for t, c in switching(stage, "NMOS") if t["B"] in pwell_nets]
    if not nmos:
        raise Refused("cannot resolve vl: no NMOS in the isolated p-well")
    common = set.intersection(*(channel for _, channel in nmos))
    if len(common) != 1:
        count = "no" if not common else "two" if len(common) == 2 else str(len(common))
        raise Refused(f"cannot resolve vl: {count} source or drain nets common to "
                      f"the {len(nmos)} NMOS of the isolated p-well")
    vl = common.pop()
    drains = set.union(*(channel for _, channel in nmos)) - {vl}
    if not drains:
        raise Refused("cannot resolve the drains: the NMOS of the isolated p-well have "
                      "every source and drain on vl")

    candidates = set()
    for _, channel in switching(stage, "PMOS"):
        if channel & drains:
            candidates |= channel - drains
    if len(candidates) != 1:
        count = "no" if not candidates else "two" if len(candidates) == 2 else str(len(candidates))
        raise Refused(f"cannot resolve vh: {count} candidate nets among the PMOS on the drains")
    return {"vl": vl, "drains": drains, "vh": candidates.pop()}


def check_dnwell(stage, dnwell, role, sources=None, stages=1, others=()):
    dbu = stage.dbu
    flat = stage.flat
    nwell = flat["nwell"]
    well = db.Region(dnwell)
    reasons = []

    # n-well ring over the edge
    band = well.sized(um(RING_OUTSIDE, dbu)) - well.sized(-um(RING_INSIDE, dbu))
    ring_well = nwell.interacting(db.Edges(dnwell))
    if ring_well.is_empty():
        return ["no closed n-well ring over its edge: no n-well over the edge"]
    uncovered = band - nwell
    if not uncovered.is_empty():
        point = first_point(uncovered)
        piece = uncovered.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        inside = not (piece & well).is_empty()
        outside = not (piece - well).is_empty()
        if inside and outside:
            what = "gap in the n-well"
        elif outside:
            what = f"n-well reaches less than {RING_OUTSIDE:.2f} um outside the edge (nwell.5a)"
        else:
            what = f"n-well reaches less than {RING_INSIDE:.2f} um inside the edge (nwell.6)"
        reasons.append(f"no closed n-well ring over its edge: {what} at {place(point, dbu)}")

    # n-tap loop in the ring n-well
    pwell = well - nwell
    ring_tap = (flat["tap"] & flat["nsdm"]).merged().interacting(ring_well)
    if ring_tap.is_empty():
        reasons.append("no n-tap in the ring n-well")
    else:
        short = ring_tap - ring_well.sized(-um(TAP_ENCLOSURE, dbu))
        if not short.is_empty():
            reasons.append(f"n-tap enclosed by the ring n-well by less than {TAP_ENCLOSURE:.2f} um "
                           f"(difftap.10) at {place(first_point(short), dbu)}")
        holes = ring_tap.holes()
        if holes.is_empty() or not (pwell - holes).is_empty():
            gap = locate_gap(ring_tap, pwell, holes.is_empty())
            where = f" (gap at {place(gap, dbu)})" if gap is not None else ""
            reasons.append(f"n-tap of the ring does not close round the isolated p-well{where}")

        # contacts along the ring n-tap
        contacts = flat["licon"] & ring_tap
        if contacts.is_empty():
            reasons.append("no licon on the ring n-tap")
        else:
            reach = contacts.minkowski_sum(disc(um(LICON_REACH, dbu)))
            far = ring_tap - reach
            if not far.is_empty():
                reasons.append(f"ring n-tap more than {LICON_REACH:.1f} um from a licon "
                               f"at {place(first_point(far), dbu)}")

    # ring net against the named role
    if role is None:
        return reasons
    ring = stage.probe("dnwell", inner_point(dnwell))
    if ring is None:
        reasons.append("the deep n-well could not be traced")
        return reasons
    if role == SELECTOR_ROLE:
        reasons.extend(check_selector_ring(stage, ring, pwell, sources, stages, others))
        return reasons
    if ring == stage.substrate:
        reasons.append(f"ring is on gnd (the substrate), the description names {role}")
        return reasons
    if stage.terminal_count(ring) == 0:
        reasons.append(f"ring is floating, the description names {role}")
        return reasons
    pwell_nets = {stage.probe("pbody", inner_point(p)) for p in pwell.each()} - {None}
    try:
        roles = resolve_roles(stage, pwell_nets)
    except Refused as refusal:
        reasons.append(str(refusal))
        return reasons
    if ring == roles[role]:
        return reasons
    if ring == roles["vl"]:
        where = "on vl"
    elif ring in roles["drains"]:
        where = "on a drain"
    else:
        where = "on another net"
    reasons.append(f"ring is {where}, the description names {role}")
    return reasons


def switching(stage, kind):
    # devices that can conduct, which leaves out dummies and diode-connected devices
    for device_kind, terminals in stage.devices:
        ends = {terminals["S"], terminals["D"]}
        if device_kind == kind and None not in ends and len(ends) == 2 and terminals["G"] not in ends:
            yield terminals, ends


def pumped_pairs(stage):
    # each drain of a cross-coupled NMOS pair, with the drains that gate it
    pairs = {(terminals["G"], end) for terminals, ends in switching(stage, "NMOS") for end in ends}
    partners = {}
    for gate, end in pairs:
        if (end, gate) in pairs:
            partners.setdefault(end, set()).add(gate)
    return partners


def main_pmos(stage, partners):
    # (pumped node, output half, body) of each PMOS between a pumped node and its output,
    # gated by the other pumped node of its pair
    found = []
    for terminals, ends in switching(stage, "PMOS"):
        node = {end for end in ends if terminals["G"] in partners.get(end, ())}
        if len(node) == 1:
            found.append((*node, *(ends - node), terminals["B"]))
    return found


def selector_reach(stage, net):
    reached = set()
    for _, _, ends in stage.channels_on(net, "PMOS"):
        reached |= ends - {net}
    return reached


def selector_fault(stage, net, wanted, name, wanted_text):
    reached = selector_reach(stage, net)
    missing = wanted - reached
    extra = reached - wanted
    plural = "" if len(extra) == 1 else "s"
    if not reached:
        return f"{name} is on no selector pair: no PMOS joins it to {wanted_text}"
    if missing == wanted:
        return (f"{name} is on another net: the PMOS on it reach {len(extra)} other net{plural} "
                f"and none of {wanted_text}")
    if missing and extra:
        return (f"a selector source is on another net: the PMOS on the {name} reach "
                f"{len(wanted) - len(missing)} of {wanted_text} and {len(extra)} other net{plural}")
    if missing:
        return (f"the selector pair is incomplete: the PMOS on the {name} reach only "
                f"{len(wanted) - len(missing)} of {wanted_text}")
    if extra:
        return (f"{name} is on another net: besides its selector pair, PMOS join it to "
                f"{len(extra)} net{plural} other than {wanted_text}")
    return None


def pwell_nets(stage, pwell):
    # each isolated p-well net with the first of its polygons
    wells = {}
    for polygon in pwell.each():
        net = stage.probe("pbody", inner_point(polygon))
        if net is not None:
            wells.setdefault(net, polygon)
    return wells


def check_selector_ring(stage, ring, pwell, sources, stages=1, others=()):
    names = f" ({' and '.join(sources)})" if sources else ""
    named = f", the description names {SELECTOR_ROLE}"
    if ring == stage.substrate:
        return [f"ring is on gnd (the substrate){named}"]

    wells = pwell_nets(stage, pwell)
    if len(wells) != 2:
        return [f"it holds {len(wells)} isolated p-well net{'' if len(wells) == 1 else 's'}, "
                f"but a ring on {SELECTOR_ROLE} needs exactly two{names}"]
    if ring in wells:
        where = place(wells[ring].bbox().p1, stage.dbu)
        which = f"{' or '.join(sources)}, " if sources else ""
        return [f"ring is on one of its p-well nets ({which}the p-well at {where}){named}"]

    if not stage.channels_on(ring):
        return [f"ring is floating: no source or drain of any device reaches it{named}"]
    partners = pumped_pairs(stage)
    if len(partners) == 2 * stages:
        if ring in partners:
            return [f"ring is on a pumped node (an NMOS drain){named}"]
        if ring in {output for _, output, _ in main_pmos(stage, partners)}:
            whose = "the stage" if stages == 1 else "a stage"
            return [f"ring is on an output of {whose} (a main PMOS source){named}"]
    reached = selector_reach(stage, ring)
    for corner, nets in others:
        if len(nets) == 2 and nets != set(wells) and nets <= reached:
            return [f"ring is on another stage's selector output (that of the deep n-well at "
                    f"{place(corner, stage.dbu)}){named}"]
    if stage.channels_on(ring, "NMOS"):
        return [f"ring is on an NMOS source or drain{named}"]

    fault = selector_fault(stage, ring, set(wells), "ring", f"its p-well nets{names}")
    return [] if fault is None else [fault]


def plain_well(net, mains, partners):
    # both halves of one pumped pair driving one output, with the well on that output
    halves = {(node, output) for node, output, body in mains if body == net}
    nodes = {node for node, _ in halves}
    if len(halves) != 2 or {output for _, output in halves} != {net} or len(nodes) != 2:
        return False
    first, second = nodes
    return second in partners[first]


def check_split_wells(stage, stages=1):
    partners = pumped_pairs(stage)
    if len(partners) != 2 * stages:
        has = "a split stage has two"
        if stages > 1:
            has = f"a ladder of {stages} stages has {2 * stages}"
        return [f"cannot resolve the pumped nodes: {len(partners)} nets are drains of a "
                f"cross-coupled NMOS pair, {has}"]
    mains = main_pmos(stage, partners)

    # wells that metal joins count once, at their lowest-left polygon
    outside = stage.flat["nwell"].not_interacting(stage.flat["dnwell"])
    wells = {}
    for polygon in sorted(outside.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        net = stage.probe("nwell", inner_point(polygon))
        if net is None:
            return [f"the n-well at {place(polygon.bbox().p1, stage.dbu)} could not be traced"]
        wells.setdefault(net, polygon)
    holders = [(net, polygon) for net, polygon in wells.items()
               if any(body == net for _, _, body in mains)]
    if stages > 1:
        # the plain last stage's n-well on out is no split n-well, and is left unjudged here
        # as it is for a plain_stage_last on its own
        holders = [(net, polygon) for net, polygon in holders
                   if not plain_well(net, mains, partners)]
    expected = 2 if stages == 1 else 2 * (stages - 1)
    if len(holders) != expected:
        verb = "holds" if len(holders) == 1 else "hold"
        start = (f"{len(holders)} n-well{'' if len(holders) == 1 else 's'} outside the deep "
                 f"n-wells {verb}")
        if stages == 1:
            return [f"{start} a main PMOS, a split stage has exactly two (one for each half)"]
        return [f"{start} the main PMOS of a split half, a ladder of {stages} stages has exactly "
                f"{expected} (one for each half of stages 1 to {stages - 1})"]

    reasons = []
    held = []
    for net, polygon in holders:
        where = f"n-well at {place(polygon.bbox().p1, stage.dbu)}"
        halves = {(node, output) for node, output, body in mains if body == net}
        if len(halves) != 1:
            reasons.append(f"{where}: it holds the main PMOS of {len(halves)} halves, "
                           f"a split n-well holds one")
            continue
        node, output = halves.pop()
        held.append(node)
        reason = split_well_fault(stage, net, node, output, partners, mains)
        if reason is not None:
            reasons.append(f"{where}: {reason}")
    if len(held) != len(set(held)):
        which = "both" if stages == 1 else "two"
        reasons.append(f"{which} split n-wells hold the main PMOS of the same pumped node")
    return reasons


def split_well_fault(stage, net, node, output, partners, mains):
    tail = ", not on the common drain of a selector pair between its pumped node and its output half"
    if net == stage.substrate:
        return "n-well is on gnd (the substrate)" + tail
    if net == output:
        return "n-well is on its output half alone" + tail
    if net == node:
        return "n-well is on its pumped node alone" + tail
    if not stage.channels_on(net):
        return "n-well is floating: no source or drain of any device reaches it"
    if net in partners:
        if net in partners[node]:
            return "n-well is on the other half's pumped node" + tail
        return "n-well is on another stage's pumped node" + tail
    if net in {other_output for _, other_output, _ in mains}:
        if any(other in partners[node] and other_output == net for other, other_output, _ in mains):
            return "n-well is on the other half's output" + tail
        return "n-well is on another stage's output" + tail
    if stage.channels_on(net, "NMOS"):
        return "n-well is on an NMOS source or drain" + tail
    return selector_fault(stage, net, {node, output}, "n-well",
                          "its two nets (pumped node and output half)")


def locate_gap(tap, pwell, open_loop):
    # close the tap with growing sizes until it rings the p-well, the filler is the gap
    if not open_loop and pwell.is_empty():
        return None
    size = 250
    while size <= 16000:
        closed = tap.sized(size).sized(-size)
        holes = closed.holes()
        if not holes.is_empty() and (pwell - holes).is_empty():
            filler = closed - tap
            return first_point(filler) if not filler.is_empty() else None
        size *= 2
    return None


def check_file(description_path, gds_dir):
    failures = []
    try:
        description = read_description(description_path)
    except Refused as refusal:
        return [f"FAIL {description_path}: {refusal}"], None
    except Exception as error:
        return [f"FAIL {description_path}: check error, {type(error).__name__}: {error}"], None
    gds = os.path.join(gds_dir, description["cell"] + ".gds")

    try:
        layout, top = load_layout(gds, description["cell"])
        stage = Stage(layout, top)
        wells = stage.dnwells()
        expected = expected_dnwells(description)
        if len(wells) != expected:
            failures.append(f"FAIL {gds}: {count_text(len(wells))}, the description expects {expected}")

        kind = description["kind"]
        role = None
        sources = None
        if "dnwell" in description:
            role = description["dnwell"]["ring"]
            sources = description["dnwell"].get("sources")
            if role != allowed_role(kind):
                failures.append(f"FAIL {description_path}: {role_refusal(kind, role)}")
                role = None
        elif wells:
            failures.append(f"FAIL {gds}: the description has no [dnwell], so no ring net to check")

        ladder = kind == AUX_LADDER
        stages = description["stages"] if ladder else 1
        if (wells and role is not None) or kind in SPLIT_KINDS or ladder:
            stage.extract()
        # p-well nets of every deep n-well, which tell the selector outputs of the stages apart
        isolated = []
        if ladder:
            isolated = [(dnwell.bbox().p1,
                         set(pwell_nets(stage, db.Region(dnwell) - stage.flat["nwell"])))
                        for dnwell in wells]
        for dnwell in wells:
            corner = dnwell.bbox().p1
            others = [(other, nets) for other, nets in isolated if other != corner]
            for reason in check_dnwell(stage, dnwell, role, sources, stages, others):
                failures.append(f"FAIL {gds}: deep n-well at {place(corner, stage.dbu)}: {reason}")
        if kind in SPLIT_KINDS or ladder:
            for reason in check_split_wells(stage, stages):
                failures.append(f"FAIL {gds}: {reason}")
    except Refused as refusal:
        failures.append(f"FAIL {gds}: {refusal}")
        return failures, None
    except Exception as error:
        failures.append(f"FAIL {gds}: check error, {type(error).__name__}: {error}")
        return failures, None
    if failures:
        return failures, None
    summary = count_text(len(wells))
    if description["kind"] in SPLIT_KINDS:
        summary += ", 2 split n-wells"
    elif description["kind"] == AUX_LADDER:
        summary += f", {2 * (stages - 1)} split n-wells"
    return [], f"ok {gds}: {summary}"


def count_text(count):
    return f"{count} deep n-well" + ("" if count == 1 else "s")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("descriptions", nargs="+")
    parser.add_argument("--gds-dir", required=True)
    args = parser.parse_args()

    total = 0
    for path in args.descriptions:
        failures, passed = check_file(path, args.gds_dir)
        for line in failures:
            print(line)
        total += len(failures)
        if passed:
            print(passed)
    if total:
        print(f"guard rings: FAIL ({total} failure{'' if total == 1 else 's'})")
        return 1
    print("guard rings: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
