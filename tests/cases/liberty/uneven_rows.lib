/* cell_rise has six values for 2 x 3 points, but in rows of two and four on line 19 */
library (uneven_rows) {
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
        cell_rise (delay_2x3) {
          values ("0.1, 0.2", "0.3, 0.4, 0.5, 0.6");
        }
      }
    }
  }
}
