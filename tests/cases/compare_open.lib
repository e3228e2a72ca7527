library (compare_open) {
  capacitive_load_unit (1, ff);
  cell (ul12_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 2.16367;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 45;
    }
