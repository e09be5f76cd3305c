# a stacked unit too short for two via3 rows around a via4 row
cell = "bad_reservoir"
kind = "mim_stack"
device_lower = "sky130_fd_pr__cap_mim_m3_1"
device_upper = "sky130_fd_pr__cap_mim_m3_2"
unit_w_um = 30
unit_l_um = 2
columns = 2
rows = 2
net = "out"
