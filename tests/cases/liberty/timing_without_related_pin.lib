/* The timing group on line 11 has no related_pin */
library (timing_without_related_pin) {
  time_unit : "1ns";
  cell (inv) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        timing_sense : negative_unate;
        cell_rise (scalar) {
          values ("0.10");
        }
      }
    }
  }
}
