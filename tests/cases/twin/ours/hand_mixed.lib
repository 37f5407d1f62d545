/* cell_rise 0.055, 0.045, 0.05 and 0.06 against 0.05 of twin_hand, the rest equal */
library (twin_cases_hand_mixed) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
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
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (hand_mixed) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.055, 0.045", \
          "0.05, 0.06");
        }
        cell_fall (delay_2x2) {
          values ("0.05, 0.05", \
          "0.05, 0.05");
        }
        rise_transition (delay_2x2) {
          values ("0.05, 0.05", \
          "0.05, 0.05");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.05", \
          "0.05, 0.05");
        }
      }
    }
  }
}
