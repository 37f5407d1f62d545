/* time_unit on line 13 is set in a timing group */
library (time_unit_in_timing) {
  time_unit : "1ns";
  cell (inv) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        time_unit : "1ps";
        cell_rise (scalar) {
          values ("0.10");
        }
      }
    }
  }
}
