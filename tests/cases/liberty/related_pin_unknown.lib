/* The timing group's related_pin on line 12 names Q, which the cell does not have */
library (related_pin_unknown) {
  time_unit : "1ns";
  cell (inv) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "Q";
        cell_rise (scalar) {
          values ("0.10");
        }
      }
    }
  }
}
