# reltol study: one anchor of each grid class at tt and ss on the CI sample's start grid; run
# frozen at reltol 1e-3, every point comes from the cache of the CI characterisation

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

[[corner]]
name = "ss_100C_1v60"
process = "ss"
temp = 100
vdd = 1.6
header = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"

# load_pf is the load beyond Z's own capacitance, sized to each drive strength
[grid.drive1]
transition_ns = [0.01, 0.02, 0.04, 0.08, 0.16, 0.35, 0.75, 1.5]
load_pf = [0.0005, 0.0012, 0.0025, 0.005, 0.011, 0.03, 0.08]

[grid.drive2]
transition_ns = [0.01, 0.02, 0.04, 0.08, 0.16, 0.35, 0.75, 1.5]
load_pf = [0.0005, 0.0013, 0.003, 0.0065, 0.016, 0.045, 0.13]

[grid.drive4]
transition_ns = [0.01, 0.02, 0.04, 0.08, 0.16, 0.35, 0.75, 1.5]
load_pf = [0.0005, 0.0015, 0.0035, 0.008, 0.022, 0.07, 0.25]

[[driver]]
name = "sky130_fd_sc_hd__ebufn_2"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
function = "A"
enable = "TE_B"
enable_level = "low"
class = "drive2"

[[driver]]
name = "sky130_fd_sc_hd__einvp_1"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
function = "!A"
enable = "TE"
enable_level = "high"
class = "drive1"

[[driver]]
name = "sky130_fd_sc_hd__einvn_4"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
function = "!A"
enable = "TE_B"
enable_level = "low"
class = "drive4"
