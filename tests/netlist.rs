use std::path::Path;

use zone_drift::netlist::{read_lef_area, read_subcircuit};

#[test]
fn kit_netlist_and_lef() {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set");
    let kit = Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd");
    let found = read_subcircuit(&kit.join("spice/sky130_fd_sc_hd.spice"), "sky130_fd_sc_hd__einvn_4").unwrap();
    assert_eq!(found.ports, ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]);
    assert_eq!(found.text.lines().filter(|line| line.starts_with('X')).count(), 18);
    let area = read_lef_area(&kit.join("lef/sky130_fd_sc_hd.lef"), "sky130_fd_sc_hd__einvn_4").unwrap();
    assert!((area - 5.06 * 2.72).abs() < 1e-9);
}
