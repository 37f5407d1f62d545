/* Unterminated string on line 5 */
library (string) {
  cell (inv) {
    pin (Y) {
      function : "(!A) ;
    }
  }
}
