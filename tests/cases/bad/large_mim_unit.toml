cell = "bad_pump"
kind = "mim_pair"
device = "sky130_fd_pr__cap_mim_m3_1"
unit_w_um = 30.005
unit_l_um = 30
units = 6
columns = 6
placement = "common_centroid"
dummies = false
