/* sdf_cond on line 17 compares with a single '=' */
library (sdf_cond_garbled) {
  time_unit : "1ns";
  cell (and2) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        when : "B";
        sdf_cond : "B = 1'b1";
        cell_rise (scalar) {
          values ("0.10");
        }
      }
    }
  }
}
