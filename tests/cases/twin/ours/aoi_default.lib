/* Three conditional groups of one sense far from the twin and a default group 10 % above it */
library (twin_cases_aoi_default) {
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
  cell (aoi_default) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (C) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&(B|C))";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B&C";
        cell_rise (delay_2x2) {
          values ("0.15, 0.3", \
          "0.45, 0.6");
        }
        cell_fall (delay_2x2) {
          values ("0.6, 0.75", \
          "0.9, 1.05");
        }
        rise_transition (delay_2x2) {
          values ("1.05, 1.2", \
          "1.35, 1.5");
        }
        fall_transition (delay_2x2) {
          values ("1.5, 1.65", \
          "1.8, 1.95");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B&!C";
        cell_rise (delay_2x2) {
          values ("0.05, 0.1", \
          "0.15, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.2, 0.25", \
          "0.3, 0.35");
        }
        rise_transition (delay_2x2) {
          values ("0.35, 0.4", \
          "0.45, 0.5");
        }
        fall_transition (delay_2x2) {
          values ("0.5, 0.55", \
          "0.6, 0.65");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B&C";
        cell_rise (delay_2x2) {
          values ("0.15, 0.3", \
          "0.45, 0.6");
        }
        cell_fall (delay_2x2) {
          values ("0.6, 0.75", \
          "0.9, 1.05");
        }
        rise_transition (delay_2x2) {
          values ("1.05, 1.2", \
          "1.35, 1.5");
        }
        fall_transition (delay_2x2) {
          values ("1.5, 1.65", \
          "1.8, 1.95");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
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
    }
  }
}
