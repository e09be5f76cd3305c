* topology study: cells of the two-stage ladders
* written by benches/study/topology_cells.py --split-units 3 --aux-fingers 4; not hand-written
* Devices are kit models at the sizes of the drawn cells (nmos_pair, pmos_pair,
* pump_pair, one stacked storage unit and the reservoir of ccdd_conv3). Each stage brings
* a and b out as ports, so the auxiliary PMOS of each reading is placed in the ladder.
* Every NMOS and PMOS body is a port, so each ladder names the net of every well.
* Deep n-wells hold no device; the study names their nets to the post script.
* Stage 1 is the first stage (NMOS on gnd). Stage 2 is the plain last stage: both PMOS
* feed out and share the n-well on out.

* pump capacitors, inp to a and inn to b, 6 units of 30 x 30 um each side
.subckt pump inp inn a b
xca1 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xca2 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xca3 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xca4 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xca5 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xca6 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xcb1 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xcb2 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xcb3 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xcb4 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xcb5 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xcb6 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends pump

* one stage with two output halves
* mn1 and mp1 serve half a (pumped by inp), mn2 and mp2 half b (pumped by inn).
* A conventional stage ties vha to vhb and vla to vlb.
.subckt stage inp inn vla vlb vha vhb pwa pwb nwa nwb a b
xmn1 a b vla pwa sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=8
xmn2 b a vlb pwb sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=8
xmp1 a b vha nwa sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=16
xmp2 b a vhb nwb sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=16
xpump inp inn a b pump
.ends stage

* split storage: Cs1b from half a to the complementary line inn, Cs1a from half b
* to inp, 3 unit(s) of 30 x 30 um each
.subckt split vha vhb inp inn
xcs1b1 vha inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xcs1b2 vha inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xcs1b3 vha inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xcs1a1 vhb inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xcs1a2 vhb inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xcs1a3 vhb inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends split

* conventional storage: one stacked unit to gnd, as drawn in ccdd_conv3
.subckt storage node gnd
xlow node gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xup gnd node sky130_fd_pr__cap_mim_m3_2 W=30 L=30
.ends storage

* auxiliary PMOS, 4 finger(s) of 2.5 um at L = 1 um
* reading A (equations 13 and 14): source on the output half, gate and drain on the
* gate node of the main PMOS of that half, body on the well of that half
.subckt aux_a a b vha vhb nwa nwb
xpa1 b b vha nwa sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=4
xpa2 a a vhb nwb sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=4
.ends aux_a
* reading B (the text after equation 16): a diode from the pumped node to the output
* half, gate and drain on the output half, body on the well of that half
.subckt aux_b a b vha vhb nwa nwb
xpa1 vha vha a nwa sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=4
xpa2 vhb vhb b nwb sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=4
.ends aux_b

* well selector: w follows the higher of x and y, through two PMOS of one 2.5 um finger
.subckt sel x y w
xs1 w y x w sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1
xs2 w x y w sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1
.ends sel

* output reservoir: 13 x 2 stacked units, as drawn in ccdd_conv3
.subckt reservoir out gnd
xl1 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl2 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl3 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl4 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl5 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl6 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl7 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl8 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl9 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl10 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl11 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl12 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl13 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl14 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl15 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl16 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl17 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl18 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl19 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl20 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl21 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl22 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl23 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl24 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl25 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xl26 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xu1 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu2 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu3 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu4 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu5 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu6 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu7 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu8 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu9 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu10 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu11 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu12 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu13 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu14 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu15 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu16 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu17 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu18 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu19 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu20 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu21 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu22 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu23 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu24 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu25 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
xu26 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
.ends reservoir

* conventional
.subckt lad_conv inp inn out gnd
x1 inp inn gnd gnd n1 n1 gnd gnd n1 n1 a1 b1 stage
xs n1 gnd storage
x2 inp inn n1 n1 out out n1 n1 out out a2 b2 stage
xr out gnd reservoir
.ends lad_conv

* auxiliary PMOS alone, reading A
.subckt lad_aux_a inp inn out gnd
x1 inp inn gnd gnd n1 n1 gnd gnd n1 n1 a1 b1 stage
xs n1 gnd storage
x2 inp inn n1 n1 out out n1 n1 out out a2 b2 stage
xr out gnd reservoir
xa1 a1 b1 n1 n1 n1 n1 aux_a
xa2 a2 b2 out out out out aux_a
.ends lad_aux_a

* auxiliary PMOS alone, reading B
.subckt lad_aux_b inp inn out gnd
x1 inp inn gnd gnd n1 n1 gnd gnd n1 n1 a1 b1 stage
xs n1 gnd storage
x2 inp inn n1 n1 out out n1 n1 out out a2 b2 stage
xr out gnd reservoir
xa1 a1 b1 n1 n1 n1 n1 aux_b
xa2 a2 b2 out out out out aux_b
.ends lad_aux_b

* split capacitors alone, aligned
.subckt lad_split_al inp inn out gnd
x1 inp inn gnd gnd ha hb gnd gnd ha hb a1 b1 stage
xc ha hb inp inn split
x2 inp inn ha hb out out ha hb out out a2 b2 stage
xr out gnd reservoir
.ends lad_split_al

* split capacitors alone, crossed
.subckt lad_split_cr inp inn out gnd
x1 inp inn gnd gnd ha hb gnd gnd ha hb a1 b1 stage
xc ha hb inp inn split
x2 inp inn hb ha out out hb ha out out a2 b2 stage
xr out gnd reservoir
.ends lad_split_cr

* both, aligned, reading A
.subckt lad_both_al_a inp inn out gnd
x1 inp inn gnd gnd ha hb gnd gnd ha hb a1 b1 stage
xc ha hb inp inn split
x2 inp inn ha hb out out ha hb out out a2 b2 stage
xr out gnd reservoir
xa1 a1 b1 ha hb ha hb aux_a
xa2 a2 b2 out out out out aux_a
.ends lad_both_al_a

* both, aligned, reading B
.subckt lad_both_al_b inp inn out gnd
x1 inp inn gnd gnd ha hb gnd gnd ha hb a1 b1 stage
xc ha hb inp inn split
x2 inp inn ha hb out out ha hb out out a2 b2 stage
xr out gnd reservoir
xa1 a1 b1 ha hb ha hb aux_b
xa2 a2 b2 out out out out aux_b
.ends lad_both_al_b

* both, crossed, reading A
.subckt lad_both_cr_a inp inn out gnd
x1 inp inn gnd gnd ha hb gnd gnd ha hb a1 b1 stage
xc ha hb inp inn split
x2 inp inn hb ha out out hb ha out out a2 b2 stage
xr out gnd reservoir
xa1 a1 b1 ha hb ha hb aux_a
xa2 a2 b2 out out out out aux_a
.ends lad_both_cr_a

* both, crossed, reading B
.subckt lad_both_cr_b inp inn out gnd
x1 inp inn gnd gnd ha hb gnd gnd ha hb a1 b1 stage
xc ha hb inp inn split
x2 inp inn hb ha out out hb ha out out a2 b2 stage
xr out gnd reservoir
xa1 a1 b1 ha hb ha hb aux_b
xa2 a2 b2 out out out out aux_b
.ends lad_both_cr_b

* both, aligned, reading A, auxiliary pair in stage 1 only
.subckt lad_both_al_a1 inp inn out gnd
x1 inp inn gnd gnd ha hb gnd gnd ha hb a1 b1 stage
xc ha hb inp inn split
x2 inp inn ha hb out out ha hb out out a2 b2 stage
xr out gnd reservoir
xa1 a1 b1 ha hb ha hb aux_a
.ends lad_both_al_a1

* both, aligned, reading B, auxiliary pair in stage 1 only
.subckt lad_both_al_b1 inp inn out gnd
x1 inp inn gnd gnd ha hb gnd gnd ha hb a1 b1 stage
xc ha hb inp inn split
x2 inp inn ha hb out out ha hb out out a2 b2 stage
xr out gnd reservoir
xa1 a1 b1 ha hb ha hb aux_b
.ends lad_both_al_b1

* both, aligned, reading B; ties: both PMOS of stage 1 in one n-well on half a, both NMOS of stage 2 in one p-well on half a
.subckt lad_both_al_b_shared inp inn out gnd
x1 inp inn gnd gnd ha hb gnd gnd ha ha a1 b1 stage
xc ha hb inp inn split
x2 inp inn ha hb out out ha ha out out a2 b2 stage
xr out gnd reservoir
xa1 a1 b1 ha hb ha ha aux_b
xa2 a2 b2 out out out out aux_b
.ends lad_both_al_b_shared

* both, aligned, reading B; ties: both PMOS of stage 1 in n-wells on out, each NMOS of stage 2 in its own p-well on its own source
.subckt lad_both_al_b_nwout inp inn out gnd
x1 inp inn gnd gnd ha hb gnd gnd out out a1 b1 stage
xc ha hb inp inn split
x2 inp inn ha hb out out ha hb out out a2 b2 stage
xr out gnd reservoir
xa1 a1 b1 ha hb out out aux_b
xa2 a2 b2 out out out out aux_b
.ends lad_both_al_b_nwout

* both, aligned, reading B; ties: each PMOS of stage 1 in its own n-well on its own half, both NMOS of stage 2 on the substrate (gnd), with no deep n-well
.subckt lad_both_al_b_sub inp inn out gnd
x1 inp inn gnd gnd ha hb gnd gnd ha hb a1 b1 stage
xc ha hb inp inn split
x2 inp inn ha hb out out gnd gnd out out a2 b2 stage
xr out gnd reservoir
xa1 a1 b1 ha hb ha hb aux_b
xa2 a2 b2 out out out out aux_b
.ends lad_both_al_b_sub

* both, aligned, reading B; ties: each PMOS of stage 1 in its own n-well, held at the higher of its pumped node and its half by a selector pair; each NMOS of stage 2 in its own p-well on its own source, in a deep n-well dw held at the higher of the two halves
.subckt lad_both_al_b_dyn inp inn out gnd
x1 inp inn gnd gnd ha hb gnd gnd nwa nwb a1 b1 stage
xc ha hb inp inn split
x2 inp inn ha hb out out ha hb out out a2 b2 stage
xsa a1 ha nwa sel
xsb b1 hb nwb sel
xsd ha hb dw sel
xr out gnd reservoir
xa1 a1 b1 ha hb nwa nwb aux_b
xa2 a2 b2 out out out out aux_b
.ends lad_both_al_b_dyn

* conventional three-stage ladder, the stages of ccdd_conv3 at schematic level
.subckt lad_conv3 inp inn out gnd
x1 inp inn gnd gnd n1 n1 gnd gnd n1 n1 a1 b1 stage
xs1 n1 gnd storage
x2 inp inn n1 n1 n2 n2 n1 n1 n2 n2 a2 b2 stage
xs2 n2 gnd storage
x3 inp inn n2 n2 out out n2 n2 out out a3 b3 stage
xr out gnd reservoir
.ends lad_conv3

* three split stages of the chosen reading from the library cells, with static ties:
* each PMOS in its own n-well on its own half, each NMOS of stages 2 and 3 in its own
* p-well on its own source; the deep n-wells are given to the post script as out
.subckt lad_aux3_own inp inn out gnd
x1 inp inn gnd gnd ha hb gnd gnd ha hb a1 b1 stage
xc1 ha hb inp inn split
x2 inp inn ha hb h2a h2b ha hb h2a h2b a2 b2 stage
xc2 h2a h2b inp inn split
x3 inp inn h2a h2b out out h2a h2b out out a3 b3 stage
xr out gnd reservoir
xa1 a1 b1 ha hb ha hb aux_b
xa2 a2 b2 h2a h2b h2a h2b aux_b
xa3 a3 b3 out out out out aux_b
.ends lad_aux3_own
