/* Two timing groups from A to Y when "B", on lines 14 and 21 */
library (timing_same_when) {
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
        related_pin : "A";
        when : "B";
        cell_rise (scalar) {
          values ("0.10");
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (scalar) {
          values ("0.30");
        }
      }
    }
  }
}
