* hand-written expected netlist of designs/stage_switches.toml, from the conventional stage's device table
* every finger of 2.5 um takes half of the 0.28 um column on each side, 0.35 um2 and 2.78 um,
* since a dummy closes each row
.subckt stage_switches a b vl vh
Xmn1 a b vl vl sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=8 ad=2.8 as=2.8 pd=22.24 ps=22.24
Xmn2 b a vl vl sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=8 ad=2.8 as=2.8 pd=22.24 ps=22.24
Xmp1 a b vh vh sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=16 ad=5.6 as=5.6 pd=44.48 ps=44.48
Xmp2 b a vh vh sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=16 ad=5.6 as=5.6 pd=44.48 ps=44.48
.ends stage_switches
