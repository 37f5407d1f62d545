/* Twin indexes with both orders of variables, another variable and one axis */
library (twin_cases_grid_kit) {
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
  lu_table_template (slew_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (load_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.01, 0.1");
    index_2 ("0.01, 0.1");
  }
  lu_table_template (slew_length) {
    variable_1 : input_net_transition;
    variable_2 : output_net_length;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (slew_only) {
    variable_1 : input_net_transition;
    index_1 ("0.01, 0.1");
  }
  /* Input slew as variable_1 */
  cell (twin_slew_first) {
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
        cell_rise (slew_load) {
          values ("1, 2, 3", \
          "4, 5, 6");
        }
        cell_fall (slew_load) {
          values ("1, 2, 3", \
          "4, 5, 6");
        }
        rise_transition (slew_load) {
          values ("1, 2, 3", \
          "4, 5, 6");
        }
        fall_transition (slew_load) {
          values ("1, 2, 3", \
          "4, 5, 6");
        }
      }
    }
  }
  /* Output load as variable_1 */
  cell (twin_load_first) {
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
        cell_rise (load_slew) {
          values ("1, 4", \
          "2, 5", \
          "3, 6");
        }
        cell_fall (load_slew) {
          values ("1, 4", \
          "2, 5", \
          "3, 6");
        }
        rise_transition (load_slew) {
          values ("1, 4", \
          "2, 5", \
          "3, 6");
        }
        fall_transition (load_slew) {
          values ("1, 4", \
          "2, 5", \
          "3, 6");
        }
      }
    }
  }
  /* Both orders of variables in one group */
  cell (twin_mixed_orders) {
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
        cell_rise (slew_load) {
          values ("1, 2, 3", \
          "4, 5, 6");
        }
        cell_fall (load_slew) {
          values ("1, 4", \
          "2, 5", \
          "3, 6");
        }
        rise_transition (slew_load) {
          values ("1, 2, 3", \
          "4, 5, 6");
        }
        fall_transition (load_slew) {
          values ("1, 4", \
          "2, 5", \
          "3, 6");
        }
      }
    }
  }
  /* A load axis of output_net_length in rise_transition */
  cell (twin_other_variable) {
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
        cell_rise (slew_load) {
          values ("1, 2, 3", \
          "4, 5, 6");
        }
        cell_fall (slew_load) {
          values ("1, 2, 3", \
          "4, 5, 6");
        }
        rise_transition (slew_length) {
          values ("1, 2, 3", \
          "4, 5, 6");
        }
        fall_transition (slew_load) {
          values ("1, 2, 3", \
          "4, 5, 6");
        }
      }
    }
  }
  /* A one-dimensional fall_transition */
  cell (twin_one_axis) {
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
        cell_rise (slew_load) {
          values ("1, 2, 3", \
          "4, 5, 6");
        }
        cell_fall (slew_load) {
          values ("1, 2, 3", \
          "4, 5, 6");
        }
        rise_transition (slew_load) {
          values ("1, 2, 3", \
          "4, 5, 6");
        }
        fall_transition (slew_only) {
          values ("1, 2");
        }
      }
    }
  }
}
