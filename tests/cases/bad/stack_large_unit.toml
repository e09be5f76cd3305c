# a stacked unit longer than the 30 um largest unit
cell = "bad_reservoir"
kind = "mim_stack"
device_lower = "sky130_fd_pr__cap_mim_m3_1"
device_upper = "sky130_fd_pr__cap_mim_m3_2"
unit_w_um = 30
unit_l_um = 30.5
columns = 2
rows = 2
net = "out"
