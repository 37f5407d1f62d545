/* Lookup case: an arc with two conditional groups and a default group */
library (conditional) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (c) {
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
        when : "!B";
        cell_rise (scalar) {
          values ("0.30");
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (scalar) {
          values ("0.20");
        }
      }
      timing () {
        related_pin : "B";
        when : "A";
        cell_rise (scalar) {
          values ("0.40");
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        cell_rise (scalar) {
          values ("0.50");
        }
      }
    }
  }
}
