* hand-written expected netlist of designs/stage_switches.toml, from the conventional stage's device table
.subckt stage_switches a b vl vh
Xmn1 a b vl vl sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=8
Xmn2 b a vl vl sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=8
Xmp1 a b vh vh sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=16
Xmp2 b a vh vh sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=16
.ends stage_switches
