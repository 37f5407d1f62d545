/* Lookup case: a scalar table without template */
library (scalar) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (c) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        rise_transition (scalar) {
          values ("0.25");
        }
      }
    }
  }
}
