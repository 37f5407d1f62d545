/* capacitive_load_unit on line 3 has no ';' and is not the last statement of its group */
library (complex) {
  capacitive_load_unit (1, pf)
  time_unit : "1ns";
}
