/* The template sets variable_99999999999 on line 5, beyond its two variables */
library (huge_variable) {
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_99999999999 : total_output_net_capacitance;
    index_1 ("1, 2");
  }
}
