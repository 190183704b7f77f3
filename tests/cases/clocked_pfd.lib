library (clocked_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.2, 1.2");
    index_2 ("0.001, 0.01, 0.1, 0.3");
  }
  cell (vultar_pfd_1) {
    ff (IQU, IQUN) {
      clocked_on : "REF";
      next_state : "1";
      clear : "RST";
    }
    ff (IQD, IQDN) {
      clocked_on : "FB";
      next_state : "1";
      clear : "RST";
    }
    pin (RST) {
      direction : "internal";
      function : "IQU & IQD";
    }
    pin (UP) {
      direction : "output";
      function : "IQU";
      max_capacitance : 0.3;
      timing () {
        related_pin : "REF";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_4x4) {
          index_1 ("0.01, 0.05, 0.2, 1.2");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ("0.1, 0.12, 0.2, 0.3", "0.11, 0.13, 0.21, 0.31", "0.12, 0.14, 0.22, 0.32", "0.2, 0.25, 0.35, 0.5");
        }
        rise_transition (delay_4x4) {
          index_1 ("0.01, 0.05, 0.2, 1.2");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ("0.1, 0.12, 0.2, 0.3", "0.11, 0.13, 0.21, 0.31", "0.12, 0.14, 0.22, 0.32", "0.2, 0.25, 0.35, 0.5");
        }
      }
    }
    pin (DN) {
      direction : "output";
      function : "IQD";
      max_capacitance : 0.3;
      timing () {
        related_pin : "FB";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_4x4) {
          index_1 ("0.01, 0.05, 0.2, 1.2");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ("0.1, 0.12, 0.2, 0.3", "0.11, 0.13, 0.21, 0.31", "0.12, 0.14, 0.22, 0.32", "0.2, 0.25, 0.35, 0.5");
        }
        rise_transition (delay_4x4) {
          index_1 ("0.01, 0.05, 0.2, 1.2");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ("0.1, 0.12, 0.2, 0.3", "0.11, 0.13, 0.21, 0.31", "0.12, 0.14, 0.22, 0.32", "0.2, 0.25, 0.35, 0.5");
        }
      }
    }
    pin (REF) {
      direction : "input";
      clock : true;
      min_period : 1.7;
      capacitance : 0.005;
    }
    pin (FB) {
      direction : "input";
      clock : true;
      min_period : 1.9;
      capacitance : 0.005;
    }
  }
}
