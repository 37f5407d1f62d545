/* Values near the largest double, whose extrapolation from the table of line 17 overflows */
library (huge_values) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (huge) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (inv) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (huge) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.002");
          values ("1e308, -1e308", "-1e308, 1e308");
        }
      }
    }
  }
}
