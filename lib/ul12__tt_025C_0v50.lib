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
    index_1 ("2, 10, 40, 150, 600");
    index_2 ("0.5, 2, 5, 10, 20");
  }
  power_lut_template (ul12_inv_1_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("2, 10, 40, 150, 600");
    index_2 ("0.5, 2, 5, 10, 20");
  }
  lu_table_template (ul12_buf_2_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2, 10, 40, 150, 600");
    index_2 ("1, 4, 10, 20, 40");
  }
  power_lut_template (ul12_buf_2_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("2, 10, 40, 150, 600");
    index_2 ("1, 4, 10, 20, 40");
  }
  lu_table_template (ul12_nand2_1_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2, 10, 40, 150, 600");
    index_2 ("0.5, 2, 5, 10, 20");
  }
  power_lut_template (ul12_nand2_1_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("2, 10, 40, 150, 600");
    index_2 ("0.5, 2, 5, 10, 20");
  }
  lu_table_template (ul12_muxfa_1_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 25, 100, 400, 1600");
    index_2 ("0.5, 2, 5, 10, 20");
  }
  power_lut_template (ul12_muxfa_1_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 25, 100, 400, 1600");
    index_2 ("0.5, 2, 5, 10, 20");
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
      capacitance : 2.85338;
      rise_capacitance : 2.85752;
      fall_capacitance : 2.84924;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 40;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul12_buf_2_delay) {
          values ("57.4991, 80.073, 123.593, 194.884, 336.464", \
"62.9804, 85.5346, 129.05, 200.464, 342.351", \
"83.4337, 105.772, 149.098, 220.481, 362.431", \
"158.175, 180.37, 223.641, 295.038, 437.122", \
"420.847, 442.947, 485.685, 556.476, 698.232");
        }
        rise_transition (ul12_buf_2_delay) {
          values ("31.0936, 59.8655, 117.515, 213.522, 405.978", \
"31.0918, 59.867, 117.542, 213.644, 405.935", \
"31.0934, 59.8654, 117.479, 213.562, 405.979", \
"31.0952, 59.8662, 117.527, 213.566, 405.82", \
"36.8874, 62.5422, 118.365, 213.842, 405.979");
        }
        cell_fall (ul12_buf_2_delay) {
          values ("91.3491, 98.4311, 107.366, 118.572, 138.142", \
"95.9108, 102.998, 111.945, 123.153, 142.719", \
"113.353, 120.434, 129.397, 140.624, 160.201", \
"178.879, 185.97, 194.971, 206.235, 225.852", \
"423.151, 435.6, 448.962, 462.75, 483.615");
        }
        fall_transition (ul12_buf_2_delay) {
          values ("19.9463, 23.3818, 29.9005, 41.5144, 66.7529", \
"19.9466, 23.36, 29.8881, 41.5204, 66.7508", \
"19.9877, 23.4038, 29.9102, 41.5237, 66.7488", \
"20.1258, 23.5497, 30.0069, 41.5675, 66.7589", \
"39.1843, 40.6091, 43.5525, 51.2996, 72.0809");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_buf_2_energy) {
          values ("0.805699, 0.826759, 0.844069, 0.851924, 0.852624", \
"0.786499, 0.807249, 0.824719, 0.835374, 0.840474", \
"0.764499, 0.780949, 0.794689, 0.804774, 0.813174", \
"0.719254, 0.733614, 0.746854, 0.757524, 0.768324", \
"0.690144, 0.702004, 0.713994, 0.724374, 0.735124");
        }
        fall_power (ul12_buf_2_energy) {
          values ("1.58548, 1.60789, 1.6231, 1.62917, 1.63131", \
"1.5938, 1.61651, 1.63301, 1.63969, 1.6415", \
"1.58357, 1.60446, 1.62095, 1.62959, 1.633", \
"1.55649, 1.57244, 1.58697, 1.59768, 1.606", \
"1.54257, 1.55315, 1.5656, 1.57705, 1.58886");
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
      capacitance : 0.803898;
      rise_capacitance : 0.803691;
      fall_capacitance : 0.804104;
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
      capacitance : 2.13661;
      rise_capacitance : 2.14061;
      fall_capacitance : 2.1326;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 20;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ul12_inv_1_delay) {
          values ("41.4597, 63.1652, 105.907, 176.8, 318.37", \
"45.0923, 67.1444, 110.2, 181.281, 322.974", \
"61.6185, 83.6376, 126.935, 198.326, 340.315", \
"126.231, 147.93, 191.001, 262.386, 404.586", \
"302.755, 370.203, 449.96, 529.179, 670.983");
        }
        rise_transition (ul12_inv_1_delay) {
          values ("38.0562, 66.8345, 124.458, 220.499, 412.788", \
"38.0412, 66.8447, 124.459, 220.502, 412.876", \
"38.0152, 66.8205, 124.448, 220.5, 412.8", \
"45.8785, 68.6423, 124.456, 220.527, 412.57", \
"169.443, 185.443, 199.845, 251.494, 414.55");
        }
        cell_fall (ul12_inv_1_delay) {
          values ("6.33673, 9.15368, 14.7125, 23.9363, 42.3585", \
"11.8228, 14.6626, 20.2325, 29.4643, 47.8917", \
"32.4139, 35.359, 40.951, 50.2007, 68.6415", \
"92.7026, 103.085, 114.975, 126.33, 144.772", \
"256.072, 296.779, 344.117, 388.883, 439.122");
        }
        fall_transition (ul12_inv_1_delay) {
          values ("5.4148, 9.48794, 17.6337, 31.2097, 58.3623", \
"5.42168, 9.48737, 17.6334, 31.2092, 58.3611", \
"7.22577, 10.1328, 17.6367, 31.2095, 58.362", \
"27.9225, 29.463, 31.0898, 37.5395, 59.3494", \
"116.765, 121.346, 125.46, 128.889, 131.869");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_inv_1_energy) {
          values ("0.506356, 0.509591, 0.511456, 0.512346, 0.512831", \
"0.501406, 0.508271, 0.513241, 0.515946, 0.517581", \
"0.488721, 0.496431, 0.504336, 0.510351, 0.515031", \
"0.476576, 0.482451, 0.489381, 0.496031, 0.503231", \
"0.481231, 0.481856, 0.483846, 0.486921, 0.491481");
        }
        fall_power (ul12_inv_1_energy) {
          values ("-0.0113197, -0.0111777, -0.0111537, -0.0111637, -0.0111872", \
"-0.0246562, -0.0211622, -0.0190327, -0.0179777, -0.0173632", \
"-0.0408797, -0.0331807, -0.0270122, -0.0233882, -0.0210407", \
"-0.0561584, -0.0491642, -0.0408572, -0.0338327, -0.0279212", \
"-0.0510845, -0.051066, -0.0491688, -0.0455384, -0.0398677");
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
      capacitance : 24.2826;
      rise_capacitance : 14.8698;
      fall_capacitance : 33.6954;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction : input;
      capacitance : 10.0814;
      rise_capacitance : 6.35864;
      fall_capacitance : 13.8041;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (CIN) {
      direction : input;
      capacitance : 16.6613;
      rise_capacitance : 9.43367;
      fall_capacitance : 23.8889;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (COUT) {
      direction : output;
      function : "(A&B)|(A&CIN)|(B&CIN)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 20;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul12_muxfa_1_delay) {
          values ("2211.22, 2388.51, 2717.01, 3271.58, 4302.89", \
"2223.28, 2398.27, 2728, 3281.29, 4314.07", \
"2269.11, 2446.37, 2774.89, 3329.42, 4360.83", \
"2472.49, 2640.6, 2981.09, 3523.37, 4559.12", \
"3325.9, 3499.87, 3831.09, 4383.32, 5417.41");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("3285.57, 3488.08, 3866.37, 4459.59, 5570.1", \
"3276.99, 3483.37, 3864.26, 4458.71, 5569.16", \
"3285.25, 3487.91, 3866.27, 4459.53, 5570.09", \
"3258.27, 3474.22, 3860.48, 4456.92, 5570.69", \
"3274.08, 3481.86, 3863.69, 4458.72, 5569.81");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("466.832, 469.25, 473.547, 479.678, 489.662", \
"476.84, 479.259, 483.56, 489.694, 499.677", \
"519.772, 522.189, 526.503, 532.644, 542.631", \
"697.527, 699.943, 704.261, 710.41, 720.413", \
"1239.03, 1241.58, 1246.23, 1253.02, 1264.47");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("56.3856, 56.9251, 58.4292, 60.8731, 66.426", \
"56.3821, 56.9187, 58.4319, 60.8663, 66.4285", \
"56.3721, 56.9528, 58.3908, 60.8054, 66.4685", \
"56.3714, 56.9494, 58.3934, 60.801, 66.4704", \
"57.556, 58.5322, 60.7289, 64.4495, 72.1988");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul12_muxfa_1_delay) {
          values ("14193.8, 14341.3, 14620.2, 15069.2, 15927.9", \
"14180.9, 14330.2, 14611.2, 15060, 15917.1", \
"14174, 14311.4, 14594.9, 15043, 15903.6", \
"14133.4, 14275.1, 14554.1, 15003.7, 15864.5", \
"14103.5, 14244, 14527.4, 14974.3, 15832.9");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("3230.99, 3419.96, 3788.51, 4398.63, 5610.95", \
"3231.2, 3418.52, 3788.5, 4398.5, 5612.66", \
"3214.06, 3407.92, 3781.94, 4395.8, 5611.04", \
"3222.25, 3413.61, 3784.87, 4397.21, 5610.76", \
"3207.66, 3403.43, 3779.53, 4395.14, 5611.45");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("13278.2, 13282.4, 13289.3, 13299.1, 13313", \
"13345.3, 13349.6, 13356.5, 13366.4, 13380.6", \
"13399.2, 13403.2, 13410.6, 13420.1, 13434.4", \
"13578, 13582, 13589.4, 13599.1, 13613.4", \
"14090.8, 14094.8, 14102.2, 14111.7, 14125.9");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("185.371, 181.568, 176.046, 168.019, 155.542", \
"184.632, 180.645, 175.799, 167.421, 155.159", \
"184.868, 181.923, 175.744, 167.435, 154.571", \
"185.019, 181.638, 174.732, 167.651, 154.955", \
"184.995, 181.7, 174.821, 167.617, 154.879");
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul12_muxfa_1_delay) {
          values ("1196.07, 1324.05, 1581.23, 2003.33, 2829.32", \
"1196.86, 1324.26, 1588.25, 2013.66, 2840.09", \
"1186.14, 1321.47, 1585.48, 2013.74, 2845.66", \
"1144.69, 1280.62, 1551.57, 1985.09, 2821.04", \
"1135.1, 1240.92, 1509.75, 1963.59, 2795.91");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("3025.56, 3232.22, 3629.77, 4271.54, 5518.52", \
"3020.88, 3233.23, 3637, 4283.66, 5531.96", \
"3054.42, 3266.67, 3671.45, 4318.74, 5565.91", \
"3161.76, 3376.75, 3782.67, 4432.21, 5679.38", \
"3748.28, 3958.27, 4358.21, 5002.56, 6242.35");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("38.7438, 41.1932, 45.6514, 52.1471, 62.8841", \
"44.2299, 46.3994, 50.381, 56.2726, 66.2332", \
"85.348, 86.8235, 89.6938, 94.1936, 102.292", \
"266.148, 269.659, 275.938, 284.703, 298.325", \
"883.048, 891.859, 908.062, 931.637, 970.119");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("52.2229, 53.975, 57.1475, 61.8, 69.5278", \
"45.1125, 47.0818, 50.7007, 55.9298, 64.5461", \
"34.0064, 35.5642, 38.5645, 43.4073, 52.4062", \
"78.5427, 78.9805, 79.6371, 80.5872, 82.0481", \
"247.641, 248.923, 250.826, 255.119, 262.138");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_muxfa_1_energy) {
          values ("4.63935, 4.54228, 4.35688, 4.07225, 3.55691", \
"4.6226, 4.52606, 4.34241, 4.05926, 3.5456", \
"4.60844, 4.51185, 4.32734, 4.04311, 3.52936", \
"4.68774, 4.58891, 4.39986, 4.10678, 3.58186", \
"5.36261, 5.26311, 5.0676, 4.75518, 4.17605");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("5.22171, 5.22721, 5.23817, 5.25616, 5.2902", \
"5.23571, 5.22775, 5.22794, 5.25721, 5.27266", \
"5.24056, 5.24599, 5.25646, 5.2728, 5.3017", \
"5.3806, 5.3811, 5.38295, 5.38914, 5.40809", \
"6.23779, 6.25004, 6.27324, 6.30785, 6.36374");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ul12_muxfa_1_energy) {
          values ("4.20141, 4.15926, 4.07714, 3.94817, 3.69116", \
"4.19314, 4.15108, 4.06907, 3.93969, 3.68313", \
"4.18583, 4.14203, 4.05952, 3.92924, 3.67426", \
"4.21462, 4.17186, 4.08967, 3.96059, 3.70362", \
"4.70577, 4.66174, 4.58047, 4.45246, 4.19537");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("8.7293, 8.72745, 8.72458, 8.72074, 8.71524", \
"8.73519, 8.73354, 8.73069, 8.72705, 8.72193", \
"8.72833, 8.74014, 8.74319, 8.72839, 8.74017", \
"8.83769, 8.8359, 8.83313, 8.82947, 8.8247", \
"9.39754, 9.40142, 9.38789, 9.39247, 9.39055");
        }
      }
      internal_power () {
        related_pin : "CIN";
        rise_power (ul12_muxfa_1_energy) {
          values ("2.46627, 2.46867, 2.46434, 2.47822, 2.49725", \
"2.46192, 2.46109, 2.46954, 2.47943, 2.50112", \
"2.46288, 2.4699, 2.4577, 2.47719, 2.50232", \
"2.4575, 2.46244, 2.46903, 2.48385, 2.50532", \
"2.48374, 2.48524, 2.49118, 2.5067, 2.52515");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("2.88075, 2.88572, 2.89664, 2.91625, 2.95592", \
"2.88923, 2.8922, 2.89997, 2.91519, 2.94975", \
"2.90468, 2.91148, 2.92438, 2.94388, 2.9777", \
"3.21969, 3.21929, 3.21979, 3.22323, 3.23724", \
"4.59197, 4.59958, 4.61378, 4.63474, 4.66857");
        }
      }
    }
    pin (SUM) {
      direction : output;
      function : "(A^B)^CIN";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 20;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!B&!CIN)|(B&CIN)";
        sdf_cond : "(!B&!CIN)|(B&CIN)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("18391.9, 19205.3, 20809.7, 23484.5, 28784.3", \
"18434.4, 19251.1, 20837.5, 23513.2, 28813.3", \
"18426.4, 19245.1, 20827, 23502.6, 28802.3", \
"13531.1, 14340.9, 15968.4, 18656, 23978.1", \
"15764.5, 16588.3, 18218, 20905.4, 26226.3");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("6623.37, 7744.79, 9900.31, 13368, 20047", \
"6630.37, 7746.86, 9901.91, 13360.9, 20052.8", \
"6641.5, 7748.72, 9928.47, 13356.4, 20066.9", \
"6618.22, 7746.18, 9915.49, 13410.8, 20061.3", \
"6629.21, 7743.47, 9923.03, 13340, 20057.6");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("16095.1, 16106.2, 16125.5, 16152.6, 16199", \
"16125.6, 16136.7, 16155.9, 16183.1, 16229.4", \
"16168.6, 16179.7, 16199, 16226.1, 16272.5", \
"16349, 16360.1, 16379.4, 16406.5, 16452.8", \
"16958.7, 16969.8, 16989.1, 17016.2, 17062.6");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("123.727, 128.761, 141.126, 163.329, 212.759", \
"123.475, 129.089, 141.222, 163.387, 212.792", \
"122.992, 129.356, 140.905, 163.532, 212.587", \
"123.831, 128.522, 141.208, 163.432, 212.789", \
"123.772, 128.675, 141.159, 163.361, 212.771");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!B&CIN)|(B&!CIN)";
        sdf_cond : "(!B&CIN)|(B&!CIN)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("16649.8, 17465.4, 19053.5, 21728.7, 27028.5", \
"16616.9, 17436.8, 19015.5, 21692.4, 26992.7", \
"16752.2, 17569.3, 19157, 21829.7, 27129.9", \
"16917.9, 17734.1, 19319, 21993.1, 27292.8", \
"17454.1, 18268, 19876.6, 22547.5, 27847.2");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("6596.84, 7741.7, 9887.11, 13350.6, 20057.3", \
"6635.59, 7755.53, 9901, 13333.9, 20046.8", \
"6619.16, 7743.48, 9899.11, 13395.3, 20050.2", \
"6593.54, 7744.3, 9899.32, 13344.4, 20042.8", \
"6607.91, 7748.73, 9920.18, 13330.2, 20043.4");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("9998.58, 10006.5, 10020.9, 10043.1, 10085.2", \
"9969.23, 9977.11, 9991.51, 10013.6, 10055.7", \
"10051.2, 10059.1, 10073.5, 10095.7, 10137.7", \
"10506.2, 10514.1, 10528.5, 10550.6, 10592.7", \
"12220.7, 12228.6, 12243.1, 12265.2, 12307.2");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("93.4526, 100.243, 115.198, 142.081, 198.08", \
"93.7127, 100.341, 115.228, 142.114, 198.09", \
"93.4869, 100.291, 115.249, 142.145, 198.087", \
"93.635, 100.289, 115.28, 142.108, 198.083", \
"93.3651, 100.173, 115.207, 142.064, 198.099");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!A&!CIN)|(A&CIN)";
        sdf_cond : "(!A&!CIN)|(A&CIN)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("16472.2, 17292.5, 18875.3, 21550.8, 26853.4", \
"16475.2, 17294.7, 18877.9, 21555.8, 26857.6", \
"16600.9, 17418.9, 19002, 21676.9, 26975.9", \
"16549.1, 17363.9, 18962.6, 21635.1, 26934.9", \
"16496.9, 17309.6, 18905.2, 21581.8, 26881.1");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("6630.88, 7747.24, 9901.31, 13398.1, 20056.7", \
"6625.76, 7733.06, 9921.16, 13390.1, 20014.7", \
"6621.46, 7751.89, 9921.32, 13325.7, 20044.2", \
"6616.32, 7742.47, 9897.62, 13375.5, 20047.7", \
"6607.28, 7741.66, 9901.05, 13309.9, 20042.9");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("12852, 12859.9, 12874.3, 12896.5, 12938.3", \
"12870.3, 12878.2, 12892.6, 12914.7, 12956.7", \
"12878.4, 12886.3, 12900.7, 12922.7, 12964.7", \
"13044.3, 13052.1, 13066.6, 13088.6, 13130.6", \
"13488, 13495.9, 13510.3, 13532.3, 13574.3");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("93.7999, 100.386, 115.365, 142.252, 198.127", \
"93.7614, 100.499, 115.416, 142.148, 198.148", \
"93.7869, 100.403, 115.379, 142.254, 198.123", \
"93.8193, 100.352, 115.335, 142.245, 198.136", \
"93.5877, 100.572, 115.475, 142.26, 198.113");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A&CIN)|(A&!CIN)";
        sdf_cond : "(!A&CIN)|(A&!CIN)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("16479.4, 17295.3, 18903.8, 21590.7, 26911.2", \
"16549.7, 17367.4, 18968.5, 21657.2, 26977.8", \
"16606.6, 17432.8, 19026.3, 21713.3, 27034.3", \
"16787.2, 17608.2, 19203.2, 21889.7, 27209.9", \
"17300.9, 18122.5, 19716.1, 22402.6, 27722.6");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("6567.53, 7717.98, 9875.86, 13348.9, 20053.9", \
"6562.69, 7716.34, 9875.17, 13348.8, 20049.1", \
"6581.14, 7718.03, 9888.28, 13368.6, 20046.7", \
"6552.36, 7717.6, 9886.91, 13300.3, 20052.1", \
"6549.97, 7711.3, 9900.61, 13314.4, 20037.8");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("16041.5, 16052.6, 16071.9, 16099, 16145.4", \
"16029.7, 16040.8, 16060.1, 16087.2, 16133.6", \
"15997.7, 16008.8, 16028.1, 16055.2, 16101.6", \
"15967.5, 15978.6, 15997.9, 16025, 16071.4", \
"15920, 15931.1, 15950.3, 15977.5, 16023.9");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("123.564, 129.304, 141.239, 163.722, 212.735", \
"123.076, 129.371, 140.957, 163.563, 212.613", \
"123.861, 128.841, 141.281, 163.714, 212.822", \
"123.851, 128.661, 141.248, 163.506, 212.812", \
"123.333, 129.184, 141.07, 163.283, 212.742");
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!A&!B)|(A&B)";
        sdf_cond : "(!A&!B)|(A&B)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("3067.12, 3880.01, 5448.35, 8113.61, 13400.4", \
"3056.95, 3868.78, 5446.77, 8113.51, 13400.3", \
"3043.97, 3858.21, 5434.04, 8098.54, 13384.7", \
"2999.3, 3814.95, 5380.35, 8043.45, 13323", \
"2953.05, 3754.48, 5308.64, 7948.36, 13194.7");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("6591.37, 7715.17, 9864.17, 13340.6, 20039.5", \
"6574.63, 7713.63, 9873.75, 13342.1, 20047.8", \
"6523.72, 7702.66, 9884.41, 13343.4, 20050.1", \
"6648.73, 7813.88, 9977.06, 13429.2, 20098", \
"7242.95, 8364.8, 10485.6, 13877, 20560.6");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("27.0995, 32.4141, 42.9573, 59.6503, 91.5338", \
"39.5664, 44.9802, 55.3544, 71.8533, 103.658", \
"93.0561, 98.0882, 108.151, 124.363, 155.849", \
"314.53, 320.742, 330.913, 345.702, 375.965", \
"1144.97, 1158.26, 1181.51, 1213.54, 1262.6");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("52.9608, 62.0802, 75.7784, 99.0085, 144.714", \
"54.5278, 61.0872, 74.9436, 98.3477, 144.306", \
"50.5429, 57.8778, 73.4803, 97.4902, 143.808", \
"70.4479, 74.6479, 84.6936, 103.862, 145.509", \
"207.547, 211.613, 216.896, 225.928, 240.48");
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A&B)|(A&!B)";
        sdf_cond : "(!A&B)|(A&!B)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("3225.72, 4053.93, 5647.83, 8335.53, 13656.9", \
"3234.21, 4064.77, 5652.13, 8340.49, 13662.8", \
"3265.89, 4090.43, 5682.57, 8371.4, 13693.4", \
"3453.12, 4272.05, 5879.28, 8564.58, 13886.8", \
"4221.84, 5054.55, 6651.76, 9347.62, 14676.6");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("6553.83, 7719.33, 9892.21, 13310.1, 19990.5", \
"6590.52, 7722.39, 9892.03, 13363.3, 20047.7", \
"6550.85, 7711.94, 9891.03, 13351.8, 20049.1", \
"6558.89, 7712.57, 9889.26, 13316.5, 20036.1", \
"6606.45, 7744.14, 9886.55, 13361.7, 20045.6");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("3036.73, 3047.86, 3067.15, 3094.25, 3140.62", \
"3021.28, 3032.4, 3051.7, 3078.81, 3125.2", \
"3035.76, 3046.86, 3066.14, 3093.26, 3139.65", \
"2989.61, 3000.72, 3020, 3047.12, 3093.49", \
"2979.59, 2990.71, 3010.01, 3037.13, 3083.51");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("123.546, 129.314, 141.232, 163.718, 212.727", \
"123.244, 129.401, 141.063, 163.629, 212.674", \
"123.625, 128.889, 141.067, 163.255, 212.717", \
"122.996, 129.355, 140.906, 163.534, 212.588", \
"123.317, 129.383, 141.101, 163.65, 212.696");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "(!B&!CIN)|(B&CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("7.72854, 7.76382, 7.82019, 7.90314, 8.03574", \
"7.65544, 7.69144, 7.74867, 7.82864, 7.95904", \
"7.97444, 8.00832, 8.06829, 8.14532, 8.28032", \
"14.2336, 14.2703, 14.34, 14.4483, 14.645", \
"16.3211, 16.3578, 16.4262, 16.5309, 16.7352");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("10.3438, 10.4014, 10.5072, 10.6863, 10.9899", \
"10.3638, 10.4189, 10.5283, 10.696, 10.9946", \
"10.3777, 10.4311, 10.5462, 10.7144, 11.013", \
"10.6484, 10.7046, 10.8124, 10.9832, 11.283", \
"12.3846, 12.4414, 12.559, 12.709, 13.0188");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "(!B&CIN)|(B&!CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("5.23276, 5.25332, 5.28332, 5.3242, 5.39405", \
"5.23117, 5.24737, 5.27332, 5.3245, 5.39389", \
"5.24951, 5.26831, 5.29889, 5.34079, 5.4089", \
"5.39047, 5.40896, 5.43852, 5.47969, 5.54859", \
"6.24651, 6.26562, 6.29677, 6.33571, 6.40477");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("4.68151, 4.70776, 4.76064, 4.8441, 4.9925", \
"4.66476, 4.69089, 4.74373, 4.82721, 4.97566", \
"4.65005, 4.67629, 4.72921, 4.81265, 4.96108", \
"4.7309, 4.75708, 4.80995, 4.89348, 5.04205", \
"5.3974, 5.42733, 5.48464, 5.55788, 5.71721");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "(!A&!CIN)|(A&CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("5.7663, 5.80128, 5.85765, 5.94448, 6.0745", \
"5.74893, 5.7839, 5.8437, 5.9271, 6.05255", \
"5.74075, 5.77803, 5.83755, 5.9143, 6.05208", \
"5.8115, 5.8458, 5.90188, 5.9864, 6.11923", \
"6.81675, 6.85283, 6.91063, 6.98818, 7.12593");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("8.91502, 8.96782, 9.07327, 9.23932, 9.53527", \
"8.91325, 8.966, 9.07132, 9.2372, 9.5331", \
"8.91722, 8.96987, 9.0752, 9.24117, 9.53707", \
"9.07992, 9.13245, 9.23765, 9.40347, 9.69922", \
"10.1839, 10.237, 10.356, 10.509, 10.8032");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "(!A&CIN)|(A&!CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("8.73922, 8.75879, 8.79399, 8.84795, 8.9521", \
"8.74613, 8.76592, 8.79999, 8.85565, 8.9585", \
"8.7677, 8.78307, 8.81097, 8.85689, 8.97177", \
"8.84787, 8.8676, 8.90337, 8.95507, 9.06017", \
"9.41324, 9.43043, 9.46622, 9.51479, 9.62354");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("4.22334, 4.25142, 4.30631, 4.39148, 4.54158", \
"4.21514, 4.24307, 4.29782, 4.38302, 4.53319", \
"4.20932, 4.23737, 4.29218, 4.37737, 4.52753", \
"4.23737, 4.26524, 4.31996, 4.40514, 4.55531", \
"4.73598, 4.76031, 4.81336, 4.90464, 5.05173");
        }
      }
      internal_power () {
        related_pin : "CIN";
        when : "(!A&!B)|(A&B)";
        rise_power (ul12_muxfa_1_energy) {
          values ("1.06936, 1.01663, 0.893396, 0.672329, 0.189734", \
"1.05676, 1.00281, 0.875686, 0.653769, 0.172659", \
"1.05298, 1.00052, 0.877976, 0.652334, 0.172834", \
"1.05197, 1.00077, 0.876781, 0.653199, 0.172509", \
"1.07453, 1.01761, 0.890906, 0.661339, 0.181134");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("2.69165, 2.71434, 2.78931, 2.9364, 3.2261", \
"2.72116, 2.7328, 2.81355, 2.92446, 3.23447", \
"2.71523, 2.76688, 2.8564, 2.99389, 3.26272", \
"2.99373, 3.04387, 3.1518, 3.32303, 3.60219", \
"4.9833, 5.04125, 5.13768, 5.26058, 5.43993");
        }
      }
      internal_power () {
        related_pin : "CIN";
        when : "(!A&B)|(A&!B)";
        rise_power (ul12_muxfa_1_energy) {
          values ("2.90337, 2.96504, 3.08732, 3.29737, 3.73288", \
"2.90809, 2.96338, 3.08242, 3.29188, 3.7273", \
"2.92439, 2.9793, 3.09723, 3.30397, 3.73945", \
"3.2446, 3.30692, 3.4333, 3.64503, 4.0867", \
"4.62133, 4.70722, 4.87058, 5.13323, 5.6341");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("2.4722, 2.50402, 2.56409, 2.65397, 2.80472", \
"2.47472, 2.50454, 2.56455, 2.66208, 2.81528", \
"2.47582, 2.5024, 2.56944, 2.64432, 2.80347", \
"2.46677, 2.49778, 2.55578, 2.65005, 2.80527", \
"2.49199, 2.52343, 2.58229, 2.67149, 2.82758");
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
      capacitance : 1.87696;
      rise_capacitance : 1.84267;
      fall_capacitance : 1.91124;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction : input;
      capacitance : 1.97746;
      rise_capacitance : 2.00288;
      fall_capacitance : 1.95204;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 20;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ul12_nand2_1_delay) {
          values ("44.9264, 66.626, 109.362, 180.258, 321.828", \
"48.658, 70.7788, 113.866, 184.959, 326.651", \
"64.936, 87.0644, 130.533, 202.027, 344.096", \
"129.257, 151.032, 194.226, 265.774, 408.149", \
"313.296, 376.432, 453.916, 532.117, 673.982");
        }
        rise_transition (ul12_nand2_1_delay) {
          values ("41.4551, 70.2153, 127.838, 223.886, 416.067", \
"41.4443, 70.2204, 127.835, 223.899, 416.035", \
"41.4765, 70.1859, 127.814, 223.925, 415.929", \
"47.8092, 71.4973, 127.87, 223.933, 415.905", \
"171.347, 186.055, 200.225, 253.589, 417.676");
        }
        cell_fall (ul12_nand2_1_delay) {
          values ("15.9754, 23.1644, 37.4355, 61.1618, 108.575", \
"20.2551, 27.5286, 41.8685, 65.6307, 113.066", \
"38.0425, 45.4106, 59.8608, 83.7042, 131.197", \
"98.8471, 110.922, 127.152, 150.747, 198.143", \
"266.642, 307.599, 357.872, 409.356, 474.389");
        }
        fall_transition (ul12_nand2_1_delay) {
          values ("13.7677, 23.1129, 41.8364, 73.0364, 135.435", \
"13.7628, 23.1087, 41.8346, 73.0366, 135.434", \
"13.9821, 23.1114, 41.8345, 73.0327, 135.436", \
"31.7479, 35.8711, 47.3625, 73.9561, 135.436", \
"120.554, 128.009, 137.289, 148.856, 175.143");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ul12_nand2_1_delay) {
          values ("57.6852, 79.9861, 123.627, 195.478, 338.116", \
"61.7358, 84.1603, 127.927, 199.84, 342.538", \
"78.3941, 100.961, 144.964, 217.098, 359.978", \
"142.601, 165.105, 209.126, 281.395, 424.486", \
"360.966, 409.225, 473.96, 547.948, 690.813");
        }
        rise_transition (ul12_nand2_1_delay) {
          values ("49.9697, 79.4629, 138.128, 235.137, 428.647", \
"49.9426, 79.4604, 138.101, 235.208, 428.658", \
"49.8688, 79.4612, 138.109, 235.198, 428.668", \
"51.095, 79.4647, 138.124, 235.12, 428.462", \
"150.265, 168.94, 192.713, 256.92, 429.156");
        }
        cell_fall (ul12_nand2_1_delay) {
          values ("19.054, 26.179, 40.4103, 64.1145, 111.514", \
"24.5934, 31.6954, 45.9463, 69.6614, 117.068", \
"45.2615, 52.4298, 66.7275, 90.4742, 137.902", \
"117.707, 126.113, 140.524, 164.355, 211.853", \
"337.307, 367.511, 407.959, 451.803, 508.493");
        }
        fall_transition (ul12_nand2_1_delay) {
          values ("13.764, 23.1101, 41.8312, 73.0358, 135.436", \
"13.7657, 23.1122, 41.8271, 73.0333, 135.435", \
"13.7588, 23.113, 41.8366, 73.033, 135.432", \
"18.6436, 25.8253, 42.3996, 73.0362, 135.438", \
"69.703, 83.4983, 99.8419, 116.227, 154.104");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_nand2_1_energy) {
          values ("0.535287, 0.538317, 0.540222, 0.541227, 0.541832", \
"0.533537, 0.540922, 0.546087, 0.548827, 0.550532", \
"0.515857, 0.525057, 0.534702, 0.541787, 0.547032", \
"0.501412, 0.507892, 0.516077, 0.524462, 0.533632", \
"0.504422, 0.505457, 0.507987, 0.511752, 0.517482");
        }
        fall_power (ul12_nand2_1_energy) {
          values ("0.0102619, 0.0106534, 0.0108169, 0.0108539, 0.0108124", \
"3.69e-05, 0.0033889, 0.0055259, 0.0065964, 0.0071854", \
"-0.0134681, -0.0062071, -0.0001696, 0.0034569, 0.0058039", \
"-0.0326631, -0.0254921, -0.0168706, -0.0095401, -0.0033821", \
"-0.0306886, -0.0300921, -0.0275651, -0.0233776, -0.0171141");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ul12_nand2_1_energy) {
          values ("0.819674, 0.820014, 0.820254, 0.820364, 0.820374", \
"0.818019, 0.819579, 0.820939, 0.821769, 0.822274", \
"0.806394, 0.809969, 0.813889, 0.816974, 0.819124", \
"0.793424, 0.796784, 0.801464, 0.806344, 0.811524", \
"0.791429, 0.792289, 0.794079, 0.796664, 0.800574");
        }
        fall_power (ul12_nand2_1_energy) {
          values ("-0.0434916, -0.0143761, 0.0013374, 0.0074809, 0.0103214", \
"0.0053374, 0.0063649, 0.0070694, 0.0074089, 0.0075619", \
"-0.0033796, 0.0039419, 0.0045459, 0.0043204, 0.0064309", \
"-0.0078826, -0.0051591, -0.0020191, 0.0006169, 0.0028139", \
"-0.0135866, -0.0118471, -0.0096046, -0.0072356, -0.0043806");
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
