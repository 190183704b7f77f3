/* Trial of the Liberty form of vultar_pfd_1 (design review R6), written by hand; the tables are placeholders. */
library (pfd_rst_trial) {
  comment : "trial of the Liberty form of vultar_pfd_1, tables are placeholders";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (vultar_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : vultar_typ_1p20V_25C;
  define (vultar_ipeak_vdd_rise_ma, timing, string);
  define (vultar_ipeak_vdd_fall_ma, timing, string);
  define (vultar_ipeak_vss_rise_ma, timing, string);
  define (vultar_ipeak_vss_fall_ma, timing, string);
  define (vultar_charge_vdd_rise_fc, timing, string);
  define (vultar_charge_vdd_fall_fc, timing, string);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.3");
  }
  cell (vultar_pfd_1) {
    area : 50;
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
      direction : internal;
      function : "IQU & IQD";
    }
    pin (REF) {
      direction : input;
      capacitance : 0.002;
      clock : true;
    }
    pin (FB) {
      direction : input;
      capacitance : 0.002;
      clock : true;
    }
    pin (UP) {
      direction : output;
      function : "IQU";
      max_capacitance : 0.3;
      timing () {
        related_pin : "REF";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.3");
          values ("0.05, 0.3", "0.06, 0.31");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.3");
          values ("0.02, 0.5", "0.03, 0.51");
        }
      }
    }
    pin (DN) {
      direction : output;
      function : "IQD";
      max_capacitance : 0.3;
      timing () {
        related_pin : "FB";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.3");
          values ("0.05, 0.3", "0.06, 0.31");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.3");
          values ("0.02, 0.5", "0.03, 0.51");
        }
      }
    }
  }
}
