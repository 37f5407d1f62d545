/* Lookup case: a one-dimensional table on the load */
library (load_only) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (t) {
    variable_1 : total_output_net_capacitance;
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
          index_1 ("0.002, 0.006, 0.010");
          values ("0.10, 0.16, 0.20");
        }
      }
    }
  }
}
