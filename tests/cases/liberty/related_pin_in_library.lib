/* related_pin on line 4 is set at library level */
library (related_pin_in_library) {
  time_unit : "1ns";
  related_pin : "A";
}
