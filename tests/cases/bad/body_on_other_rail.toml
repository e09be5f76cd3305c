# the NMOS body on the PMOS rail, which the switches cell does not wire
cell = "crossed_body"
kind = "switches"

[nmos]
device = "sky130_fd_pr__nfet_01v8_lvt"
l_um = 0.5
finger_w_um = 2.5
fingers = 8
dummies = 1
placement = "common_centroid"
body = "vh"

[pmos]
device = "sky130_fd_pr__pfet_01v8_lvt"
l_um = 0.5
finger_w_um = 2.5
fingers = 16
dummies = 1
placement = "common_centroid"
body = "vh"
