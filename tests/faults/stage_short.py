# This is a deliberate test bug for the stage_short fault: it adds met1 from the last
# stage's output (the out track of the routing channel) to its input (the next track
# up, n1 in ccdd_conv2 and the first stage's half h1b in ccdd_aux2) in a built GDS of
# a two-stage ladder, which lvs must refuse.
import sys

import klayout.db as db

path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ccdd_conv2.gds"
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
met1 = layout.layer(68, 20)
label = layout.layer(68, 5)

# the out track is the met1 shape under the out label
spot = None
for shape in top.shapes(label).each():
    if shape.is_text() and shape.text_string == "out":
        spot = shape.text_pos
if spot is None:
    sys.exit(f"stage_short: no out label on met1 in {path}")
track = None
for shape in top.shapes(met1).each():
    box = shape.bbox()
    if box.contains(spot) and (track is None or box.width() > track.width()):
        track = box

# the last stage's input is the next met1 track up, 1 um above the out track
above = [s.bbox() for s in top.shapes(met1).each() if s.bbox().bottom == track.top + 1000]
above = [b for b in above if b.left < track.right and b.right > track.left]
if not above:
    sys.exit(f"stage_short: no track above the out track in {path}")
upper = max(above, key=lambda b: b.width())
x = max(track.left, upper.left)
top.shapes(met1).insert(db.Box(x, track.bottom, x + 1000, upper.top))
layout.write(path)
print(f"stage_short: bridged out to the track above it at x = {x * layout.dbu:.3f} um in {path}")
