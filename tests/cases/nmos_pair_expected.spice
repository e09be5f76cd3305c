* hand-written expected netlist of designs/nmos_pair.toml, from the conventional stage's device table
* every finger of 2.5 um takes half of the 0.28 um column on each side, 0.35 um2 and 2.78 um,
* since a dummy closes each row
.subckt nmos_pair a b vl
Xmn1 a b vl vl sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=8 ad=2.8 as=2.8 pd=22.24 ps=22.24
Xmn2 b a vl vl sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=8 ad=2.8 as=2.8 pd=22.24 ps=22.24
.ends nmos_pair
