/* Hand-written test case for benches/supply.tcl in the kit's Liberty format. Its tables hold zeros, not characterised values. */

library (vultar_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (vultar_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : vultar_typ_1p20V_25C;
  power_lut_template (POWER_6x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0261, 0.0679, 0.177, 0.461, 1.2");
    index_2 ("0.001, 0.0021, 0.0044, 0.0092, 0.0193, 0.0405, 0.085");
  }
  lu_table_template (TIMING_DELAY_6x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0261, 0.0679, 0.177, 0.461, 1.2");
    index_2 ("0.001, 0.0021, 0.0044, 0.0092, 0.0193, 0.0405, 0.085");
  }
  cell (vultar_binv_1) {
    area : 137.8944;
    cell_leakage_power : 0;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      min_capacitance : 0.001;
      max_capacitance : 0.085;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_6x7) {
          index_1 ("0.01, 0.0261, 0.0679, 0.177, 0.461, 1.2");
          index_2 ("0.001, 0.0021, 0.0044, 0.0092, 0.0193, 0.0405, 0.085");
          values ( \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0" \
          );
        }
        rise_transition (TIMING_DELAY_6x7) {
          index_1 ("0.01, 0.0261, 0.0679, 0.177, 0.461, 1.2");
          index_2 ("0.001, 0.0021, 0.0044, 0.0092, 0.0193, 0.0405, 0.085");
          values ( \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0" \
          );
        }
        cell_fall (TIMING_DELAY_6x7) {
          index_1 ("0.01, 0.0261, 0.0679, 0.177, 0.461, 1.2");
          index_2 ("0.001, 0.0021, 0.0044, 0.0092, 0.0193, 0.0405, 0.085");
          values ( \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0" \
          );
        }
        fall_transition (TIMING_DELAY_6x7) {
          index_1 ("0.01, 0.0261, 0.0679, 0.177, 0.461, 1.2");
          index_2 ("0.001, 0.0021, 0.0044, 0.0092, 0.0193, 0.0405, 0.085");
          values ( \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_6x7) {
          index_1 ("0.01, 0.0261, 0.0679, 0.177, 0.461, 1.2");
          index_2 ("0.001, 0.0021, 0.0044, 0.0092, 0.0193, 0.0405, 0.085");
          values ( \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0" \
          );
        }
        fall_power (POWER_6x7) {
          index_1 ("0.01, 0.0261, 0.0679, 0.177, 0.461, 1.2");
          index_2 ("0.001, 0.0021, 0.0044, 0.0092, 0.0193, 0.0405, 0.085");
          values ( \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0", \
          "0, 0, 0, 0, 0, 0, 0" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 1.2;
      capacitance : 0;
    }
  }
}
