# a ladder of one stage
cell = "one_stage"
kind = "conv_ladder"
stages = 1

[nmos]
device = "sky130_fd_pr__nfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 8
dummies = 1
placement = "common_centroid"
body = "vl"

[pmos]
device = "sky130_fd_pr__pfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 16
dummies = 1
placement = "common_centroid"
body = "vh"

[pump]
device = "sky130_fd_pr__cap_mim_m3_1"
unit_w_um = 30
unit_l_um = 30
units = 6
columns = 6
placement = "common_centroid"
dummies = false

[dnwell]
ring = "vh"
guard = "gnd"

[storage]
device_lower = "sky130_fd_pr__cap_mim_m3_1"
device_upper = "sky130_fd_pr__cap_mim_m3_2"
unit_w_um = 30
unit_l_um = 30
columns = 1
rows = 1

[reservoir]
device_lower = "sky130_fd_pr__cap_mim_m3_1"
device_upper = "sky130_fd_pr__cap_mim_m3_2"
unit_w_um = 30
unit_l_um = 30
columns = 13
rows = 2
