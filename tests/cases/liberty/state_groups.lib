/* A flip-flop, a latch and a clock gate, whose outputs name the state of their ff, latch or statetable */
library (state_groups) {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  cell (flop) {
    pin (CLK) {
      direction : input;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ, IQ_N) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (hold) {
    pin (GATE) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    latch (IQ, IQ_N) {
      enable : "GATE";
      data_in : "D";
    }
  }
  cell (gate) {
    clock_gating_integrated_cell : "latch_posedge";
    pin (CLK) {
      direction : input;
      clock_gate_clock_pin : true;
    }
    pin (GATE) {
      direction : input;
      clock_gate_enable_pin : true;
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "CLK * M0";
    }
    pin (M0) {
      direction : internal;
      internal_node : "M0";
    }
    statetable ("CLK GATE", M0) {
      table : "L L : - : L, L H : - : H, H - : - : N";
    }
  }
}
