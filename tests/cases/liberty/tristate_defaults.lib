/* The enable arc of a tristate buffer: two groups from EN without when, on lines 15 and 22 */
library (tristate_defaults) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (ebuf) {
    pin (A) {
      direction : input;
    }
    pin (EN) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      three_state : "!EN";
      timing () {
        related_pin : "EN";
        timing_type : three_state_enable;
        cell_rise (scalar) {
          values ("0.10");
        }
      }
      timing () {
        related_pin : "EN";
        timing_type : three_state_disable;
        cell_rise (scalar) {
          values ("0.20");
        }
      }
    }
  }
}
