library (ul12__ss_n40C_0v50) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 0.5;
  nom_temperature : -40;
  operating_conditions (ss_n40C_0v50) {
    process : 1;
    voltage : 0.5;
    temperature : -40;
  }
  default_operating_conditions : ss_n40C_0v50;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  voltage_map (VPWR, 0.5);
  voltage_map (VGND, 0);
  voltage_map (VPB, 0.5);
  voltage_map (VNB, 0);
  lu_table_template (ul12_inv_1_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("200, 1500, 10000, 70000, 600000, 3.2e+07");
    index_2 ("0.5, 2, 6, 18, 45");
  }
  power_lut_template (ul12_inv_1_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("200, 1500, 10000, 70000, 600000, 3.2e+07");
    index_2 ("0.5, 2, 6, 18, 45");
  }
  lu_table_template (ul12_buf_2_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("200, 1500, 10000, 70000, 600000, 3.2e+07");
    index_2 ("1, 4, 12, 30, 60");
  }
  power_lut_template (ul12_buf_2_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("200, 1500, 10000, 70000, 600000, 3.2e+07");
    index_2 ("1, 4, 12, 30, 60");
  }
  lu_table_template (ul12_nand2_1_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("200, 1500, 10000, 70000, 600000, 3.2e+07");
    index_2 ("0.5, 2, 6, 18, 45");
  }
  power_lut_template (ul12_nand2_1_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("200, 1500, 10000, 70000, 600000, 3.2e+07");
    index_2 ("0.5, 2, 6, 18, 45");
  }
  lu_table_template (ul12_muxfa_1_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("200, 1500, 10000, 70000, 600000, 3.2e+07");
    index_2 ("0.5, 2, 6, 18, 45");
  }
  power_lut_template (ul12_muxfa_1_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("200, 1500, 10000, 70000, 600000, 3.2e+07");
    index_2 ("0.5, 2, 6, 18, 45");
  }
  cell (ul12_buf_2) {
    area : 9.384;
    cell_leakage_power : 0.000346205;
    leakage_power () {
      when : "!A";
      value : 0.00025121;
    }
    leakage_power () {
      when : "A";
      value : 0.0004412;
    }
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    pin (A) {
      direction : input;
      capacitance : 2.63699;
      rise_capacitance : 2.63972;
      fall_capacitance : 2.63426;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_transition : 3.2e+07;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 60;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul12_buf_2_delay) {
          values ("5174.18, 7831.6, 14740.6, 30108.6, 55641.3", \
"6113.94, 8757.81, 15650.7, 31032, 56601.8", \
"12199, 14829.9, 21718.1, 37105.8, 62690.4", \
"48756.8, 51358.6, 58179.8, 73509.3, 99074.2", \
"252636, 258826, 268205, 283882, 309113", \
"2.09917e+06, 2.23313e+06, 2.44181e+06, 2.6832e+06, 2.89962e+06");
        }
        rise_transition (ul12_buf_2_delay) {
          values ("3720.92, 7180.26, 16407.3, 37171.7, 71775.6", \
"3720.85, 7180.23, 16407.8, 37170.3, 71773.3", \
"3720.88, 7180.2, 16407.3, 37172.4, 71777.7", \
"4017.83, 7346.62, 16453, 37184.9, 71776.3", \
"16956.6, 18635.6, 23772.5, 40851, 73799.4", \
"493846, 540125, 594269, 639892, 675776");
        }
        cell_fall (ul12_buf_2_delay) {
          values ("10243, 10818.7, 11659.8, 12803, 14301.9", \
"11055.3, 11631.9, 12474.4, 13617.3, 15115.8", \
"16587, 17162.7, 18007.8, 19153.6, 20653.2", \
"55648.2, 56416, 57440.9, 58674.8, 60182.8", \
"259239, 265471, 273252, 280941, 287210", \
"1.56886e+06, 1.70109e+06, 1.90464e+06, 2.13033e+06, 2.32025e+06");
        }
        fall_transition (ul12_buf_2_delay) {
          values ("1985.6, 2207.62, 2636.65, 3607.92, 5432.02", \
"1985.35, 2206.88, 2635.25, 3607.28, 5431.8", \
"1989.02, 2212.16, 2638.27, 3607.45, 5431.63", \
"2762.13, 2866.68, 3096.86, 3844.64, 5529.12", \
"23080.3, 23126, 23089, 23083.4, 23349", \
"561743, 606137, 652292, 678378, 686305");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_buf_2_energy) {
          values ("0.792467, 0.805652, 0.819392, 0.826032, 0.825082", \
"0.776012, 0.786912, 0.798027, 0.806882, 0.812332", \
"0.742272, 0.751607, 0.762442, 0.772532, 0.780432", \
"0.698262, 0.707427, 0.717597, 0.729282, 0.737882", \
"0.673738, 0.680993, 0.690698, 0.700513, 0.705913", \
"3.82678, 3.76214, 3.693, 3.64315, 3.6132");
        }
        fall_power (ul12_buf_2_energy) {
          values ("1.54315, 1.55683, 1.56545, 1.56647, 1.56561", \
"1.5444, 1.55839, 1.5691, 1.57091, 1.56929", \
"1.52436, 1.53547, 1.546, 1.55238, 1.55384", \
"1.4869, 1.49659, 1.50776, 1.51779, 1.52471", \
"1.47633, 1.48219, 1.49086, 1.50027, 1.50807", \
"4.97869, 4.90874, 4.82362, 4.74945, 4.70094");
        }
      }
    }
  }
  cell (ul12_conb_1) {
    area : 5.6304;
    cell_leakage_power : 0;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (LO) {
      direction : output;
      function : "0";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }
  cell (ul12_diode_1) {
    area : 3.7536;
    cell_leakage_power : 0;
    leakage_power () {
      when : "!DIODE";
      value : 0;
    }
    leakage_power () {
      when : "DIODE";
      value : 0;
    }
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    pin (DIODE) {
      direction : input;
      capacitance : 0.838542;
      rise_capacitance : 0.836656;
      fall_capacitance : 0.840428;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }
  cell (ul12_fill_1) {
    area : 1.8768;
    cell_leakage_power : 0;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
  }
  cell (ul12_fill_2) {
    area : 3.7536;
    cell_leakage_power : 0;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
  }
  cell (ul12_inv_1) {
    area : 5.6304;
    cell_leakage_power : 9.80054e-05;
    leakage_power () {
      when : "!A";
      value : 0.000140803;
    }
    leakage_power () {
      when : "A";
      value : 5.52078e-05;
    }
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    pin (A) {
      direction : input;
      capacitance : 1.96677;
      rise_capacitance : 1.96912;
      fall_capacitance : 1.96442;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_transition : 3.2e+07;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 45;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ul12_inv_1_delay) {
          values ("4862.02, 7460.95, 14305.2, 34754.9, 80732.8", \
"5582.05, 8207.58, 15094.7, 35583.1, 81578.7", \
"11059.5, 13674.2, 20562.9, 41087.7, 87130.5", \
"46236.7, 51755.4, 60126.5, 80622.2, 126664", \
"211105, 249597, 308269, 391136, 474556", \
"2.08227e+06, 2.60559e+06, 3.62768e+06, 5.54e+06, 7.95086e+06");
        }
        rise_transition (ul12_inv_1_delay) {
          values ("4705.33, 8165.26, 17392.7, 45081, 107372", \
"4705.29, 8165.3, 17392.7, 45076.3, 107370", \
"4705.12, 8165.18, 17392.7, 45075.9, 107367", \
"13810.9, 15223.1, 19956.6, 45077.8, 107363", \
"101293, 110747, 123092, 137984, 154842", \
"2.1293e+06, 2.45978e+06, 3.07298e+06, 4.05155e+06, 4.97769e+06");
        }
        cell_fall (ul12_inv_1_delay) {
          values ("383.607, 520.605, 882.149, 1963.2, 4394.03", \
"1331.79, 1469, 1830.77, 2911.97, 5342.99", \
"6767.5, 7264.83, 7979.24, 9116.56, 11547.6", \
"32964.6, 36595.6, 41722.2, 48345.4, 54489.7", \
"150236, 181042, 225084, 282062, 334696", \
"67943.5, 567001, 1.52254e+06, 3.25937e+06, 5.36891e+06");
        }
        fall_transition (ul12_inv_1_delay) {
          values ("277.995, 481.5, 1024.16, 2652.09, 6315.03", \
"285.158, 481.489, 1024.15, 2652.09, 6314.97", \
"1369.32, 1466.57, 1602.88, 2736.29, 6314.94", \
"10402.9, 10816.4, 11257.9, 11620.8, 11850.4", \
"91393.5, 95103.3, 98272.6, 100371, 101374", \
"2.11696e+06, 2.42963e+06, 3.00231e+06, 3.8733e+06, 4.60944e+06");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_inv_1_energy) {
          values ("0.498869, 0.501339, 0.503104, 0.504744, 0.506194", \
"0.491729, 0.496619, 0.501984, 0.506844, 0.509444", \
"0.478119, 0.482749, 0.488759, 0.496944, 0.503394", \
"0.466509, 0.470279, 0.475589, 0.483034, 0.490344", \
"0.471099, 0.469884, 0.469969, 0.471894, 0.477289", \
"2.35838, 2.26269, 2.0945, 1.82895, 1.54825");
        }
        fall_power (ul12_inv_1_energy) {
          values ("-0.00997335, -0.0099863, -0.0100303, -0.0100581, -0.0100787", \
"-0.0201905, -0.0178649, -0.0162177, -0.0153393, -0.0150322", \
"-0.0332034, -0.0280276, -0.0223332, -0.018048, -0.0162335", \
"-0.0465952, -0.0426073, -0.0367531, -0.0289636, -0.0227185", \
"-0.0380944, -0.0399542, -0.041136, -0.0399258, -0.0363475", \
"1.91896, 1.85009, 1.72335, 1.50554, 1.24758");
        }
      }
    }
  }
  cell (ul12_muxfa_1) {
    area : 46.92;
    cell_leakage_power : 0.00103144;
    leakage_power () {
      when : "!A&!B&!CIN";
      value : 0.00144933;
    }
    leakage_power () {
      when : "!A&!B&CIN";
      value : 0.00119746;
    }
    leakage_power () {
      when : "!A&B&!CIN";
      value : 0.00103501;
    }
    leakage_power () {
      when : "!A&B&CIN";
      value : 0.00111287;
    }
    leakage_power () {
      when : "A&!B&!CIN";
      value : 0.00103552;
    }
    leakage_power () {
      when : "A&!B&CIN";
      value : 0.000619596;
    }
    leakage_power () {
      when : "A&B&!CIN";
      value : 0.00126821;
    }
    leakage_power () {
      when : "A&B&CIN";
      value : 0.00053349;
    }
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    pin (A) {
      direction : input;
      capacitance : 21.9758;
      rise_capacitance : 14.837;
      fall_capacitance : 29.1146;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_transition : 3.2e+07;
    }
    pin (B) {
      direction : input;
      capacitance : 8.47033;
      rise_capacitance : 5.94997;
      fall_capacitance : 10.9907;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_transition : 3.2e+07;
    }
    pin (CIN) {
      direction : input;
      capacitance : 14.7219;
      rise_capacitance : 8.72193;
      fall_capacitance : 20.722;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_transition : 3.2e+07;
    }
    pin (COUT) {
      direction : output;
      function : "(A&B)|(A&CIN)|(B&CIN)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 45;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul12_muxfa_1_delay) {
          values ("1.07841e+06, 1.13676e+06, 1.28681e+06, 1.75755e+06, 3.35587e+06", \
"1.07928e+06, 1.13759e+06, 1.28766e+06, 1.779e+06, 3.41441e+06", \
"1.08445e+06, 1.1428e+06, 1.29292e+06, 1.78971e+06, 3.4459e+06", \
"1.12709e+06, 1.18507e+06, 1.33549e+06, 1.74173e+06, 3.26433e+06", \
"1.4931e+06, 1.55196e+06, 1.70167e+06, 2.10834e+06, 2.89579e+06", \
"2.03478e+07, 2.04098e+07, 2.05682e+07, 2.09983e+07, 2.18384e+07");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("1.29105e+06, 1.35024e+06, 1.50081e+06, 1.9932e+06, 3.6115e+06", \
"1.29111e+06, 1.35028e+06, 1.50086e+06, 2.01311e+06, 3.66898e+06", \
"1.29111e+06, 1.35027e+06, 1.50084e+06, 2.02587e+06, 3.70008e+06", \
"1.29106e+06, 1.35022e+06, 1.50075e+06, 1.91201e+06, 3.54641e+06", \
"1.29036e+06, 1.34972e+06, 1.50046e+06, 1.91172e+06, 2.72128e+06", \
"1.36783e+06, 1.43181e+06, 1.59378e+06, 2.03447e+06, 2.9004e+06");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("48057.5, 48262.7, 48737.3, 49786.7, 51312.9", \
"48741.2, 48946.7, 49421.5, 50471, 51996.8", \
"54151.4, 54357.1, 54832.8, 55883.2, 57408.6", \
"93720.1, 93926, 94402, 95454.9, 96983.1", \
"352535, 353529, 356049, 362694, 374422", \
"1.58986e+07, 1.59032e+07, 1.59155e+07, 1.59509e+07, 1.60259e+07");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("5675.76, 5688.83, 5740.09, 5963.8, 6612.97", \
"5675.59, 5688.18, 5739.9, 5963.59, 6613.18", \
"5675.87, 5688.24, 5739.96, 5963.6, 6612.2", \
"5676.42, 5689.41, 5740.17, 5963.42, 6611.48", \
"29648.4, 30226.2, 31784.8, 36171.8, 43708.6", \
"1.429e+06, 1.43129e+06, 1.43798e+06, 1.46049e+06, 1.51391e+06");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul12_muxfa_1_delay) {
          values ("6.25655e+06, 6.3134e+06, 6.45461e+06, 6.82711e+06, 7.53428e+06", \
"6.25656e+06, 6.31341e+06, 6.45462e+06, 6.82712e+06, 7.53428e+06", \
"6.25523e+06, 6.31208e+06, 6.4533e+06, 6.8258e+06, 7.53295e+06", \
"6.24874e+06, 6.30548e+06, 6.44729e+06, 6.81929e+06, 7.52643e+06", \
"6.23657e+06, 6.29315e+06, 6.43415e+06, 6.80648e+06, 7.51363e+06", \
"2.01614e+07, 2.02199e+07, 2.0369e+07, 2.07726e+07, 2.15569e+07");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("1.23302e+06, 1.29858e+06, 1.46996e+06, 1.96598e+06, 3.03628e+06", \
"1.23302e+06, 1.29858e+06, 1.46996e+06, 1.96592e+06, 3.03636e+06", \
"1.23302e+06, 1.29858e+06, 1.46997e+06, 1.96595e+06, 3.03628e+06", \
"1.23288e+06, 1.29848e+06, 1.46992e+06, 1.96588e+06, 3.03623e+06", \
"1.23298e+06, 1.29855e+06, 1.46994e+06, 1.96593e+06, 3.03616e+06", \
"1.28896e+06, 1.34857e+06, 1.4994e+06, 1.90998e+06, 2.71711e+06");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("5.54335e+06, 5.5437e+06, 5.54448e+06, 5.54609e+06, 5.54812e+06", \
"5.54428e+06, 5.54463e+06, 5.54541e+06, 5.54702e+06, 5.54906e+06", \
"5.54965e+06, 5.55e+06, 5.55078e+06, 5.55239e+06, 5.55444e+06", \
"5.58833e+06, 5.58867e+06, 5.58945e+06, 5.59105e+06, 5.59309e+06", \
"5.83166e+06, 5.832e+06, 5.83277e+06, 5.83435e+06, 5.83636e+06", \
"2.05465e+07, 2.0547e+07, 2.0548e+07, 2.05505e+07, 2.0554e+07");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("14584.9, 14286.6, 13608.8, 12239.1, 10938", \
"14584.7, 14286.5, 13608, 12239.6, 10938", \
"14583.7, 14286.4, 13607.5, 12240, 10936.5", \
"14584.4, 14286.4, 13607.8, 12239.6, 10937.4", \
"14584.3, 14286.7, 13608.2, 12239.9, 10937.2", \
"15375.3, 15346.9, 15328, 15475.3, 16026");
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul12_muxfa_1_delay) {
          values ("816303, 869483, 1.00346e+06, 1.36057e+06, 2.0511e+06", \
"816071, 869471, 1.00415e+06, 1.36233e+06, 2.05341e+06", \
"813044, 867341, 1.00332e+06, 1.3632e+06, 2.0551e+06", \
"797090, 852873, 991848, 1.35539e+06, 2.04891e+06", \
"757795, 819366, 966602, 1.33958e+06, 2.03627e+06", \
"-928211, -873603, -734279, -349025, 434806");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("1.22719e+06, 1.29216e+06, 1.46267e+06, 1.95874e+06, 3.03199e+06", \
"1.22727e+06, 1.29251e+06, 1.46358e+06, 1.96039e+06, 3.0339e+06", \
"1.228e+06, 1.29392e+06, 1.46619e+06, 1.96417e+06, 3.03699e+06", \
"1.24075e+06, 1.30829e+06, 1.48339e+06, 1.98466e+06, 3.0579e+06", \
"1.47476e+06, 1.54426e+06, 1.72379e+06, 2.23249e+06, 3.30784e+06", \
"1.53942e+07, 1.54723e+07, 1.56741e+07, 1.62477e+07, 1.74561e+07");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("3216.54, 3427.93, 3929.9, 5096.78, 6854.09", \
"3503.35, 3691.68, 4143.63, 5216.99, 6879.84", \
"8261.24, 8354.18, 8592.54, 9250.84, 10471.1", \
"44127.3, 44567.2, 45590.4, 47854.2, 50987.5", \
"313510, 315135, 319163, 329203, 345378", \
"1.51704e+07, 1.51749e+07, 1.51866e+07, 1.52207e+07, 1.52934e+07");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("5130.38, 5282.79, 5639.14, 6426.36, 7533.71", \
"4545.99, 4716.56, 5113.68, 5986.48, 7208.93", \
"2783.78, 2898.15, 3194.57, 3992.92, 5445.08", \
"10415.5, 10445.1, 10519, 10693.2, 10897.6", \
"67101.7, 66914.6, 66667.3, 67166.5, 69561.6", \
"2.01991e+06, 2.01656e+06, 2.00731e+06, 1.97986e+06, 1.92336e+06");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_muxfa_1_energy) {
          values ("4.24127, 4.1448, 3.90006, 3.22137, 1.86496", \
"4.22235, 4.12701, 3.88237, 3.20529, 1.85644", \
"4.17369, 4.07874, 3.83546, 3.1627, 1.81755", \
"4.34997, 4.25567, 4.01332, 3.33764, 1.97739", \
"6.53866, 6.43553, 6.17387, 5.45107, 3.98876", \
"81.857, 81.7592, 81.5058, 80.7692, 79.2232");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("4.66324, 4.66478, 4.67092, 4.69584, 4.75669", \
"4.67808, 4.67703, 4.67847, 4.6977, 4.75679", \
"4.67987, 4.68152, 4.68805, 4.71358, 4.77023", \
"5.01604, 5.00942, 4.99668, 4.97779, 4.9699", \
"8.29496, 8.31621, 8.37278, 8.53164, 8.81547", \
"79.5633, 79.6373, 79.8282, 80.3614, 81.4204");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ul12_muxfa_1_energy) {
          values ("4.064, 4.04503, 4.00123, 3.85761, 3.46738", \
"4.05638, 4.03738, 3.99363, 3.85016, 3.46066", \
"4.04765, 4.02873, 3.98489, 3.84148, 3.45121", \
"4.13098, 4.11309, 4.07134, 3.93058, 3.54246", \
"5.97923, 5.95723, 5.90674, 5.75229, 5.35379", \
"68.3633, 68.3374, 68.2777, 68.1044, 67.6832");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("7.98485, 7.97985, 7.96974, 7.95265, 7.93819", \
"7.98737, 7.98226, 7.97192, 7.95451, 7.93956", \
"7.98921, 7.98405, 7.97357, 7.95607, 7.9413", \
"8.17197, 8.1678, 8.15922, 8.1447, 8.13312", \
"10.0049, 10.0004, 9.99125, 9.9761, 9.96786", \
"69.3469, 69.3428, 69.3345, 69.3191, 69.3053");
        }
      }
      internal_power () {
        related_pin : "CIN";
        rise_power (ul12_muxfa_1_energy) {
          values ("2.96545, 3.02405, 3.18295, 3.59398, 4.31702", \
"2.95467, 3.01368, 3.17397, 3.58664, 4.30972", \
"2.9537, 3.01339, 3.17335, 3.58675, 4.31", \
"2.9514, 3.01094, 3.17243, 3.58673, 4.31475", \
"2.96249, 3.02314, 3.18631, 3.60272, 4.32682", \
"4.8267, 4.8889, 5.05293, 5.46843, 6.18255");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("2.67387, 2.67529, 2.6814, 2.70586, 2.7629", \
"2.67534, 2.67585, 2.67994, 2.70095, 2.75477", \
"2.64825, 2.65469, 2.67059, 2.70891, 2.76687", \
"3.2366, 3.231, 3.21911, 3.19805, 3.18397", \
"7.18211, 7.19155, 7.21917, 7.30871, 7.48116", \
"128.478, 128.636, 129.042, 130.17, 132.387");
        }
      }
    }
    pin (SUM) {
      direction : output;
      function : "(A^B)^CIN";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 45;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!B&!CIN)|(B&CIN)";
        sdf_cond : "(!B&!CIN)|(B&CIN)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("9.08587e+06, 9.43541e+06, 1.03314e+07, 1.28426e+07, 1.81009e+07", \
"9.08755e+06, 9.43706e+06, 1.03328e+07, 1.2844e+07, 1.81019e+07", \
"9.08938e+06, 9.43889e+06, 1.03348e+07, 1.2846e+07, 1.81036e+07", \
"9.09278e+06, 9.44211e+06, 1.03383e+07, 1.28491e+07, 1.81073e+07", \
"7.22908e+06, 7.57927e+06, 8.47716e+06, 1.09923e+07, 1.62537e+07", \
"3.11476e+07, 3.14979e+07, 3.23935e+07, 3.49007e+07, 4.01576e+07");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("2.84209e+06, 3.2003e+06, 4.1151e+06, 6.66303e+06, 1.1975e+07", \
"2.84263e+06, 3.20089e+06, 4.11576e+06, 6.66349e+06, 1.1975e+07", \
"2.84275e+06, 3.20092e+06, 4.11589e+06, 6.66364e+06, 1.19745e+07", \
"2.84232e+06, 3.20049e+06, 4.11553e+06, 6.66309e+06, 1.19745e+07", \
"2.84113e+06, 3.20043e+06, 4.11782e+06, 6.6682e+06, 1.1978e+07", \
"2.82883e+06, 3.18825e+06, 4.10296e+06, 6.64504e+06, 1.19511e+07");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("6.6622e+06, 6.66332e+06, 6.66574e+06, 6.67064e+06, 6.6777e+06", \
"6.66309e+06, 6.6642e+06, 6.66663e+06, 6.67153e+06, 6.67859e+06", \
"6.66879e+06, 6.66991e+06, 6.67234e+06, 6.67724e+06, 6.6843e+06", \
"6.70572e+06, 6.70684e+06, 6.70927e+06, 6.71416e+06, 6.72122e+06", \
"6.98801e+06, 6.98912e+06, 6.99155e+06, 6.99644e+06, 7.0035e+06", \
"1.10369e+07, 1.10375e+07, 1.10388e+07, 1.10418e+07, 1.10475e+07");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("13587.2, 13496.8, 13622.7, 15231.1, 21526.3", \
"13589.9, 13497.1, 13621.5, 15232.9, 21525.6", \
"13590.2, 13497, 13621.2, 15233, 21525.5", \
"13589.5, 13494.7, 13621.4, 15233.2, 21525.6", \
"13587.5, 13496.5, 13622.6, 15231.7, 21526.4", \
"7299.68, 7445.6, 8152.04, 11271.3, 19551.2");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!B&CIN)|(B&!CIN)";
        sdf_cond : "(!B&CIN)|(B&!CIN)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("8.05464e+06, 8.40583e+06, 9.30278e+06, 1.18149e+07, 1.70721e+07", \
"8.05561e+06, 8.4068e+06, 9.30371e+06, 1.18157e+07, 1.7073e+07", \
"8.06085e+06, 8.41207e+06, 9.30891e+06, 1.18224e+07, 1.70789e+07", \
"8.09806e+06, 8.4491e+06, 9.3456e+06, 1.1858e+07, 1.71155e+07", \
"8.3784e+06, 8.72956e+06, 9.62637e+06, 1.21372e+07, 1.73934e+07", \
"1.35535e+07, 1.39053e+07, 1.48019e+07, 1.73108e+07, 2.25712e+07");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("2.84003e+06, 3.19937e+06, 4.11569e+06, 6.66467e+06, 1.1975e+07", \
"2.83998e+06, 3.19954e+06, 4.11564e+06, 6.66448e+06, 1.1975e+07", \
"2.83971e+06, 3.19927e+06, 4.11538e+06, 6.66498e+06, 1.19751e+07", \
"2.8393e+06, 3.19898e+06, 4.11465e+06, 6.66406e+06, 1.19743e+07", \
"2.83911e+06, 3.19874e+06, 4.11419e+06, 6.66228e+06, 1.19715e+07", \
"2.83084e+06, 3.19172e+06, 4.10712e+06, 6.65015e+06, 1.19599e+07");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("3.87994e+06, 3.88053e+06, 3.88183e+06, 3.88484e+06, 3.89059e+06", \
"3.87369e+06, 3.87427e+06, 3.87556e+06, 3.87855e+06, 3.88429e+06", \
"3.88234e+06, 3.88292e+06, 3.88421e+06, 3.8872e+06, 3.89294e+06", \
"3.99413e+06, 3.99471e+06, 3.996e+06, 3.99899e+06, 4.00473e+06", \
"4.8355e+06, 4.83608e+06, 4.83737e+06, 4.84036e+06, 4.84609e+06", \
"2.86231e+07, 2.86237e+07, 2.8625e+07, 2.8628e+07, 2.86337e+07");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("7298.01, 7444.34, 8150.71, 11265.2, 19539.3", \
"7298.37, 7444.53, 8150.28, 11264.9, 19539.5", \
"7298.48, 7444.48, 8150.72, 11264.7, 19539.5", \
"7299.59, 7446.23, 8150.88, 11266, 19539.6", \
"7299.82, 7444.07, 8149.38, 11264.1, 19539.9", \
"7298.08, 7443.58, 8150.63, 11264.6, 19539.8");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!A&!CIN)|(A&CIN)";
        sdf_cond : "(!A&!CIN)|(A&CIN)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("8.04486e+06, 8.39601e+06, 9.29278e+06, 1.18035e+07, 1.70628e+07", \
"8.04489e+06, 8.39604e+06, 9.29253e+06, 1.18066e+07, 1.70636e+07", \
"8.04375e+06, 8.3949e+06, 9.29225e+06, 1.18026e+07, 1.70607e+07", \
"8.03701e+06, 8.38792e+06, 9.28472e+06, 1.1797e+07, 1.70535e+07", \
"8.02391e+06, 8.37505e+06, 9.27234e+06, 1.17828e+07, 1.70436e+07", \
"2.15603e+07, 2.19102e+07, 2.28047e+07, 2.53094e+07, 3.05582e+07");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("2.8397e+06, 3.19904e+06, 4.1153e+06, 6.66261e+06, 1.19751e+07", \
"2.83969e+06, 3.19929e+06, 4.11501e+06, 6.66543e+06, 1.19759e+07", \
"2.83984e+06, 3.1993e+06, 4.11569e+06, 6.66273e+06, 1.19742e+07", \
"2.83956e+06, 3.1991e+06, 4.11495e+06, 6.66382e+06, 1.19733e+07", \
"2.83959e+06, 3.19923e+06, 4.11526e+06, 6.66243e+06, 1.19763e+07", \
"2.84193e+06, 3.20148e+06, 4.11702e+06, 6.66145e+06, 1.19709e+07");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("5.47605e+06, 5.47663e+06, 5.47792e+06, 5.48091e+06, 5.48665e+06", \
"5.4769e+06, 5.47748e+06, 5.47877e+06, 5.48176e+06, 5.48749e+06", \
"5.48229e+06, 5.48287e+06, 5.48416e+06, 5.48715e+06, 5.49288e+06", \
"5.52084e+06, 5.52142e+06, 5.52271e+06, 5.5257e+06, 5.53144e+06", \
"5.76441e+06, 5.76499e+06, 5.76628e+06, 5.76927e+06, 5.775e+06", \
"2.05631e+07, 2.05639e+07, 2.05658e+07, 2.05698e+07, 2.05759e+07");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("7300.13, 7443.73, 8149.19, 11264.8, 19539.9", \
"7299.02, 7444.26, 8149.77, 11264.5, 19540.1", \
"7299.32, 7444.21, 8149.31, 11264.9, 19540.1", \
"7298.97, 7444.59, 8150.13, 11264.4, 19540.1", \
"7299.7, 7444.43, 8150.13, 11264.9, 19539.8", \
"13720.7, 13648.7, 13778.4, 15222.2, 19829.8");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A&CIN)|(A&!CIN)";
        sdf_cond : "(!A&CIN)|(A&!CIN)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("7.99944e+06, 8.35134e+06, 9.24905e+06, 1.17623e+07, 1.70265e+07", \
"8.00006e+06, 8.35194e+06, 9.24955e+06, 1.17632e+07, 1.70279e+07", \
"8.00572e+06, 8.35754e+06, 9.25515e+06, 1.17689e+07, 1.70324e+07", \
"8.04472e+06, 8.39632e+06, 9.29412e+06, 1.18074e+07, 1.70715e+07", \
"8.28682e+06, 8.63827e+06, 9.53543e+06, 1.205e+07, 1.73121e+07", \
"2.30313e+07, 2.33853e+07, 2.42857e+07, 2.68044e+07, 3.20218e+07");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("2.83667e+06, 3.19753e+06, 4.11454e+06, 6.66157e+06, 1.19756e+07", \
"2.83635e+06, 3.1972e+06, 4.11416e+06, 6.66198e+06, 1.19754e+07", \
"2.83655e+06, 3.1972e+06, 4.11436e+06, 6.66198e+06, 1.19742e+07", \
"2.8369e+06, 3.19752e+06, 4.11478e+06, 6.66245e+06, 1.19754e+07", \
"2.83569e+06, 3.19619e+06, 4.1129e+06, 6.6621e+06, 1.19726e+07", \
"2.8657e+06, 3.2282e+06, 4.14825e+06, 6.70464e+06, 1.19795e+07");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("6.65265e+06, 6.65376e+06, 6.65619e+06, 6.66108e+06, 6.66815e+06", \
"6.65266e+06, 6.65377e+06, 6.6562e+06, 6.6611e+06, 6.66816e+06", \
"6.65135e+06, 6.65247e+06, 6.65489e+06, 6.65979e+06, 6.66685e+06", \
"6.64473e+06, 6.64585e+06, 6.64828e+06, 6.65317e+06, 6.66023e+06", \
"6.63203e+06, 6.63314e+06, 6.63557e+06, 6.64047e+06, 6.64753e+06", \
"1.91274e+07, 1.91278e+07, 1.91288e+07, 1.9131e+07, 1.91352e+07");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("13590, 13497.1, 13621.5, 15232.9, 21525.7", \
"13590.1, 13497.1, 13621.5, 15232.9, 21525.7", \
"13587.7, 13497, 13622.4, 15231.1, 21526.1", \
"13587.3, 13497.2, 13622.9, 15230.8, 21526.4", \
"13590.2, 13496.9, 13621, 15232.8, 21525.4", \
"4865.13, 5009.66, 5586.24, 7919.69, 14122");
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!A&!B)|(A&B)";
        sdf_cond : "(!A&!B)|(A&B)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("2.45256e+06, 2.80226e+06, 3.69839e+06, 6.21168e+06, 1.14642e+07", \
"2.45242e+06, 2.80224e+06, 3.69849e+06, 6.21149e+06, 1.14647e+07", \
"2.45049e+06, 2.80046e+06, 3.69695e+06, 6.21002e+06, 1.14632e+07", \
"2.44106e+06, 2.79172e+06, 3.68868e+06, 6.20089e+06, 1.1453e+07", \
"2.42597e+06, 2.77697e+06, 3.67126e+06, 6.17393e+06, 1.14109e+07", \
"2.51477e+06, 2.86736e+06, 3.78524e+06, 6.49019e+06, 1.24156e+07");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("2.84974e+06, 3.20972e+06, 4.12749e+06, 6.67916e+06, 1.1991e+07", \
"2.84961e+06, 3.20961e+06, 4.12741e+06, 6.67876e+06, 1.19905e+07", \
"2.85014e+06, 3.20994e+06, 4.12746e+06, 6.67887e+06, 1.19914e+07", \
"2.8697e+06, 3.22994e+06, 4.1472e+06, 6.69407e+06, 1.19976e+07", \
"3.1181e+06, 3.47847e+06, 4.39206e+06, 6.92703e+06, 1.22139e+07", \
"1.88651e+07, 1.92302e+07, 2.01744e+07, 2.29235e+07, 2.88946e+07");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("1488.2, 1804.51, 2574.42, 4608.57, 8883.92", \
"2265.16, 2560.31, 3296.66, 5350.82, 9609.22", \
"8512.37, 8772.65, 9458.7, 11426.8, 15645.2", \
"51373.2, 52101.8, 53672, 56726.7, 60957.7", \
"403852, 405441, 409613, 420706, 438536", \
"2.0221e+07, 2.02272e+07, 2.02432e+07, 2.0288e+07, 2.03785e+07");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("3050.04, 3398.66, 4402.42, 7626.29, 14361", \
"2872.74, 3241.87, 4418.94, 7538.07, 14324.4", \
"2516.49, 2932.41, 4060.8, 7383.89, 14261.3", \
"9610.18, 9452.28, 9290.99, 10101.9, 15066.2", \
"63189.3, 63086, 63049, 63916.5, 66780.6", \
"1.14917e+06, 1.15505e+06, 1.16952e+06, 1.20627e+06, 1.27205e+06");
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A&B)|(A&!B)";
        sdf_cond : "(!A&B)|(A&!B)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("2.46885e+06, 2.82052e+06, 3.72025e+06, 6.23986e+06, 1.15038e+07", \
"2.469e+06, 2.82065e+06, 3.72012e+06, 6.23997e+06, 1.15038e+07", \
"2.47244e+06, 2.82412e+06, 3.7236e+06, 6.24324e+06, 1.15077e+07", \
"2.51279e+06, 2.86471e+06, 3.76439e+06, 6.28423e+06, 1.15501e+07", \
"2.83498e+06, 3.18918e+06, 4.09341e+06, 6.62167e+06, 1.18977e+07", \
"1.79487e+07, 1.83327e+07, 1.92986e+07, 2.19745e+07, 2.74984e+07");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("2.84735e+06, 3.20828e+06, 4.12683e+06, 6.68006e+06, 1.19939e+07", \
"2.84737e+06, 3.20819e+06, 4.12649e+06, 6.68005e+06, 1.19937e+07", \
"2.84736e+06, 3.20824e+06, 4.12666e+06, 6.67978e+06, 1.19937e+07", \
"2.84713e+06, 3.20798e+06, 4.12678e+06, 6.68008e+06, 1.19939e+07", \
"2.85367e+06, 3.21489e+06, 4.13389e+06, 6.68407e+06, 1.1992e+07", \
"2.87306e+06, 3.24338e+06, 4.17383e+06, 6.74612e+06, 1.2074e+07");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("1.21348e+06, 1.2146e+06, 1.21702e+06, 1.22191e+06, 1.22898e+06", \
"1.21306e+06, 1.21418e+06, 1.21661e+06, 1.2215e+06, 1.22856e+06", \
"1.20978e+06, 1.21089e+06, 1.21332e+06, 1.21821e+06, 1.22528e+06", \
"1.19269e+06, 1.19381e+06, 1.19624e+06, 1.20113e+06, 1.20819e+06", \
"1.16144e+06, 1.16256e+06, 1.16499e+06, 1.16988e+06, 1.17694e+06", \
"-621837, -620711, -618260, -613320, -606211");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("13587.8, 13497.5, 13622.9, 15230.4, 21525.9", \
"13588.6, 13496.4, 13622.8, 15229.9, 21526.1", \
"13589.2, 13497.5, 13622.3, 15231.1, 21525.2", \
"13590.4, 13496.8, 13620.7, 15232.9, 21525.2", \
"13588.4, 13496.3, 13622.8, 15232.8, 21526.5", \
"13763.9, 13670.3, 13785.5, 15369.3, 21627.7");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "(!B&!CIN)|(B&CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("5.94943, 5.91817, 5.83497, 5.57092, 4.92927", \
"5.89572, 5.86452, 5.78132, 5.51737, 4.87577", \
"5.79144, 5.76037, 5.67772, 5.41397, 4.7723", \
"6.3167, 6.28607, 6.20392, 5.9408, 5.29852", \
"17.6039, 17.5562, 17.4608, 17.2443, 16.7846", \
"170.46, 170.409, 170.309, 170.086, 169.619");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("10.1724, 10.1885, 10.2653, 10.5813, 11.2894", \
"10.2026, 10.2188, 10.2956, 10.6114, 11.3195", \
"10.2052, 10.2214, 10.298, 10.6136, 11.3216", \
"10.8825, 10.8986, 10.9751, 11.2909, 11.9992", \
"16.0252, 16.0442, 16.1273, 16.4536, 17.1664", \
"29.9451, 29.9691, 30.0701, 30.4448, 31.1999");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "(!B&CIN)|(B&!CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("4.65804, 4.64318, 4.60338, 4.47485, 4.1581", \
"4.67393, 4.65913, 4.6192, 4.49049, 4.17372", \
"4.67464, 4.6598, 4.61983, 4.49084, 4.17412", \
"5.01365, 4.99878, 4.95882, 4.82985, 4.51268", \
"8.28304, 8.26768, 8.22608, 8.09419, 7.77334", \
"79.53, 79.5058, 79.4575, 79.3481, 78.2423");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("4.27712, 4.28967, 4.34119, 4.53131, 4.90991", \
"4.25817, 4.27076, 4.32235, 4.5127, 4.89141", \
"4.20956, 4.22216, 4.27372, 4.46376, 4.84244", \
"4.38522, 4.3975, 4.44891, 4.63907, 5.01769", \
"6.57642, 6.58881, 6.64015, 6.82966, 7.20846", \
"81.8919, 81.9036, 81.9538, 82.14, 82.5172");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "(!A&!CIN)|(A&CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("4.58553, 4.55444, 4.4719, 4.20873, 3.5692", \
"4.56994, 4.53896, 4.45623, 4.19338, 3.5538", \
"4.55277, 4.52166, 4.43913, 4.1758, 3.53635", \
"4.72867, 4.69802, 4.61583, 4.35333, 3.71303", \
"8.32316, 8.29084, 8.20673, 7.94123, 7.30201", \
"133.281, 133.245, 133.156, 132.884, 132.237");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("8.31025, 8.33282, 8.4308, 8.80055, 9.54827", \
"8.32167, 8.3443, 8.44242, 8.81195, 9.55992", \
"8.32622, 8.34885, 8.44697, 8.81667, 9.5648", \
"8.69457, 8.71712, 8.81537, 9.18505, 9.93387", \
"12.4489, 12.4682, 12.5583, 12.9137, 13.6528", \
"131.125, 131.138, 131.205, 131.494, 132.145");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "(!A&CIN)|(A&!CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("7.97831, 7.95576, 7.90981, 7.80449, 7.57812", \
"7.9809, 7.95831, 7.91234, 7.80705, 7.58037", \
"7.98276, 7.96017, 7.91426, 7.8089, 7.58215", \
"8.16512, 8.14261, 8.09682, 7.99152, 7.76485", \
"9.99786, 9.97455, 9.92757, 9.82133, 9.59387", \
"69.3394, 69.3147, 69.2659, 69.1571, 68.9259");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("4.06859, 4.07786, 4.11868, 4.28221, 4.64098", \
"4.06091, 4.07015, 4.111, 4.2746, 4.63335", \
"4.0522, 4.06144, 4.10224, 4.26568, 4.6245", \
"4.13501, 4.14421, 4.18486, 4.34811, 4.70696", \
"5.98483, 5.99398, 6.03464, 6.19768, 6.55673", \
"68.3701, 68.3787, 68.4185, 68.5791, 68.937");
        }
      }
      internal_power () {
        related_pin : "CIN";
        when : "(!A&!B)|(A&B)";
        rise_power (ul12_muxfa_1_energy) {
          values ("0.78729, 0.669615, 0.353985, -0.612695, -2.8386", \
"0.782197, 0.664855, 0.34972, -0.616593, -2.84312", \
"0.782117, 0.664747, 0.349655, -0.61658, -2.84232", \
"0.782602, 0.66526, 0.350122, -0.61651, -2.84295", \
"0.794172, 0.67607, 0.35917, -0.61028, -2.83769", \
"2.29961, 2.17321, 1.84109, 0.870638, -1.27989");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("2.9447, 2.93578, 2.99578, 3.32577, 4.03346", \
"2.97403, 2.9653, 3.01843, 3.33575, 4.03316", \
"2.74514, 2.82601, 3.00987, 3.38628, 4.05601", \
"3.59231, 3.57044, 3.56227, 3.77837, 4.49112", \
"10.5295, 10.593, 10.7296, 11.0328, 11.5244", \
"233.944, 234.352, 235.363, 238.001, 242.905");
        }
      }
      internal_power () {
        related_pin : "CIN";
        when : "(!A&B)|(A&!B)";
        rise_power (ul12_muxfa_1_energy) {
          values ("2.67411, 2.68135, 2.73259, 2.98336, 3.62786", \
"2.67302, 2.67509, 2.72337, 2.97779, 3.62652", \
"2.6442, 2.64764, 2.69884, 2.9569, 3.60829", \
"3.2387, 3.24562, 3.29922, 3.55366, 4.19841", \
"7.18462, 7.20876, 7.31748, 7.76848, 8.8059", \
"128.646, 129.283, 130.847, 134.788, 141.637");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("2.93973, 2.94558, 2.97537, 3.11389, 3.46358", \
"2.92888, 2.93488, 2.96482, 3.10349, 3.45327", \
"2.92794, 2.93374, 2.96365, 3.10243, 3.45219", \
"2.92533, 2.9313, 2.96125, 3.09997, 3.44973", \
"2.93634, 2.94229, 2.97222, 3.11097, 3.46064", \
"4.80047, 4.80631, 4.83612, 4.97352, 5.32145");
        }
      }
    }
  }
  cell (ul12_nand2_1) {
    area : 5.6304;
    cell_leakage_power : 0.000103322;
    leakage_power () {
      when : "!A&!B";
      value : 4.15281e-05;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.000140803;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.000120548;
    }
    leakage_power () {
      when : "A&B";
      value : 0.000110407;
    }
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    pin (A) {
      direction : input;
      capacitance : 1.70873;
      rise_capacitance : 1.63282;
      fall_capacitance : 1.78463;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_transition : 3.2e+07;
    }
    pin (B) {
      direction : input;
      capacitance : 1.73746;
      rise_capacitance : 1.70634;
      fall_capacitance : 1.76858;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_transition : 3.2e+07;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 45;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ul12_nand2_1_delay) {
          values ("5272.28, 7870.64, 14715.6, 35166.9, 81144.3", \
"5983.53, 8620.49, 15519.9, 36015.1, 82011.4", \
"11433, 14051.9, 20952.8, 41500.9, 87558.4", \
"47149.2, 52351.6, 60492.7, 80996.9, 127051", \
"216990, 253450, 310367, 392088, 475009", \
"2.15065e+06, 2.65986e+06, 3.66514e+06, 5.56156e+06, 7.96271e+06");
        }
        rise_transition (ul12_nand2_1_delay) {
          values ("5119.06, 8579.23, 17806.8, 45489.7, 107787", \
"5118.95, 8579.12, 17807.3, 45489.8, 107782", \
"5118.72, 8579, 17807.1, 45489.8, 107784", \
"13922.9, 15246.9, 20201.2, 45489.9, 107800", \
"102520, 111324, 123276, 137979, 154941", \
"2.17582e+06, 2.4957e+06, 3.09584e+06, 4.06243e+06, 4.98164e+06");
        }
        cell_fall (ul12_nand2_1_delay) {
          values ("902.354, 1290.97, 2321.33, 5406.59, 12345.8", \
"1744.9, 2137.74, 3171.48, 6258.7, 13198.7", \
"7111.12, 7711.94, 8801.28, 11872.4, 18807", \
"33828.3, 37359.2, 42649, 50215, 58735.4", \
"155503, 184517, 227373, 284492, 339144", \
"138335, 622718, 1.56134e+06, 3.283e+06, 5.38509e+06");
        }
        fall_transition (ul12_nand2_1_delay) {
          values ("761.22, 1268.98, 2623.12, 6685.57, 15826.1", \
"761.319, 1268.97, 2623.08, 6685.56, 15826.1", \
"1579, 1828.38, 2791.09, 6685.57, 15826.1", \
"10574.5, 11126.7, 11965.5, 13529.6, 18217.4", \
"91749, 95360.7, 98844.4, 102179, 105857", \
"2.15657e+06, 2.46083e+06, 3.02198e+06, 3.88281e+06, 4.61613e+06");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ul12_nand2_1_delay) {
          values ("6536.83, 9193.52, 16149.2, 36760.7, 82887.4", \
"7296.05, 9970.16, 16949.2, 37581, 83717.2", \
"12765.1, 15443, 22439.5, 43113.6, 89288.8", \
"50356.2, 54536.6, 61995.6, 82652.8, 128841", \
"244272, 272484, 321247, 397054, 477307", \
"2.51941e+06, 2.97519e+06, 3.90535e+06, 5.71349e+06, 8.05046e+06");
        }
        rise_transition (ul12_nand2_1_delay) {
          values ("5858.93, 9387.89, 18721.3, 46559.2, 109004", \
"5859.12, 9388.18, 18722.7, 46561.3, 109004", \
"5860.14, 9388.11, 18721.2, 46563.4, 109018", \
"12183.5, 13982.5, 20290.1, 46570.3, 109004", \
"91086.1, 102415, 117715, 135282, 154207", \
"2.02468e+06, 2.39106e+06, 3.03557e+06, 4.03035e+06, 4.96193e+06");
        }
        cell_fall (ul12_nand2_1_delay) {
          values ("1061.86, 1447.93, 2476.23, 5560.33, 12499.2", \
"2010.62, 2397.4, 3426.47, 6511, 13450.1", \
"8062.18, 8486.26, 9521.37, 12609.9, 19550.6", \
"40469, 43082.4, 47462.5, 54132, 61924.3", \
"203336, 226297, 263718, 317859, 371596", \
"767378, 1.3092e+06, 2.34083e+06, 4.20324e+06, 6.44616e+06");
        }
        fall_transition (ul12_nand2_1_delay) {
          values ("761.208, 1268.96, 2623.08, 6685.69, 15826.1", \
"761.359, 1268.92, 2623.07, 6685.55, 15826.1", \
"968.21, 1375.44, 2625.89, 6685.56, 15826", \
"6076.92, 7266.4, 8835.66, 10859.5, 16784.5", \
"56212.4, 64364.9, 74294.8, 83407.8, 89383.7", \
"1.94825e+06, 2.21071e+06, 2.7116e+06, 3.48139e+06, 4.11888e+06");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_nand2_1_energy) {
          values ("0.527179, 0.529544, 0.531604, 0.532244, 0.534944", \
"0.519549, 0.525279, 0.531919, 0.536044, 0.540094", \
"0.503454, 0.508419, 0.515744, 0.524744, 0.534094", \
"0.490274, 0.494134, 0.500324, 0.507144, 0.517944", \
"0.493389, 0.492719, 0.492724, 0.495689, 0.503289", \
"2.37008, 2.2776, 2.11297, 1.8507, 1.5706");
        }
        fall_power (ul12_nand2_1_energy) {
          values ("0.027969, 0.0268657, 0.0259702, 0.0254454, 0.0252577", \
"0.00695138, 0.00911488, 0.0107487, 0.0116364, 0.0119685", \
"-0.00675614, -0.00160566, 0.00423993, 0.00871443, 0.0106678", \
"-0.0219752, -0.0178873, -0.01169, -0.00337105, 0.00334563", \
"-0.0149539, -0.016464, -0.0172244, -0.0155099, -0.0114545", \
"1.93157, 1.86497, 1.74088, 1.52528, 1.26861");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ul12_nand2_1_energy) {
          values ("0.777277, 0.777837, 0.778492, 0.779292, 0.780342", \
"0.773747, 0.775727, 0.778302, 0.780692, 0.782542", \
"0.760187, 0.762727, 0.767077, 0.773192, 0.778592", \
"0.747437, 0.749547, 0.753512, 0.759842, 0.766542", \
"0.754425, 0.754245, 0.754985, 0.758385, 0.762835", \
"2.35483, 2.31143, 2.21989, 2.03834, 1.80729");
        }
        fall_power (ul12_nand2_1_energy) {
          values ("0.0262138, 0.0258144, 0.0255173, 0.0253585, 0.0252943", \
"0.0108846, 0.0114071, 0.0118581, 0.0121342, 0.0122274", \
"0.00677968, 0.00817218, 0.00986208, 0.0112262, 0.0118224", \
"0.00143215, 0.00268538, 0.00459858, 0.00714953, 0.00926648", \
"-0.00146645, -0.000736748, 0.000458152, 0.0022432, 0.00411185", \
"1.46385, 1.40241, 1.28958, 1.09781, 0.877181");
        }
      }
    }
  }
  cell (ul12_tap_1) {
    area : 1.8768;
    cell_leakage_power : 0;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
  }
}
