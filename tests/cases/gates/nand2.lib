/* test input: a NAND gate with made-up tables, every value different */
library ("zd_case_gates_tt_025C_1v80") {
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
  define (zd_disable_pull_ratio, library, float);
  define (zd_disable_change_pct, library, float);
  zd_disable_pull_ratio : 25;
  zd_disable_change_pct : 10;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map (VPWR, 1.8);
  voltage_map (VPB, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  lu_table_template (zd_delay_3x3) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("1, 2, 3"); index_2 ("1, 2, 3"); }
  cell ("zd_case_nand2") {
    area : 3.75;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin ("A") {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0024;
      rise_capacitance : 0.0023;
      fall_capacitance : 0.0025;
    }
    pin ("B") {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0022;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0026;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (zd_delay_3x3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0025, 0.01, 0.04");
          values ("0.031, 0.062, 0.181", \
                  "0.047, 0.079, 0.198", \
                  "0.212, 0.263, 0.405");
        }
        rise_transition (zd_delay_3x3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0025, 0.01, 0.04");
          values ("0.021, 0.058, 0.203", \
                  "0.034, 0.069, 0.211", \
                  "0.187, 0.226, 0.352");
        }
        cell_fall (zd_delay_3x3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0025, 0.01, 0.04");
          values ("0.026, 0.044, 0.113", \
                  "0.041, 0.059, 0.129", \
                  "0.176, 0.214, 0.301");
        }
        fall_transition (zd_delay_3x3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0025, 0.01, 0.04");
          values ("0.014, 0.032, 0.104", \
                  "0.027, 0.043, 0.112", \
                  "0.143, 0.171, 0.246");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (zd_delay_3x3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0025, 0.01, 0.04");
          values ("0.035, 0.066, 0.185", \
                  "0.052, 0.083, 0.202", \
                  "0.219, 0.268, 0.411");
        }
        rise_transition (zd_delay_3x3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0025, 0.01, 0.04");
          values ("0.023, 0.061, 0.207", \
                  "0.037, 0.072, 0.215", \
                  "0.191, 0.231, 0.357");
        }
        cell_fall (zd_delay_3x3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0025, 0.01, 0.04");
          values ("0.029, 0.048, 0.117", \
                  "0.045, 0.063, 0.133", \
                  "0.183, 0.221, 0.308");
        }
        fall_transition (zd_delay_3x3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0025, 0.01, 0.04");
          values ("0.016, 0.036, 0.108", \
                  "0.030, 0.046, 0.116", \
                  "0.148, 0.177, 0.252");
        }
      }
    }
  }
}
