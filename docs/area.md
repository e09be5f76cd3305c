# Area budget

The area row of the specification holds ccdd_aux3 to 100,000 um2. The plan sets a unit-by-unit budget at the
low-capacitance corner, where a 30 x 30 um MIM unit gives about 1.6 pF. This page holds that budget against the
drawn ccdd_conv3, the first ladder with its storage and reservoir inside, and projects ccdd_aux3 from it.

At the low-capacitance corner one 30 x 30 um unit of either MIM device gives 1.608 pF (the device-forms deck of
"Central cells of the stage" with the low R and C models in place of tt, run by hand on 2026-12-23). Every drawn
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

## Projection for ccdd_aux3

The auxiliary-path ladder changes three things relative to ccdd_conv3 (plan, "Auxiliary-path ladder"). The
projection keeps everything else as drawn.

| change | assumption | area |
|---|---|---|
| interstage storage removed | the split halves take its place | -2,086 um2 |
| four split storage halves of 2 pF | one stacked unit of 30 x 20 um each (2.14 pF at the low-capacitance corner), about 31.5 x 25 um with its port band | +3,150 um2 |
| two more channel tracks | the halves link the drive lines to the stage outputs, so inp and inn join the channel, each 2 um of height over 565.78 um | +2,263 um2 |
| auxiliary PMOS | under the lower pump rows, where the upper stage's switches use 82 um of the 188 um row | 0 |
| ccdd_aux3 | | 84,234 um2 |

The projection leaves 15,766 um2 (15.8 %) under the area row. The split halves fit in the unused part of the
second row, which would save another 3,150 um2. The two split PMOS wells and the second p-well of each split stage
(plan, "Auxiliary-path ladder") are not in the projection. They widen the switches under the pump row but should
not add to the bounding box while the switches stay shorter than the row.
