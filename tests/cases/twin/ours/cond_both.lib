/* One conditional group for each of the twin's conditions, in the other order */
library (twin_cases_cond_both) {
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
  cell (cond_both) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A^B";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x2) {
          values ("0.11, 0.22", \
          "0.33, 0.44");
        }
        cell_fall (delay_2x2) {
          values ("0.4, 0.5", \
          "0.6, 0.7");
        }
        rise_transition (delay_2x2) {
          values ("0.7, 0.8", \
          "0.9, 1.0");
        }
        fall_transition (delay_2x2) {
          values ("1.0, 1.1", \
          "1.2, 1.3");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_2x2) {
          values ("0.2, 0.1", \
          "0.4, 0.3");
        }
        cell_fall (delay_2x2) {
          values ("0.5, 0.4", \
          "0.7, 0.6");
        }
        rise_transition (delay_2x2) {
          values ("0.8, 0.7", \
          "1.0, 0.9");
        }
        fall_transition (delay_2x2) {
          values ("1.1, 1.0", \
          "1.3, 1.2");
        }
      }
    }
  }
}
