library (compare_brace) {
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
  cell (ul12_buf_2) {
    pin (A) {
      direction : input;
      capacitance : 2.46623;
    }
    pin (X) {
      direction : output;
      max_capacitance : 60;
    }
  }
}
