#!/usr/bin/env python3
import argparse
import os
import re
import sys

import klayout.db as db

DNWELL = (64, 18)
DIFF = (65, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
PSDM = (94, 20)

BRIDGE_OVERLAP = 100


class EditError(Exception):
    pass


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def place(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


def pick_wells(layout, cell):
    # stage 2 stands first in the top row, the last stage alone in the lower row
    wells = list(region(layout, cell, DNWELL).merged().each())
    if len(wells) < 2:
        raise EditError(f"the ladder holds {len(wells)} deep n-wells, the edits need two or more")
    top = max(well.bbox().bottom for well in wells)
    second = min((well for well in wells if well.bbox().bottom == top),
                 key=lambda well: well.bbox().left)
    last = min(wells, key=lambda well: well.bbox().bottom)
    return second, last


def selector_strap(layout, cell, well):
    # the only PMOS in a deep n-well is its selector pair, whose met2 strap joins the common
    # drain to the taps at both ends of the pair
    where = place(well.bbox().p1, layout.dbu)
    selector = region(layout, cell, DIFF) & region(layout, cell, PSDM) & db.Region(well)
    if selector.is_empty():
        raise EditError(f"no PMOS diffusion in the deep n-well at {where}")
    straps = region(layout, cell, MET2).interacting(selector)
    if straps.count() != 1:
        raise EditError(f"{straps.count()} met2 shapes cross the selector pair in the deep n-well "
                        f"at {where}, the edits expect one strap")
    return selector, straps.bbox()


def cut_drain(layout, cell, well):
    # the via1 over the diffusion lift the drain to the strap, so the ring keeps no device
    selector, _ = selector_strap(layout, cell, well)
    shapes = cell.shapes(layout.find_layer(*VIA1))
    cut = [shape for shape in shapes.each()
           if not selector.interacting(db.Region(shape.bbox())).is_empty()]
    if not cut:
        raise EditError(f"no via1 over the selector pair in the deep n-well at "
                        f"{place(well.bbox().p1, layout.dbu)}")
    for shape in cut:
        shapes.erase(shape)


def bridge_left(layout, cell, well):
    # met2 from the strap to the nearest met2 on its left at its height, the source strap of
    # the NMOS in the left p-well
    _, strap = selector_strap(layout, cell, well)
    met2 = region(layout, cell, MET2)
    row = db.Region(db.Box(well.bbox().left, strap.bottom, strap.left - 1, strap.top))
    left = [polygon.bbox() for polygon in met2.interacting(row).each()]
    if not left:
        raise EditError("no met2 on the left of the selector strap at its height")
    target = max(left, key=lambda box: box.right)
    bottom, top = max(strap.bottom, target.bottom), min(strap.top, target.top)
    gap = db.Region(db.Box(target.right, bottom, strap.left, top))
    if bottom >= top or not (met2 & gap).is_empty():
        raise EditError("the gap between the selector strap and the met2 on its left is not clear")
    cell.shapes(layout.find_layer(*MET2)).insert(
        db.Box(target.right - BRIDGE_OVERLAP, bottom, strap.left + BRIDGE_OVERLAP, top))


def ring_floating(layout, cell):
    _, last = pick_wells(layout, cell)
    cut_drain(layout, cell, last)
    return last, "ring is floating"


def ring_on_vla(layout, cell):
    second, _ = pick_wells(layout, cell)
    cut_drain(layout, cell, second)
    bridge_left(layout, cell, second)
    return second, "ring is on one of its p-well nets"


EDITS = [("built_ring_floating", ring_floating), ("built_ring_on_vla", ring_on_vla)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("description")
    parser.add_argument("folder")
    args = parser.parse_args()
    os.makedirs(args.folder, exist_ok=True)
    with open(args.description) as handle:
        description = handle.read()

    rows = []
    for name, edit in EDITS:
        layout = db.Layout()
        layout.read(args.gds)
        cell = layout.top_cell()
        try:
            well, phrase = edit(layout, cell)
        except EditError as error:
            print(f"edit_ladder: {args.gds}: {error}", file=sys.stderr)
            return 1
        cell.name = name
        layout.write(os.path.join(args.folder, name + ".gds"))

        text, count = re.subn(r'^cell = "[^"]*"$', f'cell = "{name}"', description, flags=re.M)
        if count != 1:
            print(f"edit_ladder: {args.description} has no single cell line", file=sys.stderr)
            return 1
        with open(os.path.join(args.folder, name + ".toml"), "w") as handle:
            handle.write(text)
        rows.append(f"{name}\tfail\tdeep n-well at {place(well.bbox().p1, layout.dbu)}: {phrase}")

    with open(os.path.join(args.folder, "cases.tsv"), "w") as handle:
        handle.write("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
