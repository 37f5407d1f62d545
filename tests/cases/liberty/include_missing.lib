/* include_file on line 4 names a file that does not exist */
library (include_missing) {
  time_unit : "1ns";
  include_file (no_such_cells.lib);
}
