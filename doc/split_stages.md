# Split stages

The auxiliary-path ladder is built from three stage cells, each drawn from a description of its own kind. The
circuit is the one in "Circuit of the stages" and in `reference/split_stage.spice`: aligned split halves,
auxiliary PMOS of reading B, each split n-well held by a selector pair at the higher of its pumped node and its
output half, and each deep n-well held by a second selector pair at the higher of vla and vlb.

| cell | kind | NMOS sources and body | PMOS n-wells | deep n-well ring | ports | area |
|---|---|---|---|---|---|---|
| split_stage_first | `split_stage_first` | gnd (substrate) | nwa, nwb | none | inp, inn, vha, vhb, gnd | 19,049 um2 |
| split_stage_upper | `split_stage_upper` | mn1 on vla, mn2 on vlb, each in its own isolated p-well | nwa, nwb | dnw | inp, inn, vla, vlb, vha, vhb, gnd | 19,049 um2 |
| plain_stage_last | `plain_stage_last` | as in split_stage_upper | out | dnw | inp, inn, vla, vlb, out, gnd | 12,593 um2 |

The areas are signoff's `area_um2` from `signoff run signoff/rectifier.toml --only drc,lvs,pex` on 2026-12-24.
Each cell is the footprint of its capacitor arrays, because the switches are placed under them. The two split
stages are 284.06 x 67.06 um and the plain last stage 187.78 x 67.06 um (bounding boxes read from the built GDS
with the klayout module on 2026-12-24).

## Devices

| device | first stage | upper stage | last stage | size |
|---|---|---|---|---|
| mn1, mn2 (nfet_01v8_lvt) | one cross-coupled pair, common centroid | each alone in its p-well | each alone in its p-well | 4 fingers of 2.5 um, L = 1 um, one dummy each end (8 fingers at the start) |
| mp1, mp2 (pfet_01v8_lvt) | each alone in its half's n-well | each alone in its half's n-well | one cross-coupled pair, common centroid | 16 fingers of 2.5 um, L = 1 um, one dummy each end |
| mpa1, mpa2 (pfet_01v8_lvt, auxiliary) | in nwa, nwb | in nwa, nwb | in the n-well on out | 8 fingers of 2.5 um, L = 1 um, one dummy each end (4 fingers at the start) |
| msa1, msa2, msb1, msb2 (pfet_01v8_lvt, selectors) | in nwa, nwb | in nwa, nwb | none | 1 finger of 2.5 um, L = 1 um |
| msd1, msd2 (pfet_01v8_lvt, selectors) | none | in the deep n-well's n-well | in the deep n-well's n-well | 12 fingers of 2.5 um, L = 0.35 um (1 finger at L = 1 um before the second sizing unit) |
| Cpa, Cpb (cap_mim_m3_1) | 2 x 6 units | 2 x 6 units | 2 x 6 units | 30 x 30 um, in rows |
| Cs1a, Cs1b (cap_mim_m3_1) | 2 x 3 units | 2 x 3 units | none | 30 x 30 um, in rows |

A selector pair is drawn on one diffusion with the two devices' drains on a shared column. With one finger each,
the columns run a, nwa, vha from left to right, and each gate is on the net of the far column (vha over the a
side, a over the vha side). With more fingers the pattern repeats. A selector pair has no dummies, because a
dummy gate beside an outer column would make a third device.

## Description

The description holds the tables `[nmos]`, `[pmos]`, `[aux]` and `[pump]` in every kind, `[selector]` and
`[split]` in the two split kinds, and `[dnwell]` in the upper and last stages. Every size and unit count is taken
from there, so a sizing can change any of them. Each table names the nets of half a, and half b is drawn as its
mirror. The names are checked against the circuit, and a description that breaks it is refused with the file,
the key and the reason.

| key | first | upper | last | refused otherwise, because |
|---|---|---|---|---|
| `nmos.body` | gnd | vla | vla | the first stage's NMOS sit on the substrate, and every other NMOS in a p-well on its own source |
| `nmos.placement` | common_centroid or interleaved | (no key) | (no key) | only the first stage draws the NMOS as one pair |
| `pmos.body` | nwa | nwa | out | the main PMOS sits in its half's n-well, or in the last stage's n-well on out |
| `pmos.placement` | (no key) | (no key) | common_centroid or interleaved | only the last stage draws the PMOS as one pair |
| `aux.body` | nwa | nwa | out | the auxiliary PMOS shares the n-well of its half |
| `selector.well`, `selector.sources` | nwa, [a, vha] | nwa, [a, vha] | (no table) | the selectors hold nwa at the higher of a and vha |
| `dnwell.ring`, `dnwell.guard`, `dnwell.sources` | (no table) | dnw, gnd, [vla, vlb] | dnw, gnd, [vla, vlb] | the ring sits on the common drain of the selector pair between vla and vlb |
| `split.units`, `split.columns` | at least 1 | at least 1 | (no table) | each split half needs a unit, and the last stage has no split capacitor |

The selector tables also give `device`, `l_um`, `finger_w_um` and `fingers`. A selector source that is not a net
of the stage is refused with the stage's net list. The split array may have an odd column count under common
centroid, which alternates the halves between the rows as well, and under rows, which gives each half a row.

## Floor plan

The pump array (2 rows of 6 units) and the split array (2 rows of 3 units) stand side by side, 3 um apart, with
their channels level. Both channels carry inp at the bottom and inn at the top, and these buses are bridged in
met2 across the gap, so the split halves' bottom plates and the pump's share the drive buses. Between them run
a and b in the pump's channel, and vhb and vha in the split array's channel. Both arrays are drawn in rows, inp
plates below and inn plates above, and met3 joins each row of the pump array to the same row of the split array,
so that each drive line is one met3 sheet across the stage (see "Drive sheets" in "Central cells of the stage").

The switches stand in one row under the lower row of capacitors, centred on the two arrays. From left to right:

| group | arrays | well |
|---|---|---|
| NMOS, first stage | the cross-coupled pair mn1, mn2 | substrate |
| NMOS, upper and last stage | mn1, the deep n-well selectors msd1 and msd2, mn2 | isolated p-well, n-well strip, isolated p-well, in one deep n-well |
| half a, split stages | mp1, mpa1, msa1 and msa2 | nwa |
| half b, split stages | msb1 and msb2, mpa2, mp2 | nwb |
| PMOS, last stage | the cross-coupled pair mp1, mp2, then mpa1 and mpa2 | out |

Each array's top strap rises straight up in met1. Its bottom strap runs out to a met1 riser at its left end, and
its rail track (met2) runs out to a riser at its right end where the rail's net leaves the array. The risers are
0.6 um wide and keep 0.5 um from each other and from the arrays. In a band above the row, 1 um clear of it, lies
one met2 track a net, 0.6 um wide at a pitch of 1.1 um (from the bottom: vla, vlb, a, b, vha, vhb in the upper
stage; a, b, vha, vhb in the first; vla, vlb, out, a, b in the last). Each riser lands on its track with two via1.
The tracks of a and b rise on to their buses in the pump's channel, and those of vha and vhb to theirs in the
split array's channel, each at the clear place nearest the middle of its risers. The port labels of vla, vlb,
vha, vhb and out are on their tracks, inp and inn on the pump's buses, and gnd on the first stage's NMOS rail
track or on the guard ring's pad.

The device row is 117.2 x 4.8 um in the first stage, 138.3 x 10.1 um in the upper stage and 117.3 x 10.1 um in
the last stage (extent of diffusion, tap and poly, read from the built GDS on 2026-12-24).

## Wells and their nets

| well | net | held by | size |
|---|---|---|---|
| n-well of half a | nwa | msa1 and msa2, whose shared drain column is tied to the well's taps | 45.02 x 5.19 um |
| n-well of half b | nwb | msb1 and msb2 | 43.92 x 5.19 um |
| n-well of the last stage | out | the PMOS pair's sources | 69.52 x 5.19 um |
| isolated p-well of mn1 | vla | mn1's own p-tap ring | |
| isolated p-well of mn2 | vlb | mn2's own p-tap ring | |
| deep n-well, its n-well ring and the strip between the p-wells | dnw | msd1 and msd2, which sit in the strip with their shared drain tied to its taps | deep n-well 42.34 x 7.85 um |
| substrate | gnd | the p-tap guard ring, and the first stage's NMOS taps | |

The well sizes were read from the built GDS on 2026-12-24. The n-wells of the two halves keep 1.27 um apart
(nwell.2a), and the first n-well keeps 4.5 um from the deep n-well (nwell.7). The deep n-well is drawn as in
"Conventional stages", 1.03 um beyond the isolated p-wells, with its n-well ring from 1.03 um inside the edge to
0.4 um outside it, an n-tap loop contacted all round, and a p-tap guard ring on gnd 0.3 um outside the ring with a
2 um met1 pad on its lower side. The strip joins the ring at the top and bottom, so the ring's n-well has two
holes, one for each p-well. The ring carries no metal, and it reaches its net through the n-well and the
selectors' taps. Each PMOS array keeps its own n-tap ring, and the arrays of one half share one n-well drawn over
all of them.

## Checks

`make guard-rings` reads each stage's GDS with the klayout module, extracts its devices and traces each well's net
through diffusion, contacts and metal up to met5, never from a label. The deep n-well of split_stage_upper and
plain_stage_last must have its ring on the common drain of a PMOS pair whose other terminals are exactly the nets
of its two isolated p-wells. In the split stages exactly two n-wells outside the deep n-well must hold a main PMOS
(one whose drain is an NMOS drain and whose gate is the other), and each must be the common drain of a PMOS pair
whose other terminals are its pumped node and its output half. A ring on gnd, on one of its p-well nets, on a
pumped node, on an output or on another net, a floating ring, an incomplete selector pair and a split n-well on
one of its two nodes alone each fail. The check does not look at the selectors' gates, nor at the last stage's
n-well on out, which the netgen comparison and lvs hold. On a clean build it reports `1 deep n-well, 2 split
n-wells` for split_stage_upper, `0 deep n-wells, 2 split n-wells` for split_stage_first and `1 deep n-well` for
plain_stage_last.

`make reference` compares the three netlists with `reference/split_stage.spice` through netgen, and bad
references with an auxiliary PMOS in reading A, a split half on the same line as its pumped node, a selector
source swapped, mp1's n-well on vha and a split half one unit short each fail (`tests/test_reference.py`). The
kit's netgen setup compares total width and merges parallel devices, so a finger count that differs at the same
total width is not caught there. Signoff runs drc (KLayout and Magic), lvs and pex on the three cells.

The planted fault ring_on_vla (`tests/faults/ring_on_vla.patch`) gives the ring of split_stage_upper a met1 pad
under the riser of vla, and is held by the guard-ring check. With the patch applied in a scratch copy on
2026-12-24, signoff's lvs also failed split_stage_upper (dnw merged into vla) and its drc passed.

A sized variant of the upper stage (auxiliary PMOS of 6 fingers, selectors of 2 fingers, deep n-well selectors
of 3 fingers of 2 um at L = 0.5 um, main PMOS of 12 fingers with two dummies, and split halves of 4 units) and of
the first stage (selectors of 3 fingers, auxiliary PMOS of 2 fingers of 1.5 um) passed signoff's drc and lvs in a
scratch run on 2026-12-24. These variants are not committed and are not run in CI.
