/* Missing closing parenthesis on line 5 */
library (parenthesis) {
  lu_table_template (delay_2) {
    variable_1 : input_net_transition;
    index_1 ("1, 2";
  }
}
