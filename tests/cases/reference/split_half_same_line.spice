* deliberate test bug: cs1b of split_stage_first returns vha to inp, the line that pumps a, instead of inn

* first split stage: NMOS sources and bodies on the substrate
.subckt split_stage_first inp inn vha vhb gnd

* cross-coupled nmos
Xmn1 a b gnd gnd sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=4
Xmn2 b a gnd gnd sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=4

* cross-coupled pmos
Xmp1 a b vha nwa sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=16
Xmp2 b a vhb nwb sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=16

* auxiliary pmos, diode-connected from the pumped node to the output half (reading B)
Xpa1 vha vha a nwa sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=8
Xpa2 vhb vhb b nwb sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=8

* n-well selectors: nwa follows the higher of a and vha, nwb of b and vhb
Xsa1 nwa vha a nwa sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1
Xsa2 nwa a vha nwa sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1
Xsb1 nwb vhb b nwb sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1
Xsb2 nwb b vhb nwb sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1

* pump capacitor cpa, inp to a
Xca1 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xca2 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xca3 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xca4 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xca5 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xca6 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* pump capacitor cpb, inn to b
Xcb1 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcb2 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcb3 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcb4 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcb5 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcb6 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* split storage cs1b, vha to the complementary line inn
Xs1b1 vha inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xs1b2 vha inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xs1b3 vha inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* split storage cs1a, vhb to inp
Xs1a1 vhb inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xs1a2 vhb inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xs1a3 vhb inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30

.ends split_stage_first

* upper split stage: NMOS in their own p-wells on vla and vlb, inside the deep n-well dnw
.subckt split_stage_upper inp inn vla vlb vha vhb gnd

* cross-coupled nmos
Xmn1 a b vla vla sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=4
Xmn2 b a vlb vlb sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=4

* cross-coupled pmos
Xmp1 a b vha nwa sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=16
Xmp2 b a vhb nwb sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=16

* auxiliary pmos, diode-connected from the pumped node to the output half (reading B)
Xpa1 vha vha a nwa sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=8
Xpa2 vhb vhb b nwb sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=8

* n-well selectors: nwa follows the higher of a and vha, nwb of b and vhb
Xsa1 nwa vha a nwa sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1
Xsa2 nwa a vha nwa sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1
Xsb1 nwb vhb b nwb sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1
Xsb2 nwb b vhb nwb sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1
* deep n-well selector: dnw follows the higher of vla and vlb
Xsd1 dnw vlb vla dnw sky130_fd_pr__pfet_01v8_lvt W=30 L=0.35 nf=12
Xsd2 dnw vla vlb dnw sky130_fd_pr__pfet_01v8_lvt W=30 L=0.35 nf=12

* pump capacitor cpa, inp to a
Xca1 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xca2 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xca3 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xca4 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xca5 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xca6 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* pump capacitor cpb, inn to b
Xcb1 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcb2 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcb3 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcb4 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcb5 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcb6 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* split storage cs1b, vha to the complementary line inn
Xs1b1 vha inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xs1b2 vha inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xs1b3 vha inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* split storage cs1a, vhb to inp
Xs1a1 vhb inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xs1a2 vhb inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xs1a3 vhb inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30

.ends split_stage_upper

* plain last stage: both PMOS feed out and share the n-well on out; no split capacitor
.subckt plain_stage_last inp inn vla vlb out gnd

* cross-coupled nmos
Xmn1 a b vla vla sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=4
Xmn2 b a vlb vlb sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=4

* cross-coupled pmos
Xmp1 a b out out sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=16
Xmp2 b a out out sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=16

* auxiliary pmos, diode-connected from the pumped node to the output half (reading B)
Xpa1 out out a out sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=8
Xpa2 out out b out sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=8

* deep n-well selector: dnw follows the higher of vla and vlb
Xsd1 dnw vlb vla dnw sky130_fd_pr__pfet_01v8_lvt W=30 L=0.35 nf=12
Xsd2 dnw vla vlb dnw sky130_fd_pr__pfet_01v8_lvt W=30 L=0.35 nf=12

* pump capacitor cpa, inp to a
Xca1 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xca2 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xca3 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xca4 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xca5 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xca6 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* pump capacitor cpb, inn to b
Xcb1 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcb2 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcb3 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcb4 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcb5 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcb6 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30

.ends plain_stage_last
