/* Simple attributes ended by the end of their line without ';', as in the IHP SRAM, ASAP7 and sky130 IO files */
library (line_ended) {
  time_unit : "1ns"
  capacitive_load_unit (1, pf);
  operating_conditions (tt) {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : "tt"	

  cell (dummy) {
    area : 2.5
    dont_use : true;
    cell_leakage_power : 0.75
    leakage_power () {
      when : "!A"
      value : 0.5
    }
    pin (A) {
      direction : input
      capacitance : 0.002
    }
    pin (B) {
      direction : input;
    }
    pin (C) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A"
      timing () {
        related_pin : "A";
        when : "((A | B)& C)"
        sdf_cond : "A_ACCESS"

        cell_rise (scalar) {
          values ("0.125");
        }
      }
    }
  }
}
