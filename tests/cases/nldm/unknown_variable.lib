/* Lookup case: a variable that is neither slew nor load */
library (unknown_variable) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (t) {
    variable_1 : input_net_transition;
    variable_2 : output_net_length;
  }
  cell (c) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (t) {
          index_1 ("0.1, 0.3");
          index_2 ("0.002, 0.006, 0.010");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
}
