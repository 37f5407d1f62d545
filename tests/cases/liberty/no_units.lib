/* A library without time_unit or capacitive_load_unit */
library (no_units) {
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
