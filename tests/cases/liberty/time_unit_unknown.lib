/* time_unit on line 3 is not one of the units Liberty defines */
library (time_unit_unknown) {
  time_unit : "1xs";
  capacitive_load_unit (1, pf);
}
