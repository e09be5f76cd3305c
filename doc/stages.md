# Conventional stages

A conventional CCDD stage is drawn in two forms, both from a description of kind `conv_stage`. The first stage
of a ladder has its NMOS pair on the substrate. Every upper stage has its NMOS pair in an isolated p-well inside a
deep n-well of its own. The devices are those of the conventional stage in the plan (mn1, mn2, mp1, mp2, Cpa and
Cpb), at the starting sizes of the stages.

| cell | NMOS sources and body | PMOS sources and n-well | deep n-well ring | p-tap guard ring | ports |
|---|---|---|---|---|---|
| conv_stage_first | gnd (substrate) | vh | none | none | inp, inn, vh, gnd |
| conv_stage_upper | vl (isolated p-well) | vh | vh | gnd | inp, inn, vl, vh, gnd |

Both stages use W = 20 um for each NMOS (8 fingers of 2.5 um), W = 40 um for each PMOS (16 fingers of 2.5 um),
L = 1.0 um, and a pump pair of 2 x 6 units of 30 x 30 um cap_mim_m3_1, drawn in rows so that each drive line
is one met3 sheet ("Drive sheets" in "Central cells of the stage"). Their drawn area is 12,593 um2 each,
the area of the pump pair, because the switches sit under its lower row (signoff's `area_um2` from
`signoff run signoff/rectifier.toml --only drc,lvs,pex` on 2026-12-23).

The first stage of every ladder has its lower rail on gnd, so its NMOS sources, its p-taps and the substrate are
one net, and the cell has no vl port. In an upper stage vl and gnd are separate ports. gnd touches no device
there, and it is carried by the p-tap guard ring alone.

## Description

The description holds the pair tables `[nmos]` and `[pmos]`, the pump table `[pump]` and, for an upper stage,
the table `[dnwell]`. It names the net of every well and ring, and both the netlist and the layout take them from
there.

| key | first stage | upper stage | refused otherwise, because |
|---|---|---|---|
| `nmos.body` | gnd | vl | outside a deep n-well the body is the substrate, and inside one the p-well is tied to the stage's vl |
| `pmos.body` | vh | vh | the n-well of a conventional PMOS is on its source rail |
| `dnwell.ring` | (no table) | vh | the ring must stay above both the p-well at vl and the substrate at every phase |
| `dnwell.guard` | (no table) | gnd | a p-tap outside the deep n-well is on the substrate |

The NMOS sources follow `nmos.body`, so the first stage's sources are on gnd and an upper stage's on vl. A
description whose switches do not fit under the lower row of the pump array is refused and names the pump
key that is short (`pump.unit_w_um` or `pump.unit_l_um`).

## Floor plan

The switches are placed under the lower row of pump capacitors, 1 um below the top of that row, and centred on
it. The NMOS pair is on the left and the PMOS pair on the right. Cap_mim_m3_1 uses met3 and met4 only, so the
devices, their rings and their met1 and met2 wiring lie under the bottom plates. The gate and drain straps of
each pair are joined to the buses in the channel between the capacitor rows by met1 risers 0.6 um wide, each
landing with two via1 on its bus. Net a rises at both outer ends of the switches, and net b rises once from a
joint in the gap between the pairs. A riser passes under the inp bus (and b also under the a bus) in met1, so no
riser crosses another wire on its own layer.

The switches of the upper stage take 82.0 x 10.1 um, and those of the first stage 75.1 x 5.2 um, against a
lower row of 187.8 x 29 um (the row less the 1 um margin). The sizes are read from the compiler's refusal of
the same descriptions with a pump of 2 x 2 units of 10 um.

## Deep n-well and guard rings

In the upper stage the NMOS pair with its own p-tap ring sits in an isolated p-well, 0.3 um clear of the pair's
implant. The deep n-well extends 1.03 um beyond the p-well, and an n-well ring covers its edge from 1.03 um inside
(nwell.6) to 0.4 um outside (nwell.5a), 1.43 um wide in all. The deep n-well is 28.07 x 7.65 um. An n-tap loop
0.41 um wide runs in the middle of the ring, 0.51 um inside the ring's n-well on both sides, with contacts all
round under an li loop. A p-tap guard ring on gnd runs 0.3 um outside the n-well ring, also contacted all round.

The rings carry metal only at pads. The n-tap ring has a met1 pad on its right side at the height of the PMOS
rail, with a via1 and a met2 tie to the PMOS rail track (vh). The guard ring has a 2 um met1 pad centred on its
lower side, which is the gnd port. Elsewhere the straps of a and b cross the rings in met1 over their li. The
PMOS n-well is 4.5 um from the deep n-well (nwell.7).

A deep n-well on the wrong net passes both drc and lvs, because Magic extracts no device for the junctions of
the well, so nothing in the device netlist changes. This was seen with the ring_on_gnd patch applied in a
scratch copy on 2026-12-23: `signoff run signoff/rectifier.toml --only drc,lvs` passed both checks. The
project's guard-ring check is what holds the ring (see below). A deep n-well without its n-well ring (the
dnwell_no_ring patch in the same copy) fails Magic's drc at nwell.5a and difftap.10, and passes lvs.

## Guard-ring check

`make guard-rings` runs `checks/guard_ring.py` with `$PYTHON_EXE` on the GDS of every description. It reads the
layout with the klayout module and fails a deep n-well that lacks any of these.

1. An n-well ring covering the band from 0.4 um outside the deep n-well's edge to 1.03 um inside it.
2. An n-tap loop inside the ring, enclosed by its n-well by at least 0.18 um, whose hole holds the whole isolated
   p-well.
3. Contacts all round that loop, so that no part of it is more than 1 um from a licon.
4. A connection to the net that the description names in `dnwell.ring`.

The net is traced through diffusion, contacts and metal, never from a label. The role vh is found from the
devices: the stage's NMOS are those whose body is the well's isolated p-well, vl is their common source, a and b
are their drains, and vh is the other terminal of the PMOS whose drains are on a or b. A description with a
`[dnwell]` table expects one deep n-well, and any other description none. A missing or damaged file, and a
role that can't be resolved, fail the check.

## Reference netlists

`reference/conv_stage.spice` holds the two stages written by hand from the device table of the plan, and
`reference/split_stage.spice` the three stages of the auxiliary-path ladder ("Split stages").
`make reference` compares each with the netlist that the compiler writes into `netlists/`, using netgen with
the kit's setup, and also compares the port order, which netgen does not. A stage passes only if netgen finds a
unique match with equivalent pin lists.
