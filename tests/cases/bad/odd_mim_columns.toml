# three columns cannot split evenly between two halves
cell = "odd_pump"
kind = "mim_pair"
device = "sky130_fd_pr__cap_mim_m3_1"
unit_w_um = 30
unit_l_um = 30
units = 3
columns = 3
placement = "interleaved"
dummies = false
