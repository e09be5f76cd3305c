* hand-written expected netlist of designs/nmos_pair.toml, from the conventional stage's device table
.subckt nmos_pair a b vl
Xmn1 a b vl vl sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=8
Xmn2 b a vl vl sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=8
.ends nmos_pair
