/* Two timing groups from A to Y without when, on lines 14 and 20, one of them from A and B */
library (timing_two_defaults) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (and2) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A B";
        cell_rise (scalar) {
          values ("0.10");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.30");
        }
      }
    }
  }
}
