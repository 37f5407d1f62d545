/* Kit side cut short inside its header */
library (twin_cases_garbled_kit) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf
