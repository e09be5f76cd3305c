cell = "edge_pump"
kind = "mim_pair"
device = "sky130_fd_pr__cap_mim_m3_1"
unit_w_um = 30
unit_l_um = 30
units = 2
columns = 2
placement = "interleaved"
dummies = true
