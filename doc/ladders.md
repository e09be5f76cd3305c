# Ladders

Every ladder has the ports inp, inn, out and gnd, and draws its output reservoir inside the cell. The conventional
ladders are the baseline, and the auxiliary-path ladders are the product, ccdd_aux3 among them.

## Conventional ladders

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

### Ports and nets

| port | layer | use |
|---|---|---|
| inp | met3 | drive, positive side, on the join of the inp sheets nearest the middle of the stage row |
| inn | met3 | drive, negative side, on the join of the inn sheets nearest the middle of the stage row |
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
deck with `models_ff_low.spice` in place of the tt models, run outside CI on 2026-12-23.

### Floor plan

The stages abut on the unit pitch of their pump arrays, 1.22 um between the met3 plates of neighbouring stages,
which keeps capm.2b and Magic's 1.34 um between a capm and another stage's met3. The inp and inn buses of the
stage channels therefore line up, and met2 bridges join them across each gap. The a and b buses stop at each
stage's edge.

The pump arrays are drawn in rows (see "Drive sheets" in "Central cells of the stage"), so the lower row of
every stage holds the inp plates and the upper row the inn plates. Met3 joins each row to the next stage's across
the gap, which makes one met3 sheet of each drive net along the whole stage row. The ports stand on the join
nearest the middle of the row.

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

### Checks

signoff's drc (both decks), lvs and pex pass on all three ladders, and `make guard-rings` finds one ring on vh for
every upper stage. ccdd_conv3 carries `parasitics = "rc"`, so that its extraction has wire resistance for the
benches. The stage_short fault, a KLayout script that bridges the out track to the n1 track in the built GDS of
ccdd_conv2 (the last stage's output to its input), is caught by lvs.

## Auxiliary-path ladders

An auxiliary-path ladder is a split first stage, N-2 split upper stages and a plain last stage, the three stage
kinds of "Split stages", with the output reservoir drawn inside the cell. It is built from one description of kind
`aux_ladder`, which holds the stage count, one table for each stage kind (`[first]`, `[upper]` and `[last]`, each
with its `kind` and the tables of that stage kind's own description) and the `[reservoir]` table. A ladder of two
stages has no `[upper]` table. Each stage kind is sized by its own table, so a sizing step can change one kind
alone.

| cell | stages | split halves | reservoir | drawn area | deep n-wells |
|---|---|---|---|---|---|
| ccdd_aux2 | 2 | 2 halves of 3 units | 2 x 13 stacked units | 91,449 um2 | 1 |
| ccdd_aux3 | 3 | 4 halves of 3 units | 2 x 13 stacked units | 91,449 um2 | 2 |
| ccdd_aux4 | 4 | 6 halves of 3 units | 2 x 13 stacked units | 129,090 um2 | 3 |

Every stage uses the sizes of the stage cells (NMOS W = 10 um, PMOS W = 40 um, auxiliary PMOS W = 20 um and
split n-well selectors W = 2.5 um, all at L = 1.0 um, and deep n-well selectors W = 30 um in 12 fingers at L = 0.35 um, as "Sizing of the product ladder" chose them, 6 units of 30 x 30 um per pump capacitor and 3 units per split half).
The areas are signoff's `area_um2` figures from `signoff run signoff/rectifier.toml --only drc,lvs,pex` on
2026-12-25, on the tree of commit 32ecd93 with the drive sheets of this section. ccdd_aux2 has the area of
ccdd_aux3, because the second row sets the width of both.

### Ports and nets

| port | layer | use |
|---|---|---|
| inp | met3 | drive, positive side, on the inp strap at the right end of the last stage |
| inn | met3 | drive, negative side, on the inn strap at the right edge of the cell |
| out | met1 | the last stage's PMOS sources and n-well, on the out track |
| gnd | met1 | the first stage's NMOS sources, every guard ring and the substrate, on the gnd track |

The output halves of split stage k are the nets hka and hkb (h1a and h1b for the first stage). They are the vla
and vlb of stage k+1. The netlist is hierarchical, with the stage kinds as subcircuits (`ccdd_aux3_first`,
`ccdd_aux3_upper` and `ccdd_aux3_last`) instantiated as X1 to XN, and the reservoir devices in the ladder itself.
Each stage holds its own split halves, as in its own cell.

### Floor plan

The split stages stand in a row, stage 1 on the left, with the split array of each stage on the right of its pump
array as in the stage cell. They are aligned on their drive buses, which met2 bridges join across each gap. The gap
between two split stages is 5 um. Within it, two met1 jogs 2 um apart join stage k's vha and vhb tracks to stage
k+1's vla and vlb tracks, which lie at other heights, through met2 stubs at each end. The tiler picks which half
takes the inner jog so that no stub meets the other half's jog, and refuses the description if neither order
works.

The plain last stage stands in a second row under a routing channel, mirrored top to bottom, so that the pad of its
guard ring faces the channel. The reservoir stands on its left. The channel has six met1 tracks 1 um wide on a 2 um
pitch, from the top: gnd, inp, inn, the last split stage's two halves, and out. Met2 verticals feed them, as
follows.

| source | nets | where the verticals stand |
|---|---|---|
| last split stage | its vha, vhb and both drive buses | right of the stage, the lowest port nearest |
| last stage | its vla, vlb, out and both drive buses | left of the stage, the port nearest the channel nearest |
| last stage's guard pad | gnd | over the pad, through a met1 stub and two via1 |
| reservoir | out and gnd | over its port band |
| first stage | gnd | 3 um left of its NMOS rail, as in the conventional ladder |

Each upper split stage's guard pad reaches the gnd track by a met1 drop. The second row starts at the left edge
of the stage row, or further right where the stage row is wider, so that its right edge lines up with the end of
the stage row. It is moved right in steps of 5 um until no met2 vertical comes within spacing of another net's, and
a description for which no step up to 200 um works is refused.

Where the split halves stand was chosen with the area row in view; "Area budget" gives the figures of the other
placements.

### Drive sheets and straps

Every pump and split array is drawn in rows, inp plates in the lower row and inn plates in the upper row, and
each row is one met3 sheet (see "Drive sheets" in "Central cells of the stage"). In each split stage the sheets
of the pump and the split array are joined across their 3 um gap, and the tiler joins them again across the
5 um gap between split stages. The drive enters on the right, where two met3 straps 8 um wide join the stage row
to the last stage, whose rows are mirrored with the stage (inp above inn).

| strap | path |
|---|---|
| inp | a run under the stage row's inp sheet from its right end to the right end of the last stage's inp sheet, and a drop from there onto that sheet |
| inn | from the right end of the stage row's inn sheet, 1.34 um right of every inp plate and strap, down the right edge of the cell and left onto the last stage's inn sheet |

The ports stand on the two straps. The drive buses in met2 and the inp and inn tracks of the channel still join
the same plates, in parallel with the sheets. The inn strap widens the cell by 9.34 um.

### Checks

signoff's drc (both decks), lvs and pex pass on all three ladders in the run named above, where the area row
passed at 91,449 um2. `make guard-rings` finds 1, 2 and 3 deep n-wells and 2, 4 and 6 split n-wells in ccdd_aux2 to ccdd_aux4, and every
ring on the common drain of its own selector pair between the two p-wells inside it. The plain last stage's n-well
on out is not judged by that check, and lvs holds it. ccdd_aux3 carries `parasitics = "rc"`, so that its
extraction has wire resistance for the benches. The compiler's tests hold
the chaining of the halves, the reservoir and the capacitor and deep n-well counts of each ladder, a sizing of
one stage kind that leaves the other two alone, and, in `drive_plates_of_a_ladder_share_one_met3_sheet_with_their_port`,
that every plate of each drive net lies on one met3 sheet with that net's port and apart from the other net's. Seven bad descriptions are refused with file, key and reason: a
stage count of 1, a split stage kind in the last place, split halves of zero units in the first or an upper stage,
an upper stage in a ladder of two, a ladder of three without one, and a capacitor array that is not in rows
(`aux_split_common_centroid`, refused at `upper.split.placement`), because the drive runs on the rows' sheets. The fault stage_short_aux on ccdd_aux2, the same
KLayout script as stage_short on ccdd_conv2, bridges the out track to the track above it (h1b, the last stage's
input) in the built GDS, and lvs refuses it.

The generated schematic of ccdd_aux3 was simulated a second time in the steady set-up of the topology study, as
the point `gen3` of `benches/study/topology_point.sh`, which takes the committed `netlists/ccdd_aux3.spice` into
the study's cell library. Run beside the study's `ref3` point (the stages of `reference/split_stage.spice` with the
study's reservoir) at tt, 0.5 V per side and 50 kOhm, with the same models and lengths, on 2026-12-24, both
printed the same figures to every digit, and their steady waveform files were byte-identical.

| point | mean out | VCR | PCE | ripple |
|---|---|---|---|---|
| ref3 | 2.31549 V | 4.63097 | 47.4361 % | 9.148 mV |
| gen3 | 2.31549 V | 4.63097 | 47.4361 % | 9.148 mV |

The two netlists differ only in their cell names, the order of the split units, the name of stage 1's halves and
the reservoir, which the study nests in a subcircuit of its own and the generated netlist places in the ladder.
The command, from the project's root after `make study-models`, is
`sh benches/study/topology_point.sh build/study gen3 gen3 tt 0.5 50k 3 4 out`.
