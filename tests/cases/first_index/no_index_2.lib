/* one table without index_2 */
library ("zone_drift_case_tt_025C_1v80") {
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
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";

  lu_table_template (zd_delay_2x2) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("1, 2"); index_2 ("1, 2"); }
  cell ("sky130_fd_sc_hd__ebufn_2") {
    area : 11.26;
    pin ("A") {
      direction : input;
      capacitance : 0.0018;
      rise_capacitance : 0.0017;
      fall_capacitance : 0.0019;
    }
    pin ("TE_B") {
      direction : input;
      capacitance : 0.0044;
      rise_capacitance : 0.0043;
      fall_capacitance : 0.0045;
    }
    pin ("Z") {
      direction : output;
      capacitance : 0.0032;
      rise_capacitance : 0.003;
      fall_capacitance : 0.0034;
      function : "A";
      three_state : "TE_B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (zd_delay_2x2) {
          index_1 ("0.03, 0.12");
          index_2 ("0.0055, 0.0085");
          values ("0.071, 0.119", \
                  "0.107, 0.154");
        }
        rise_transition (zd_delay_2x2) {
          index_1 ("0.03, 0.12");
          index_2 ("0.0055, 0.0085");
          values ("0.062, 0.133", \
                  "0.076, 0.134");
        }
        cell_fall (zd_delay_2x2) {
          index_1 ("0.03, 0.12");
          index_2 ("0.0059, 0.0089");
          values ("0.033, 0.05", \
                  "0.055, 0.079");
        }
        fall_transition (zd_delay_2x2) {
          index_1 ("0.03, 0.12");
          index_2 ("0.0059, 0.0089");
          values ("0.023, 0.044", \
                  "0.039, 0.057");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (zd_delay_2x2) {
          index_1 ("0.03, 0.12");
          index_2 ("0.0055, 0.0085");
          values ("0.071, 0.119", \
                  "0.107, 0.154");
        }
        rise_transition (zd_delay_2x2) {
          index_1 ("0.03, 0.12");
          index_2 ("0.0055, 0.0085");
          values ("0.062, 0.133", \
                  "0.076, 0.134");
        }
        cell_fall (zd_delay_2x2) {
          index_1 ("0.03, 0.12");
          values ("0.033, 0.05", \
                  "0.055, 0.079");
        }
        fall_transition (zd_delay_2x2) {
          index_1 ("0.03, 0.12");
          index_2 ("0.0059, 0.0089");
          values ("0.023, 0.044", \
                  "0.039, 0.057");
        }
      }
    }
  }
}
