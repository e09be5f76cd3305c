# the NMOS description under [pmos] and the PMOS one under [nmos]
cell = "swapped_pairs"
kind = "switches"

[pmos]
device = "sky130_fd_pr__nfet_01v8_lvt"
l_um = 0.5
finger_w_um = 2.5
fingers = 8
dummies = 1
placement = "common_centroid"
body = "vl"

[nmos]
device = "sky130_fd_pr__pfet_01v8_lvt"
l_um = 0.5
finger_w_um = 2.5
fingers = 16
dummies = 1
placement = "common_centroid"
body = "vh"
