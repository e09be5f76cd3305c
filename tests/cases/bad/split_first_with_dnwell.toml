# a first split stage given a deep n-well
cell = "split_stage_first"
kind = "split_stage_first"

# the cross-coupled pair mn1 and mn2, sources and body on gnd
[nmos]
device = "sky130_fd_pr__nfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 8
dummies = 1
placement = "common_centroid"
body = "gnd"

# mp1 (drain a, gate b, source vha, n-well nwa); mp2 mirrors it on b, vhb and nwb
[pmos]
device = "sky130_fd_pr__pfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 16
dummies = 1
body = "nwa"

# mpa1, diode-connected from the pumped node a to the output half vha; mpa2 mirrors it
[aux]
device = "sky130_fd_pr__pfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 4
dummies = 1
body = "nwa"

# msa1 and msa2 hold nwa at the higher of a and vha; msb1 and msb2 mirror them on nwb
[selector]
device = "sky130_fd_pr__pfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 1
well = "nwa"
sources = ["a", "vha"]

[pump]
device = "sky130_fd_pr__cap_mim_m3_1"
unit_w_um = 30
unit_l_um = 30
units = 6
columns = 6
placement = "common_centroid"
dummies = false

# the split halves, cs1a from vhb to inp and cs1b from vha to inn, of `units` units each
[split]
device = "sky130_fd_pr__cap_mim_m3_1"
unit_w_um = 30
unit_l_um = 30
units = 3
columns = 3
placement = "common_centroid"
dummies = false

[dnwell]
ring = "dnw"
guard = "gnd"
sources = ["vla", "vlb"]
device = "sky130_fd_pr__pfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 1
