# Conventional ladders

A conventional ladder is N conventional stages in a row with the storage of each interstage node and the output
reservoir drawn inside the cell. It is built from one description of kind `conv_ladder`, which holds the stage
tables of "Conventional stages" once, the stage count, and the tables `[storage]` and `[reservoir]`.

| cell | stages | storage | reservoir | drawn area | deep n-wells |
|---|---|---|---|---|---|
| ccdd_conv2 | 2 | 1 stacked unit on n1 | 2 x 13 stacked units | 62,119 um2 | 1 |
| ccdd_conv3 | 3 | 1 stacked unit on each of n1, n2 | 2 x 13 stacked units | 80,907 um2 | 2 |
| ccdd_conv4 | 4 | 1 stacked unit on each of n1 to n3 | 2 x 13 stacked units | 109,440 um2 | 3 |

Every stage uses the sizes of the stage cells (W = 20 um NMOS and 40 um PMOS, L = 1.0 um, 6 units of
30 x 30 um per pump capacitor). L = 1.0 um is the starting length chosen with the leakage row in view in "Central
cells of the stage". The areas are signoff's `area_um2` figures from
`signoff run signoff/rectifier.toml --only drc,lvs` on 2026-12-23.

## Ports and nets

| port | layer | use |
|---|---|---|
| inp | met2 | drive, positive side, on the first stage's bus |
| inn | met2 | drive, negative side, on the first stage's bus |
| out | met1 | the last stage's vh, on the out track |
| gnd | met1 | the first stage's NMOS sources and the substrate, on the gnd track |

Stage k runs from node k-1 to node k, where node 0 is gnd and node N is out. The first stage is the form with its
NMOS on the substrate, and every other stage has its NMOS pair in a deep n-well whose ring is on that stage's vh.
The netlist is hierarchical. It holds the two stage forms as subcircuits (`ccdd_conv3_first` and
`ccdd_conv3_upper`), instantiated as X1 to XN, and the storage and reservoir devices in the ladder itself, so
that the extracted netlist names stage nets x1_a, x2_b and so on.

The storage of each interstage node is one stacked unit of cap_mim_m3_2 over cap_mim_m3_1, 3.64 pF at tt, in
place of the 4 pF of the channel-length study. The reservoir is 26 stacked units, 94.5 pF at tt and 83.6 pF at
the low-capacitance corner, above the 80 pF of the plan. The unit values are those of the device-forms deck in
"Central cells of the stage". The low-capacitance figure, 1.608 pF for each device of a unit, came from the same
deck with `models_ff_low.spice` in place of the tt models, run by hand on 2026-12-23.

## Floor plan

The stages abut on the unit pitch of their pump arrays, 1.22 um between the met3 plates of neighbouring stages,
which keeps capm.2b and Magic's 1.34 um between a capm and another stage's met3. The inp and inn buses of the
stage channels therefore line up, and met2 bridges join them across each gap. The a and b buses stop at each
stage's edge.

Stage k's vh (its PMOS rail) and stage k+1's vl (its NMOS rail) are joined in met2 at the rail height, under the
lower capacitor rows, and meet at the middle of the gap between the two stages. The out node leaves the last
stage's PMOS rail 3 um to its right. The first stage's NMOS rail, which is gnd, runs 3 um out to the left, past the
stage's left a riser. Each upper stage's guard ring reaches gnd through a met1 drop from its pad.

Under the stage row runs a routing channel of met1 tracks 1 um wide on a 2 um pitch: gnd on top, then n1 to
n(N-1), then out. Met2 verticals come down into it from the stages and up into it from the second row, each joined
to its own track by two via1. The second row holds, from the left, the storage of n1 to n(N-1) and then the
reservoir, 2 um apart, with their met2 pads at the top. The reservoir is moved right in steps of 5 um until no
met2 vertical of one net comes within spacing of another's, and a description for which no step up to 200 um
works is refused.

## Checks

signoff's drc (both decks), lvs and pex pass on all three ladders, and `make guard-rings` finds one ring on vh for
every upper stage. ccdd_conv3 carries `parasitics = "rc"`, so that its extraction has wire resistance for the
benches. The stage_short fault, a KLayout script that bridges the out track to the n1 track in the built GDS of
ccdd_conv2 (the last stage's output to its input), is caught by lvs.
