* conventional three-stage ccdd ladder, pump capacitors as drawn in pump_pair

.subckt conv_stage inp inn vl vh length=0.5
xmn1 a b vl vl sky130_fd_pr__nfet_01v8_lvt w=20 l={length} nf=8
xmn2 b a vl vl sky130_fd_pr__nfet_01v8_lvt w=20 l={length} nf=8
xmp1 a b vh vh sky130_fd_pr__pfet_01v8_lvt w=40 l={length} nf=16
xmp2 b a vh vh sky130_fd_pr__pfet_01v8_lvt w=40 l={length} nf=16

* cpa
xca1 a inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xca2 a inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xca3 a inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xca4 a inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xca5 a inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xca6 a inp sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* cpb
xcb1 b inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb2 b inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb3 b inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb4 b inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb5 b inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb6 b inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends conv_stage

* storage and reservoir are not drawn yet, so they are ideal here
.subckt conv3 inp inn out length=0.5
xs1 inp inn 0 n1 conv_stage length={length}
xs2 inp inn n1 n2 conv_stage length={length}
xs3 inp inn n2 out conv_stage length={length}
cs1 n1 0 4p
cs2 n2 0 4p
cout out 0 80p
.ends conv3
