library (garbled) {
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (ul12_inv_1) {
    area = 3.2;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay) {
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
