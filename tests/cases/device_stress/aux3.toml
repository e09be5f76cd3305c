# the well and ring nets of ccdd_aux3, for the netlist aux3.spice beside it
cell = "aux3"
kind = "aux_ladder"
stages = 3

[first]
kind = "split_stage_first"

[first.nmos]
body = "gnd"

[first.pmos]
body = "nwa"

[upper]
kind = "split_stage_upper"

[upper.nmos]
body = "vla"

[upper.pmos]
body = "nwa"

[upper.dnwell]
ring = "dnw"

[last]
kind = "plain_stage_last"

[last.nmos]
body = "vla"

[last.pmos]
body = "out"

[last.dnwell]
ring = "dnw"
