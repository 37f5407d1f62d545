/* An inverter whose output function on line 12 names B, a pin the cell does not have */
library (unknown_function_pin) {
  cell (inv_x1) {
    area : 3.7536;
    pin (A) {
      direction : input;
      capacitance : 0.0023;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.13;
      function : "!B";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) {
          values ("0.05");
        }
      }
    }
  }
}
