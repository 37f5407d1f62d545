/* capacitive_load_unit on line 4 is neither ff nor pf */
library (load_unit_unknown) {
  time_unit : "1ns";
  capacitive_load_unit (1, qq);
}
