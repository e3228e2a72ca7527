library (compare_ff) {
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  lu_table_template (ul12_inv_1_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2, 15");
    index_2 ("0.5, 2");
  }
  cell (ul12_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 2.16367;
      rise_capacitance : 2.16396;
      fall_capacitance : 2.16338;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 45;
      timing () {
        related_pin : "A";
        cell_rise (ul12_inv_1_delay) {
          values ("40, 50", "60, 70");
        }
      }
    }
  }
  cell (ul12_muxfa_1) {
    pin (A) {
      direction : input;
      capacitance : 24.3531;
      rise_capacitance : 16.6011;
      fall_capacitance : 32.1052;
    }
    pin (B) {
      direction : input;
      rise_capacitance : 6.3769;
      fall_capacitance : 12.5763;
    }
    pin (CIN) {
      direction : input;
      capacitance : 3.5;
    }
    pin (SUM) {
      direction : output;
      max_capacitance : 45;
    }
    pin (COUT) {
      direction : output;
      max_capacitance : 30;
    }
  }
  cell (ul12_nocap_1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 45;
    }
  }
  cell (ul12_nolimit_1) {
    pin (A) {
      direction : input;
      capacitance : 2.0;
    }
    pin (Y) {
      direction : output;
    }
  }
}
