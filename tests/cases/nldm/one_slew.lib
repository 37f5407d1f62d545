/* Lookup case: a table of one slew and three loads */
library (one_slew) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (t) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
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
          index_1 ("0.1");
          index_2 ("0.002, 0.006, 0.010");
          values ("0.10, 0.16, 0.20");
        }
      }
    }
  }
}
