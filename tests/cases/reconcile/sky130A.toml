[kit]
name = "sky130A"
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
header = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
temp = 25
vdd = 1.8

[grid.small]
transition_ns = [0.03, 0.06]
load_pf = [0.0025, 0.0055]

[[driver]]
name = "sky130_fd_sc_hd__einvp_1"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
function = "!A"
enable = "TE"
enable_level = "high"
class = "small"
