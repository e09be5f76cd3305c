#!/usr/bin/env python3
import argparse
import os
import sys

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
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# deep n-well of the stage, in nm
DNWELL = db.Box(0, 0, 14000, 10000)
TAP_WIDTH = 600
LICON = 170
LICON_PITCH = 510
RING_PAD_X = 13000

# one met3 bus a net, risers on met2
BUSES = ["gnd", "vl", "vh", "a", "b", "vh2", "a2", "b2"]
BUS_BOTTOM = 14000
BUS_PITCH = 1000
BUS_WIDTH = 400
BUS_LEFT = -6000
BUS_RIGHT = 41000

# (x, kind, source, gate, drain)
NMOS = [(2500, "n", "vl", "b", "a"), (6500, "n", "vl", "a", "b"), (10000, "n", "vl", "vl", "vl")]
PMOS = [(18500, "p", "vh", "b", "a"), (22500, "p", "vh", "a", "b"),
        (31500, "p", "vh2", "b2", "a2"), (35500, "p", "vh2", "a2", "b2")]
PMOS_WELLS = [(db.Box(17000, 1000, 27000, 8000), 25500, "vh"),
              (db.Box(30000, 1000, 40000, 8000), 38500, "vh2")]
PWELL_TAP = (5000, 6300, "vl")
SUBSTRATE_TAP = (-4500, 3300, "gnd")
EXTRA_DNWELL = db.Box(-14000, 0, -9000, 5000)

# a MIM capacitor between the ring and vh, under the buses
MIM_PLATE = db.Box(12000, 11500, 14000, 13500)
MIM_TOP = db.Box(12300, 11800, 13700, 13200)

LABEL_TEXTTYPE = 5

DEFAULTS = {
    "dnwell": True,
    "extra_dnwell": False,
    "ring": True,
    "ring_out": 800,
    "ring_in": 1600,
    "tap_side": "outer",
    "tap_enclosure": 300,
    "nwell_gap": False,
    "tap_gap": False,
    "bare_side": False,
    "tie": "vh",
    "ring_label": False,
    "nmos": True,
    "hierarchy": False,
    "table": True,
    "role": "vh",
    "stages": None,
}

# name, changes from the defaults, outcome, phrase
CASES = [
    ("clean", {}, "pass", "ok {gds}: 1 deep n-well"),
    ("ring_out_400", {"ring_out": 400}, "pass", "ok {gds}: 1 deep n-well"),
    ("ring_out_395", {"ring_out": 395}, "fail",
     "no closed n-well ring over its edge: n-well reaches less than 0.40 um outside the edge"),
    ("ring_in_1030", {"ring_in": 1030}, "pass", "ok {gds}: 1 deep n-well"),
    ("ring_in_1025", {"ring_in": 1025}, "fail",
     "no closed n-well ring over its edge: n-well reaches less than 1.03 um inside the edge"),
    ("tap_out_180", {"tap_enclosure": 180}, "pass", "ok {gds}: 1 deep n-well"),
    ("tap_out_175", {"tap_enclosure": 175}, "fail",
     "n-tap enclosed by the ring n-well by less than 0.18 um"),
    ("tap_in_180", {"tap_side": "inner", "tap_enclosure": 180}, "pass", "ok {gds}: 1 deep n-well"),
    ("tap_in_175", {"tap_side": "inner", "tap_enclosure": 175}, "fail",
     "n-tap enclosed by the ring n-well by less than 0.18 um"),
    ("nwell_gap", {"nwell_gap": True}, "fail",
     "no closed n-well ring over its edge: gap in the n-well"),
    ("tap_gap", {"tap_gap": True}, "fail", "n-tap of the ring does not close round the isolated p-well"),
    ("bare_side", {"bare_side": True}, "fail", "ring n-tap more than 1.0 um from a licon"),
    ("no_ring", {"ring": False}, "fail", "no closed n-well ring over its edge"),
    ("ring_floating", {"tie": None}, "fail", "ring is floating"),
    ("ring_on_gnd", {"tie": "gnd"}, "fail", "ring is on gnd"),
    ("ring_on_vl", {"tie": "vl"}, "fail", "ring is on vl"),
    ("ring_on_drain", {"tie": "a"}, "fail", "ring is on a drain"),
    ("clean_in_hierarchy", {"hierarchy": True}, "pass", "ok {gds}: 1 deep n-well"),
    ("ring_on_gnd_in_hierarchy", {"tie": "gnd", "hierarchy": True}, "fail", "ring is on gnd"),
    ("ring_on_next_vh", {"tie": "vh2"}, "fail", "ring is on another net"),
    ("ring_floating_labelled", {"tie": None, "ring_label": True}, "fail", "ring is floating"),
    ("ring_through_mim", {"tie": "mim"}, "fail", "ring is floating"),
    ("no_stage_nmos", {"nmos": False}, "fail", "cannot resolve vl: no NMOS in the isolated p-well"),
    ("two_dnwells", {"extra_dnwell": True}, "fail", "2 deep n-wells, the description expects 1"),
    ("no_dnwell", {"dnwell": False}, "fail", "0 deep n-wells, the description expects 1"),
    ("unexpected_dnwell", {"table": False}, "fail", "1 deep n-well, the description expects 0"),
    ("first_stage", {"dnwell": False, "ring": False, "table": False}, "pass",
     "ok {gds}: 0 deep n-wells"),
    ("role_vl", {"role": "vl"}, "fail", "[dnwell] ring names vl, but a ring can only be on vh"),
    ("ladder_of_two", {"stages": 2}, "pass", "ok {gds}: 1 deep n-well"),
    ("ladder_of_three", {"stages": 3}, "fail", "1 deep n-well, the description expects 2"),
]


class Drawing:
    def __init__(self, name, hierarchy):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        if hierarchy:
            # the stage one level down, mirrored and moved, to exercise the flattening
            top = self.cell
            self.cell = self.layout.create_cell(name + "_core")
            top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(db.Trans.M90, 50000, -7000)))
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def add(self, layer, shape):
        self.cell.shapes(self.index[layer]).insert(shape)

    def square(self, layer, x, y, size):
        half = size // 2
        self.add(layer, db.Box(x - half, y - half, x + half, y + half))

    def riser(self, x, y, net):
        # li, mcon and met1 over a licon, then via1, a met2 riser and via2 onto the bus
        self.square("li", x, y, 370)
        self.square("mcon", x, y, 170)
        self.square("met1", x, y, 470)
        self.square("via1", x, y, 150)
        bus = BUS_BOTTOM + BUS_PITCH * BUSES.index(net)
        self.add("met2", db.Box(x - 150, y - 150, x + 150, bus + BUS_WIDTH))
        self.square("via2", x, bus + BUS_WIDTH // 2, 150)

    def contact(self, x, y, net):
        self.square("licon", x, y, LICON)
        self.riser(x, y, net)

    def mos(self, x, kind, source, gate, drain):
        self.add("diff", db.Box(x, 3000, x + 2000, 4000))
        self.add("poly", db.Box(x + 900, 2700, x + 1100, 4700))
        self.add("poly", db.Box(x + 800, 4300, x + 1200, 4700))
        self.add("nsdm" if kind == "n" else "psdm", db.Box(x - 200, 2800, x + 2200, 4200))
        self.contact(x + 385, 3500, source)
        self.contact(x + 1000, 4500, gate)
        self.contact(x + 1615, 3500, drain)

    def tap(self, x, y, kind, net):
        box = db.Box(x - 500, y - 300, x + 500, y + 300)
        self.add("tap", box)
        self.add("nsdm" if kind == "n" else "psdm", box.enlarged(125, 125))
        self.contact(x, y, net)

    def label(self, layer, x, y, name):
        # texts on the drawing and on the label datatype, neither of which the check may read
        pair = LAYERS[layer]
        for datatype in (pair[1], LABEL_TEXTTYPE):
            index = self.layout.layer(pair[0], datatype)
            self.cell.shapes(index).insert(db.Text(name, db.Trans(x, y)))

    def write(self, path):
        self.layout.write(path)


def loop(outer, inner):
    region = db.Region(DNWELL)
    return region.sized(outer) - region.sized(inner)


def licon_centres(offset):
    # corners and evenly spaced points along the rectangle at offset from the deep n-well edge
    left, bottom = DNWELL.left - offset, DNWELL.bottom - offset
    right, top = DNWELL.right + offset, DNWELL.top + offset
    centres = []
    for start, end in (((left, bottom), (right, bottom)), ((right, bottom), (right, top)),
                       ((right, top), (left, top)), ((left, top), (left, bottom))):
        length = abs(end[0] - start[0]) + abs(end[1] - start[1])
        steps = -(-length // LICON_PITCH)
        for step in range(steps):
            x = start[0] + (end[0] - start[0]) * step // steps
            y = start[1] + (end[1] - start[1]) * step // steps
            centres.append((x - x % 5, y - y % 5, (start, end)))
    return centres


def draw_ring(drawing, case):
    ring_out, ring_in = case["ring_out"], case["ring_in"]
    if case["tap_side"] == "outer":
        tap_outer = ring_out - case["tap_enclosure"]
    else:
        tap_outer = -ring_in + case["tap_enclosure"] + TAP_WIDTH
    tap_inner = tap_outer - TAP_WIDTH
    centre = tap_outer - TAP_WIDTH // 2

    well = loop(ring_out, -ring_in)
    if case["nwell_gap"]:
        well -= db.Region(db.Box(-ring_out - 100, 4500, ring_in + 100, 5500))
    drawing.add("nwell", well)

    tap = loop(tap_outer, tap_inner)
    gap = db.Box(-tap_outer - 100, 4700, -tap_inner + 100, 5300)
    if case["tap_gap"]:
        tap -= db.Region(gap)
    drawing.add("tap", tap)
    drawing.add("nsdm", tap.sized(125))

    for x, y, (start, end) in licon_centres(centre):
        square = db.Box(x - LICON // 2, y - LICON // 2, x + LICON // 2, y + LICON // 2)
        if case["tap_gap"] and square.overlaps(gap):
            continue
        right = DNWELL.right + centre
        if case["bare_side"] and start[0] == end[0] == right and y not in (start[1], end[1]):
            continue
        drawing.add("licon", square)
    drawing.add("li", loop(centre + 185, centre - 185))

    pad_y = DNWELL.top + centre
    if case["tie"] is None:
        drawing.square("mcon", RING_PAD_X, pad_y, 170)
        drawing.square("met1", RING_PAD_X, pad_y, 470)
    elif case["tie"] == "mim":
        draw_mim_tie(drawing, pad_y)
    else:
        drawing.riser(RING_PAD_X, pad_y, case["tie"])
    if case["ring_label"]:
        drawing.label("met1", RING_PAD_X, pad_y, "vh")
        drawing.label("li", RING_PAD_X, pad_y, "vh")


def draw_mim_tie(drawing, pad_y):
    # ring to the bottom plate, top plate to vh through met4: joined only across the capacitor
    x = RING_PAD_X
    drawing.square("li", x, pad_y, 370)
    drawing.square("mcon", x, pad_y, 170)
    drawing.square("met1", x, pad_y, 470)
    drawing.square("via1", x, pad_y, 150)
    drawing.add("met2", db.Box(x - 150, pad_y - 150, x + 150, 12150))
    drawing.square("via2", x, 12000, 150)
    drawing.add("met3", MIM_PLATE)
    drawing.add("capm", MIM_TOP)
    drawing.square("via3", x, 12800, 200)
    bus = BUS_BOTTOM + BUS_PITCH * BUSES.index("vh")
    drawing.add("met4", db.Box(x - 200, 12600, x + 200, bus + BUS_WIDTH))
    drawing.square("via3", x, bus + BUS_WIDTH // 2, 200)


def draw(case, name, folder):
    drawing = Drawing(name, case["hierarchy"])
    if case["dnwell"]:
        drawing.add("dnwell", DNWELL)
    if case["extra_dnwell"]:
        drawing.add("dnwell", EXTRA_DNWELL)
    if case["ring"]:
        draw_ring(drawing, case)

    for device in (NMOS if case["nmos"] else []) + PMOS:
        drawing.mos(*device)
    for box, tap_x, net in PMOS_WELLS:
        drawing.add("nwell", box)
        drawing.tap(tap_x, 6300, "n", net)
    drawing.tap(PWELL_TAP[0], PWELL_TAP[1], "p", PWELL_TAP[2])
    drawing.tap(SUBSTRATE_TAP[0], SUBSTRATE_TAP[1], "p", SUBSTRATE_TAP[2])
    for number in range(len(BUSES)):
        bottom = BUS_BOTTOM + BUS_PITCH * number
        drawing.add("met3", db.Box(BUS_LEFT, bottom, BUS_RIGHT, bottom + BUS_WIDTH))
        drawing.label("met3", BUS_LEFT + 200, bottom + BUS_WIDTH // 2, BUSES[number])
    drawing.write(os.path.join(folder, name + ".gds"))

    if case["stages"] is None:
        lines = [f'cell = "{name}"', 'kind = "conv_stage"']
    else:
        lines = [f'cell = "{name}"', 'kind = "conv_ladder"', f'stages = {case["stages"]}']
    lines += ["", "[nmos]", 'device = "sky130_fd_pr__nfet_01v8_lvt"', 'body = "vl"']
    if case["table"]:
        lines += ["", "[dnwell]", f'ring = "{case["role"]}"', 'guard = "gnd"']
    with open(os.path.join(folder, name + ".toml"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    args = parser.parse_args()
    os.makedirs(args.folder, exist_ok=True)

    rows = []
    for name, changes, outcome, phrase in CASES:
        case = dict(DEFAULTS, **changes)
        draw(case, name, args.folder)
        rows.append(f"{name}\t{outcome}\t{phrase}")
    with open(os.path.join(args.folder, "cases.tsv"), "w") as handle:
        handle.write("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
