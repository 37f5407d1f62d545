/* Unterminated comment from line 4 */
library (comment) {
  cell (inv) {
    /* area : 3.75;
  }
}
