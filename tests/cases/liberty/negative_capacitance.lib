/* Input A has a negative capacitance on line 7 */
library (negative_capacitance) {
  time_unit : "1ns";
  cell (inv) {
    pin (A) {
      direction : input;
      capacitance : -0.0023;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
