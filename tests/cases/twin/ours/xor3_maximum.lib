/* Two conditional groups per sense whose pointwise maximum is 10 % and 20 % above the twin */
library (twin_cases_xor3_maximum) {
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
  cell (xor3_maximum) {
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
    pin (X) {
      direction : output;
      function : "A^B^C";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B&!C";
        cell_rise (delay_2x2) {
          values ("0.11, 0.16", \
          "0.33, 0.32");
        }
        cell_fall (delay_2x2) {
          values ("0.44, 0.4", \
          "0.66, 0.56");
        }
        rise_transition (delay_2x2) {
          values ("0.77, 0.64", \
          "0.99, 0.8");
        }
        fall_transition (delay_2x2) {
          values ("1.1, 0.88", \
          "1.32, 1.04");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B&C";
        cell_rise (delay_2x2) {
          values ("0.16, 0.12", \
          "0.32, 0.36");
        }
        cell_fall (delay_2x2) {
          values ("0.4, 0.48", \
          "0.56, 0.72");
        }
        rise_transition (delay_2x2) {
          values ("0.64, 0.84", \
          "0.8, 1.08");
        }
        fall_transition (delay_2x2) {
          values ("0.88, 1.2", \
          "1.04, 1.44");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B&!C";
        cell_rise (delay_2x2) {
          values ("0.24, 0.08", \
          "0.48, 0.24");
        }
        cell_fall (delay_2x2) {
          values ("0.6, 0.32", \
          "0.84, 0.48");
        }
        rise_transition (delay_2x2) {
          values ("0.96, 0.56", \
          "1.2, 0.72");
        }
        fall_transition (delay_2x2) {
          values ("1.32, 0.8", \
          "1.56, 0.96");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B&C";
        cell_rise (delay_2x2) {
          values ("0.08, 0.22", \
          "0.24, 0.44");
        }
        cell_fall (delay_2x2) {
          values ("0.32, 0.55", \
          "0.48, 0.77");
        }
        rise_transition (delay_2x2) {
          values ("0.56, 0.88", \
          "0.72, 1.1");
        }
        fall_transition (delay_2x2) {
          values ("0.8, 1.21", \
          "0.96, 1.43");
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
