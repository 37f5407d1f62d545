/* Index that misses the twin_grid load 0.01 by 1 % */
library (twin_cases_coarse) {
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
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.0101, 0.1");
  }
  cell (coarse) {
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
        cell_rise (delay_2x3) {
          values ("0.11, 0.12, 0.13", \
          "0.21, 0.22, 0.23");
        }
        cell_fall (delay_2x3) {
          values ("0.41, 0.42, 0.43", \
          "0.51, 0.52, 0.53");
        }
        rise_transition (delay_2x3) {
          values ("0.71, 0.72, 0.73", \
          "0.81, 0.82, 0.83");
        }
        fall_transition (delay_2x3) {
          values ("1.01, 1.02, 1.03", \
          "1.11, 1.12, 1.13");
        }
      }
    }
  }
}
