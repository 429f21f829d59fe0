# drift case: the base spec on a copy of the combined model library with one parameter changed,
# which tests/cases/drift/edit_models.sh builds under build/drift

options = ["reltol=1e-3"]

[kit]
name = "sky130A"
models = "build/drift/models/sky130A/libs.tech/combined/sky130.lib.spice"
header = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
temp = 25
vdd = 1.8
header = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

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
