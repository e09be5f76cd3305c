# the PMOS pair of the plain last stage with its sources and n-well on vla
cell = "plain_stage_last"
kind = "plain_stage_last"

# mn1 (drain a, gate b, source and p-well vla); mn2 mirrors it on b and vlb
[nmos]
device = "sky130_fd_pr__nfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 8
dummies = 1
body = "vla"

# the cross-coupled pair mp1 and mp2, sources and n-well on out
[pmos]
device = "sky130_fd_pr__pfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 16
dummies = 1
placement = "common_centroid"
body = "vla"

# mpa1 and mpa2, diode-connected from the pumped nodes a and b to out
[aux]
device = "sky130_fd_pr__pfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 4
dummies = 1
body = "out"

[pump]
device = "sky130_fd_pr__cap_mim_m3_1"
unit_w_um = 30
unit_l_um = 30
units = 6
columns = 6
placement = "common_centroid"
dummies = false

# the deep n-well under both p-wells, its ring on dnw, the common drain of the selector pair
# msd1 and msd2 between vla and vlb, which sits in the ring's n-well, and the p-tap guard ring
# round it on gnd
[dnwell]
ring = "dnw"
guard = "gnd"
sources = ["vla", "vlb"]
device = "sky130_fd_pr__pfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 1
