/* A nand whose output function on line 15 ends in an operator */
library (garbled_function) {
  cell (nand2_x1) {
    area : 3.7536;
    pin (A) {
      direction : input;
      capacitance : 0.0023;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0023;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B) |";
    }
  }
}
