library ("compare_pf") {
  time_unit : "1ns";
  capacitive_load_unit(1.0000000000, "pf");
  cell ("sky130_fd_sc_hd__fa_1") {
    pin ("A") {
      direction : "input";
      capacitance : 0.0031920000;
      rise_capacitance : 0.0033010000;
      fall_capacitance : 0.0030830000;
    }
    pin ("COUT") {
      direction : "output";
      max_capacitance : 0.1185480000;
    }
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    pin ("A") {
      direction : "input";
      capacitance : 0.0023900000;
    }
    pin ("Y") {
      direction : "output";
      max_capacitance : 0.0745150000;
    }
  }
}
