/* Missing semicolon at the end of line 4 */
library (semicolon) {
  cell (inv) {
    area : 3.75
    cell_leakage_power : 0.5;
  }
}
