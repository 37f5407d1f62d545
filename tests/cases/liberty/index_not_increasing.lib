/* index_2 of cell_fall repeats 0.01 on line 20 */
library (index_order) {
  time_unit : "1ns";
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  cell (inv) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_fall (delay_2x3) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01, 0.01");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
}
