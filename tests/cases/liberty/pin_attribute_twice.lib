/* pin A sets its capacitance twice, the second time on line 7 */
library (pin_attribute_twice) {
  cell (inv) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
      capacitance : 0.003;
    }
  }
}
