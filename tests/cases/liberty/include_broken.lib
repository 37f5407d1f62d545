/* Included by include_syntax.lib, with a missing ';' after area on line 3 */
cell (inv) {
  area : 3.75 pin (A) {
  }
}
