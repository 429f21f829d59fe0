# einvp_1 alone at the slow corner, where its pull-up is weakest, for the disable tests

options = ["reltol=1e-3"]

[kit]
name = "sky130A"
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
header = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

[[corner]]
name = "ss_100C_1v60"
process = "ss"
temp = 100
vdd = 1.6
header = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"

[grid.drive1]
transition_ns = [0.01, 0.35]
load_pf = [0.0005, 0.03]

[[driver]]
name = "sky130_fd_sc_hd__einvp_1"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
function = "!A"
enable = "TE"
enable_level = "high"
class = "drive1"
