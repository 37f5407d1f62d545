/* area on line 4 has no ';' and the next attribute follows on the same line */
library (semicolon) {
  cell (inv) {
    area : 3.75 cell_leakage_power : 0.5;
  }
}
