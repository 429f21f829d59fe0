/* one driver on a small grid, tables from the project's own ngspice runs */
library ("zone_drift_tiny_tt_025C_1v80") {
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

  lu_table_template (zd_delay_3x3) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("1, 2, 3"); index_2 ("1, 2, 3"); }
  cell ("sky130_fd_sc_hd__einvp_1") {
    area : 6.256;
    pin ("A") {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0013;
      rise_capacitance : 0.0013;
      fall_capacitance : 0.0013;
    }
    pin ("TE") {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0019;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0019;
    }
    pin ("Z") {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00145;
      rise_capacitance : 0.0014;
      fall_capacitance : 0.0015;
      function : "(!A)";
      three_state : "(!TE)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (zd_delay_3x3) {
          index_1 ("0.03, 0.06, 0.12");
          index_2 ("0.004, 0.007, 0.013");
          values ("0.07155489, 0.1194629, 0.2122496", \
                  "0.08244833, 0.1299687, 0.2230918", \
                  "0.107234, 0.1537718, 0.2464684");
        }
        rise_transition (zd_delay_3x3) {
          index_1 ("0.03, 0.06, 0.12");
          index_2 ("0.004, 0.007, 0.013");
          values ("0.07105751, 0.1335352, 0.258197", \
                  "0.07086762, 0.133554, 0.2582227", \
                  "0.07595113, 0.1335939, 0.2582674");
        }
        cell_fall (zd_delay_3x3) {
          index_1 ("0.03, 0.06, 0.12");
          index_2 ("0.004, 0.007, 0.013");
          values ("0.03330253, 0.05001546, 0.08252261", \
                  "0.04273928, 0.06029597, 0.09292814", \
                  "0.05456184, 0.07902308, 0.1139917");
        }
        fall_transition (zd_delay_3x3) {
          index_1 ("0.03, 0.06, 0.12");
          index_2 ("0.004, 0.007, 0.013");
          values ("0.02317985, 0.0444201, 0.08735332", \
                  "0.0278669, 0.04602665, 0.08743132", \
                  "0.03939892, 0.05714184, 0.09210572");
        }
      }
      timing () {
        related_pin : "TE";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (zd_delay_3x3) {
          index_1 ("0.03, 0.06, 0.12");
          index_2 ("0.004, 0.007, 0.013");
          values ("0.08840555, 0.133852, 0.2246271", \
                  "0.09620886, 0.1417177, 0.2325319", \
                  "0.1056243, 0.1511686, 0.2421223");
        }
        rise_transition (zd_delay_3x3) {
          index_1 ("0.03, 0.06, 0.12");
          index_2 ("0.004, 0.007, 0.013");
          values ("0.07116113, 0.1335341, 0.2581981", \
                  "0.07119792, 0.133558, 0.258207", \
                  "0.07143418, 0.1336815, 0.2582192");
        }
        cell_fall (zd_delay_3x3) {
          index_1 ("0.03, 0.06, 0.12");
          index_2 ("0.004, 0.007, 0.013");
          values ("0.03216903, 0.04823048, 0.08032899", \
                  "0.04043455, 0.05739362, 0.08954507", \
                  "0.05214937, 0.0732393, 0.1076174");
        }
        fall_transition (zd_delay_3x3) {
          index_1 ("0.03, 0.06, 0.12");
          index_2 ("0.004, 0.007, 0.013");
          values ("0.02355589, 0.04446848, 0.08734107", \
                  "0.02686, 0.04599955, 0.08745428", \
                  "0.03562045, 0.05363513, 0.09127217");
        }
      }
    }
  }
}
