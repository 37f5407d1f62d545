/* area on line 4 has no ';' and ends at the end of its line, which is legal */
library (semicolon) {
  cell (inv) {
    area : 3.75
    cell_leakage_power : 0.5;
  }
}
