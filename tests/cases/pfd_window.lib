library (pfd_window_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (vultar_binv_1) {
    pin (A) {
      direction : "input";
      min_period : 9.0;
    }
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
      min_period : 8.0;
    }
    pin (DN) {
      direction : "output";
      function : "IQD";
      max_capacitance : 0.3;
    }
    pin (REF) {
      direction : "input";
      clock : true;
      capacitance : 0.0043;
      /* REF */
    }
    pin (FB) {
      direction : "input";
      clock : true;
      capacitance : 0.0043;
      /* FB */
    }
  }
}
