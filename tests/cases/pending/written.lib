/* one driver whose enable rise arc is left out and whose input rise arc has a delay table only */
library ("zone_drift_pending_tt_025C_1v80") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";

  lu_table_template (zd_delay_2x2) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("1, 2"); index_2 ("1, 2"); }
  cell ("sky130_fd_sc_hd__ebufn_2") {
    area : 10.0;
    pin ("A") {
      direction : input;
      capacitance : 0.0013;
    }
    pin ("TE_B") {
      direction : input;
      capacitance : 0.0032;
    }
    pin ("Z") {
      direction : output;
      capacitance : 0.0028;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.0028;
      function : "A";
      three_state : "TE_B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (zd_delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.0034, 0.02");
          values ("0.05, 0.09", "0.07, 0.11");
        }
        cell_fall (zd_delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.0034, 0.02");
          values ("0.04, 0.06", "0.06, 0.08");
        }
        fall_transition (zd_delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.0034, 0.02");
          values ("0.02, 0.05", "0.03, 0.06");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_fall (zd_delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.0034, 0.02");
          values ("0.05, 0.07", "0.08, 0.1");
        }
        fall_transition (zd_delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.0034, 0.02");
          values ("0.02, 0.05", "0.03, 0.06");
        }
      }
    }
  }
}
