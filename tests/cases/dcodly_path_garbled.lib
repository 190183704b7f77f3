library (dcodly_path_garbled) {
  time_unit : "1ns";
  cell (sg13g2_buf_2) {
    pin (A) {
      direction : "input";
      capacitance : 0.002;
