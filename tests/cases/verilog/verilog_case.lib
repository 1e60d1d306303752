library (verilog_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (cusp_tgpff_1) {
    area : 20;
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1, 1.01, 1.02, 1.03, 1.04, 1.05, 1.06", \
            "1.1, 1.11, 1.12, 1.13, 1.14, 1.15, 1.16", \
            "1.2, 1.21, 1.22, 1.23, 1.24, 1.25, 1.26", \
            "1.3, 1.31, 1.32, 1.33, 1.34, 1.35, 1.36", \
            "1.4, 1.41, 1.42, 1.43, 1.44, 1.45, 1.46", \
            "1.5, 1.51, 1.52, 1.53, 1.54, 1.55, 1.56", \
            "1.6, 1.61, 1.62, 1.63, 1.64, 1.65, 1.66" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3, 3.01, 3.02, 3.03, 3.04, 3.05, 3.06", \
            "3.1, 3.11, 3.12, 3.13, 3.14, 3.15, 3.16", \
            "3.2, 3.21, 3.22, 3.23, 3.24, 3.25, 3.26", \
            "3.3, 3.31, 3.32, 3.33, 3.34, 3.35, 3.36", \
            "3.4, 3.41, 3.42, 3.43, 3.44, 3.45, 3.46", \
            "3.5, 3.51, 3.52, 3.53, 3.54, 3.55, 3.56", \
            "3.6, 3.61, 3.62, 3.63, 3.64, 3.65, 3.66" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "2, 2.01, 2.02, 2.03, 2.04, 2.05, 2.06", \
            "2.1, 2.11, 2.12, 2.13, 2.14, 2.15, 2.16", \
            "2.2, 2.21, 2.22, 2.23, 2.24, 2.25, 2.26", \
            "2.3, 2.31, 2.32, 2.33, 2.34, 2.35, 2.36", \
            "2.4, 2.41, 2.42, 2.43, 2.44, 2.45, 2.46", \
            "2.5, 2.51, 2.52, 2.53, 2.54, 2.55, 2.56", \
            "2.6, 2.61, 2.62, 2.63, 2.64, 2.65, 2.66" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "4, 4.01, 4.02, 4.03, 4.04, 4.05, 4.06", \
            "4.1, 4.11, 4.12, 4.13, 4.14, 4.15, 4.16", \
            "4.2, 4.21, 4.22, 4.23, 4.24, 4.25, 4.26", \
            "4.3, 4.31, 4.32, 4.33, 4.34, 4.35, 4.36", \
            "4.4, 4.41, 4.42, 4.43, 4.44, 4.45, 4.46", \
            "4.5, 4.51, 4.52, 4.53, 4.54, 4.55, 4.56", \
            "4.6, 4.61, 4.62, 4.63, 4.64, 4.65, 4.66" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.51, 0.54, 0.52, 0.53" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.61, 0.63, 0.64, 0.62" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.311, 0.312, 0.313, 0.314", \
            "0.321, 0.322, 0.388, 0.324", \
            "0.331, 0.332, 0.333, 0.334", \
            "0.341, 0.342, 0.343, 0.344" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.011, -0.012, -0.013, -0.014", \
            "-0.021, -0.022, -0.023, -0.024", \
            "-0.031, -0.032, -0.033, -0.034", \
            "-0.041, -0.042, -0.043, -0.044" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.111, 0.112, 0.113, 0.114", \
            "0.121, 0.122, 0.123, 0.124", \
            "0.131, 0.132, 0.133, 0.134", \
            "0.141, 0.142, 0.143, 0.144" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.211, 0.212, 0.213, 0.214", \
            "0.221, 0.222, 0.223, 0.224", \
            "0.231, 0.299, 0.233, 0.234", \
            "0.241, 0.242, 0.243, 0.244" \
          );
        }
      }
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
