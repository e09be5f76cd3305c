# ccdd_aux3 with the split array of its upper stage in common centroid, which leaves no row of one
# drive line for the met3 sheet
cell = "aux_split_common_centroid"
kind = "aux_ladder"
stages = 3

# stage 1: the NMOS pair on the substrate, each split half in an n-well of its own
[first]
kind = "split_stage_first"

[first.nmos]
device = "sky130_fd_pr__nfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 8
dummies = 1
placement = "common_centroid"
body = "gnd"

[first.pmos]
device = "sky130_fd_pr__pfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 16
dummies = 1
body = "nwa"

[first.aux]
device = "sky130_fd_pr__pfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 4
dummies = 1
body = "nwa"

[first.selector]
device = "sky130_fd_pr__pfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 1
well = "nwa"
sources = ["a", "vha"]

[first.pump]
device = "sky130_fd_pr__cap_mim_m3_1"
unit_w_um = 30
unit_l_um = 30
units = 6
columns = 6
placement = "rows"
dummies = false

[first.split]
device = "sky130_fd_pr__cap_mim_m3_1"
unit_w_um = 30
unit_l_um = 30
units = 3
columns = 3
placement = "rows"
dummies = false

# stages 2 to N-1: each NMOS in a p-well of its own on the halves below, both in one deep n-well
# held by its selector pair
[upper]
kind = "split_stage_upper"

[upper.nmos]
device = "sky130_fd_pr__nfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 8
dummies = 1
body = "vla"

[upper.pmos]
device = "sky130_fd_pr__pfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 16
dummies = 1
body = "nwa"

[upper.aux]
device = "sky130_fd_pr__pfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 4
dummies = 1
body = "nwa"

[upper.selector]
device = "sky130_fd_pr__pfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 1
well = "nwa"
sources = ["a", "vha"]

[upper.pump]
device = "sky130_fd_pr__cap_mim_m3_1"
unit_w_um = 30
unit_l_um = 30
units = 6
columns = 6
placement = "rows"
dummies = false

[upper.split]
device = "sky130_fd_pr__cap_mim_m3_1"
unit_w_um = 30
unit_l_um = 30
units = 3
columns = 3
placement = "common_centroid"
dummies = false

[upper.dnwell]
ring = "dnw"
guard = "gnd"
sources = ["vla", "vlb"]
device = "sky130_fd_pr__pfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 1

# stage N: the NMOS as in an upper stage, both PMOS and both auxiliary PMOS in one n-well on out
[last]
kind = "plain_stage_last"

[last.nmos]
device = "sky130_fd_pr__nfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 8
dummies = 1
body = "vla"

[last.pmos]
device = "sky130_fd_pr__pfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 16
dummies = 1
placement = "common_centroid"
body = "out"

[last.aux]
device = "sky130_fd_pr__pfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 4
dummies = 1
body = "out"

[last.pump]
device = "sky130_fd_pr__cap_mim_m3_1"
unit_w_um = 30
unit_l_um = 30
units = 6
columns = 6
placement = "rows"
dummies = false

[last.dnwell]
ring = "dnw"
guard = "gnd"
sources = ["vla", "vlb"]
device = "sky130_fd_pr__pfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 1

# 26 stacked units between out and gnd, as in ccdd_conv3
[reservoir]
device_lower = "sky130_fd_pr__cap_mim_m3_1"
device_upper = "sky130_fd_pr__cap_mim_m3_2"
unit_w_um = 30
unit_l_um = 30
columns = 13
rows = 2
