/* Lookup case: both variables are the load */
library (same_variable) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (t) {
    variable_1 : total_output_net_capacitance;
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
          index_1 ("0.002, 0.006");
          index_2 ("0.002, 0.006, 0.010");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
}
