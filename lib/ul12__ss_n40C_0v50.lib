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
    cell_leakage_power : 0.000233875;
    leakage_power () {
      when : "!A";
      value : 0.000310485;
    }
    leakage_power () {
      when : "A";
      value : 0.000157264;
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
      capacitance : 2.25999;
      rise_capacitance : 2.2619;
      fall_capacitance : 2.25808;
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
          values ("8494.92, 9732.08, 12794.5, 19616, 30979.3", \
"9436.23, 10673.8, 13740.7, 20568.6, 31931.9", \
"15613.3, 16847.2, 19911.6, 26744.6, 38115.8", \
"59313.3, 60556.4, 63617.1, 70449.8, 81824.3", \
"353747, 359879, 368025, 377525, 389262", \
"5.96457e+06, 6.14083e+06, 6.39263e+06, 6.6625e+06, 6.89229e+06");
        }
        rise_transition (ul12_buf_2_delay) {
          values ("2425.17, 3968.32, 8475.82, 18894.9, 36304.5", \
"2425.03, 3968.28, 8475.6, 18895.2, 36304.5", \
"2427.48, 3970.24, 8475.97, 18895, 36304.4", \
"2566.84, 4021.32, 8482.23, 18895, 36303.4", \
"18307.3, 19061.7, 20602.5, 26062.6, 39927.8", \
"693381, 740420, 777289, 795317, 807092");
        }
        cell_fall (ul12_buf_2_delay) {
          values ("10695.6, 11729.4, 14100.4, 19224.5, 27710.8", \
"11552, 12586.3, 14960.9, 20087.7, 28573.1", \
"17167.8, 18198.6, 20572, 25704.7, 34196.8", \
"56721.5, 57831.7, 60213.9, 65332.5, 73822.4", \
"275874, 281966, 289747, 298531, 308470", \
"636106, 828818, 1.09616e+06, 1.37251e+06, 1.59777e+06");
        }
        fall_transition (ul12_buf_2_delay) {
          values ("2269.59, 3403.76, 6636.28, 14180.1, 26844.3", \
"2269.63, 3403.65, 6636, 14180.2, 26844.4", \
"2271.96, 3406.39, 6636.75, 14180.2, 26844.4", \
"2697.73, 3659.63, 6712.31, 14185.1, 26844.3", \
"18876, 19482.2, 20678, 24716.2, 34221.7", \
"656017, 701356, 735407, 748062, 751104");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_buf_2_energy) {
          values ("0.774233, 0.781568, 0.786053, 0.786168, 0.784568", \
"0.756483, 0.764028, 0.770483, 0.773418, 0.771968", \
"0.744033, 0.749778, 0.755243, 0.760518, 0.762518", \
"0.715573, 0.720998, 0.726783, 0.733368, 0.737618", \
"0.68994, 0.69452, 0.700185, 0.705285, 0.708135", \
"1.7098, 1.66401, 1.61247, 1.56934, 1.54349");
        }
        fall_power (ul12_buf_2_energy) {
          values ("1.29855, 1.30836, 1.3157, 1.31711, 1.31656", \
"1.3117, 1.32148, 1.33048, 1.3333, 1.33233", \
"1.30271, 1.31036, 1.31824, 1.32407, 1.3266", \
"1.27608, 1.28277, 1.29055, 1.29786, 1.30326", \
"1.25282, 1.25804, 1.26487, 1.27174, 1.27729", \
"2.37722, 2.32736, 2.27883, 2.24542, 2.22737");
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
      capacitance : 0.838535;
      rise_capacitance : 0.836642;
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
      capacitance : 1.96662;
      rise_capacitance : 1.96882;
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
          values ("4862.02, 7460.98, 14305.2, 34754.9, 80731.4", \
"5582.04, 8207.57, 15094.7, 35583.1, 81577.4", \
"11059.5, 13674.1, 20562.9, 41087.7, 87129.3", \
"46236.3, 51755.1, 60126.4, 80622.1, 126663", \
"211098, 249593, 308267, 391135, 474556", \
"2.08221e+06, 2.60557e+06, 3.62765e+06, 5.53999e+06, 7.95085e+06");
        }
        rise_transition (ul12_inv_1_delay) {
          values ("4705.26, 8165.27, 17392.7, 45076, 107371", \
"4705.24, 8165.29, 17392.7, 45075.8, 107368", \
"4705.09, 8165.17, 17392.7, 45075.7, 107369", \
"13810.8, 15223.2, 19956.3, 45076.2, 107378", \
"101274, 110740, 123100, 137988, 154853", \
"2.12937e+06, 2.45969e+06, 3.07296e+06, 4.05159e+06, 4.97771e+06");
        }
        cell_fall (ul12_inv_1_delay) {
          values ("383.244, 520.231, 881.771, 1962.82, 4393.65", \
"1331.73, 1468.94, 1830.71, 2911.94, 5342.94", \
"6767.45, 7264.89, 7979.24, 9116.55, 11547.6", \
"32964.2, 36595.3, 41722, 48345.3, 54489.3", \
"150233, 181036, 225079, 282059, 334694", \
"67998.3, 567051, 1.52253e+06, 3.25932e+06, 5.36899e+06");
        }
        fall_transition (ul12_inv_1_delay) {
          values ("277.991, 481.497, 1024.14, 2652.08, 6315.03", \
"285.198, 481.49, 1024.12, 2652.08, 6315.04", \
"1369.43, 1467.13, 1603.08, 2736.28, 6314.95", \
"10403.3, 10817.3, 11257.8, 11621.1, 11850.5", \
"91390.9, 95105.2, 98274.2, 100374, 101378", \
"2.11673e+06, 2.42954e+06, 3.00218e+06, 3.87319e+06, 4.60957e+06");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_inv_1_energy) {
          values ("0.498869, 0.501349, 0.503104, 0.504094, 0.506094", \
"0.491724, 0.496629, 0.501984, 0.506194, 0.509344", \
"0.478119, 0.482754, 0.488764, 0.496244, 0.503444", \
"0.466514, 0.470284, 0.475589, 0.482369, 0.490494", \
"0.471029, 0.469899, 0.469674, 0.471879, 0.477289", \
"2.3584, 2.26273, 2.09449, 1.82895, 1.54825");
        }
        fall_power (ul12_inv_1_energy) {
          values ("-0.0100678, -0.0100379, -0.0100501, -0.0100637, -0.0100791", \
"-0.0202212, -0.0178848, -0.0162271, -0.0153437, -0.015038", \
"-0.0332114, -0.0280334, -0.02234, -0.0180495, -0.0162331", \
"-0.0465994, -0.0426124, -0.0367408, -0.0289287, -0.0227118", \
"-0.0381368, -0.0399868, -0.0411576, -0.0399582, -0.0363978", \
"1.91902, 1.85015, 1.7234, 1.50555, 1.24759");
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
      capacitance : 21.9759;
      rise_capacitance : 14.8369;
      fall_capacitance : 29.1148;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_transition : 3.2e+07;
    }
    pin (B) {
      direction : input;
      capacitance : 8.47033;
      rise_capacitance : 5.94998;
      fall_capacitance : 10.9907;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_transition : 3.2e+07;
    }
    pin (CIN) {
      direction : input;
      capacitance : 14.722;
      rise_capacitance : 8.72191;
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
          values ("1.07845e+06, 1.13676e+06, 1.28682e+06, 1.75756e+06, 3.35585e+06", \
"1.07918e+06, 1.13758e+06, 1.28767e+06, 1.77899e+06, 3.41437e+06", \
"1.08449e+06, 1.14281e+06, 1.29292e+06, 1.78971e+06, 3.44586e+06", \
"1.12708e+06, 1.18536e+06, 1.3355e+06, 1.74191e+06, 3.2643e+06", \
"1.4931e+06, 1.55196e+06, 1.70167e+06, 2.10832e+06, 2.8958e+06", \
"2.03478e+07, 2.04098e+07, 2.05682e+07, 2.09983e+07, 2.18386e+07");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("1.29105e+06, 1.35025e+06, 1.50083e+06, 1.9932e+06, 3.61149e+06", \
"1.29111e+06, 1.35029e+06, 1.50088e+06, 2.01317e+06, 3.66894e+06", \
"1.29113e+06, 1.35029e+06, 1.50085e+06, 2.02587e+06, 3.70004e+06", \
"1.29109e+06, 1.35024e+06, 1.50075e+06, 1.91196e+06, 3.54638e+06", \
"1.29036e+06, 1.34971e+06, 1.50046e+06, 1.91163e+06, 2.7213e+06", \
"1.36783e+06, 1.43181e+06, 1.59379e+06, 2.03446e+06, 2.90043e+06");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("48057.5, 48262.8, 48737.3, 49786.7, 51312.9", \
"48741.2, 48946.7, 49421.4, 50471, 51996.8", \
"54151.1, 54356.9, 54832.5, 55883, 57408.4", \
"93719.6, 93925.5, 94401.6, 95454.5, 96982.7", \
"352534, 353529, 356048, 362694, 374421", \
"1.58986e+07, 1.59033e+07, 1.59155e+07, 1.59509e+07, 1.60259e+07");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("5675.76, 5688.96, 5739.93, 5963.64, 6612.95", \
"5675.55, 5688.17, 5739.9, 5963.6, 6613.14", \
"5676.05, 5688.54, 5740.22, 5963.8, 6611.5", \
"5676.2, 5689.29, 5740.18, 5963.55, 6611.03", \
"29649, 30226.8, 31785.2, 36172.5, 43708.6", \
"1.42901e+06, 1.43132e+06, 1.43799e+06, 1.46047e+06, 1.51391e+06");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul12_muxfa_1_delay) {
          values ("6.25668e+06, 6.31352e+06, 6.45474e+06, 6.82724e+06, 7.5344e+06", \
"6.25667e+06, 6.31351e+06, 6.45472e+06, 6.82722e+06, 7.53437e+06", \
"6.2553e+06, 6.31215e+06, 6.45337e+06, 6.82588e+06, 7.53304e+06", \
"6.24882e+06, 6.30564e+06, 6.44684e+06, 6.81931e+06, 7.52645e+06", \
"6.2366e+06, 6.29317e+06, 6.43417e+06, 6.8065e+06, 7.51364e+06", \
"2.01614e+07, 2.02198e+07, 2.03689e+07, 2.07731e+07, 2.15567e+07");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("1.23302e+06, 1.29858e+06, 1.46997e+06, 1.96596e+06, 3.03636e+06", \
"1.23302e+06, 1.29858e+06, 1.46997e+06, 1.96591e+06, 3.03635e+06", \
"1.23302e+06, 1.29858e+06, 1.46997e+06, 1.96598e+06, 3.0363e+06", \
"1.23301e+06, 1.29857e+06, 1.46994e+06, 1.96594e+06, 3.03625e+06", \
"1.23298e+06, 1.29855e+06, 1.46995e+06, 1.96589e+06, 3.03624e+06", \
"1.28895e+06, 1.34855e+06, 1.49937e+06, 1.90986e+06, 2.71736e+06");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("5.54345e+06, 5.54379e+06, 5.54457e+06, 5.54618e+06, 5.54822e+06", \
"5.54425e+06, 5.5446e+06, 5.54538e+06, 5.54699e+06, 5.54903e+06", \
"5.54962e+06, 5.54997e+06, 5.55075e+06, 5.55236e+06, 5.5544e+06", \
"5.5883e+06, 5.58864e+06, 5.58942e+06, 5.59101e+06, 5.59306e+06", \
"5.83167e+06, 5.83201e+06, 5.83278e+06, 5.83436e+06, 5.83636e+06", \
"2.05465e+07, 2.0547e+07, 2.0548e+07, 2.05505e+07, 2.0554e+07");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("14584.7, 14286.6, 13608.3, 12240.1, 10938.3", \
"14584.7, 14286.5, 13608.4, 12239.8, 10935.9", \
"14583.8, 14286.4, 13607.6, 12239.9, 10936", \
"14584.4, 14286.4, 13607.6, 12239.5, 10938.4", \
"14584.3, 14286.7, 13608.2, 12239.1, 10938", \
"15376, 15347.3, 15326.4, 15474.3, 16027.1");
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul12_muxfa_1_delay) {
          values ("816566, 869244, 1.00343e+06, 1.36056e+06, 2.05109e+06", \
"816036, 869520, 1.00415e+06, 1.36231e+06, 2.05341e+06", \
"813370, 867289, 1.00329e+06, 1.36322e+06, 2.05513e+06", \
"797145, 852886, 991863, 1.35541e+06, 2.0489e+06", \
"757794, 819366, 966601, 1.33958e+06, 2.03628e+06", \
"-928190, -873646, -734282, -349024, 434811");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("1.22719e+06, 1.29216e+06, 1.46267e+06, 1.95874e+06, 3.03201e+06", \
"1.22728e+06, 1.29252e+06, 1.46358e+06, 1.96038e+06, 3.03391e+06", \
"1.22804e+06, 1.29395e+06, 1.46619e+06, 1.9642e+06, 3.03702e+06", \
"1.24075e+06, 1.30829e+06, 1.48338e+06, 1.9846e+06, 3.0579e+06", \
"1.47476e+06, 1.54426e+06, 1.72379e+06, 2.23253e+06, 3.30785e+06", \
"1.53942e+07, 1.54723e+07, 1.56741e+07, 1.62477e+07, 1.74561e+07");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("3216.54, 3427.93, 3929.91, 5096.78, 6854.09", \
"3503.36, 3691.68, 4143.63, 5216.99, 6879.84", \
"8261.24, 8354.18, 8592.54, 9250.84, 10471.1", \
"44127.4, 44567.2, 45590.6, 47854.3, 50987.6", \
"313510, 315135, 319163, 329203, 345378", \
"1.51704e+07, 1.51749e+07, 1.51866e+07, 1.52207e+07, 1.52933e+07");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("5130.38, 5282.79, 5639.14, 6426.36, 7533.71", \
"4545.99, 4716.56, 5113.68, 5986.51, 7208.93", \
"2783.78, 2898.15, 3194.57, 3992.92, 5445.05", \
"10415.5, 10445.2, 10519.2, 10692.7, 10897.5", \
"67101.6, 66914.6, 66666.9, 67169.2, 69562.2", \
"2.02006e+06, 2.01656e+06, 2.00731e+06, 1.98012e+06, 1.92315e+06");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_muxfa_1_energy) {
          values ("4.241, 4.14485, 3.89982, 3.22117, 1.86494", \
"4.22252, 4.1267, 3.88212, 3.20535, 1.85651", \
"4.17374, 4.07885, 3.83541, 3.16259, 1.81766", \
"4.35019, 4.25547, 4.01337, 3.33771, 1.97734", \
"6.53868, 6.43568, 6.17387, 5.45088, 3.98866", \
"81.857, 81.7593, 81.5058, 80.7693, 79.223");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("4.66317, 4.66472, 4.67085, 4.69579, 4.75665", \
"4.67813, 4.67707, 4.67852, 4.69774, 4.75685", \
"4.68012, 4.68177, 4.6883, 4.71374, 4.77025", \
"5.01593, 5.00929, 4.99658, 4.97773, 4.9699", \
"8.29491, 8.31617, 8.37272, 8.53154, 8.81544", \
"79.5632, 79.6368, 79.8278, 80.3606, 81.4195");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ul12_muxfa_1_energy) {
          values ("4.06396, 4.04504, 4.00119, 3.85754, 3.46739", \
"4.05631, 4.03734, 3.99373, 3.85003, 3.45963", \
"4.04765, 4.02873, 3.98494, 3.84144, 3.45178", \
"4.13105, 4.11331, 4.07131, 3.9305, 3.54246", \
"5.97925, 5.95714, 5.90683, 5.75238, 5.35328", \
"68.362, 68.3361, 68.2762, 68.1028, 67.6829");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("7.9849, 7.9799, 7.96979, 7.95271, 7.93827", \
"7.98732, 7.98221, 7.97187, 7.95446, 7.93951", \
"7.98922, 7.98404, 7.97356, 7.95606, 7.94127", \
"8.17206, 8.16787, 8.15932, 8.14489, 8.13315", \
"10.0049, 10.0004, 9.99127, 9.9761, 9.96787", \
"69.347, 69.343, 69.3347, 69.3193, 69.3056");
        }
      }
      internal_power () {
        related_pin : "CIN";
        rise_power (ul12_muxfa_1_energy) {
          values ("2.96548, 3.02404, 3.18304, 3.59398, 4.3179", \
"2.95459, 3.01369, 3.17388, 3.58655, 4.30985", \
"2.95377, 3.01337, 3.17329, 3.58675, 4.31005", \
"2.9514, 3.01085, 3.17254, 3.58663, 4.31479", \
"2.96249, 3.02309, 3.18634, 3.60259, 4.32603", \
"4.82665, 4.88855, 5.05291, 5.46901, 6.18197");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("2.67387, 2.67529, 2.68139, 2.70586, 2.7629", \
"2.6753, 2.67581, 2.6799, 2.70091, 2.75474", \
"2.64829, 2.6547, 2.67062, 2.70892, 2.76691", \
"3.23655, 3.23094, 3.21905, 3.198, 3.18389", \
"7.18218, 7.19162, 7.21923, 7.30878, 7.48117", \
"128.477, 128.634, 129.041, 130.169, 132.386");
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
          values ("9.08593e+06, 9.43548e+06, 1.0331e+07, 1.28428e+07, 1.81009e+07", \
"9.08698e+06, 9.43651e+06, 1.03324e+07, 1.28436e+07, 1.81019e+07", \
"9.08891e+06, 9.43833e+06, 1.0334e+07, 1.28449e+07, 1.81036e+07", \
"9.093e+06, 9.44235e+06, 1.03385e+07, 1.2849e+07, 1.81071e+07", \
"7.22961e+06, 7.57982e+06, 8.47764e+06, 1.09937e+07, 1.62543e+07", \
"3.11477e+07, 3.1498e+07, 3.23937e+07, 3.49034e+07, 4.01609e+07");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("2.84216e+06, 3.20024e+06, 4.11495e+06, 6.66325e+06, 1.1975e+07", \
"2.84223e+06, 3.20036e+06, 4.11504e+06, 6.66302e+06, 1.1975e+07", \
"2.84219e+06, 3.20039e+06, 4.1152e+06, 6.66259e+06, 1.19745e+07", \
"2.84256e+06, 3.20073e+06, 4.11577e+06, 6.66303e+06, 1.19743e+07", \
"2.84154e+06, 3.20089e+06, 4.11823e+06, 6.66918e+06, 1.19785e+07", \
"2.82863e+06, 3.18818e+06, 4.10291e+06, 6.64699e+06, 1.19534e+07");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("6.66228e+06, 6.66339e+06, 6.66582e+06, 6.67072e+06, 6.67778e+06", \
"6.66305e+06, 6.66417e+06, 6.6666e+06, 6.6715e+06, 6.67855e+06", \
"6.66857e+06, 6.66968e+06, 6.67211e+06, 6.67701e+06, 6.68407e+06", \
"6.70577e+06, 6.70689e+06, 6.70932e+06, 6.71422e+06, 6.72127e+06", \
"6.98788e+06, 6.989e+06, 6.99143e+06, 6.99632e+06, 7.00338e+06", \
"1.10369e+07, 1.10375e+07, 1.10388e+07, 1.10418e+07, 1.10475e+07");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("13588.9, 13495.3, 13622, 15233, 21525.9", \
"13589.7, 13495.2, 13620.6, 15233.1, 21525", \
"13589.8, 13496.6, 13620.8, 15233.2, 21525.3", \
"13589.8, 13495.3, 13620.9, 15233.2, 21525.2", \
"13589.4, 13494.7, 13620.8, 15233.1, 21525.2", \
"7299.99, 7445.63, 8152.14, 11271.2, 19551.2");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!B&CIN)|(B&!CIN)";
        sdf_cond : "(!B&CIN)|(B&!CIN)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("8.05462e+06, 8.40579e+06, 9.30276e+06, 1.18149e+07, 1.7072e+07", \
"8.05557e+06, 8.40676e+06, 9.30373e+06, 1.18149e+07, 1.70728e+07", \
"8.06108e+06, 8.41235e+06, 9.30916e+06, 1.18212e+07, 1.70794e+07", \
"8.09806e+06, 8.4491e+06, 9.34549e+06, 1.18565e+07, 1.71152e+07", \
"8.37834e+06, 8.72951e+06, 9.62594e+06, 1.21372e+07, 1.73929e+07", \
"1.35535e+07, 1.39053e+07, 1.48019e+07, 1.73107e+07, 2.25723e+07");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("2.83998e+06, 3.19949e+06, 4.11563e+06, 6.6647e+06, 1.1975e+07", \
"2.83999e+06, 3.19954e+06, 4.11565e+06, 6.66381e+06, 1.19749e+07", \
"2.83997e+06, 3.19939e+06, 4.1156e+06, 6.66424e+06, 1.19757e+07", \
"2.8393e+06, 3.19898e+06, 4.11476e+06, 6.66261e+06, 1.19738e+07", \
"2.83911e+06, 3.19885e+06, 4.11425e+06, 6.66229e+06, 1.19721e+07", \
"2.83093e+06, 3.19173e+06, 4.10711e+06, 6.65009e+06, 1.19615e+07");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("3.87994e+06, 3.88052e+06, 3.88182e+06, 3.88484e+06, 3.89058e+06", \
"3.87366e+06, 3.87424e+06, 3.87553e+06, 3.87853e+06, 3.88428e+06", \
"3.88233e+06, 3.8829e+06, 3.88419e+06, 3.88719e+06, 3.89293e+06", \
"3.99415e+06, 3.99472e+06, 3.99601e+06, 3.999e+06, 4.00474e+06", \
"4.83551e+06, 4.83608e+06, 4.83737e+06, 4.84037e+06, 4.8461e+06", \
"2.86227e+07, 2.86233e+07, 2.86246e+07, 2.86275e+07, 2.86333e+07");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("7297.75, 7444.1, 8150.76, 11265.3, 19539.3", \
"7298.45, 7444.69, 8151.11, 11264.8, 19539.6", \
"7299.27, 7445.32, 8151.19, 11264.5, 19539.4", \
"7301.09, 7445.96, 8151.07, 11265.9, 19539.6", \
"7299.4, 7444.49, 8149.57, 11264.3, 19539.9", \
"7297.9, 7443.71, 8150.84, 11264.5, 19539.9");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!A&!CIN)|(A&CIN)";
        sdf_cond : "(!A&!CIN)|(A&CIN)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("8.04482e+06, 8.39596e+06, 9.29281e+06, 1.18035e+07, 1.70626e+07", \
"8.04478e+06, 8.39592e+06, 9.29283e+06, 1.18029e+07, 1.70626e+07", \
"8.0435e+06, 8.39462e+06, 9.29144e+06, 1.18022e+07, 1.70601e+07", \
"8.03703e+06, 8.38805e+06, 9.28513e+06, 1.17957e+07, 1.70544e+07", \
"8.02386e+06, 8.37501e+06, 9.27245e+06, 1.17829e+07, 1.7043e+07", \
"2.15603e+07, 2.19101e+07, 2.28046e+07, 2.53103e+07, 3.05582e+07");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("2.8397e+06, 3.19932e+06, 4.11538e+06, 6.66262e+06, 1.19748e+07", \
"2.83962e+06, 3.19896e+06, 4.11531e+06, 6.66171e+06, 1.19748e+07", \
"2.83967e+06, 3.19927e+06, 4.11516e+06, 6.66265e+06, 1.19737e+07", \
"2.83964e+06, 3.19926e+06, 4.11507e+06, 6.66246e+06, 1.19743e+07", \
"2.83946e+06, 3.19885e+06, 4.11518e+06, 6.66221e+06, 1.19758e+07", \
"2.84186e+06, 3.20144e+06, 4.1169e+06, 6.66253e+06, 1.19709e+07");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("5.47604e+06, 5.47661e+06, 5.4779e+06, 5.4809e+06, 5.48663e+06", \
"5.47686e+06, 5.47744e+06, 5.47872e+06, 5.48172e+06, 5.48745e+06", \
"5.4823e+06, 5.48287e+06, 5.48416e+06, 5.48715e+06, 5.49289e+06", \
"5.52093e+06, 5.52151e+06, 5.5228e+06, 5.52579e+06, 5.53152e+06", \
"5.76444e+06, 5.76502e+06, 5.7663e+06, 5.76929e+06, 5.77503e+06", \
"2.05631e+07, 2.05639e+07, 2.05658e+07, 2.05698e+07, 2.05759e+07");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("7300.09, 7444.06, 8149.34, 11264.9, 19539.8", \
"7298.81, 7444.16, 8149.59, 11264.4, 19540.1", \
"7299.74, 7444.73, 8149.88, 11264.3, 19540.1", \
"7299.82, 7445.28, 8150.36, 11264.9, 19539.7", \
"7300.04, 7445.7, 8150.22, 11264.9, 19539.7", \
"13720.8, 13648.6, 13778.8, 15221, 19829.7");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A&CIN)|(A&!CIN)";
        sdf_cond : "(!A&CIN)|(A&!CIN)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("7.99952e+06, 8.3514e+06, 9.24985e+06, 1.17626e+07, 1.70254e+07", \
"8.00004e+06, 8.35192e+06, 9.24954e+06, 1.17632e+07, 1.70267e+07", \
"8.00566e+06, 8.35749e+06, 9.25556e+06, 1.17688e+07, 1.70331e+07", \
"8.04466e+06, 8.39626e+06, 9.29441e+06, 1.18073e+07, 1.70711e+07", \
"8.28681e+06, 8.63826e+06, 9.53543e+06, 1.205e+07, 1.73122e+07", \
"2.30316e+07, 2.33854e+07, 2.42862e+07, 2.6805e+07, 3.20336e+07");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("2.83657e+06, 3.19726e+06, 4.11466e+06, 6.6622e+06, 1.19737e+07", \
"2.83636e+06, 3.19721e+06, 4.11418e+06, 6.662e+06, 1.19741e+07", \
"2.8366e+06, 3.19741e+06, 4.11467e+06, 6.66225e+06, 1.19752e+07", \
"2.83687e+06, 3.19725e+06, 4.1147e+06, 6.66239e+06, 1.1975e+07", \
"2.83567e+06, 3.19618e+06, 4.1129e+06, 6.66214e+06, 1.19727e+07", \
"2.86599e+06, 3.22828e+06, 4.14834e+06, 6.70485e+06, 1.19914e+07");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("6.65279e+06, 6.65391e+06, 6.65633e+06, 6.66123e+06, 6.66829e+06", \
"6.65276e+06, 6.65388e+06, 6.6563e+06, 6.6612e+06, 6.66826e+06", \
"6.65142e+06, 6.65254e+06, 6.65496e+06, 6.65986e+06, 6.66692e+06", \
"6.64491e+06, 6.64602e+06, 6.64845e+06, 6.65335e+06, 6.66041e+06", \
"6.63205e+06, 6.63316e+06, 6.63559e+06, 6.64048e+06, 6.64754e+06", \
"1.91273e+07, 1.91278e+07, 1.91288e+07, 1.9131e+07, 1.91351e+07");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("13589, 13495.4, 13622, 15233, 21526", \
"13590.2, 13497, 13621.3, 15233, 21525.6", \
"13587.6, 13497, 13622.4, 15231, 21526.1", \
"13589.8, 13496.5, 13620.5, 15232.9, 21525", \
"13590, 13495.7, 13620.3, 15233.1, 21524.9", \
"4864.68, 5010, 5585.96, 7919.66, 14122");
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!A&!B)|(A&B)";
        sdf_cond : "(!A&!B)|(A&B)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("2.45272e+06, 2.8023e+06, 3.69839e+06, 6.21185e+06, 1.14645e+07", \
"2.45267e+06, 2.8023e+06, 3.6985e+06, 6.21202e+06, 1.14647e+07", \
"2.45045e+06, 2.8004e+06, 3.69689e+06, 6.2098e+06, 1.1463e+07", \
"2.44106e+06, 2.7917e+06, 3.68865e+06, 6.20087e+06, 1.14534e+07", \
"2.42604e+06, 2.777e+06, 3.67127e+06, 6.17398e+06, 1.14109e+07", \
"2.51493e+06, 2.86739e+06, 3.78506e+06, 6.4904e+06, 1.24156e+07");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("2.84988e+06, 3.20978e+06, 4.12707e+06, 6.67934e+06, 1.19906e+07", \
"2.84982e+06, 3.20968e+06, 4.12742e+06, 6.67927e+06, 1.19906e+07", \
"2.85009e+06, 3.20991e+06, 4.12697e+06, 6.67866e+06, 1.19904e+07", \
"2.86969e+06, 3.22991e+06, 4.14717e+06, 6.69405e+06, 1.1998e+07", \
"3.11816e+06, 3.4785e+06, 4.39207e+06, 6.92711e+06, 1.22139e+07", \
"1.88651e+07, 1.92303e+07, 2.01743e+07, 2.2925e+07, 2.88946e+07");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("1488.21, 1804.52, 2574.43, 4608.57, 8883.89", \
"2265.17, 2560.32, 3296.64, 5350.81, 9609.19", \
"8512.37, 8772.65, 9458.7, 11426.7, 15645.2", \
"51373.2, 52101.7, 53672.5, 56726.9, 60957.8", \
"403850, 405439, 409613, 420706, 438537", \
"2.0221e+07, 2.02272e+07, 2.02432e+07, 2.0288e+07, 2.03785e+07");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("3050.13, 3398.72, 4402.43, 7626.2, 14360.9", \
"2872.86, 3241.95, 4418.97, 7538.12, 14324.4", \
"2516.48, 2932.41, 4060.81, 7383.72, 14261.2", \
"9610.22, 9451.68, 9290.99, 10101.9, 15065.2", \
"63187.1, 63081.4, 63044.4, 63916.5, 66777.7", \
"1.14948e+06, 1.15551e+06, 1.1701e+06, 1.20607e+06, 1.27205e+06");
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A&B)|(A&!B)";
        sdf_cond : "(!A&B)|(A&!B)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("2.46886e+06, 2.82052e+06, 3.72016e+06, 6.23981e+06, 1.15038e+07", \
"2.46902e+06, 2.82067e+06, 3.72014e+06, 6.24002e+06, 1.15038e+07", \
"2.47248e+06, 2.82417e+06, 3.72363e+06, 6.2437e+06, 1.15079e+07", \
"2.51261e+06, 2.86468e+06, 3.76432e+06, 6.28392e+06, 1.155e+07", \
"2.83505e+06, 3.18931e+06, 4.09357e+06, 6.62246e+06, 1.18982e+07", \
"1.79486e+07, 1.83326e+07, 1.92981e+07, 2.19728e+07, 2.74989e+07");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("2.84737e+06, 3.20802e+06, 4.12666e+06, 6.68001e+06, 1.19939e+07", \
"2.84738e+06, 3.20822e+06, 4.12652e+06, 6.6801e+06, 1.19932e+07", \
"2.8474e+06, 3.20829e+06, 4.1267e+06, 6.68031e+06, 1.19938e+07", \
"2.84696e+06, 3.20793e+06, 4.12671e+06, 6.67981e+06, 1.19939e+07", \
"2.8538e+06, 3.21501e+06, 4.13418e+06, 6.68486e+06, 1.19925e+07", \
"2.8731e+06, 3.24338e+06, 4.17344e+06, 6.74434e+06, 1.20746e+07");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("1.21348e+06, 1.21459e+06, 1.21702e+06, 1.22191e+06, 1.22897e+06", \
"1.21307e+06, 1.21418e+06, 1.21661e+06, 1.2215e+06, 1.22857e+06", \
"1.20982e+06, 1.21094e+06, 1.21336e+06, 1.21826e+06, 1.22532e+06", \
"1.1927e+06, 1.19382e+06, 1.19624e+06, 1.20113e+06, 1.2082e+06", \
"1.16144e+06, 1.16256e+06, 1.16499e+06, 1.16988e+06, 1.17694e+06", \
"-621844, -620717, -618263, -613327, -606216");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("13587.1, 13497.5, 13622.8, 15230.7, 21526.3", \
"13588.6, 13496.5, 13622.8, 15229.8, 21526.1", \
"13588, 13497.1, 13622.3, 15232.8, 21525.4", \
"13590.4, 13496.7, 13620.6, 15232.9, 21525.2", \
"13588.4, 13496.3, 13622.8, 15232.8, 21526.5", \
"13763.9, 13666.1, 13782.8, 15372.9, 21628.1");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "(!B&!CIN)|(B&CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("5.94954, 5.91825, 5.83505, 5.5711, 4.9293", \
"5.89572, 5.86452, 5.78127, 5.51735, 4.87572", \
"5.79142, 5.76045, 5.67757, 5.4138, 4.77202", \
"6.3167, 6.28607, 6.2039, 5.94075, 5.29857", \
"17.6041, 17.5565, 17.4609, 17.2442, 16.7848", \
"170.459, 170.409, 170.308, 170.085, 169.618");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("10.1722, 10.1884, 10.2652, 10.5813, 11.2895", \
"10.2025, 10.2187, 10.2955, 10.6113, 11.3194", \
"10.2051, 10.2214, 10.2979, 10.6135, 11.3215", \
"10.8828, 10.8989, 10.9754, 11.2911, 11.9992", \
"16.0253, 16.0445, 16.1275, 16.4538, 17.1665", \
"29.9453, 29.9694, 30.0703, 30.4449, 31.2");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "(!B&CIN)|(B&!CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("4.65797, 4.64317, 4.60332, 4.47478, 4.15799", \
"4.67398, 4.65917, 4.61924, 4.49049, 4.1737", \
"4.67488, 4.66003, 4.62004, 4.49102, 4.17448", \
"5.01352, 4.99868, 4.95865, 4.8296, 4.51248", \
"8.28301, 8.26771, 8.22606, 8.09414, 7.77379", \
"79.5298, 79.5056, 79.4573, 79.3479, 78.2456");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("4.27701, 4.28957, 4.34107, 4.53131, 4.90994", \
"4.25829, 4.27089, 4.32246, 4.51269, 4.89139", \
"4.20951, 4.22212, 4.27367, 4.46366, 4.8424", \
"4.38525, 4.39756, 4.44894, 4.63912, 5.01776", \
"6.57635, 6.58875, 6.64008, 6.82967, 7.20845", \
"81.8919, 81.9037, 81.9539, 82.1399, 82.5171");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "(!A&!CIN)|(A&CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("4.58558, 4.55461, 4.47195, 4.20875, 3.5692", \
"4.57, 4.53894, 4.45635, 4.19295, 3.55358", \
"4.55288, 4.52186, 4.4392, 4.17605, 3.53633", \
"4.72868, 4.69803, 4.6158, 4.353, 3.71303", \
"8.3232, 8.29087, 8.20663, 7.94118, 7.30146", \
"133.281, 133.245, 133.156, 132.884, 132.237");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("8.31017, 8.33277, 8.4308, 8.80045, 9.5483", \
"8.32162, 8.3443, 8.44235, 8.81197, 9.55995", \
"8.32605, 8.34875, 8.4469, 8.81637, 9.56475", \
"8.69462, 8.71715, 8.8154, 9.18522, 9.93382", \
"12.449, 12.4684, 12.5584, 12.9137, 13.6528", \
"131.124, 131.137, 131.205, 131.494, 132.145");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "(!A&CIN)|(A&!CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("7.97835, 7.95579, 7.90987, 7.80466, 7.57776", \
"7.98086, 7.95829, 7.9123, 7.807, 7.58017", \
"7.98276, 7.96022, 7.91425, 7.80892, 7.58224", \
"8.1652, 8.14264, 8.09686, 7.99162, 7.76495", \
"9.99786, 9.97458, 9.9276, 9.82138, 9.59393", \
"69.3396, 69.3148, 69.2659, 69.1571, 68.9262");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("4.06851, 4.0778, 4.11858, 4.28209, 4.64088", \
"4.06089, 4.07018, 4.11103, 4.27453, 4.63333", \
"4.05219, 4.06145, 4.10226, 4.26573, 4.62453", \
"4.13511, 4.14429, 4.1849, 4.34804, 4.70693", \
"5.98485, 5.99403, 6.03467, 6.19762, 6.55669", \
"68.3688, 68.3777, 68.4172, 68.5779, 68.9359");
        }
      }
      internal_power () {
        related_pin : "CIN";
        when : "(!A&!B)|(A&B)";
        rise_power (ul12_muxfa_1_energy) {
          values ("0.787335, 0.669702, 0.353802, -0.612558, -2.8396", \
"0.782177, 0.664857, 0.349667, -0.616523, -2.84335", \
"0.782267, 0.66496, 0.34936, -0.616515, -2.84257", \
"0.782547, 0.665282, 0.350122, -0.616513, -2.84285", \
"0.794127, 0.676105, 0.359117, -0.610318, -2.83784", \
"2.29946, 2.17321, 1.84092, 0.872188, -1.27986");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("2.94474, 2.93587, 2.9958, 3.32574, 4.03344", \
"2.97413, 2.96542, 3.01845, 3.33572, 4.03311", \
"2.74512, 2.82604, 3.00985, 3.3862, 4.05597", \
"3.59209, 3.57014, 3.56193, 3.77833, 4.49093", \
"10.5294, 10.593, 10.7295, 11.0328, 11.5244", \
"233.943, 234.351, 235.362, 238, 242.905");
        }
      }
      internal_power () {
        related_pin : "CIN";
        when : "(!A&B)|(A&!B)";
        rise_power (ul12_muxfa_1_energy) {
          values ("2.6741, 2.68129, 2.73257, 2.98335, 3.62799", \
"2.67299, 2.67505, 2.72334, 2.97776, 3.62629", \
"2.64422, 2.64766, 2.69887, 2.95696, 3.6083", \
"3.23859, 3.24559, 3.29916, 3.5536, 4.1984", \
"7.1847, 7.20877, 7.31757, 7.76863, 8.80605", \
"128.645, 129.282, 130.846, 134.787, 141.636");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("2.93975, 2.9456, 2.97537, 3.11392, 3.46359", \
"2.92869, 2.9347, 2.96467, 3.10337, 3.45313", \
"2.92797, 2.93379, 2.96372, 3.10249, 3.45224", \
"2.92535, 2.9313, 2.96125, 3.09998, 3.44973", \
"2.93633, 2.94228, 2.97221, 3.11096, 3.46063", \
"4.80015, 4.80605, 4.83598, 4.97356, 5.32137");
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
      capacitance : 1.73744;
      rise_capacitance : 1.70629;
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
"5983.54, 8620.5, 15519.9, 36015.1, 82011.4", \
"11433, 14051.9, 20952.8, 41500.9, 87558.4", \
"47148.9, 52351.6, 60492.7, 80996.9, 127051", \
"216990, 253450, 310368, 392088, 475009", \
"2.15065e+06, 2.65986e+06, 3.66514e+06, 5.56156e+06, 7.96271e+06");
        }
        rise_transition (ul12_nand2_1_delay) {
          values ("5119.05, 8579.23, 17806.8, 45489.7, 107787", \
"5118.95, 8579.11, 17807.3, 45489.8, 107782", \
"5118.7, 8579, 17807.1, 45489.8, 107784", \
"13923, 15246.4, 20201.1, 45489.9, 107800", \
"102520, 111324, 123276, 137979, 154930", \
"2.17582e+06, 2.4957e+06, 3.09584e+06, 4.06243e+06, 4.98164e+06");
        }
        cell_fall (ul12_nand2_1_delay) {
          values ("902.354, 1290.97, 2321.33, 5406.59, 12345.8", \
"1744.9, 2137.75, 3171.48, 6258.7, 13198.7", \
"7111.11, 7711.94, 8801.28, 11872.4, 18807", \
"33828.3, 37359.2, 42649, 50215, 58735.4", \
"155503, 184517, 227373, 284493, 339144", \
"138335, 622718, 1.56134e+06, 3.283e+06, 5.38509e+06");
        }
        fall_transition (ul12_nand2_1_delay) {
          values ("761.22, 1268.98, 2623.12, 6685.57, 15826.1", \
"761.319, 1268.97, 2623.08, 6685.56, 15826.1", \
"1579, 1828.38, 2791.09, 6685.57, 15826.1", \
"10574.6, 11126.7, 11965.5, 13529.6, 18217.4", \
"91749, 95360.7, 98844.4, 102179, 105857", \
"2.15657e+06, 2.46083e+06, 3.02197e+06, 3.88281e+06, 4.61613e+06");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ul12_nand2_1_delay) {
          values ("6536.83, 9193.52, 16149.2, 36760.7, 82887.4", \
"7296.02, 9970.25, 16949.2, 37581, 83717.2", \
"12765.1, 15443, 22439.5, 43113.6, 89288.8", \
"50356.2, 54536.6, 61995.6, 82652.8, 128841", \
"244272, 272484, 321247, 397054, 477307", \
"2.5194e+06, 2.97518e+06, 3.90535e+06, 5.71349e+06, 8.05046e+06");
        }
        rise_transition (ul12_nand2_1_delay) {
          values ("5858.93, 9387.89, 18721.3, 46559.2, 109004", \
"5859.12, 9388.17, 18722.7, 46561.3, 109004", \
"5860.14, 9388.11, 18721.2, 46563.3, 109018", \
"12183.5, 13982.4, 20290.1, 46570.3, 109013", \
"91085.8, 102415, 117715, 135282, 154208", \
"2.02468e+06, 2.39107e+06, 3.03564e+06, 4.03036e+06, 4.96193e+06");
        }
        cell_fall (ul12_nand2_1_delay) {
          values ("1061.86, 1447.93, 2476.23, 5560.33, 12499.2", \
"2010.66, 2397.4, 3426.47, 6511, 13450.1", \
"8062.18, 8486.26, 9521.37, 12609.9, 19550.6", \
"40469, 43082.4, 47462.5, 54132, 61924.3", \
"203336, 226297, 263718, 317860, 371596", \
"767354, 1.30921e+06, 2.34083e+06, 4.20325e+06, 6.44617e+06");
        }
        fall_transition (ul12_nand2_1_delay) {
          values ("761.208, 1268.96, 2623.08, 6685.69, 15826.1", \
"761.365, 1268.93, 2623.07, 6685.55, 15826.1", \
"968.21, 1375.44, 2625.89, 6685.56, 15826", \
"6076.92, 7266.4, 8835.65, 10859.5, 16784.5", \
"56212.3, 64364.8, 74294.8, 83407.8, 89383.7", \
"1.94826e+06, 2.21071e+06, 2.7116e+06, 3.48139e+06, 4.11888e+06");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_nand2_1_energy) {
          values ("0.527189, 0.529559, 0.531614, 0.532294, 0.534944", \
"0.519549, 0.525279, 0.531919, 0.536044, 0.539994", \
"0.503454, 0.508419, 0.515749, 0.524744, 0.534044", \
"0.490249, 0.494114, 0.500309, 0.507144, 0.517894", \
"0.493399, 0.492739, 0.492744, 0.495689, 0.503889", \
"2.37009, 2.27761, 2.11299, 1.8507, 1.5706");
        }
        fall_power (ul12_nand2_1_energy) {
          values ("0.0279679, 0.0268645, 0.025969, 0.0254442, 0.0252566", \
"0.00695138, 0.00911493, 0.0107487, 0.0116364, 0.0119686", \
"-0.00673909, -0.0015886, 0.00425708, 0.00873153, 0.010685", \
"-0.0219373, -0.0178539, -0.0116606, -0.00334447, 0.00337173", \
"-0.0149542, -0.0164643, -0.0172252, -0.0155113, -0.0114562", \
"1.93157, 1.86498, 1.74088, 1.52528, 1.26861");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ul12_nand2_1_energy) {
          values ("0.777272, 0.777837, 0.778487, 0.779292, 0.780342", \
"0.773737, 0.775717, 0.778297, 0.780692, 0.782542", \
"0.760177, 0.762717, 0.767057, 0.773192, 0.778542", \
"0.747422, 0.749532, 0.753507, 0.759792, 0.766342", \
"0.754455, 0.754285, 0.755025, 0.758435, 0.762885", \
"2.35483, 2.31144, 2.21989, 2.03834, 1.80729");
        }
        fall_power (ul12_nand2_1_energy) {
          values ("0.0262124, 0.0258129, 0.0255161, 0.0253571, 0.0252928", \
"0.0109058, 0.0114279, 0.0118788, 0.0121549, 0.0122482", \
"0.00678683, 0.00817933, 0.00986923, 0.0112334, 0.0118296", \
"0.00144105, 0.00269428, 0.00460738, 0.00715833, 0.00927533", \
"-0.001495, -0.000764948, 0.000429552, 0.0022152, 0.0040837", \
"1.46381, 1.40237, 1.28953, 1.09776, 0.877136");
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
