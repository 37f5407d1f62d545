/* A library with time_unit but without capacitive_load_unit */
library (no_load_unit) {
  time_unit : "1ns";
  cell (inv) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (scalar) {
          values ("0.10");
        }
      }
    }
  }
}
