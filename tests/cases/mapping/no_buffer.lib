/* test input for the mapping tests: a library whose tri-state cells all invert, and a buffer cell
   that is never off; areas and capacitances are not characterised */
library ("zd_mapping_no_buffer_case") {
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
  cell ("sky130_fd_sc_hd__buf_2") {
    area : 4;
    pin ("A") { direction : input; capacitance : 0.002; }
    pin ("X") { direction : output; function : "A"; }
  }
}
