/* index_01 on line 19 is no index name, though a number reader would take it as index_1 */
library (index_leading_zero) {
  time_unit : "1ns";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.001, 0.002");
  }
  cell (inv) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_01 ("0.5, 0.6");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
}
