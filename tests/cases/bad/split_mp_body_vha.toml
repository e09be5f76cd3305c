# the main PMOS of half a on its output half instead of its n-well
cell = "split_stage_upper"
kind = "split_stage_upper"

# mn1 (drain a, gate b, source and p-well vla); mn2 mirrors it on b and vlb
[nmos]
device = "sky130_fd_pr__nfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 8
dummies = 1
body = "vla"

# mp1 (drain a, gate b, source vha, n-well nwa); mp2 mirrors it on b, vhb and nwb
[pmos]
device = "sky130_fd_pr__pfet_01v8_lvt"
l_um = 1.0
finger_w_um = 2.5
fingers = 16
dummies = 1
body = "vha"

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
