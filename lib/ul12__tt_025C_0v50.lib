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
    cell_leakage_power : 4.00181;
    leakage_power () {
      when : "!A";
      value : 3.19149;
    }
    leakage_power () {
      when : "A";
      value : 4.81212;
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
      capacitance : 2.89077;
      rise_capacitance : 2.89098;
      fall_capacitance : 2.89056;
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
          values ("57.5017, 80.0799, 137.921, 265.703, 477.889", \
"66.4145, 88.9382, 146.744, 274.804, 487.238", \
"124.216, 146.438, 204.033, 332.164, 544.92", \
"471.291, 493.721, 550.609, 677.854, 890.237", \
"2033.36, 2130.43, 2262.87, 2423.3, 2640.13", \
"13038, 13478.8, 14327.9, 15512.7, 16693.6");
        }
        rise_transition (ul12_buf_2_delay) {
          values ("31.1069, 59.8671, 136.689, 309.552, 597.734", \
"31.1007, 59.8678, 136.699, 309.548, 597.769", \
"31.1005, 59.8676, 136.684, 309.556, 597.786", \
"39.6076, 64.0992, 137.938, 309.76, 597.697", \
"258.394, 277.862, 302.504, 399.576, 645.222", \
"1769.06, 2022.13, 2474.58, 2967.58, 3333.02");
        }
        cell_fall (ul12_buf_2_delay) {
          values ("91.3821, 98.4589, 109.833, 128.581, 156.944", \
"98.8108, 105.899, 117.291, 136.041, 164.397", \
"149.076, 156.146, 167.573, 186.374, 214.758", \
"465.566, 479.928, 498.788, 521.938, 551.529", \
"1120.99, 1208.61, 1326.11, 1446.85, 1547.17", \
"-4936.14, -4569.49, -3915.99, -3070.97, -2280.64");
        }
        fall_transition (ul12_buf_2_delay) {
          values ("19.8918, 23.3281, 32.1062, 53.9101, 93.0981", \
"19.8904, 23.3229, 32.0963, 53.9044, 93.0965", \
"19.9728, 23.4315, 32.1495, 53.9161, 93.0978", \
"45.6859, 46.8615, 50.6868, 65.6195, 99.2411", \
"302.094, 315.834, 324.737, 329.766, 337.889", \
"1869.63, 2025.48, 2271.86, 2511.29, 2654.32");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_buf_2_energy) {
          values ("0.788324, 0.809384, 0.830014, 0.836274, 0.836624", \
"0.780039, 0.799949, 0.819879, 0.831574, 0.836074", \
"0.734074, 0.748379, 0.764769, 0.778574, 0.788774", \
"0.689269, 0.700509, 0.714099, 0.726774, 0.740174", \
"1.08555, 1.07604, 1.06861, 1.06475, 1.07615", \
"11.8608, 11.7003, 11.4793, 11.2776, 11.1249");
        }
        fall_power (ul12_buf_2_energy) {
          values ("1.60607, 1.62809, 1.64517, 1.65062, 1.65147", \
"1.5959, 1.61837, 1.63769, 1.64393, 1.64406", \
"1.56652, 1.58387, 1.60164, 1.61323, 1.61741", \
"1.5444, 1.55406, 1.56876, 1.58421, 1.59575", \
"2.06217, 2.03825, 2.01497, 2.00202, 1.99919", \
"13.3557, 13.2289, 13.021, 12.781, 12.5816");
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
      capacitance : 0.81665;
      rise_capacitance : 0.816504;
      fall_capacitance : 0.816796;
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
          values ("41.4859, 63.1932, 120.128, 290.084, 672.141", \
"47.6992, 69.8047, 127.238, 297.556, 679.764", \
"96.6688, 118.532, 176.055, 346.956, 729.693", \
"330.438, 407.428, 521.701, 702.348, 1084.93", \
"704.641, 1075.6, 1737.98, 2804.4, 3935.11", \
"-2580.2, -1386.39, 1166, 6572.32, 14607.8");
        }
        rise_transition (ul12_inv_1_delay) {
          values ("38.0404, 66.8429, 143.669, 374.159, 892.835", \
"38.0424, 66.8433, 143.67, 374.161, 892.864", \
"38.9681, 66.8406, 143.668, 374.16, 892.799", \
"194.481, 213.459, 234.103, 386.206, 892.909", \
"1019.3, 1235.4, 1546.93, 1877.8, 2068.62", \
"7969.79, 8752.29, 10549.9, 14324.3, 19376");
        }
        cell_fall (ul12_inv_1_delay) {
          values ("6.33825, 9.15607, 16.561, 38.6767, 88.396", \
"15.2642, 18.108, 25.5379, 47.6692, 97.3943", \
"67.6784, 74.5366, 84.3301, 106.488, 156.234", \
"285.799, 332.769, 400.168, 488.366, 571.216", \
"1095.96, 1366.7, 1813.75, 2476.33, 3139.66", \
"6455.86, 7595.26, 9918.27, 14470.7, 20596.4");
        }
        fall_transition (ul12_inv_1_delay) {
          values ("5.41501, 9.48783, 20.3489, 52.938, 126.247", \
"5.41632, 9.48766, 20.3486, 52.9318, 126.248", \
"18.1241, 19.3306, 24.2389, 52.9342, 126.246", \
"132.897, 139.772, 146.578, 152.693, 170.042", \
"839.618, 956.67, 1103.05, 1232.4, 1295.23", \
"7661.89, 8266.19, 9651.78, 12294.6, 15294.7");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_inv_1_energy) {
          values ("0.516146, 0.518661, 0.520181, 0.520131, 0.522481", \
"0.499841, 0.507231, 0.514216, 0.517881, 0.521831", \
"0.479731, 0.486346, 0.495586, 0.505681, 0.515581", \
"0.483426, 0.483141, 0.484736, 0.489281, 0.499131", \
"0.751493, 0.722228, 0.678408, 0.622663, 0.563313", \
"6.90375, 6.74635, 6.42445, 5.824, 5.0959");
        }
        fall_power (ul12_inv_1_energy) {
          values ("-0.0198712, -0.0190072, -0.0184692, -0.0182127, -0.0181597", \
"-0.0297612, -0.0249117, -0.0212832, -0.0193147, -0.0186417", \
"-0.0524442, -0.0445055, -0.0343702, -0.0257467, -0.0218152", \
"-0.0496141, -0.0503379, -0.0486786, -0.0420296, -0.0337397", \
"0.234801, 0.207872, 0.1638, 0.101365, 0.0479931", \
"6.26794, 6.15744, 5.92489, 5.46089, 4.83674");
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
      fall_capacitance : 32.1051;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_transition : 100000;
    }
    pin (B) {
      direction : input;
      capacitance : 9.47659;
      rise_capacitance : 6.37685;
      fall_capacitance : 12.5763;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_transition : 100000;
    }
    pin (CIN) {
      direction : input;
      capacitance : 15.3766;
      rise_capacitance : 9.54295;
      fall_capacitance : 21.2102;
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
          values ("2225.32, 2402.02, 2856.42, 4118.26, 7895.6", \
"2233.07, 2409.81, 2864.34, 4126.09, 8083.18", \
"2285, 2461.73, 2916.31, 4178.09, 8116.94", \
"2693.25, 2869.79, 3324.74, 4587.11, 7155.27", \
"6370.33, 6545.11, 6999.84, 8264.69, 10799.2", \
"64404.5, 64591.4, 65069.6, 66424.1, 69106.3");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("3321.87, 3513.33, 4002.8, 5365.15, 9753.94", \
"3321.96, 3513.4, 4002.84, 5365.34, 9939.99", \
"3321.9, 3513.38, 4002.84, 5365.67, 9976.92", \
"3320.86, 3512.58, 4002.62, 5365.53, 9330.2", \
"3314.39, 3508.01, 3999.62, 5361.16, 8138.23", \
"3468.17, 3678.69, 4204.17, 5643.89, 8571.88");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("465.724, 468.136, 473.765, 486.722, 507.781", \
"471.711, 474.125, 479.756, 492.719, 513.773", \
"519.908, 522.32, 527.962, 540.946, 561.99", \
"866.814, 869.233, 874.886, 887.902, 908.97", \
"3362.7, 3378.99, 3420.57, 3528.42, 3713.71", \
"46855.6, 46913.3, 47055.9, 47440.7, 48167.4");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("56.151, 56.8047, 58.7014, 65.2416, 82.4883", \
"56.1417, 56.8015, 58.7108, 65.2424, 82.4972", \
"56.1505, 56.8284, 58.7152, 65.2397, 82.4803", \
"56.1557, 56.7987, 58.7245, 65.2385, 82.4824", \
"820.751, 827.595, 845.329, 889.234, 958.378", \
"7105.87, 7080, 7011.92, 6814.08, 6474.47");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul12_muxfa_1_delay) {
          values ("14380.9, 14527.9, 14891.2, 15938.8, 18048.7", \
"14380.3, 14527.5, 14890.6, 15938.6, 18048.7", \
"14363.2, 14510.3, 14874.3, 15921.8, 18033.1", \
"14289.4, 14434.9, 14804.7, 15850.6, 17961.3", \
"14366.2, 14512.4, 14877.4, 15924.2, 18035.2", \
"64624.8, 64792.3, 65239.5, 66508, 69036.4");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("3240.63, 3424.92, 3911.31, 5363.13, 8591.29", \
"3240.82, 3425.17, 3911.67, 5363.64, 8590.73", \
"3240.51, 3424.97, 3911.61, 5363.73, 8591.54", \
"3239.65, 3424.27, 3911.31, 5364.19, 8590.1", \
"3240.45, 3424.89, 3911.49, 5363.8, 8589.32", \
"3295.21, 3491.38, 3983.28, 5336.53, 8098.51");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("13571.8, 13575.9, 13585.3, 13604.7, 13628.9", \
"13578.9, 13583.1, 13592.5, 13611.8, 13636.1", \
"13627.6, 13631.8, 13641.2, 13660.6, 13684.9", \
"13951.1, 13955.2, 13964.5, 13983.8, 14008.2", \
"15258.1, 15262.2, 15271.5, 15290.6, 15314.5", \
"64486.8, 64490.9, 64500.6, 64522.9, 64556.5");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("183.927, 180.633, 172.941, 156.117, 138.782", \
"183.94, 180.53, 172.936, 156.153, 138.672", \
"183.888, 180.568, 172.883, 156.141, 138.71", \
"183.886, 180.602, 173.014, 156.14, 138.714", \
"183.857, 180.618, 172.909, 156.128, 138.783", \
"111.056, 111.688, 113.625, 119.481, 133.518");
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
"-2428.52, -2264.88, -1843.74, -683.665, 1626.44");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("3071.44, 3266, 3779.16, 5282.21, 8557.28", \
"3074.05, 3269.98, 3785.66, 5291.08, 8564.94", \
"3101.46, 3300.97, 3822.67, 5331.99, 8594.19", \
"3328.42, 3531.98, 4060.3, 5572.68, 8822.99", \
"6166.57, 6362.66, 6877.52, 8373.11, 11585.3", \
"49067.4, 49318.2, 49965.4, 51787, 55545.7");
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
          values ("52.9812, 54.6865, 58.7765, 68.5658, 85.3908", \
"48.7184, 50.6151, 55.1131, 65.6804, 83.4344", \
"33.9469, 35.5121, 39.5232, 50.6062, 72.0859", \
"123.946, 124.635, 126.309, 130.122, 134.718", \
"742.833, 743.708, 747.817, 770.168, 821.174", \
"10195, 10167.6, 10095.3, 9897.3, 9538.85");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_muxfa_1_energy) {
          values ("4.63505, 4.53898, 4.2923, 3.64653, 2.42973", \
"4.63648, 4.54033, 4.29483, 3.65283, 2.44528", \
"4.615, 4.5178, 4.27314, 3.63111, 2.42513", \
"4.8377, 4.73708, 4.48516, 3.81053, 2.55728", \
"7.62863, 7.54755, 7.32818, 6.65112, 5.04877", \
"45.0498, 44.9673, 44.7471, 44.0936, 42.6328");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("5.24809, 5.25369, 5.26875, 5.3112, 5.39281", \
"5.24682, 5.2508, 5.26311, 5.30256, 5.38189", \
"5.25664, 5.2621, 5.27614, 5.31235, 5.3804", \
"5.61825, 5.61984, 5.62627, 5.65654, 5.74262", \
"10.2806, 10.3225, 10.4254, 10.6764, 11.0667", \
"47.0793, 47.1672, 47.3853, 47.9483, 48.974");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ul12_muxfa_1_energy) {
          values ("4.20728, 4.16777, 4.06069, 3.74881, 3.02096", \
"4.20183, 4.16228, 4.05572, 3.74319, 3.01651", \
"4.18842, 4.14861, 4.04206, 3.72902, 3.00431", \
"4.30186, 4.26223, 4.15651, 3.84519, 3.12259", \
"6.53708, 6.49913, 6.39501, 6.08615, 5.36053", \
"36.6142, 36.577, 36.4744, 36.1654, 35.4391");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("8.78983, 8.78824, 8.78475, 8.77777, 8.77263", \
"8.78482, 8.78328, 8.7798, 8.77278, 8.76759", \
"8.78898, 8.78728, 8.78357, 8.77654, 8.77134", \
"9.00209, 9.00043, 8.99693, 8.9908, 8.98765", \
"11.1499, 11.1479, 11.1435, 11.1362, 11.1361", \
"38.4531, 38.4517, 38.4483, 38.4403, 38.4341");
        }
      }
      internal_power () {
        related_pin : "CIN";
        rise_power (ul12_muxfa_1_energy) {
          values ("2.45662, 2.4618, 2.47265, 2.4944, 2.45527", \
"2.45593, 2.46135, 2.47182, 2.494, 2.45638", \
"2.45415, 2.45998, 2.47138, 2.49475, 2.45629", \
"2.4559, 2.46312, 2.47725, 2.50018, 2.46084", \
"2.63055, 2.63677, 2.65056, 2.67645, 2.62583", \
"6.4189, 6.42468, 6.43483, 6.42755, 6.30911");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("2.89565, 2.90054, 2.915, 2.96142, 3.06293", \
"2.89452, 2.89824, 2.91044, 2.95358, 3.05319", \
"2.91679, 2.92359, 2.94045, 2.98259, 3.06385", \
"3.61963, 3.61895, 3.6181, 3.62032, 3.63999", \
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
"20778.2, 21601.9, 23769.8, 30180.2, 44428.2", \
"83630.9, 84456.7, 86609.4, 93015.1, 107255");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("6650.15, 7765.93, 10623.7, 18743.7, 36166.6", \
"6650.24, 7765.83, 10625.3, 18742.9, 36166.4", \
"6649.19, 7765.79, 10625.5, 18750.5, 36167.1", \
"6627.12, 7753.8, 10638.5, 18772.1, 36177.9", \
"6630.43, 7758.29, 10630.7, 18753.1, 36158.2", \
"6585.6, 7724.62, 10597.2, 18652, 36136.2");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("16322, 16333.1, 16358.3, 16417.1, 16532.4", \
"16331.7, 16342.8, 16368, 16426.8, 16542.1", \
"16380, 16391.1, 16416.3, 16475.2, 16590.5", \
"16680.7, 16691.8, 16717, 16775.8, 16891.1", \
"19602.1, 19613.3, 19638.5, 19697.3, 19812.6", \
"30237.9, 30245.8, 30264.8, 30316.1, 30428.4");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("122.785, 128.413, 145.015, 202.418, 345.114", \
"122.75, 128.402, 145.028, 202.434, 345.112", \
"122.766, 128.404, 145.016, 202.426, 345.111", \
"122.785, 128.401, 145.025, 202.41, 345.106", \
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
          values ("16847, 17661.4, 19816.9, 26195.8, 40402.5", \
"16858.5, 17677.2, 19826.8, 26205.9, 40412.6", \
"16910.8, 17720.2, 19877.3, 26256.3, 40462.5", \
"17213.3, 18021.1, 20176.7, 26557.4, 40759.5", \
"20073.2, 20874.1, 23031.4, 29412.4, 43612.8", \
"33941.6, 34751.3, 36902.1, 43313.9, 57564.2");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("6640.86, 7764.61, 10621.3, 18740.3, 36128.9", \
"6641.56, 7764.94, 10625.5, 18742.5, 36132.6", \
"6643.48, 7766.65, 10624.8, 18744.9, 36137.3", \
"6645.45, 7766.94, 10624.5, 18733, 36148.4", \
"6638.98, 7763.16, 10622.3, 18717.1, 36156.8", \
"6572.53, 7716.14, 10587.7, 18692.9, 36119.5");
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
"93.5551, 100.343, 120.515, 186.772, 339.717", \
"93.5982, 100.356, 120.507, 186.773, 339.716", \
"93.5352, 100.265, 120.474, 186.772, 339.719", \
"93.5375, 100.34, 120.529, 186.778, 339.719", \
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
          values ("16765.4, 17581.7, 19734.5, 26113.7, 40320.1", \
"16765.1, 17581.7, 19734.2, 26113.8, 40319.8", \
"16751.2, 17569.2, 19720, 26100.1, 40305.5", \
"16676.4, 17499.5, 19646.4, 26025.9, 40232.3", \
"16749.6, 17570.5, 19717.2, 26096.3, 40302.6", \
"65825.1, 66638, 68775.6, 75137.9, 89302.6");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("6641.33, 7764.51, 10624.4, 18760.1, 36159.2", \
"6641.58, 7765.37, 10624.9, 18760.3, 36159.6", \
"6641.84, 7765.23, 10625.6, 18761.7, 36161.2", \
"6642.16, 7765.26, 10625.6, 18762.8, 36162.1", \
"6639.16, 7763.69, 10622.3, 18761, 36160.9", \
"6573.24, 7711.8, 10582.5, 18664.3, 36013.7");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("13060.6, 13068.5, 13087.4, 13138.7, 13250.8", \
"13067.9, 13075.8, 13094.8, 13146, 13258.1", \
"13116.9, 13124.8, 13143.8, 13195.1, 13307.2", \
"13436.7, 13444.5, 13463.5, 13514.8, 13626.9", \
"14737, 14744.9, 14763.9, 14815.1, 14927.2", \
"64594.3, 64603, 64623, 64670.2, 64757.3");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("93.2268, 100.092, 120.418, 186.813, 339.701", \
"93.2345, 100.098, 120.428, 186.817, 339.701", \
"93.3148, 100.122, 120.419, 186.781, 339.702", \
"93.2284, 100.084, 120.416, 186.811, 339.698", \
"93.2351, 100.089, 120.413, 186.809, 339.697", \
"111.618, 115.864, 128.483, 170.606, 274.755");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A&CIN)|(A&!CIN)";
        sdf_cond : "(!A&CIN)|(A&!CIN)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("16753.9, 17580.6, 19739.4, 26145.9, 40400.9", \
"16761, 17587.6, 19746.1, 26151.9, 40407.4", \
"16809.7, 17635, 19795.1, 26200.4, 40456.2", \
"17132.2, 17952.7, 20121.2, 26528.5, 40780.5", \
"18440.8, 19257.8, 21426.2, 27835.5, 42085.7", \
"67593.1, 68397.3, 70556.2, 76959.1, 91107.3");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("6602.93, 7740.73, 10617.9, 18760.3, 36130.6", \
"6602.22, 7740.49, 10617.7, 18759.5, 36131.7", \
"6603.36, 7740.57, 10617, 18745.2, 36135.5", \
"6607.16, 7743.43, 10617.1, 18734.2, 36165", \
"6603.67, 7742.76, 10618.3, 18746.3, 36167", \
"6581.22, 7730.78, 10600.9, 18702.3, 36098.6");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("16241.2, 16252.3, 16277.5, 16336.3, 16451.7", \
"16240.7, 16251.8, 16277, 16335.8, 16451.2", \
"16223.6, 16234.7, 16259.9, 16318.7, 16434.1", \
"16151.4, 16162.6, 16187.7, 16246.6, 16361.9", \
"16226, 16237.2, 16262.3, 16321.2, 16436.5", \
"62924.7, 62930.6, 62944.5, 62981.1, 63061");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("122.793, 128.416, 145.035, 202.414, 345.115", \
"122.797, 128.413, 145.033, 202.413, 345.112", \
"122.781, 128.417, 145.033, 202.416, 345.114", \
"122.82, 128.365, 144.979, 202.407, 345.115", \
"122.782, 128.416, 145.033, 202.416, 345.115", \
"62.6089, 67.6786, 82.9343, 133.26, 249.731");
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!A&!B)|(A&B)";
        sdf_cond : "(!A&!B)|(A&B)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("3060.09, 3872.52, 6022.43, 12388.5, 26560.5", \
"3058.6, 3871.76, 6022.45, 12388.9, 26560.9", \
"3039.31, 3853.49, 6004.71, 12370.4, 26541.6", \
"2969.22, 3781.56, 5923.65, 12269, 26415.8", \
"3212.27, 3989.44, 5995.05, 12126.4, 26022.5", \
"3634.34, 4535.27, 6865.55, 13560.8, 28536.5");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("6655.31, 7782.31, 10663.6, 18812.2, 36206.2", \
"6655.1, 7780.64, 10660.8, 18812.3, 36206.2", \
"6665.56, 7790.4, 10664.8, 18815.6, 36206.6", \
"6887.18, 8008.43, 10870.5, 18983.9, 36292.8", \
"9761.34, 10830.9, 13576.5, 21457.3, 38493.5", \
"58391.7, 59582.9, 62563.1, 70842.2, 88794.7");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("25.6203, 30.9611, 44.7246, 83.6514, 167.347", \
"32.9497, 38.4435, 52.2983, 91.0768, 174.765", \
"93.0153, 98.1211, 111.446, 149.614, 232.989", \
"527.447, 536.059, 554.899, 593.624, 673.483", \
"4043.25, 4067.78, 4126.55, 4265.74, 4480.76", \
"63042.7, 63126, 63326.9, 63828.8, 64714.2");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("53.2357, 59.8844, 80.6552, 135.771, 255.181", \
"55.1887, 61.653, 80.0575, 135.436, 255.086", \
"50.5858, 57.9224, 78.3686, 134.678, 254.884", \
"107.674, 108.516, 115.263, 152.381, 256.971", \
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
          values ("3222.44, 4047.57, 6219.52, 12631.9, 26890.6", \
"3224.74, 4049.77, 6221.69, 12634.8, 26893.7", \
"3261.02, 4086.04, 6258.73, 12671.7, 26930.8", \
"3651.53, 4476.7, 6650.65, 13064, 27324.7", \
"6553.18, 7399.46, 9616.01, 16130.4, 30532.2", \
"47903.6, 48846.7, 51284.7, 58344.1, 73731.9");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("6644.31, 7775.94, 10660.6, 18825.1, 36228.9", \
"6644.24, 7774.85, 10660.4, 18823.8, 36229.2", \
"6644.39, 7775.93, 10659.6, 18825, 36227.4", \
"6644.25, 7775.35, 10662.3, 18823.5, 36225.9", \
"6745.78, 7877.45, 10754.4, 18888.1, 36251.6", \
"6772.16, 7947.49, 10848.9, 19032.6, 36562.6");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("3088.62, 3099.77, 3124.93, 3183.77, 3299.12", \
"3086.72, 3097.87, 3123.05, 3181.89, 3297.25", \
"3074.26, 3085.4, 3110.58, 3169.43, 3284.8", \
"3006.53, 3017.68, 3042.82, 3101.65, 3217.02", \
"3200.62, 3211.74, 3236.84, 3295.51, 3410.41", \
"-916.681, -905.24, -879.425, -819.399, -702.99");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("122.719, 128.387, 144.964, 202.394, 345.101", \
"122.721, 128.382, 144.972, 202.402, 345.101", \
"122.763, 128.372, 144.991, 202.413, 345.101", \
"122.85, 128.383, 144.965, 202.382, 345.112", \
"122.447, 128.109, 144.64, 201.657, 343.678", \
"126.98, 132.51, 148.952, 205.896, 348.317");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "(!B&!CIN)|(B&CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("7.79527, 7.82627, 7.89699, 8.06164, 8.33892", \
"7.72874, 7.75984, 7.83054, 7.99539, 8.27137", \
"8.01759, 8.04869, 8.11942, 8.28489, 8.55719", \
"14.8258, 14.859, 14.948, 15.1905, 15.6632", \
"21.2705, 21.3041, 21.3899, 21.6312, 22.1072", \
"100.637, 100.673, 100.759, 100.988, 101.464");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("10.3545, 10.4099, 10.5532, 10.9308, 11.6207", \
"10.3514, 10.407, 10.5506, 10.9285, 11.6183", \
"10.3697, 10.4254, 10.5689, 10.9467, 11.6365", \
"11.0985, 11.154, 11.2976, 11.676, 12.3661", \
"17.0966, 17.1535, 17.3003, 17.6829, 18.377", \
"30.9164, 30.9695, 31.1105, 31.4828, 32.1773");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "(!B&CIN)|(B&!CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("5.25284, 5.26927, 5.30569, 5.39034, 5.5259", \
"5.25229, 5.26867, 5.30525, 5.38957, 5.5259", \
"5.26152, 5.27804, 5.31437, 5.39904, 5.53555", \
"5.62457, 5.64081, 5.67711, 5.76061, 5.89814", \
"10.2765, 10.3013, 10.3471, 10.4327, 10.567", \
"47.0569, 47.0747, 47.118, 47.2382, 47.4773");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("4.67601, 4.70225, 4.77219, 4.95806, 5.30624", \
"4.67753, 4.70388, 4.77384, 4.95989, 5.30813", \
"4.65618, 4.68236, 4.7521, 4.93824, 5.28654", \
"4.87955, 4.90573, 4.97573, 5.16198, 5.51028", \
"7.66319, 7.68934, 7.75894, 7.94454, 8.29214", \
"45.085, 45.1116, 45.1818, 45.3678, 45.7148");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "(!A&!CIN)|(A&CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("5.81463, 5.84648, 5.91723, 6.08403, 6.35438", \
"5.80348, 5.83553, 5.90618, 6.0728, 6.34228", \
"5.77795, 5.80993, 5.8807, 6.04758, 6.31558", \
"6.02308, 6.05513, 6.12568, 6.29335, 6.56388", \
"10.5261, 10.5587, 10.6292, 10.7963, 11.0703", \
"71.4371, 71.471, 71.5417, 71.6968, 71.9574");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("8.94677, 8.9993, 9.13917, 9.51135, 10.2077", \
"8.93612, 8.9886, 9.12835, 9.5004, 10.1967", \
"8.94517, 8.99775, 9.13707, 9.5087, 10.2052", \
"9.34915, 9.4018, 9.54177, 9.9142, 10.6108", \
"13.618, 13.6699, 13.8071, 14.1736, 14.8644", \
"67.8814, 67.9331, 68.0665, 68.4193, 69.0894");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "(!A&CIN)|(A&!CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("8.79743, 8.81484, 8.85924, 8.98293, 9.21905", \
"8.7924, 8.80989, 8.85429, 8.97757, 9.21335", \
"8.79652, 8.81393, 8.85805, 8.98094, 9.2166", \
"9.00968, 9.02722, 9.07132, 9.19398, 9.43277", \
"11.1578, 11.1756, 11.2197, 11.3423, 11.5851", \
"38.4616, 38.4803, 38.5245, 38.6452, 38.8817");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("4.22709, 4.25533, 4.32813, 4.51832, 4.86346", \
"4.22157, 4.24963, 4.32238, 4.51273, 4.85782", \
"4.20817, 4.23636, 4.30923, 4.49946, 4.84453", \
"4.32153, 4.34972, 4.42249, 4.61271, 4.95781", \
"6.55616, 6.58428, 6.65693, 6.84686, 7.19189", \
"36.6326, 36.6605, 36.7328, 36.9222, 37.2664");
        }
      }
      internal_power () {
        related_pin : "CIN";
        when : "(!A&!B)|(A&B)";
        rise_power (ul12_muxfa_1_energy) {
          values ("1.0674, 1.00826, 0.838046, 0.271834, -1.12289", \
"1.06741, 1.00794, 0.837721, 0.272134, -1.12292", \
"1.06737, 1.00831, 0.837871, 0.272709, -1.12629", \
"1.07118, 1.01179, 0.840706, 0.274434, -1.12344", \
"1.2235, 1.15164, 0.954272, 0.349467, -1.07933", \
"4.14024, 4.06477, 3.85052, 3.18799, 1.75714");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("2.69294, 2.71819, 2.82306, 3.17361, 3.87199", \
"2.713, 2.73161, 2.82741, 3.17092, 3.86846", \
"2.71594, 2.76727, 2.88402, 3.20897, 3.88706", \
"3.49026, 3.5202, 3.61473, 3.93181, 4.51267", \
"10.3739, 10.5134, 10.8314, 11.52, 12.4439", \
"103.054, 103.565, 104.768, 107.648, 112.493");
        }
      }
      internal_power () {
        related_pin : "CIN";
        when : "(!A&B)|(A&!B)";
        rise_power (ul12_muxfa_1_energy) {
          values ("2.91465, 2.97369, 3.13633, 3.65019, 4.8137", \
"2.91218, 2.96788, 3.12952, 3.64628, 4.81267", \
"2.93103, 2.98222, 3.1372, 3.65067, 4.81789", \
"3.64173, 3.7048, 3.87817, 4.40792, 5.58182", \
"8.00307, 8.14263, 8.48852, 9.40351, 11.1642", \
"59.4583, 59.8251, 60.7237, 63.0742, 67.4802");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("2.46018, 2.49179, 2.56993, 2.7686, 3.1272", \
"2.45945, 2.49098, 2.56908, 2.7678, 3.12639", \
"2.45775, 2.48897, 2.56689, 2.76575, 3.12433", \
"2.46003, 2.49139, 2.5691, 2.76724, 3.12588", \
"2.63375, 2.66506, 2.74243, 2.94, 3.2973", \
"6.42408, 6.45554, 6.53328, 6.73061, 7.08656");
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
      capacitance : 1.89563;
      rise_capacitance : 1.86223;
      fall_capacitance : 1.92904;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_transition : 100000;
    }
    pin (B) {
      direction : input;
      capacitance : 1.98424;
      rise_capacitance : 1.98731;
      fall_capacitance : 1.98117;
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
          values ("44.9602, 66.648, 123.588, 293.542, 675.558", \
"51.2221, 73.4348, 130.947, 301.282, 683.463", \
"99.759, 121.703, 179.431, 350.589, 733.399", \
"342.431, 415.238, 525.851, 705.357, 1088.11", \
"751.249, 1109.76, 1758.44, 2814.05, 3939.67", \
"-2514.66, -1342.04, 1181.14, 6557.82, 14575.6");
        }
        rise_transition (ul12_nand2_1_delay) {
          values ("41.4291, 70.2236, 147.042, 377.518, 896.103", \
"41.4238, 70.2236, 147.041, 377.517, 896.109", \
"41.8911, 70.219, 147.041, 377.503, 896.091", \
"196.993, 214.223, 234.463, 388.865, 896.112", \
"1052.53, 1257.43, 1558.03, 1882.34, 2070.49", \
"8089.7, 8866.06, 10646.6, 14397.5, 19434.8");
        }
        cell_fall (ul12_nand2_1_delay) {
          values ("15.9717, 23.1659, 42.1868, 99.0961, 227.076", \
"23.1609, 30.4906, 49.6288, 106.608, 234.615", \
"73.303, 82.1381, 101.193, 158.233, 286.297", \
"297.87, 344.297, 415.606, 520.802, 654.363", \
"1144.54, 1405.46, 1846.33, 2517.98, 3218.33", \
"6694.08, 7810.43, 10104.3, 14638.1, 20778");
        }
        fall_transition (ul12_nand2_1_delay) {
          values ("13.7541, 23.115, 48.0746, 122.953, 291.416", \
"13.7543, 23.1146, 48.0747, 122.973, 291.416", \
"21.869, 27.2289, 48.4961, 122.954, 291.416", \
"136.976, 145.971, 159.54, 187.03, 304.426", \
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
          values ("49.8106, 79.453, 157.539, 389.783, 910.23", \
"49.8159, 79.4571, 157.545, 389.797, 910.235", \
"49.8248, 79.4516, 157.554, 389.795, 910.104", \
"173.699, 195.123, 225.865, 397.593, 910.297", \
"1040.02, 1236.22, 1528.69, 1856.1, 2054.29", \
"6791.5, 7919.27, 10089, 14172.9, 19366.2");
        }
        cell_fall (ul12_nand2_1_delay) {
          values ("19.0561, 26.1862, 45.1595, 102.042, 230.014", \
"27.9837, 35.1544, 54.1628, 111.066, 239.045", \
"85.7311, 92.9641, 112.067, 169.063, 297.088", \
"377.906, 412.814, 471.476, 563.097, 693.985", \
"1462.28, 1729.4, 2179.44, 2860.85, 3561.61", \
"8915.98, 10250.8, 12862.8, 17863.9, 24517.4");
        }
        fall_transition (ul12_nand2_1_delay) {
          values ("13.7551, 23.1144, 48.0745, 122.956, 291.425", \
"13.7535, 23.1147, 48.0752, 122.955, 291.434", \
"14.639, 23.2806, 48.0745, 122.978, 291.428", \
"80.8168, 96.4243, 118.697, 157.453, 294.254", \
"742.779, 827.837, 950.317, 1084.59, 1185.9", \
"6155.78, 6814.26, 8239.86, 10866.6, 13787.4");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_nand2_1_energy) {
          values ("0.545822, 0.547977, 0.549532, 0.549482, 0.552682", \
"0.529992, 0.538332, 0.546167, 0.550182, 0.553732", \
"0.505447, 0.512812, 0.524347, 0.537132, 0.548182", \
"0.507307, 0.507432, 0.509282, 0.514382, 0.528982", \
"0.776328, 0.748663, 0.705918, 0.647913, 0.592913", \
"7.0102, 6.85605, 6.5388, 5.9425, 5.21495");
        }
        fall_power (ul12_nand2_1_energy) {
          values ("0.0053544, 0.0061889, 0.0067319, 0.0069244, 0.0067994", \
"-0.0046916, -3.76e-05, 0.0036194, 0.0055989, 0.0061329", \
"-0.0283141, -0.0202801, -0.0098646, -0.0009306, 0.0030489", \
"-0.0288491, -0.0291541, -0.0269486, -0.0196471, -0.0108306", \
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
          values ("0.0071619, 0.0073734, 0.0075229, 0.0075309, 0.0073464", \
"0.0033999, 0.0048304, 0.0060114, 0.0066369, 0.0066859", \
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
