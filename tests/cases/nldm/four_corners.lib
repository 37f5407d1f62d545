/* Lookup cases: one 3 x 4 table with four different corners, in the usual and the transposed order */
library (four_corners) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3, 4");
  }
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2, 3, 4");
    index_2 ("1, 2, 3");
  }
  cell (usual) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (slew_by_load) {
          index_1 ("0.1, 0.3, 0.7");
          index_2 ("0.002, 0.006, 0.010, 0.020");
          values ("0.100, 0.150, 0.200, 0.320", \
                  "0.130, 0.185, 0.240, 0.370", \
                  "0.190, 0.250, 0.310, 0.450");
        }
      }
    }
  }
  cell (transposed) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (load_by_slew) {
          index_1 ("0.002, 0.006, 0.010, 0.020");
          index_2 ("0.1, 0.3, 0.7");
          values ("0.100, 0.130, 0.190", \
                  "0.150, 0.185, 0.250", \
                  "0.200, 0.240, 0.310", \
                  "0.320, 0.370, 0.450");
        }
      }
    }
  }
}
