# 1.0 um fingers at L = 0.35 um leave no room for a body track beside the rail track
cell = "short_body"
kind = "pair"
device = "sky130_fd_pr__nfet_01v8_lvt"
l_um = 0.35
finger_w_um = 1.0
fingers = 8
dummies = 2
placement = "common_centroid"
body = "vb"
