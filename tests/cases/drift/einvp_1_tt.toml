# drift base: einvp_1 at the typical corner, on the CI sample's grid, so that every point of a
# refined run comes from the cache of the CI characterisation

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
