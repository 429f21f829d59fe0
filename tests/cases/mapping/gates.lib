/* test input for the mapping tests: the four own gates and one tri-state driver with their pins and
   functions; areas and capacitances are round numbers, not characterised, and this library is never a
   model in CI */
library ("zd_mapping_case") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  cell ("zd_inv_2") {
    area : 4;
    pin ("A") { direction : input; capacitance : 0.004; }
    pin ("Y") { direction : output; function : "(!A)"; }
  }
  cell ("zd_nand2_2") {
    area : 6;
    pin ("A") { direction : input; capacitance : 0.004; }
    pin ("B") { direction : input; capacitance : 0.004; }
    pin ("Y") { direction : output; function : "(!(A&B))"; }
  }
  cell ("zd_nor2_2") {
    area : 6;
    pin ("A") { direction : input; capacitance : 0.004; }
    pin ("B") { direction : input; capacitance : 0.004; }
    pin ("Y") { direction : output; function : "(!(A|B))"; }
  }
  cell ("zd_rx_inv") {
    area : 3;
    pin ("A") { direction : input; capacitance : 0.002; }
    pin ("Y") { direction : output; function : "(!A)"; }
  }
  cell ("zd_ebufn_4") {
    area : 19;
    pin ("A") { direction : input; capacitance : 0.007; }
    pin ("TE_B") { direction : input; capacitance : 0.008; }
    pin ("Z") { direction : output; function : "A"; three_state : "TE_B"; }
  }
}
