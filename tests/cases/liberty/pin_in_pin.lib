/* pin B on line 6 is inside pin A */
library (pin_in_pin) {
  cell (inv) {
    pin (A) {
      direction : input;
      pin (B) {
        direction : input;
      }
    }
  }
}
