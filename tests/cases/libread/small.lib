/* two made-up tri-state cells in the layout that zone-drift writes */
library ("case_small") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 30;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_rise : 70;
  slew_upper_threshold_pct_fall : 70;
  slew_derate_from_library : 0.5;
  nom_voltage : 1.5;
  voltage_map (VPWR, 1.5);
  operating_conditions ("typical_25C_1v50") {
    process : 1;
    temperature : 25;
    voltage : 1.5;
  }
  default_operating_conditions : "typical_25C_1v50";

  lu_table_template (case_2x2) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("1, 2"); index_2 ("1, 2"); }
  lu_table_template (case_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2");
  }
  cell ("case_buf") {
    area : 7.5;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pin ("A") {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0021;
    }
    pin ("OE_N") {
      direction : input;
      capacitance : 0.004;
      rise_capacitance : 0.0039;
      fall_capacitance : 0.0041;
    }
    pin ("Z") {
      direction : output;
      capacitance : 0.0031;
      rise_capacitance : 0.003;
      fall_capacitance : 0.0032;
      function : "A";
      three_state : "OE_N";
      internal_power () {
        related_pin : "A";
        rise_power (scalar) { values ("0.5"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (case_3x2) {
          index_1 ("0.05, 0.1, 0.4");
          index_2 ("0.01, 0.02");
          values ("0.11, 0.16", \
                  "0.21, 0.26", \
                  "0.36, 0.41");
        }
        rise_transition (case_3x2) {
          index_1 ("0.05, 0.1, 0.4");
          index_2 ("0.01, 0.02");
          values ("0.04, 0.07", \
                  "0.05, 0.08", \
                  "0.09, 0.12");
        }
        cell_fall (case_3x2) {
          index_1 ("0.05, 0.1, 0.4");
          index_2 ("0.01, 0.02");
          values ("0.12, 0.17", \
                  "0.22, 0.27", \
                  "0.37, 0.42");
        }
        fall_transition (case_3x2) {
          index_1 ("0.05, 0.1, 0.4");
          index_2 ("0.01, 0.02");
          values ("0.03, 0.06", \
                  "0.04, 0.07", \
                  "0.08, 0.11");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (case_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.01, 0.02");
          values ("0.13, 0.18", \
                  "0.33, 0.38");
        }
        rise_transition (case_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.01, 0.02");
          values ("0.045, 0.075", \
                  "0.085, 0.115");
        }
        cell_fall (case_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.01, 0.02");
          values ("0.14, 0.19", \
                  "0.34, 0.39");
        }
        fall_transition (case_2x2) {
          index_1 ("0.05, 0.4");
          index_2 ("0.01, 0.02");
          values ("0.035, 0.065", \
                  "0.05, 0.095");
        }
      }
    }
  }
  cell ("case_inv") {
    area : 4.25;
    /* pin groups */
    pin ("A") {
      direction : input;
      capacitance : 0.0015;
    }
    pin ("OE") {
      direction : input;
      capacitance : 0.0017;
    }
    pin ("Z") {
      direction : "output";
      capacitance : 0.0022;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0023;
      function : "(!A)";
      three_state : "(!OE)";
    }
  }
}
