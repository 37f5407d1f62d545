/* Twin-side cells for the twin comparison tests */
library (twin_cases_kit) {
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
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (twin_inv) {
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
          values ("0.5, 0.5", \
          "0.5, 0.5");
        }
        cell_fall (delay_2x2) {
          values ("0.5, 0.5", \
          "0.5, 0.5");
        }
        rise_transition (delay_2x2) {
          values ("0.5, 0.5", \
          "0.5, 0.5");
        }
        fall_transition (delay_2x2) {
          values ("0.5, 0.5", \
          "0.5, 0.5");
        }
      }
    }
  }
  cell (twin_hand) {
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
          values ("0.05, 0.05", \
          "0.05, 0.05");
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
  cell (twin_grid) {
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
  cell (twin_xor_pn) {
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
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", \
          "0.3, 0.4");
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
        timing_sense : negative_unate;
        timing_type : combinational;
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
  cell (twin_xor_np) {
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
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", \
          "0.3, 0.4");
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
    }
  }
  cell (twin_when) {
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
        when : "B'";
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
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", \
          "0.3, 0.4");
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
    }
  }
  cell (twin_xor_max) {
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
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.2, 0.2", \
          "0.4, 0.4");
        }
        cell_fall (delay_2x2) {
          values ("0.5, 0.5", \
          "0.7, 0.7");
        }
        rise_transition (delay_2x2) {
          values ("0.8, 0.8", \
          "1.0, 1.0");
        }
        fall_transition (delay_2x2) {
          values ("1.1, 1.1", \
          "1.3, 1.3");
        }
      }
    }
  }
  cell (twin_notable) {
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
          values ("0.5, 0.5", \
          "0.5, 0.5");
        }
        cell_fall (delay_2x2) {
          values ("0.5, 0.5", \
          "0.5, 0.5");
        }
        rise_transition (delay_2x2) {
          values ("0.5, 0.5", \
          "0.5, 0.5");
        }
      }
    }
  }
  cell (twin_xor3_pn) {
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
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", \
          "0.3, 0.4");
        }
        cell_fall (delay_2x2) {
          values ("0.4, 0.5", \
          "0.6, 0.7");
        }
        rise_transition (delay_2x2) {
          values ("0.7, 0.8", \
          "0.9, 1");
        }
        fall_transition (delay_2x2) {
          values ("1, 1.1", \
          "1.2, 1.3");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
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
          "1, 0.9");
        }
        fall_transition (delay_2x2) {
          values ("1.1, 1", \
          "1.3, 1.2");
        }
      }
    }
  }
  cell (twin_aoi) {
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
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", \
          "0.3, 0.4");
        }
        cell_fall (delay_2x2) {
          values ("0.4, 0.5", \
          "0.6, 0.7");
        }
        rise_transition (delay_2x2) {
          values ("0.7, 0.8", \
          "0.9, 1");
        }
        fall_transition (delay_2x2) {
          values ("1, 1.1", \
          "1.2, 1.3");
        }
      }
    }
  }
}
