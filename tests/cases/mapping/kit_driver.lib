/* test input for the mapping tests: the three kit drivers with their pins and functions, where the
   inverting ones are the smaller; areas and capacitances are not characterised */
library ("zd_mapping_kit_case") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  cell ("sky130_fd_sc_hd__einvp_1") {
    area : 6;
    pin ("A") { direction : input; capacitance : 0.002; }
    pin ("TE") { direction : input; capacitance : 0.002; }
    pin ("Z") { direction : output; function : "(!A)"; three_state : "(!TE)"; }
  }
  cell ("sky130_fd_sc_hd__einvn_4") {
    area : 8;
    pin ("A") { direction : input; capacitance : 0.009; }
    pin ("TE_B") { direction : input; capacitance : 0.009; }
    pin ("Z") { direction : output; function : "(!A)"; three_state : "TE_B"; }
  }
  cell ("sky130_fd_sc_hd__ebufn_2") {
    area : 10;
    pin ("A") { direction : input; capacitance : 0.002; }
    pin ("TE_B") { direction : input; capacitance : 0.003; }
    pin ("Z") { direction : output; function : "A"; three_state : "TE_B"; }
  }
}
