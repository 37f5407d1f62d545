/* Includes include_cycle_back.lib, which includes this file again on its line 2 */
library (include_cycle) {
  include_file (include_cycle_back.lib);
}
