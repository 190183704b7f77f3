library (dcodly_history_no_slew) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (vultar_dcodly_1) {
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x4) {
          index_1 ("0.01, 0.1768, 0.5");
          index_2 ("0.001, 0.006694, 0.04481, 0.3");
          values ("0.511, 0.512, 0.513, 0.514", "0.521, 0.522, 0.523, 0.524", "0.531, 0.532, 0.533, 0.534");
        }
        rise_transition (delay_3x4) {
          index_1 ("0.01, 0.1768, 0.5");
          index_2 ("0.001, 0.006694, 0.04481, 0.3");
          values ("0.611, 0.612, 0.613, 0.614", "0.621, 0.622, 0.623, 0.624", "0.631, 0.632, 0.633, 0.634");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.01, 0.1768, 0.5");
          index_2 ("0.001, 0.006694, 0.04481, 0.3");
          values ("0.011, 0.012, 0.013, 0.014", "0.021, 0.022, 0.023, 0.024", "0.031, 0.032, 0.033, 0.034");
        }
      }
    }
  }
}
