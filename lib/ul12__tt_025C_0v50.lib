library (ul12__tt_025C_0v50) {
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
  nom_temperature : 25;
  operating_conditions (tt_025C_0v50) {
    process : 1;
    voltage : 0.5;
    temperature : 25;
  }
  default_operating_conditions : tt_025C_0v50;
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
    index_1 ("2, 15, 100, 700, 6000, 100000");
    index_2 ("0.5, 2, 6, 18, 45");
  }
  power_lut_template (ul12_inv_1_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("2, 15, 100, 700, 6000, 100000");
    index_2 ("0.5, 2, 6, 18, 45");
  }
  lu_table_template (ul12_buf_2_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2, 15, 100, 700, 6000, 100000");
    index_2 ("1, 4, 12, 30, 60");
  }
  power_lut_template (ul12_buf_2_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("2, 15, 100, 700, 6000, 100000");
    index_2 ("1, 4, 12, 30, 60");
  }
  lu_table_template (ul12_nand2_1_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2, 15, 100, 700, 6000, 100000");
    index_2 ("0.5, 2, 6, 18, 45");
  }
  power_lut_template (ul12_nand2_1_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("2, 15, 100, 700, 6000, 100000");
    index_2 ("0.5, 2, 6, 18, 45");
  }
  lu_table_template (ul12_muxfa_1_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2, 15, 100, 700, 6000, 100000");
    index_2 ("0.5, 2, 6, 18, 45");
  }
  power_lut_template (ul12_muxfa_1_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("2, 15, 100, 700, 6000, 100000");
    index_2 ("0.5, 2, 6, 18, 45");
  }
  cell (ul12_buf_2) {
    area : 9.384;
    cell_leakage_power : 6.42302;
    leakage_power () {
      when : "!A";
      value : 8.42299;
    }
    leakage_power () {
      when : "A";
      value : 4.42305;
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
      capacitance : 2.46623;
      rise_capacitance : 2.46612;
      fall_capacitance : 2.46634;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_transition : 100000;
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
          values ("83.4127, 95.1509, 121.347, 178.581, 273.796", \
"92.0732, 103.813, 130.042, 187.328, 282.538", \
"149.809, 161.506, 187.693, 245.016, 340.301", \
"550.93, 566.047, 593.114, 650.129, 745.313", \
"2650.75, 2759.38, 2901.07, 3043.67, 3171.56", \
"21566.6, 21999.9, 22824.2, 23952.3, 25052.6");
        }
        rise_transition (ul12_buf_2_delay) {
          values ("23.6972, 35.2488, 71.3049, 157.892, 303.588", \
"23.7167, 35.2397, 71.2982, 157.886, 303.6", \
"23.764, 35.2993, 71.3189, 157.887, 303.61", \
"37.7895, 44.0063, 73.8504, 158.077, 303.587", \
"309.15, 326.203, 331.833, 342.017, 410.081", \
"1955.07, 2211.01, 2652.76, 3105.78, 3398.21");
        }
        cell_fall (ul12_buf_2_delay) {
          values ("88.2195, 99.4196, 125.155, 180.769, 272.864", \
"95.9467, 107.151, 132.925, 188.567, 280.654", \
"146.607, 157.726, 183.441, 239.167, 331.362", \
"456.827, 473.522, 502.625, 558.864, 650.515", \
"970.44, 1067.15, 1194.97, 1329.88, 1460.35", \
"-11757.9, -11335.5, -10600.6, -9671.65, -8814.97");
        }
        fall_transition (ul12_buf_2_delay) {
          values ("20.8823, 32.5643, 66.0315, 143.999, 274.744", \
"20.8858, 32.5646, 66.0299, 144.004, 274.744", \
"20.9517, 32.6285, 66.0454, 144.001, 274.745", \
"41.3256, 48.4031, 74.7648, 147.103, 275.671", \
"277.663, 293.651, 308.047, 335.289, 411.319", \
"1838.65, 1992.6, 2244.07, 2480.75, 2629.31");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_buf_2_energy) {
          values ("0.780155, 0.792115, 0.80186, 0.802025, 0.801975", \
"0.772095, 0.784105, 0.79561, 0.798125, 0.797775", \
"0.745295, 0.754665, 0.76413, 0.768675, 0.772175", \
"0.71952, 0.7245, 0.730965, 0.735725, 0.740825", \
"1.02453, 1.00543, 0.98462, 0.9699, 0.9549", \
"8.76625, 8.6204, 8.4033, 8.19655, 7.99965");
        }
        fall_power (ul12_buf_2_energy) {
          values ("1.34594, 1.36517, 1.38269, 1.38949, 1.39041", \
"1.34421, 1.36355, 1.38285, 1.39111, 1.39168", \
"1.3268, 1.34111, 1.35692, 1.36896, 1.37458", \
"1.29641, 1.30457, 1.31681, 1.32983, 1.33983", \
"1.58825, 1.56619, 1.54775, 1.53975, 1.53941", \
"8.74758, 8.57303, 8.31263, 8.05168, 7.86298");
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
      capacitance : 0.816645;
      rise_capacitance : 0.816506;
      fall_capacitance : 0.816784;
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
    cell_leakage_power : 0.877494;
    leakage_power () {
      when : "!A";
      value : 0.318258;
    }
    leakage_power () {
      when : "A";
      value : 1.43673;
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
      capacitance : 2.16367;
      rise_capacitance : 2.16396;
      fall_capacitance : 2.16338;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_transition : 100000;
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
          values ("41.4863, 63.1921, 120.127, 290.085, 672.138", \
"47.6972, 69.8037, 127.237, 297.556, 679.756", \
"96.6695, 118.532, 176.055, 346.956, 729.69", \
"330.448, 407.44, 521.71, 702.353, 1084.93", \
"704.661, 1075.66, 1737.99, 2804.44, 3935.13", \
"-2579.92, -1386.25, 1166.09, 6572.47, 14608");
        }
        rise_transition (ul12_inv_1_delay) {
          values ("38.0385, 66.8424, 143.669, 374.161, 892.813", \
"38.0388, 66.8426, 143.67, 374.159, 892.85", \
"38.9678, 66.8404, 143.669, 374.159, 892.764", \
"194.486, 213.479, 234.068, 386.202, 892.81", \
"1019.31, 1235.39, 1546.84, 1877.8, 2068.57", \
"7970.25, 8751.77, 10549.2, 14324, 19375.7");
        }
        cell_fall (ul12_inv_1_delay) {
          values ("6.33814, 9.15597, 16.5609, 38.6772, 88.3954", \
"15.2631, 18.1069, 25.5367, 47.6681, 97.393", \
"67.677, 74.5371, 84.3299, 106.489, 156.234", \
"285.811, 332.767, 400.163, 488.365, 571.216", \
"1095.96, 1366.61, 1813.71, 2476.3, 3139.72", \
"6455.82, 7595.24, 9918.25, 14470.4, 20596.2");
        }
        fall_transition (ul12_inv_1_delay) {
          values ("5.41505, 9.4879, 20.3487, 52.9314, 126.246", \
"5.41631, 9.48761, 20.3485, 52.9329, 126.247", \
"18.1276, 19.3317, 24.2383, 52.9331, 126.244", \
"132.897, 139.763, 146.608, 152.699, 170.046", \
"839.44, 956.66, 1103.05, 1232.4, 1295.34", \
"7661.48, 8266.39, 9652.19, 12294.8, 15295.1");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_inv_1_energy) {
          values ("0.516136, 0.518646, 0.520181, 0.520781, 0.522331", \
"0.499801, 0.507201, 0.514201, 0.518631, 0.521681", \
"0.479676, 0.486331, 0.495591, 0.506481, 0.515131", \
"0.483451, 0.483086, 0.484806, 0.489631, 0.499881", \
"0.751428, 0.722353, 0.678418, 0.622713, 0.563413", \
"6.9038, 6.7464, 6.42455, 5.82415, 5.0961");
        }
        fall_power (ul12_inv_1_energy) {
          values ("-0.0198757, -0.0190092, -0.0184622, -0.0182102, -0.0181707", \
"-0.0297772, -0.0249202, -0.0212812, -0.0193142, -0.0186512", \
"-0.05245, -0.0445079, -0.0343637, -0.0257407, -0.0218242", \
"-0.0496156, -0.0503472, -0.0486669, -0.0420331, -0.0337632", \
"0.234855, 0.207897, 0.163833, 0.10134, 0.0479806", \
"6.26804, 6.15754, 5.92494, 5.46099, 4.83679");
        }
      }
    }
  }
  cell (ul12_muxfa_1) {
    area : 46.92;
    cell_leakage_power : 7.60879;
    leakage_power () {
      when : "!A&!B&!CIN";
      value : 7.26528;
    }
    leakage_power () {
      when : "!A&!B&CIN";
      value : 6.66871;
    }
    leakage_power () {
      when : "!A&B&!CIN";
      value : 7.6337;
    }
    leakage_power () {
      when : "!A&B&CIN";
      value : 7.78759;
    }
    leakage_power () {
      when : "A&!B&!CIN";
      value : 7.63411;
    }
    leakage_power () {
      when : "A&!B&CIN";
      value : 6.66445;
    }
    leakage_power () {
      when : "A&B&!CIN";
      value : 9.43386;
    }
    leakage_power () {
      when : "A&B&CIN";
      value : 7.78258;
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
      capacitance : 24.3531;
      rise_capacitance : 16.6011;
      fall_capacitance : 32.1052;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_transition : 100000;
    }
    pin (B) {
      direction : input;
      capacitance : 9.47658;
      rise_capacitance : 6.3769;
      fall_capacitance : 12.5763;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_transition : 100000;
    }
    pin (CIN) {
      direction : input;
      capacitance : 15.3767;
      rise_capacitance : 9.54292;
      fall_capacitance : 21.2105;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_transition : 100000;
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
          values ("2225.32, 2402.03, 2856.42, 4118.27, 7895.6", \
"2233.07, 2409.81, 2864.34, 4126.1, 8083.18", \
"2285, 2461.73, 2916.31, 4178.09, 8116.95", \
"2693.3, 2869.7, 3324.51, 4586.99, 7155.24", \
"6370.33, 6545.11, 6999.84, 8264.69, 10799.2", \
"64404.5, 64590.8, 65072.4, 66425.1, 69107.4");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("3321.87, 3513.33, 4002.81, 5365.17, 9753.94", \
"3321.96, 3513.41, 4002.84, 5365.34, 9939.99", \
"3321.9, 3513.38, 4002.85, 5365.68, 9976.92", \
"3320.59, 3512.4, 4002.51, 5365.33, 9330.27", \
"3314.39, 3508.01, 3999.62, 5361.16, 8138.23", \
"3471.6, 3680.95, 4205.18, 5644.75, 8573.04");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("465.724, 468.136, 473.765, 486.723, 507.781", \
"471.711, 474.125, 479.756, 492.719, 513.773", \
"519.908, 522.32, 527.962, 540.946, 561.99", \
"866.814, 869.233, 874.886, 887.902, 908.97", \
"3362.7, 3378.99, 3420.57, 3528.42, 3713.71", \
"46855.6, 46913.3, 47055.9, 47440.7, 48167.4");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("56.151, 56.8047, 58.7014, 65.2417, 82.4861", \
"56.1417, 56.8015, 58.7108, 65.2424, 82.4963", \
"56.1505, 56.8284, 58.7152, 65.2397, 82.4803", \
"56.1557, 56.7989, 58.7246, 65.2385, 82.4836", \
"820.751, 827.595, 845.329, 889.234, 958.378", \
"7105.87, 7080, 7011.92, 6814.08, 6474.47");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul12_muxfa_1_delay) {
          values ("14381.1, 14528.3, 14891.5, 15939.3, 18049.8", \
"14378.4, 14526, 14887.8, 15937.9, 18048", \
"14363.2, 14510.3, 14874.3, 15921.8, 18032.8", \
"14289.4, 14434.9, 14804.7, 15850.6, 17961.3", \
"14366.2, 14512.4, 14877.4, 15924.2, 18035.2", \
"64624.7, 64792.4, 65239.4, 66507.9, 69036.4");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("3240.85, 3425.16, 3911.59, 5363.55, 8591.74", \
"3239.47, 3424.18, 3911.17, 5363.23, 8591.19", \
"3240.5, 3424.96, 3911.6, 5363.95, 8589.81", \
"3239.65, 3424.27, 3911.31, 5364.19, 8590.1", \
"3240.45, 3424.89, 3911.49, 5363.79, 8590.49", \
"3295.15, 3491.35, 3983.28, 5336.53, 8098.49");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("13571.7, 13575.8, 13585.2, 13604.6, 13628.9", \
"13579, 13583.1, 13592.5, 13611.9, 13636.1", \
"13627.6, 13631.8, 13641.2, 13660.6, 13684.9", \
"13951.1, 13955.2, 13964.5, 13983.8, 14008.2", \
"15258.1, 15262.2, 15271.5, 15290.6, 15314.5", \
"64486.8, 64490.9, 64500.6, 64522.9, 64556.5");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("183.927, 180.633, 172.941, 156.118, 138.782", \
"183.94, 180.529, 172.937, 156.153, 138.67", \
"183.888, 180.568, 172.883, 156.141, 138.71", \
"183.886, 180.602, 173.014, 156.14, 138.713", \
"183.857, 180.618, 172.909, 156.128, 138.783", \
"111.056, 111.688, 113.625, 119.481, 133.519");
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul12_muxfa_1_delay) {
          values ("1197.68, 1329.64, 1678.43, 2682.71, 4743.56", \
"1196.85, 1330.57, 1682.84, 2691.59, 4753.65", \
"1187.69, 1325.06, 1683.79, 2700.08, 4764.62", \
"1114.25, 1259.74, 1630.35, 2656.06, 4715.19", \
"1485.78, 1614.05, 1952.63, 2924.44, 4871.59", \
"-2428.52, -2264.88, -1843.74, -683.664, 1626.43");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("3071.44, 3266, 3779.16, 5282.21, 8557.28", \
"3074.05, 3269.97, 3785.66, 5291.08, 8564.94", \
"3101.46, 3300.97, 3822.67, 5331.99, 8594.19", \
"3328.42, 3531.98, 4060.3, 5572.68, 8822.99", \
"6166.57, 6362.66, 6877.52, 8373.11, 11585.3", \
"49067.4, 49318.2, 49965.4, 51786.9, 55545.7");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("38.0632, 40.5367, 46.4477, 60.4547, 82.7241", \
"41.1285, 43.4294, 48.9747, 62.3227, 83.9719", \
"85.3611, 86.8422, 90.6422, 100.78, 119.318", \
"428.674, 433.889, 446.186, 473.974, 513.735", \
"2943.34, 2961.04, 3005.09, 3116.4, 3300.54", \
"43874.6, 43928.4, 44064.3, 44434.6, 45143.3");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("52.9813, 54.6864, 58.7766, 68.5658, 85.3884", \
"48.7184, 50.6151, 55.1131, 65.6804, 83.4338", \
"33.9469, 35.5121, 39.5232, 50.6062, 72.086", \
"123.946, 124.635, 126.309, 130.122, 134.718", \
"742.833, 743.708, 747.817, 770.168, 821.174", \
"10195, 10167.6, 10095.3, 9897.3, 9538.85");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_muxfa_1_energy) {
          values ("4.63505, 4.53898, 4.2923, 3.64653, 2.42973", \
"4.63644, 4.54029, 4.29479, 3.65279, 2.44524", \
"4.615, 4.5178, 4.27314, 3.63111, 2.42513", \
"4.83769, 4.73656, 4.48518, 3.8105, 2.55729", \
"7.62863, 7.54755, 7.32818, 6.65112, 5.04877", \
"45.05, 44.9675, 44.7471, 44.0938, 42.6328");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("5.24821, 5.2538, 5.26887, 5.31131, 5.39297", \
"5.24681, 5.25079, 5.26309, 5.30259, 5.38185", \
"5.25665, 5.26209, 5.27615, 5.31236, 5.38041", \
"5.61825, 5.61985, 5.62627, 5.65652, 5.74261", \
"10.2806, 10.3225, 10.4254, 10.6764, 11.0667", \
"47.0793, 47.1672, 47.3853, 47.9483, 48.974");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ul12_muxfa_1_energy) {
          values ("4.20731, 4.16771, 4.06108, 3.74833, 3.02077", \
"4.20178, 4.16242, 4.05529, 3.74321, 3.01534", \
"4.18843, 4.14864, 4.04246, 3.72896, 3.00423", \
"4.30186, 4.26223, 4.15651, 3.84519, 3.12261", \
"6.53705, 6.49905, 6.39501, 6.08611, 5.36114", \
"36.6142, 36.577, 36.4744, 36.1654, 35.4391");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("8.7898, 8.7882, 8.78472, 8.77779, 8.77259", \
"8.78484, 8.7833, 8.77984, 8.7728, 8.76764", \
"8.78908, 8.78739, 8.78368, 8.77663, 8.77144", \
"9.00209, 9.00044, 8.99694, 8.9908, 8.98767", \
"11.1497, 11.1477, 11.1434, 11.136, 11.136", \
"38.4533, 38.452, 38.4486, 38.4406, 38.4345");
        }
      }
      internal_power () {
        related_pin : "CIN";
        rise_power (ul12_muxfa_1_energy) {
          values ("2.45663, 2.4618, 2.47289, 2.4944, 2.45529", \
"2.4559, 2.46135, 2.4718, 2.49402, 2.45634", \
"2.45415, 2.45999, 2.47138, 2.49475, 2.45635", \
"2.4559, 2.46312, 2.47725, 2.50018, 2.46085", \
"2.63055, 2.63677, 2.65056, 2.67645, 2.62583", \
"6.41891, 6.42468, 6.43484, 6.42751, 6.30911");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("2.89564, 2.90053, 2.91502, 2.96144, 3.06293", \
"2.89452, 2.89824, 2.91044, 2.95358, 3.05318", \
"2.91679, 2.92358, 2.94044, 2.98259, 3.06385", \
"3.61963, 3.61895, 3.6181, 3.62032, 3.63997", \
"7.96548, 8.00212, 8.09316, 8.31997, 8.67566", \
"59.3893, 59.5646, 60.0053, 61.1685, 63.2975");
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
          values ("18512.4, 19317.2, 21475, 27855.4, 42058.8", \
"18527.5, 19330.9, 21488.5, 27871.8, 42072.3", \
"18548, 19350.5, 21507.8, 27888.9, 42092.8", \
"14190.4, 15014.9, 17184.2, 23593.4, 37845.4", \
"20778.2, 21601.9, 23769.9, 30180.3, 44428.2", \
"83630.9, 84456.7, 86609.3, 93015.2, 107255");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("6650.15, 7765.93, 10623.7, 18743.7, 36166.6", \
"6650.24, 7765.83, 10625.3, 18742.9, 36166.4", \
"6649.19, 7765.79, 10625.5, 18750.5, 36167.1", \
"6627.12, 7753.79, 10638.5, 18772.1, 36177.9", \
"6630.3, 7758.25, 10630.6, 18753, 36158.2", \
"6585.59, 7724.6, 10597.3, 18652, 36136.2");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("16321.9, 16333.1, 16358.3, 16417.1, 16532.4", \
"16331.6, 16342.7, 16367.9, 16426.8, 16542.1", \
"16377.6, 16388.8, 16413.9, 16472.8, 16588.1", \
"16680.7, 16691.8, 16717, 16775.8, 16891.1", \
"19602.1, 19613.3, 19638.5, 19697.3, 19812.6", \
"30237.9, 30245.8, 30264.8, 30316.1, 30428.4");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("122.785, 128.413, 145.015, 202.418, 345.114", \
"122.75, 128.402, 145.028, 202.434, 345.113", \
"122.774, 128.414, 145.021, 202.423, 345.118", \
"122.785, 128.402, 145.025, 202.41, 345.107", \
"122.753, 128.414, 145.028, 202.419, 345.116", \
"93.4368, 100.28, 120.647, 187.129, 340.213");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!B&CIN)|(B&!CIN)";
        sdf_cond : "(!B&CIN)|(B&!CIN)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("16848.6, 17662.2, 19820.2, 26199.2, 40405.6", \
"16858.5, 17677.3, 19826.8, 26205.7, 40412.4", \
"16910.8, 17720.2, 19877.3, 26256.3, 40462.5", \
"17213.2, 18021.1, 20176.7, 26557.4, 40759.6", \
"20073.2, 20874.1, 23031.4, 29412.4, 43612.8", \
"33941.7, 34751.1, 36902.1, 43311.6, 57564.4");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("6643.76, 7766.1, 10621, 18743.2, 36133.4", \
"6641.56, 7764.94, 10625, 18742.4, 36132.5", \
"6643.49, 7766.65, 10624.8, 18744.9, 36137.3", \
"6645.52, 7767.41, 10621.7, 18732.9, 36148.5", \
"6638.98, 7763.16, 10622.3, 18717.1, 36156.8", \
"6572.62, 7716.97, 10588.5, 18695.4, 36119.8");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("10005.6, 10013.5, 10032.5, 10083.9, 10196.1", \
"9990.45, 9998.32, 10017.3, 10068.6, 10180.8", \
"10089, 10096.9, 10115.8, 10167.1, 10279.3", \
"11019.6, 11027.5, 11046.4, 11097.7, 11209.9", \
"17069.8, 17077.6, 17096.6, 17147.9, 17260", \
"79574.4, 79582.3, 79601.2, 79652.5, 79764.5");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("93.5572, 100.345, 120.512, 186.772, 339.717", \
"93.5551, 100.344, 120.516, 186.771, 339.717", \
"93.5982, 100.355, 120.507, 186.773, 339.716", \
"93.5251, 100.29, 120.481, 186.771, 339.719", \
"93.5375, 100.34, 120.529, 186.778, 339.718", \
"93.2265, 100.085, 120.409, 186.798, 339.674");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!A&!CIN)|(A&CIN)";
        sdf_cond : "(!A&!CIN)|(A&CIN)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("16765.5, 17581.7, 19734.5, 26113.7, 40320.1", \
"16765.1, 17581.7, 19734.1, 26113.7, 40319.7", \
"16751.2, 17569.2, 19720, 26100.1, 40305.5", \
"16676.4, 17499.5, 19646.4, 26025.9, 40232.3", \
"16749.6, 17570.5, 19717.2, 26096.3, 40302.6", \
"65825.1, 66638, 68775.6, 75137.9, 89302.6");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("6641.32, 7764.5, 10624.3, 18760.1, 36159.2", \
"6641.59, 7764.75, 10624.7, 18760.2, 36159.5", \
"6641.85, 7765.23, 10625.6, 18761.7, 36161.2", \
"6642.16, 7765.26, 10625.6, 18762.8, 36162.1", \
"6639.16, 7763.69, 10622.3, 18761, 36160.9", \
"6573.24, 7711.8, 10582.5, 18664.3, 36013.7");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("13060.6, 13068.5, 13087.5, 13138.7, 13250.8", \
"13067.9, 13075.8, 13094.8, 13146, 13258.1", \
"13117, 13124.9, 13143.9, 13195.1, 13307.3", \
"13436.7, 13444.5, 13463.5, 13514.8, 13626.9", \
"14737, 14744.9, 14763.9, 14815.1, 14927.2", \
"64594.3, 64603, 64623, 64670.2, 64757.3");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("93.2268, 100.092, 120.418, 186.812, 339.701", \
"93.2344, 100.098, 120.428, 186.818, 339.699", \
"93.3144, 100.122, 120.419, 186.781, 339.704", \
"93.2284, 100.084, 120.416, 186.811, 339.699", \
"93.2351, 100.089, 120.413, 186.809, 339.697", \
"111.618, 115.864, 128.483, 170.606, 274.754");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A&CIN)|(A&!CIN)";
        sdf_cond : "(!A&CIN)|(A&!CIN)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("16753.9, 17580.5, 19739.5, 26145.7, 40401", \
"16761.1, 17587.7, 19746.2, 26152, 40407.5", \
"16809.9, 17634.4, 19796.3, 26202.3, 40454.9", \
"17132.1, 17952.7, 20121.2, 26528.5, 40780.4", \
"18440.7, 19257.6, 21426.1, 27835.2, 42085.2", \
"67592.9, 68405.9, 70558.3, 76961.2, 91109.4");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("6603.09, 7741.3, 10618.5, 18760.2, 36130.8", \
"6602.25, 7740.53, 10617.8, 18759.5, 36131.7", \
"6604.92, 7742.13, 10618.4, 18722.8, 36134.1", \
"6607.11, 7743.43, 10617, 18734.2, 36164.9", \
"6603.53, 7742.61, 10618.1, 18746.3, 36169.2", \
"6585.39, 7732.83, 10602.4, 18704.3, 36101");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("16241.5, 16252.7, 16277.8, 16336.6, 16452", \
"16239.1, 16250.2, 16275.4, 16334.2, 16449.6", \
"16223.6, 16234.7, 16259.9, 16318.8, 16434.1", \
"16151.4, 16162.6, 16187.7, 16246.6, 16361.9", \
"16226, 16237.2, 16262.3, 16321.2, 16436.5", \
"62924.7, 62930.6, 62944.5, 62981.1, 63061");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("122.793, 128.416, 145.036, 202.415, 345.114", \
"122.78, 128.417, 145.033, 202.417, 345.118", \
"122.781, 128.417, 145.033, 202.416, 345.114", \
"122.82, 128.365, 144.979, 202.407, 345.115", \
"122.782, 128.416, 145.033, 202.416, 345.115", \
"62.6089, 67.6786, 82.9344, 133.261, 249.732");
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!A&!B)|(A&B)";
        sdf_cond : "(!A&!B)|(A&B)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("3060.06, 3872.49, 6022.39, 12388.5, 26560.6", \
"3058.6, 3871.76, 6022.45, 12388.9, 26560.9", \
"3039.31, 3853.49, 6004.71, 12370.4, 26541.6", \
"2969.22, 3781.56, 5923.65, 12269, 26415.8", \
"3212.27, 3989.44, 5995.05, 12126.4, 26022.5", \
"3634.34, 4535.27, 6865.55, 13560.8, 28536.5");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("6655.28, 7782.28, 10663.9, 18812.2, 36206.2", \
"6655.1, 7780.64, 10660.8, 18812.3, 36206.2", \
"6665.56, 7790.4, 10664.8, 18815.6, 36206.6", \
"6887.18, 8008.43, 10870.5, 18983.9, 36292.8", \
"9761.34, 10830.9, 13576.5, 21457.3, 38493.5", \
"58391.7, 59582.9, 62563.1, 70842.2, 88794.7");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("25.6207, 30.9616, 44.7237, 83.6489, 167.345", \
"32.9492, 38.4433, 52.2975, 91.0772, 174.767", \
"93.0153, 98.1211, 111.446, 149.615, 232.99", \
"527.447, 536.059, 554.899, 593.624, 673.483", \
"4043.25, 4067.78, 4126.55, 4265.74, 4480.76", \
"63042.7, 63126, 63326.9, 63828.8, 64714.2");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("53.2371, 59.8852, 80.6544, 135.768, 255.181", \
"55.1862, 61.6482, 80.0506, 135.434, 255.088", \
"50.5858, 57.9224, 78.3676, 134.675, 254.884", \
"107.674, 108.516, 115.263, 152.381, 256.973", \
"511.895, 525.136, 556.579, 626.449, 724.847", \
"3117.88, 3192.91, 3367.18, 3779.06, 4439.85");
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A&B)|(A&!B)";
        sdf_cond : "(!A&B)|(A&!B)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("3222.43, 4047.56, 6219.51, 12631.9, 26890.5", \
"3224.74, 4049.76, 6221.69, 12634.8, 26893.7", \
"3261.02, 4086.04, 6258.73, 12671.7, 26930.8", \
"3651.53, 4476.7, 6650.65, 13064, 27324.7", \
"6553.18, 7399.46, 9616.01, 16130.4, 30532.2", \
"47903.6, 48846.7, 51284.7, 58344.1, 73731.9");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("6644.31, 7775.95, 10660.6, 18823.6, 36228.8", \
"6644.24, 7774.85, 10660.4, 18823.8, 36229.2", \
"6644.39, 7775.88, 10659.6, 18825, 36227.4", \
"6644.25, 7775.36, 10662.3, 18823.5, 36225.9", \
"6745.78, 7877.45, 10754.4, 18888.1, 36251.6", \
"6772.16, 7947.49, 10848.9, 19032.6, 36562.6");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("3088.63, 3099.77, 3124.93, 3183.77, 3299.12", \
"3086.72, 3097.87, 3123.05, 3181.89, 3297.24", \
"3074.26, 3085.4, 3110.58, 3169.43, 3284.8", \
"3006.53, 3017.68, 3042.82, 3101.65, 3217.02", \
"3200.62, 3211.74, 3236.84, 3295.51, 3410.41", \
"-916.696, -905.254, -879.44, -819.416, -703.008");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("122.719, 128.387, 144.964, 202.394, 345.101", \
"122.721, 128.382, 144.972, 202.402, 345.101", \
"122.763, 128.372, 144.991, 202.413, 345.101", \
"122.85, 128.383, 144.965, 202.382, 345.112", \
"122.447, 128.109, 144.64, 201.657, 343.678", \
"126.974, 132.484, 148.945, 205.893, 348.315");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "(!B&!CIN)|(B&CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("7.79517, 7.82624, 7.89689, 8.06154, 8.33882", \
"7.72874, 7.75982, 7.83054, 7.99542, 8.27137", \
"8.01759, 8.04869, 8.11942, 8.28489, 8.55719", \
"14.8258, 14.859, 14.948, 15.1904, 15.6631", \
"21.2705, 21.304, 21.3899, 21.6312, 22.1073", \
"100.637, 100.673, 100.759, 100.988, 101.464");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("10.3545, 10.41, 10.5533, 10.9309, 11.6207", \
"10.3513, 10.407, 10.5506, 10.9285, 11.6182", \
"10.3695, 10.4252, 10.5685, 10.9462, 11.636", \
"11.0985, 11.1539, 11.2975, 11.676, 12.3661", \
"17.0966, 17.1535, 17.3003, 17.6829, 18.377", \
"30.9163, 30.9695, 31.1105, 31.4828, 32.1772");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "(!B&CIN)|(B&!CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("5.25297, 5.26931, 5.30564, 5.3904, 5.52615", \
"5.25229, 5.26869, 5.3052, 5.38962, 5.52587", \
"5.26152, 5.27804, 5.31437, 5.39897, 5.53555", \
"5.62457, 5.64084, 5.67699, 5.7606, 5.89814", \
"10.2765, 10.3013, 10.3471, 10.4327, 10.567", \
"47.0569, 47.0747, 47.118, 47.2383, 47.4773");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("4.67601, 4.70225, 4.77219, 4.95808, 5.30624", \
"4.67748, 4.70384, 4.77381, 4.95988, 5.30811", \
"4.65618, 4.68236, 4.7521, 4.93824, 5.28654", \
"4.87955, 4.90571, 4.97573, 5.16195, 5.51025", \
"7.66319, 7.68934, 7.75894, 7.94453, 8.2921", \
"45.0854, 45.1119, 45.1821, 45.368, 45.715");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "(!A&!CIN)|(A&CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("5.81463, 5.8465, 5.91723, 6.08403, 6.35438", \
"5.80348, 5.83548, 5.90613, 6.0728, 6.34228", \
"5.77795, 5.80993, 5.8807, 6.04758, 6.3156", \
"6.02308, 6.05513, 6.12568, 6.29335, 6.56388", \
"10.5261, 10.5587, 10.6292, 10.7963, 11.0703", \
"71.4371, 71.471, 71.5417, 71.6968, 71.9574");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("8.9469, 8.99945, 9.13925, 9.51132, 10.2077", \
"8.9361, 8.9886, 9.12832, 9.50037, 10.1967", \
"8.94517, 8.99772, 9.13707, 9.5087, 10.2052", \
"9.3492, 9.40185, 9.54182, 9.91425, 10.6108", \
"13.618, 13.6699, 13.8071, 14.1737, 14.8644", \
"67.8814, 67.9331, 68.0665, 68.4193, 69.0894");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "(!A&CIN)|(A&!CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("8.79742, 8.8148, 8.85929, 8.9826, 9.21907", \
"8.79243, 8.80992, 8.85434, 8.97788, 9.21335", \
"8.79659, 8.814, 8.85809, 8.97979, 9.2166", \
"9.00968, 9.02724, 9.07132, 9.19398, 9.43277", \
"11.1577, 11.1755, 11.2197, 11.3423, 11.5852", \
"38.4618, 38.4804, 38.5247, 38.6452, 38.8819");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("4.22708, 4.25532, 4.32813, 4.51831, 4.86344", \
"4.22156, 4.24963, 4.32236, 4.51271, 4.85781", \
"4.20818, 4.23637, 4.30924, 4.49947, 4.84456", \
"4.32156, 4.34972, 4.42252, 4.61272, 4.95781", \
"6.55615, 6.58426, 6.65691, 6.84685, 7.19188", \
"36.6326, 36.6605, 36.7328, 36.9222, 37.2664");
        }
      }
      internal_power () {
        related_pin : "CIN";
        when : "(!A&!B)|(A&B)";
        rise_power (ul12_muxfa_1_energy) {
          values ("1.06736, 1.00826, 0.838076, 0.271859, -1.12289", \
"1.06735, 1.00808, 0.837754, 0.271634, -1.12289", \
"1.06751, 1.00827, 0.837854, 0.272684, -1.12627", \
"1.07119, 1.01182, 0.840716, 0.274434, -1.12344", \
"1.22347, 1.15161, 0.954382, 0.349467, -1.07933", \
"4.14034, 4.06484, 3.84922, 3.18734, 1.75679");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("2.69309, 2.71828, 2.82311, 3.17362, 3.87183", \
"2.71293, 2.73151, 2.82733, 3.17091, 3.86828", \
"2.71599, 2.76731, 2.88403, 3.20895, 3.88688", \
"3.48967, 3.51987, 3.61466, 3.93186, 4.51263", \
"10.3739, 10.5134, 10.8314, 11.52, 12.4439", \
"103.054, 103.565, 104.768, 107.648, 112.493");
        }
      }
      internal_power () {
        related_pin : "CIN";
        when : "(!A&B)|(A&!B)";
        rise_power (ul12_muxfa_1_energy) {
          values ("2.91465, 2.97367, 3.13633, 3.65007, 4.81369", \
"2.91218, 2.96788, 3.12949, 3.64629, 4.81265", \
"2.93102, 2.98217, 3.1372, 3.65067, 4.81788", \
"3.64173, 3.7048, 3.87817, 4.40792, 5.58182", \
"8.00307, 8.14263, 8.48852, 9.40351, 11.1642", \
"59.4583, 59.8251, 60.7237, 63.0742, 67.4802");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("2.46018, 2.4918, 2.56993, 2.76859, 3.1272", \
"2.45944, 2.49094, 2.56905, 2.76778, 3.12639", \
"2.45774, 2.48897, 2.56689, 2.76574, 3.12432", \
"2.46003, 2.49139, 2.5691, 2.76724, 3.12588", \
"2.63375, 2.66506, 2.74243, 2.94, 3.2973", \
"6.4241, 6.45556, 6.5333, 6.73063, 7.08656");
        }
      }
    }
  }
  cell (ul12_nand2_1) {
    area : 5.6304;
    cell_leakage_power : 0.892161;
    leakage_power () {
      when : "!A&!B";
      value : 0.101829;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.318256;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.27541;
    }
    leakage_power () {
      when : "A&B";
      value : 2.87315;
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
      capacitance : 1.89565;
      rise_capacitance : 1.86224;
      fall_capacitance : 1.92905;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_transition : 100000;
    }
    pin (B) {
      direction : input;
      capacitance : 1.98423;
      rise_capacitance : 1.9873;
      fall_capacitance : 1.98116;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_transition : 100000;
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
          values ("44.9604, 66.6481, 123.587, 293.542, 675.558", \
"51.2221, 73.4348, 130.947, 301.282, 683.463", \
"99.759, 121.703, 179.431, 350.589, 733.398", \
"342.431, 415.238, 525.851, 705.357, 1088.11", \
"751.249, 1109.76, 1758.44, 2814.05, 3939.67", \
"-2514.66, -1342.04, 1181.14, 6557.82, 14575.6");
        }
        rise_transition (ul12_nand2_1_delay) {
          values ("41.4292, 70.2236, 147.042, 377.518, 896.103", \
"41.4239, 70.2236, 147.041, 377.517, 896.105", \
"41.8911, 70.219, 147.041, 377.503, 896.092", \
"196.993, 214.223, 234.463, 388.865, 896.112", \
"1052.53, 1257.43, 1558.03, 1882.34, 2070.49", \
"8089.7, 8866.06, 10646.6, 14397.5, 19434.8");
        }
        cell_fall (ul12_nand2_1_delay) {
          values ("15.9715, 23.1658, 42.1868, 99.096, 227.076", \
"23.1609, 30.4906, 49.6288, 106.608, 234.615", \
"73.303, 82.1381, 101.193, 158.233, 286.297", \
"297.869, 344.299, 415.607, 520.803, 654.363", \
"1144.54, 1405.46, 1846.33, 2517.98, 3218.33", \
"6694.08, 7810.43, 10104.3, 14638.1, 20778");
        }
        fall_transition (ul12_nand2_1_delay) {
          values ("13.7542, 23.115, 48.0746, 122.953, 291.416", \
"13.7543, 23.1146, 48.0747, 122.973, 291.416", \
"21.869, 27.2289, 48.4961, 122.954, 291.416", \
"137.021, 145.991, 159.536, 187.029, 304.426", \
"859.643, 971.628, 1119.16, 1266.59, 1375.3", \
"7743.75, 8351.37, 9727.89, 12365.8, 15393.7");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ul12_nand2_1_delay) {
          values ("57.6824, 79.9806, 138.069, 309.631, 693.062", \
"64.4607, 86.9342, 145.228, 316.949, 700.441", \
"113.24, 135.81, 194.408, 366.649, 750.521", \
"398.175, 453.59, 546.852, 722.101, 1106.01", \
"1053.6, 1351.43, 1920.29, 2896.57, 3978.91", \
"-1962.53, -795.702, 1683.93, 6972.21, 14890.1");
        }
        rise_transition (ul12_nand2_1_delay) {
          values ("49.8106, 79.4529, 157.539, 389.783, 910.23", \
"49.8159, 79.4571, 157.545, 389.797, 910.235", \
"49.8248, 79.4516, 157.554, 389.795, 910.104", \
"173.699, 195.123, 225.865, 397.593, 910.297", \
"1040.02, 1236.22, 1528.69, 1856.1, 2054.29", \
"6791.5, 7919.27, 10089, 14172.9, 19366.2");
        }
        cell_fall (ul12_nand2_1_delay) {
          values ("19.0561, 26.1863, 45.1596, 102.042, 230.014", \
"27.9837, 35.1543, 54.1627, 111.066, 239.045", \
"85.7311, 92.9641, 112.067, 169.063, 297.088", \
"377.906, 412.814, 471.476, 563.097, 693.985", \
"1462.28, 1729.4, 2179.44, 2860.85, 3561.61", \
"8915.98, 10250.8, 12862.8, 17863.9, 24517.4");
        }
        fall_transition (ul12_nand2_1_delay) {
          values ("13.7551, 23.1144, 48.0745, 122.956, 291.425", \
"13.7529, 23.1145, 48.0752, 122.955, 291.434", \
"14.6389, 23.2806, 48.0745, 122.978, 291.428", \
"80.8168, 96.4243, 118.697, 157.453, 294.254", \
"742.779, 827.837, 950.317, 1084.59, 1185.9", \
"6155.44, 6814.37, 8239.76, 10866.6, 13787.3");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_nand2_1_energy) {
          values ("0.545827, 0.547982, 0.549532, 0.549482, 0.552682", \
"0.529992, 0.538337, 0.546167, 0.550182, 0.554882", \
"0.505447, 0.512812, 0.524352, 0.537132, 0.548282", \
"0.507307, 0.507432, 0.509282, 0.514382, 0.528982", \
"0.776328, 0.748663, 0.705918, 0.647913, 0.592913", \
"7.0102, 6.85605, 6.5388, 5.9425, 5.21495");
        }
        fall_power (ul12_nand2_1_energy) {
          values ("0.0053539, 0.0061884, 0.0067314, 0.0069244, 0.0067994", \
"-0.0046916, -3.76e-05, 0.0036194, 0.0055989, 0.0061329", \
"-0.0283141, -0.0202806, -0.0098646, -0.0009306, 0.0030489", \
"-0.0288441, -0.0291511, -0.0269476, -0.0196466, -0.0108306", \
"0.244047, 0.218132, 0.174962, 0.112956, 0.0596153", \
"6.13905, 6.0301, 5.7995, 5.33625, 4.71");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ul12_nand2_1_energy) {
          values ("0.826554, 0.826694, 0.826954, 0.827274, 0.829074", \
"0.816674, 0.818769, 0.821214, 0.823324, 0.825824", \
"0.797194, 0.800814, 0.806724, 0.814524, 0.820724", \
"0.792559, 0.793074, 0.794764, 0.799774, 0.808974", \
"1.02861, 1.01176, 0.982678, 0.930648, 0.886948", \
"6.45794, 6.38699, 6.22814, 5.87399, 5.34104");
        }
        fall_power (ul12_nand2_1_energy) {
          values ("0.0071614, 0.0073734, 0.0075229, 0.0075304, 0.0073459", \
"0.0033964, 0.0048294, 0.0060109, 0.0066369, 0.0066859", \
"-0.0054206, -0.0026406, 0.0010054, 0.0041299, 0.0054349", \
"-0.0138496, -0.0123466, -0.0097206, -0.0057276, -0.0020121", \
"0.108544, 0.0924188, 0.0681743, 0.0379738, 0.0148268", \
"5.0567, 4.9432, 4.71285, 4.26715, 3.68285");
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
