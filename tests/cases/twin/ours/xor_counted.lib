/* Conditional groups 10 % and 20 % above the twin, a default group far from it */
library (twin_cases_xor_counted) {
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
  cell (xor_counted) {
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
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_2x2) {
          values ("0.11, 0.22", \
          "0.33, 0.44");
        }
        cell_fall (delay_2x2) {
          values ("0.44, 0.55", \
          "0.66, 0.77");
        }
        rise_transition (delay_2x2) {
          values ("0.77, 0.88", \
          "0.99, 1.1");
        }
        fall_transition (delay_2x2) {
          values ("1.1, 1.21", \
          "1.32, 1.43");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x2) {
          values ("0.24, 0.12", \
          "0.48, 0.36");
        }
        cell_fall (delay_2x2) {
          values ("0.6, 0.48", \
          "0.84, 0.72");
        }
        rise_transition (delay_2x2) {
          values ("0.96, 0.84", \
          "1.2, 1.08");
        }
        fall_transition (delay_2x2) {
          values ("1.32, 1.2", \
          "1.56, 1.44");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("3, 3", \
          "3, 3");
        }
        cell_fall (delay_2x2) {
          values ("3, 3", \
          "3, 3");
        }
        rise_transition (delay_2x2) {
          values ("3, 3", \
          "3, 3");
        }
        fall_transition (delay_2x2) {
          values ("3, 3", \
          "3, 3");
        }
      }
    }
  }
}
