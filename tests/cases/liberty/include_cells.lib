/* Included by include_main.lib: a template and a cell, without a library group */
lu_table_template (delay_2) {
  variable_1 : input_net_transition;
  index_1 ("1, 2");
}
cell (inv) {
  area : 3.75;
  pin (A) {
    direction : input;
  }
}
