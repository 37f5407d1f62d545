/* Syntax sample for the Liberty reader */
library (syntax) {
  define (note, cell, string);
  delay_model : table_lookup;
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
  slew_derate_from_library : 1.0;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  operating_conditions (typical) {
    process : 1;
    voltage : 1.8;
    temperature : 25;
    tree_type : balanced_tree
  }
  default_operating_conditions : typical;
  // thresholds of the input buffers
  input_voltage (cmos) {
    vil : 0.3 * VDD;
    vih : VDD * 0.7 ;
    vimin : -0.5;
    vimax : VDD + 0.5;
  }
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  power_lut_template (power_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  cell (inv) {
    /* area from the layout */
    area : 3.75;
    note : "kept in the tree";
    cell_leakage_power : 1.25e-3;
    leakage_power () {
      when : "!A";
      value : 2E-3;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0017;
      rise_capacitance : 0.0018;
      fall_capacitance : 0.0016;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) {
          values ("0.25");
        }
        fall_power (scalar) {
          values ("-0.125");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.2;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01, \
0.1");
          values ("0.1, 0.2, 0.3", \
                  "0.4, 0.5, 0.6");
        }
        cell_fall (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
        output_current_rise () {
          vector (ccs) {
            reference_time : 0.01;
            index_1 ("0.01");
            values ("0.1, 0.2");
          }
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x3) {
          index_2 ("0.001, 0.01, 0.1");
          values ("1, 2, 3", "4, 5, 6")
        }
      }
    }
  }
}
