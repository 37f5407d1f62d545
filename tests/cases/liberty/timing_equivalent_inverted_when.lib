/* Two timing groups from C to Y when "A&!B" and when "!B&A", on lines 17 and 24 */
library (timing_equivalent_inverted_when) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (and3) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (C) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "C";
        when : "A&!B";
        cell_rise (scalar) {
          values ("0.10");
        }
      }
      timing () {
        related_pin : "C";
        when : "!B&A";
        cell_rise (scalar) {
          values ("0.30");
        }
      }
    }
  }
}
