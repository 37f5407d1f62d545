/* cell_rise on line 13 names index_99999999999999999999, a number beyond 64 bits */
library (long_index) {
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  cell (inv) {
    pin (Y) {
      timing () {
        cell_rise (delay_2x3) {
          index_99999999999999999999 ("1, 2");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
}
