/* pg_pin VPWR on line 3 is at library level */
library (pg_pin_in_library) {
  pg_pin (VPWR) {
    pg_type : primary_power;
  }
  cell (inv) {
    area : 3.75;
  }
}
