/* when on line 10 belongs in a timing, internal_power or leakage_power group, not in a pin */
library (when_in_pin) {
  time_unit : "1ns";
  cell (and2) {
    pin (A, B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      when : "B";
    }
  }
}
