* aux3
* auxiliary-path ladder of 3 stages with the devices of ccdd_aux3 and one capacitor unit a place

.subckt aux3_first inp inn vha vhb gnd
Xmn1 a b gnd gnd sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=8
Xmn2 b a gnd gnd sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=8
Xmp1 a b vha nwa sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=16
Xmp2 b a vhb nwb sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=16
Xpa1 vha vha a nwa sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=4
Xpa2 vhb vhb b nwb sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=4
Xsa1 nwa vha a nwa sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1
Xsa2 nwa a vha nwa sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1
Xsb1 nwb vhb b nwb sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1
Xsb2 nwb b vhb nwb sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1
Xca1 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcb1 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xs1a1 vhb inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xs1b1 vha inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends aux3_first

.subckt aux3_upper inp inn vla vlb vha vhb gnd
Xmn1 a b vla vla sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=8
Xmn2 b a vlb vlb sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=8
Xmp1 a b vha nwa sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=16
Xmp2 b a vhb nwb sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=16
Xpa1 vha vha a nwa sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=4
Xpa2 vhb vhb b nwb sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=4
Xsa1 nwa vha a nwa sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1
Xsa2 nwa a vha nwa sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1
Xsb1 nwb vhb b nwb sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1
Xsb2 nwb b vhb nwb sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1
Xsd1 dnw vlb vla dnw sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1
Xsd2 dnw vla vlb dnw sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1
Xca1 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcb1 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xs1a1 vhb inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xs1b1 vha inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends aux3_upper

.subckt aux3_last inp inn vla vlb out gnd
Xmn1 a b vla vla sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=8
Xmn2 b a vlb vlb sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=8
Xmp1 a b out out sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=16
Xmp2 b a out out sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=16
Xpa1 out out a out sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=4
Xpa2 out out b out sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=4
Xsd1 dnw vlb vla dnw sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1
Xsd2 dnw vla vlb dnw sky130_fd_pr__pfet_01v8_lvt W=2.5 L=1 nf=1
Xca1 a inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xcb1 b inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends aux3_last

.subckt aux3 inp inn out gnd
X1 inp inn h1a h1b gnd aux3_first
X2 inp inn h1a h1b h2a h2b gnd aux3_upper
X3 inp inn h2a h2b out gnd aux3_last
Xr_c1_1 out gnd sky130_fd_pr__cap_mim_m3_1 W=30 L=30
Xr_c2_1 gnd out sky130_fd_pr__cap_mim_m3_2 W=30 L=30
.ends aux3
