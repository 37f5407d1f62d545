/* Pin A's direction on line 6 is not one Liberty defines */
library (direction_unknown) {
  time_unit : "1ns";
  cell (inv) {
    pin (A) {
      direction : inpbt;
    }
  }
}
