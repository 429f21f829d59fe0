/* one driver with its enable arc on a 2x2 grid, tables from the project's own ngspice runs */
library ("zone_drift_reconcile_tt_025C_1v80") {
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
  cell ("sky130_fd_sc_hd__einvp_1") {
    area : 6.256;
    pin ("A") {
      direction : input;
      capacitance : 0.0013;
      rise_capacitance : 0.0013;
      fall_capacitance : 0.0013;
    }
    pin ("TE") {
      direction : input;
      capacitance : 0.0019;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0019;
    }
    pin ("Z") {
      direction : output;
      capacitance : 0.00145;
      rise_capacitance : 0.0014;
      fall_capacitance : 0.0015;
      function : "(!A)";
      three_state : "(!TE)";
      timing () {
        related_pin : "TE";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (zd_delay_2x2) {
          index_1 ("0.03, 0.06");
          index_2 ("0.004, 0.007");
          values ("0.08840555, 0.133852", \
                  "0.09620886, 0.1417177");
        }
        rise_transition (zd_delay_2x2) {
          index_1 ("0.03, 0.06");
          index_2 ("0.004, 0.007");
          values ("0.07116113, 0.1335341", \
                  "0.07119792, 0.133558");
        }
      }
    }
  }
}
