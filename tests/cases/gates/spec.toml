# the NAND gate of tests/cases/gates/zd_case_nand2.spice alone, sized from its devices

[kit]
name = "sky130A"
models = "tests/cases/kit/sky130A/libs.tech/combined/sky130.lib.spice"
header = "tests/cases/kit/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
lef = "tests/cases/kit/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
temp = 25
vdd = 1.8

[grid.gate]
transition_ns = [0.01, 0.1, 1.5]
load_pf = [0.0025, 0.01, 0.04]

[[gate]]
name = "zd_case_nand2"
netlist = "tests/cases/gates/zd_case_nand2.spice"
function = "!(A&B)"
class = "gate"
area = "devices"
