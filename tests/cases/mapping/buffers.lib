/* test input for the mapping tests: two own tri-state buffers of unequal area, whose areas a test
   swaps; areas and capacitances are not characterised */
library ("zd_mapping_buffers_case") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  cell ("zd_ebufn_io") {
    area : 268;
    pin ("A") { direction : input; capacitance : 0.004; }
    pin ("TE_B") { direction : input; capacitance : 0.004; }
    pin ("Z") { direction : output; function : "A"; three_state : "TE_B"; }
  }
  cell ("zd_ebufn_4") {
    area : 19;
    pin ("A") { direction : input; capacitance : 0.007; }
    pin ("TE_B") { direction : input; capacitance : 0.008; }
    pin ("Z") { direction : output; function : "A"; three_state : "TE_B"; }
  }
}
