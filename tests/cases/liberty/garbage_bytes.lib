/* Garbage bytes on line 4 from column 12 */
library (garbage) {
  cell (inv) {
    area : ÿþ 3.75;
  }
}
