/* Takes its template and cell from include_cells.lib, next to this file */
library (include_main) {
  time_unit : "1ns";
  include_file (include_cells.lib);
  cell (buf) {
    area : 5;
  }
}
