# einvn_4 with its enable level the wrong way round: the pins job must name enable_level

options = ["reltol=1e-3"]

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

[grid.drive4]
transition_ns = [0.05, 0.5]
load_pf = [0.001, 0.05]

[[driver]]
name = "sky130_fd_sc_hd__einvn_4"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
function = "!A"
enable = "TE_B"
enable_level = "high"
class = "drive4"
