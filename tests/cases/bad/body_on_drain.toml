# a body on a drain net of the pair
cell = "drain_body"
kind = "pair"
device = "sky130_fd_pr__pfet_01v8_lvt"
l_um = 0.5
finger_w_um = 2.5
fingers = 8
dummies = 1
placement = "common_centroid"
body = "a"
