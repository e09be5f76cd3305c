cell = "bad_pair"
kind = "pair"
device = "sky130_fd_pr__nfet_01v8_lvt"
l_um = 0.345
finger_w_um = 2.5
fingers = 8
dummies = 1
placement = "common_centroid"
body = "vl"
