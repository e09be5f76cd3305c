* deliberate test bug: mp1 of conv_stage_upper is 10 % narrower (W=36 against 40)

* first stage, nmos on the substrate
.subckt conv_stage_first inp inn vh gnd

* cross-coupled nmos
Xmn1 a b gnd gnd sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=8
Xmn2 b a gnd gnd sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=8

* cross-coupled pmos
Xmp1 a b vh vh sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=16
Xmp2 b a vh vh sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=16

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

.ends conv_stage_first

* upper stage, nmos in the isolated p-well at vl
* gnd is the substrate and stays a port, although no device in the stage touches it
.subckt conv_stage_upper inp inn vl vh gnd

* cross-coupled nmos
Xmn1 a b vl vl sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=8
Xmn2 b a vl vl sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=8

* cross-coupled pmos
Xmp1 a b vh vh sky130_fd_pr__pfet_01v8_lvt W=36 L=1 nf=16
Xmp2 b a vh vh sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=16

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

.ends conv_stage_upper
