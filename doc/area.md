# Area budget

The area row of the specification holds ccdd_aux3 to 100,000 um2. The plan sets a unit-by-unit budget at the
low-capacitance corner, where a 30 x 30 um MIM unit gives about 1.6 pF. This page holds that budget against the
drawn ccdd_aux3, and against ccdd_conv3, the first ladder with its storage and reservoir inside.

## ccdd_aux3 against the plan

The drawn ccdd_aux3 is 91,449 um2, 617.40 x 148.12 um, which meets the area row with 8,551 um2 (8.6 %) to spare.
The total is signoff's `ccdd_aux3.area_um2` from `signoff run signoff/rectifier.toml --only drc,lvs,pex` on
2026-12-25, on the tree of commit 5530d78. The areas of the items below are read from the drawn sizes of the stage
cells, the reservoir and the tiler's gaps, and add up to that total. Before the drive straps (commit 32ecd93) the
ladder was 90,066 um2, 608.06 um wide.

| item | plan | drawn in ccdd_aux3 | drawn area |
|---|---|---|---|
| pump capacitors | 6 x 10 pF, 36 units, 34,200 um2 | 6 x 9.65 pF, 36 units in three arrays of 187.78 x 67.06 um | 37,778 um2 |
| split halves | not in the plan's table | 4 halves of 3 units (4.82 pF each at the low-capacitance corner), in two arrays of 93.28 x 67.06 um, each 3 um from its pump array | 12,913 um2 |
| switches, selectors and rings | inside the 10,000 um2 below | under the lower rows of the pump and split arrays | 0 |
| output reservoir, stacked | 80 pF, 25 units, 23,800 um2 | 83.6 pF, 26 stacked units, 408.28 x 65.94 um | 26,922 um2 |
| routing channel | inside the 10,000 um2 below | six tracks, 608.06 x 14 um | 8,513 um2 |
| gap between the split stages | inside the 10,000 um2 below | 5 x 67.06 um, with the two jogs | 335 um2 |
| verticals beside the stages | inside the 10,000 um2 below | 12 x 67.06 um left of the last stage, and the 34.94 x 67.06 um right of the stage row, which holds four verticals in its first 8 um | 3,148 um2 |
| inn drive strap | not in the plan's table | 8 um of met3 and 1.34 um of clearance down the right edge | 1,383 um2 |
| unused | | 1.12 um under the reservoir, which is lower than the last stage | 457 um2 |
| margin | 24,400 um2 | against 100,000 um2 | 8,551 um2 |
| total | 100,000 um2 | 617.40 x 148.12 um | 91,449 um2 |

The split halves, which the plan's table does not hold, take 12,913 um2 of the plan's margin. The second row sets
the width: the reservoir, the last stage and the verticals between them are 608.06 um, 34.94 um more than the row of
split stages, and the inn strap beside the last stage adds 9.34 um.

## Placements of the split halves

The plan asked for both placements of the split halves to be weighed with the area row in view. Only the first row
of the table below is drawn. The other two are estimates computed from the drawn sizes of the stage cells,
arrays, channel and gaps, and were not drawn or run through signoff.

| placement | rows | area |
|---|---|---|
| halves inside each split stage, the last stage beside the reservoir (drawn) | split stages; channel of 6 tracks; reservoir and last stage | 90,066 um2 before the drive straps, 91,449 um2 with them |
| halves inside each split stage, every stage in one row as in ccdd_conv3 | 765.90 um of stages; channel of 2 tracks, 6 um; reservoir | about 106,500 um2 |
| halves in the second row beside the reservoir, stages of pump width | 573.34 um of stages; channel of 8 tracks, 18 um; reservoir, two split arrays and their verticals, about 616 um | about 93,700 um2 |

Every stage in one row misses the area row by about 6,500 um2. The halves beside the reservoir would take about
3,600 um2 more than the drawn placement, because four more tracks join the channel, and they would carry the
halves, which swing by about twice the drive amplitude, across the channel on long wires with their capacitance
to the substrate. The drawn placement keeps each half beside its own stage.



At the low-capacitance corner one 30 x 30 um unit of either MIM device gives 1.608 pF (the device-forms deck of
"Central cells of the stage" with the low R and C models in place of tt, run outside CI on 2026-12-23). Every drawn
area below is read from `build/gds/ccdd_conv3.gds` as built on 2026-12-23, and the total equals signoff's
`ccdd_conv3.area_um2` from `signoff run signoff/rectifier.toml --only drc,lvs` on the same date.

## ccdd_conv3 against the plan

| item | plan | drawn in ccdd_conv3 | drawn area |
|---|---|---|---|
| pump capacitors | 6 x 10 pF, 36 units, 34,200 um2 | 6 x 9.65 pF, 36 units in three arrays of 187.78 x 67.06 um, with their channels and the 1.22 um gaps | 37,941 um2 |
| switches and rings | inside the 10,000 um2 below | under the lower rows of the pump arrays | 0 |
| interstage storage | none in the plan's table | 2 x 3.22 pF, one stacked unit each, 30.28 x 34.44 um | 2,086 um2 |
| output reservoir, stacked | 80 pF, 25 units, 23,800 um2 | 83.6 pF, 26 stacked units, 408.28 x 65.94 um with its port band | 26,922 um2 |
| routing outside the arrays | inside the 10,000 um2 below | routing channel, 565.78 x 10 um | 5,658 um2 |
| devices, rings and routing outside the arrays | 10,000 um2 | the two rows above | |
| unused | | the second row beside the storage and the reservoir | 8,299 um2 |
| margin | 24,400 um2 | against 100,000 um2 | 19,093 um2 |
| total | 100,000 um2 | 565.78 x 143.00 um | 80,907 um2 |

The pump arrays take 3,741 um2 more than the plan's 36 units at 950 um2 each, because each array carries its
6.5 um routing channel between its two rows. The reservoir has one unit more than the plan, 26 against 25, so that
its two rows are equal, and its port band adds 4.2 um of height. The second row is 93 um shorter than the stage
row, and the difference is most of the unused area.
