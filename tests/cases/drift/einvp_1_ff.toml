# drift case: the base spec with the corner moved from tt to ff

options = ["reltol=1e-3"]

[kit]
name = "sky130A"
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
header = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

[[corner]]
name = "ff_n40C_1v95"
process = "ff"
temp = -40
vdd = 1.95
header = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"

[grid.drive1]
transition_ns = [0.01, 0.02, 0.04, 0.08, 0.16, 0.35, 0.75, 1.5]
load_pf = [0.0005, 0.0012, 0.0025, 0.005, 0.011, 0.03, 0.08]

[[driver]]
name = "sky130_fd_sc_hd__einvp_1"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
function = "!A"
enable = "TE"
enable_level = "high"
class = "drive1"
