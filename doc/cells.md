# Central cells of the stage

The conventional CCDD stage is assembled from three cells, each drawn and netlisted by `hue-ladder build` from
its description in `designs/`. Device names follow the device table of the conventional stage in the plan. A
fourth cell, stage_switches, joins the two pairs into the four switches of the stage.

| cell | devices | ports | drawn area |
|---|---|---|---|
| nmos_pair | mn1 (drain a, gate b), mn2 (drain b, gate a), sky130_fd_pr__nfet_01v8_lvt, each W = 20 um as 8 fingers of 2.5 um, L = 0.5 um | a, b, vl | 81.9 um2 |
| pmos_pair | mp1 (drain a, gate b), mp2 (drain b, gate a), sky130_fd_pr__pfet_01v8_lvt, each W = 40 um as 16 fingers of 2.5 um, L = 0.5 um | a, b, vh | 150.5 um2 |
| pump_pair | Cpa (inp to a) and Cpb (inn to b), each 6 units of 30 x 30 um sky130_fd_pr__cap_mim_m3_1 | inp, inn, a, b | 12,593 um2 |
| stage_switches | the NMOS pair and the PMOS pair above at L = 1.0 um, side by side, with a and b joined in met1 | a, b, vl, vh | 378.4 um2 |

The areas are signoff's `area_um2` figures from `signoff run signoff/rectifier.toml --only drc,lvs,pex,rebuilt`
on 2026-12-23.

## Cross-coupled pairs

Both devices of a pair share one diffusion. Each device is made of two-finger units around a shared drain, and
the units are placed A B B A A B B A, so that both devices have the same centroid. Sources are shared between
neighbouring units. One dummy finger at each end has its gate, source and drain on the rail, which keeps it off.

The gates of mn1 (net b) are contacted above the diffusion and strapped in met1, and the drains of mn2 (also
net b) run up in met1 into the same strap. The gates of mn2 and the drains of mn1 (net a) meet the same way in a
strap below the diffusion. The cross-coupling is therefore closed in met1 inside the cell, and a and b are
ports on their straps. The sources, the dummies and the body taps at both ends are joined by a met2 rail across
the middle of the array.

Each pair is closed by a tap ring, p-tap for the NMOS pair and n-tap for the PMOS pair, which sits in one n-well.
The ring runs 0.27 um outside the gate pads' poly, with li and contacts all round, and its two end columns carry
met1 and via1 to the body's track. Taps at the ends alone left the middle of a long array too far from a tap: a
PMOS pair of 2 x 16 fingers at L = 1.0 um broke Magic's LU.3 (p-diffusion within 15 um of an n-tap) in a scratch
signoff run outside CI, and passes with the ring. The low-threshold implant covers every gate by 0.18 um.

## Body and well nets

Every pair description names its body net with the key `body`, and both the netlist and the layout take it from
there. Where the body is the pair's own rail (vl or vh), the taps are welded to the rail track, as in every
central cell. Where it is another net, the taps are left off the rail and joined by a met2 track of their own,
one via high, along the foot of the columns. The rail track then spans the diffusion alone and sits above the
body track, and the body net becomes a port of the cell. A PMOS pair's n-well is on its body net. An NMOS pair
outside a deep n-well has the substrate as its body, so nmos_pair_body is a test cell of the separate track. The
stages of "Conventional stages" put the NMOS body on the substrate or in a deep n-well.

This serves the upper stages, whose NMOS body is an isolated p-well, and the split stages, where each half needs
its own well on its own net (design review finding R1). A split stage's two PMOS have their sources on different
nodes, so they can't share a diffusion. The split stages draw each of them alone in an array of its own, with
the body track on the half's n-well ("Split stages").

The body track needs columns tall enough for a one-via track and a one-via rail track side by side. NMOS fingers
of 1.0 um at L = 0.35 um leave 0.65 um of column, which is too short, and the description is refused with the key
`body`. Fingers of 1.1 um at L = 0.35 um fit, and nmos_pair_body holds that edge in signoff.

## Stage switches

stage_switches places the PMOS pair 1.5 um to the right of the NMOS pair's implant. The gate straps of each pair
run out over its own end tap into that gap, where a met1 joint closes a to a and b to b. The vl and vh rail tracks
stay apart. The description holds the two pair descriptions as the tables `[nmos]` and `[pmos]`, and a message
about a key inside them names it with its table (for example `nmos.body`). A body of one pair may not be a rail or
body of the other, because the cell draws no wire between the pairs' taps.

Sub-cells are placed by copying their shapes only. Their labels stay behind, and the parent labels its own ports
at the places that the sub-cells report. Two pairs that each carried a, b and a rail label would otherwise put
same-named labels on separate nets.

The netlister writes each device as one instance with `nf`. One nf = 8 device (W = 20 um) and eight separate
2.5 um fingers, as Magic extracts them, gave the same drain current to 1 part in 10^6 at V_GS = 0.5 V and
V_DS = 0.1 V (`benches/study/device_forms.sp`, run by `make study` from a clean clone, tt, 27 C,
2026-12-23: 6.147274 uA and 6.147275 uA).

## Pump capacitor pair

The units stand in two rows of six around a routing channel, and the halves alternate along each row and
between the rows (a checkerboard), so that Cpa and Cpb have the same centroid. The bottom plates (met3) are on
the drive lines inp and inn, which keeps the substrate capacitance of the plates off the switching nodes. The top
plates (capm, contacted to met4) are on a and b. Each unit reaches the channel with a met3 tab from its bottom
plate and a met4 tab from its top plate, and four met2 buses in the channel carry inp, a, b and inn. The
top-plate landings in met3 keep 1.34 um from every capm, as Magic's capm.11 rule asks. Neighbouring units are
1.5 um apart, which meets capm.2b (1.2 um between bottom plates).

One 30 x 30 um unit gives 1.818 pF at 12.5 MHz (`benches/study/device_forms.sp`, the same run), so
each half is 10.9 pF at tt. The area term alone, 2 fF/um2 times 900 um2, gives 1.80 pF, and the rest is the
perimeter term. The description may also ask for a dummy unit at each end of each row, with both plates on inp.
The pump pair has none.

### Drive sheets

The placement `rows` puts the first half (inp to a) in the lower row and the second (inn to b) in the upper row.
Neighbouring plates that share a bottom-plate net are then joined in met3 across their gap, so each row is one
met3 sheet on its drive line. A sheet of six units is 187.78 x 30.28 um, about 0.3 ohm end to end at 0.047 ohm a
square, where the 0.6 um met2 bus of the channel is about 40 ohm. The joins touch only plates of their own net,
which Magic's capm.11 and KLayout's capm.11 and capm.2b accept. Every array of the stages and ladders is drawn in
rows, and the pump pair keeps the checkerboard. In the extracted ccdd_aux3 of 2026-12-25 no drive plate is more
than 1.5 ohm from its port, where it was up to 196 ohm with the checkerboard (see "Extraction loss").

## Channel length of the stages

The stage descriptions start from L = 1.0 um for both pairs, with the widths of the central cells (W = 20 um for
each NMOS and 40 um for each PMOS). stage_switches is drawn at that length. The central pairs stay at 0.5 um as
the cells that the generators were first signed off with.

The choice rests on the "Channel-length study", a schematic estimate of the conventional three-stage ladder with
drawn pump capacitors and ideal storage, run by `make study` on 2026-12-23. At ff_hot the reverse leakage with the
output held at 1.5 V was 552.9 nA at L = 0.5 um, 129.6 nA at 0.75 um and 65.4 nA at 1.0 um, against the
specification's 200 nA. The VCR at ss_cold fell from 4.28 to 3.94 and 3.62 over the same lengths, still above
3.0. L = 0.75 um meets the leakage row with 35 % of margin in that estimate, which leaves too little for what the
estimate leaves out: the auxiliary PMOS of the product's stages, which add reverse paths of their own, the well
and deep n-well junctions, which leak most at 85 C, and the extracted wiring. L = 1.0 um keeps 67 % of margin at
a cost of 0.32 in VCR at ss_cold against 0.75 um. This is a starting point for the stages. The sizing of the
product is set on the extracted ladder over corners and mismatch.

## Size variants

Five more cells hold the generators at their edges and are signed off with the others.

| cell | contents |
|---|---|
| nmos_pair_short | NMOS pair at L = 0.35 um with 1 um fingers, 2 x 8 fingers, two dummy fingers at each end |
| pmos_pair_short | PMOS pair at L = 0.35 um with 1 um fingers, 2 x 8 fingers |
| pump_pair_small | 2 x 2 units, interleaved, with a dummy unit at each end of each row |
| pmos_pair_well | the PMOS pair with its n-well on its own net, vw |
| nmos_pair_body | NMOS pair at L = 0.35 um with 1.1 um fingers, 2 x 8 fingers, two dummy fingers at each end, body taps on their own net, vb |

A finger narrower than 1 um leaves no room for the contact rows and via1 of the drawn column, so a description
is refused below 1 um, although the device itself allows 0.42 um. At L = 0.35 um the column li is pulled in from
the ends of the finger to keep li.3 from the gate pads. The li bars that tie the dummy gates run out to the end column, so that the bars of several dummies merge with the columns under them. A MIM array needs an even column count, so that each row holds as many units of one half as of the other. The dummy units of pump_pair_small are shorted, and
signoff's lvs drops them, so the netlist does not carry them.

## Stacked reservoir array

The ripple row needs more output capacitance than one MIM layer fits in the area row. The reservoir therefore
stacks a sky130_fd_pr__cap_mim_m3_2 over each sky130_fd_pr__cap_mim_m3_1 of the same size, and the two share the
metal4 plate, which doubles the capacitance per unit of area. The array is drawn from a description of kind
`mim_stack`, and reservoir_test is its test cell, 2 x 2 units of 30 x 30 um on out.

| layer | net | use |
|---|---|---|
| met3 | gnd | one sheet under every capm, the bottom plate of every cap_mim_m3_1 |
| capm | out | top plate of cap_mim_m3_1, contacted by via3 to met4 |
| met4 | out | one sheet over every capm, the bottom plate of every cap_mim_m3_2, enclosing each cap2m by 0.14 um |
| cap2m | gnd | top plate of cap_mim_m3_2, the size of the capm under it, contacted by via4 to met5 |
| met5 | gnd | one sheet over the array |

Each unit is therefore two capacitors in parallel between out and gnd. The netlist writes them as `Xc1_k out gnd
sky130_fd_pr__cap_mim_m3_1` and `Xc2_k gnd out sky130_fd_pr__cap_mim_m3_2`, top plate first, one instance of each
per unit. Units are placed on a pitch of the unit size plus 1.5 um in both directions, which keeps capm.2b
(1.2 um between the met3 plates, counted 0.14 um outside each capm) and cap2m.2a.

Magic reads a via3 inside capm, grown by 0.06 um, as its MIM contact, and a via4 inside cap2m, grown by 0.19 um, as
its second MIM contact. Its full rules hold a cap2m.8 check that the second contact must not cross the first, and
Magic's own generators, placed one over the other, failed it ("hue-ladder architecture", section "Devices"). The
generator therefore puts via3 and via4 on one 2 um pitch with each via4 centred among four via3, so that the two
contact regions stay 0.25 um apart in both directions. A 30 x 30 um unit carries 15 x 15 via3 and 14 x 14 via4.

A band above the top row holds the ports. A met3 tab of the gnd sheet runs up to the gnd pad and carries a met4
island, with via3 down to the tab and via4 up to the met5 sheet, which joins the two gnd plates. A met4 tab of the
out sheet drops through via3 to a met3 landing under the out pad. The island and the landing keep 1.5 um from every
plate of the top row, above the 1.34 um that Magic's capm.11 and cap2m.11 ask of unrelated metal. Both pads are met2
and end on the top edge of the cell, so a parent reaches them from above. In reservoir_test, relative to the
lower left corner of its 61.78 x 65.94 um bounding box, they are as follows.

| port | layer | rectangle (nm) |
|---|---|---|
| gnd | met2 | (140, 64940) to (3140, 65940) |
| out | met2 | (4640, 64940) to (6640, 65940) |

A unit side may be 30 um at most. The width must be at least 6.5 um, which the port band needs over the first column,
and the length at least 2.48 um, which holds two via3 rows with a via4 row between them. Arrays of 1 x 1 and 3 x 2
units of 6.5 x 2.48 um and of 2 x 3 units of 17.385 x 23.07 um passed drc and lvs in a scratch signoff run outside CI
on 2026-12-23. A net named gnd, in any case, or 0 is refused, because ngspice and netgen read it as ground.

One 30 x 30 um stacked unit gives 3.636 pF at tt, 1.818 pF from each device. Each device's unit was measured
by its AC current at 12.5 MHz in `benches/study/device_forms.sp`, run by `make study` (ngspice-45, tt, 27 C,
2026-12-23: 1.818045 pF for cap_mim_m3_1 and for cap_mim_m3_2). A scratch deck outside the repository gave the
same 3.636 pF per unit for the reservoir_test netlist, by AC and by a sine of 0.1 V. The layout adds 585 fF
between out and gnd in `signoff extract signoff/rectifier.toml reservoir_test` (same date).
`signoff run signoff/rectifier.toml --only drc,lvs,pex` on 2026-12-23 passed drc, lvs (8 devices and 2 ports) and
pex for reservoir_test, with an area of 4,073.8 um2 and 663.7 fF of wiring.
