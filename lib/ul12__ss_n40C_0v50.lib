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
    index_1 ("200, 1000, 4000, 15000, 60000");
    index_2 ("0.5, 2, 5, 10, 20");
  }
  power_lut_template (ul12_inv_1_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("200, 1000, 4000, 15000, 60000");
    index_2 ("0.5, 2, 5, 10, 20");
  }
  lu_table_template (ul12_buf_2_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("200, 1000, 4000, 15000, 60000");
    index_2 ("1, 4, 10, 20, 40");
  }
  power_lut_template (ul12_buf_2_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("200, 1000, 4000, 15000, 60000");
    index_2 ("1, 4, 10, 20, 40");
  }
  lu_table_template (ul12_nand2_1_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("200, 1000, 4000, 15000, 60000");
    index_2 ("0.5, 2, 5, 10, 20");
  }
  power_lut_template (ul12_nand2_1_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("200, 1000, 4000, 15000, 60000");
    index_2 ("0.5, 2, 5, 10, 20");
  }
  lu_table_template (ul12_muxfa_1_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("500, 2500, 10000, 40000, 160000");
    index_2 ("0.5, 2, 5, 10, 20");
  }
  power_lut_template (ul12_muxfa_1_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("500, 2500, 10000, 40000, 160000");
    index_2 ("0.5, 2, 5, 10, 20");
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
      capacitance : 2.65054;
      rise_capacitance : 2.69089;
      fall_capacitance : 2.61019;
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
          values ("5172.81, 7830.67, 13022.8, 21583.4, 38622.4", \
"5750.68, 8401.16, 13582.9, 22143.9, 39205.5", \
"7888.24, 10521.6, 15695.1, 24256.5, 41326.9", \
"15729.9, 18364.6, 23539.8, 32101.9, 49176.7", \
"43271.7, 45870, 50992.9, 59525.6, 76587.8");
        }
        rise_transition (ul12_buf_2_delay) {
          values ("3722.41, 7181.25, 14102.4, 25636.8, 48706.2", \
"3721.76, 7181.85, 14101.7, 25638.3, 48707.2", \
"3722.01, 7180.66, 14102.9, 25636.2, 48706.3", \
"3720.81, 7183.73, 14102.6, 25641, 48704.8", \
"3945.34, 7277.16, 14142.3, 25641.5, 48705.7");
        }
        cell_fall (ul12_buf_2_delay) {
          values ("10231.3, 10807.8, 11478.9, 12212.3, 13315.7", \
"10628.5, 11205.2, 11878.4, 12610.7, 13714.2", \
"12659.3, 13234.3, 13907.7, 14641.7, 15745.4", \
"19858.9, 20435.5, 21112.8, 21850.8, 22956", \
"49411.2, 50084.2, 50812.2, 51571.3, 52685.5");
        }
        fall_transition (ul12_buf_2_delay) {
          values ("1987.32, 2214.13, 2537.44, 3057.55, 4198.47", \
"1991.6, 2212.8, 2537.91, 3055.15, 4197.59", \
"1987.67, 2216.01, 2542.32, 3055.49, 4198.66", \
"2020.37, 2233.81, 2548.66, 3069.2, 4197.93", \
"2427.97, 2530.66, 2747.8, 3160.91, 4243.45");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_buf_2_energy) {
          values ("0.792632, 0.806057, 0.817607, 0.824232, 0.827132", \
"0.789947, 0.802067, 0.812077, 0.818932, 0.824782", \
"0.767922, 0.777662, 0.786432, 0.793832, 0.800782", \
"0.733937, 0.743612, 0.752972, 0.760482, 0.769482", \
"0.700942, 0.710592, 0.719962, 0.727682, 0.736682");
        }
        fall_power (ul12_buf_2_energy) {
          values ("1.51616, 1.5302, 1.53816, 1.54013, 1.53982", \
"1.53479, 1.54875, 1.55732, 1.55973, 1.55933", \
"1.51845, 1.53185, 1.54157, 1.54614, 1.54697", \
"1.51457, 1.52497, 1.53373, 1.53997, 1.54449", \
"1.48918, 1.49895, 1.50815, 1.51569, 1.52294");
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
      capacitance : 0.846459;
      rise_capacitance : 0.858361;
      fall_capacitance : 0.834557;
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
      capacitance : 1.97521;
      rise_capacitance : 2.0057;
      fall_capacitance : 1.94472;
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
          values ("4848.18, 7449.32, 12587.9, 21116.9, 38153.6", \
"5156.89, 7785.61, 12956.6, 21509.1, 38563.6", \
"7145.57, 9765.4, 14942.5, 23513.7, 40591.6", \
"14336.9, 16948.3, 22111.2, 30678.7, 47765.3", \
"41067.5, 45885.3, 51775.3, 60323.7, 77407.5");
        }
        rise_transition (ul12_inv_1_delay) {
          values ("4702.78, 8165.8, 15086.5, 26621.9, 49691.9", \
"4706.22, 8165.81, 15086, 26624, 49693", \
"4705.65, 8165.37, 15087, 26621.2, 49691.7", \
"4781.43, 8166.73, 15088.2, 26625.6, 49693.7", \
"11935.1, 13207.6, 17200.6, 26862.6, 49703.4");
        }
        cell_fall (ul12_inv_1_delay) {
          values ("383.123, 520.054, 791.265, 1242.01, 2142.69", \
"963.994, 1102.05, 1372.42, 1822.97, 2723.63", \
"3094.64, 3287.28, 3563.24, 4013.91, 4914.33", \
"9499.36, 10238.4, 11123.9, 11955.1, 12942.8", \
"29100.9, 32298.8, 35848.8, 39207.7, 42951.5");
        }
        fall_transition (ul12_inv_1_delay) {
          values ("281.292, 481.344, 888.526, 1565.97, 2923.27", \
"280.545, 481.812, 888.314, 1566.65, 2923.46", \
"534.213, 624.541, 929.403, 1566.87, 2924.28", \
"2106.63, 2250.35, 2350.45, 2492.9, 3272", \
"8926.17, 9313.89, 9743.62, 9841.51, 10070");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_inv_1_energy) {
          values ("0.485999, 0.489184, 0.491534, 0.492979, 0.493994", \
"0.487799, 0.492989, 0.497794, 0.501029, 0.503444", \
"0.476549, 0.481204, 0.486489, 0.491349, 0.495794", \
"0.474114, 0.478514, 0.483794, 0.487849, 0.493944", \
"0.466824, 0.470599, 0.475064, 0.479854, 0.484744");
        }
        fall_power (ul12_inv_1_energy) {
          values ("-0.0100086, -0.0100166, -0.0100549, -0.0100827, -0.0100841", \
"-0.0127405, -0.0115393, -0.0108559, -0.0105255, -0.010324", \
"-0.0229131, -0.0191073, -0.0163584, -0.0148279, -0.0138508", \
"-0.0358063, -0.0306359, -0.0254042, -0.0215283, -0.0185554", \
"-0.0459336, -0.0416926, -0.0368114, -0.0321016, -0.0270198");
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
      capacitance : 22.6556;
      rise_capacitance : 14.4415;
      fall_capacitance : 30.8696;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction : input;
      capacitance : 9.12057;
      rise_capacitance : 6.04309;
      fall_capacitance : 12.198;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (CIN) {
      direction : input;
      capacitance : 15.8608;
      rise_capacitance : 9.16247;
      fall_capacitance : 22.5591;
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
          values ("1.07871e+06, 1.1373e+06, 1.24873e+06, 1.42778e+06, 1.85295e+06", \
"1.07935e+06, 1.13834e+06, 1.24998e+06, 1.42918e+06, 1.8798e+06", \
"1.08423e+06, 1.1433e+06, 1.25514e+06, 1.43384e+06, 1.88384e+06", \
"1.10566e+06, 1.16416e+06, 1.27635e+06, 1.4518e+06, 1.85166e+06", \
"1.19353e+06, 1.25123e+06, 1.36187e+06, 1.54116e+06, 1.86927e+06");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("1.28526e+06, 1.33869e+06, 1.43996e+06, 1.63456e+06, 2.08042e+06", \
"1.27846e+06, 1.31892e+06, 1.43678e+06, 1.63659e+06, 2.05666e+06", \
"1.27896e+06, 1.31536e+06, 1.42256e+06, 1.63592e+06, 2.10782e+06", \
"1.25235e+06, 1.34073e+06, 1.45091e+06, 1.63699e+06, 2.09114e+06", \
"1.27048e+06, 1.30563e+06, 1.44482e+06, 1.59552e+06, 1.91435e+06");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("48158.3, 48364.5, 48726.4, 49231.1, 50027.9", \
"49304.2, 49509, 49872.1, 50379.6, 51169.3", \
"54151.2, 54354.2, 54714.4, 55228.3, 56022.2", \
"73963.2, 74166.2, 74526.9, 75043.3, 75839", \
"148498, 148705, 149073, 149600, 150404");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("5714.16, 5743.38, 5793.81, 5861.65, 6032.15", \
"5714.31, 5714.63, 5771.35, 5878.51, 6034.48", \
"5689.2, 5702.39, 5762.95, 5855.6, 6078.91", \
"5768.02, 5788.1, 5819.72, 5852.24, 6121.88", \
"5765.79, 5799.48, 5840.36, 5883.64, 6151.94");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul12_muxfa_1_delay) {
          values ("5.55435e+06, 5.55688e+06, 5.56173e+06, 5.56913e+06, 5.58173e+06", \
"6.1497e+06, 6.20115e+06, 6.3162e+06, 6.47277e+06, 6.76473e+06", \
"5.54975e+06, 5.55239e+06, 5.55742e+06, 5.56504e+06, 5.57793e+06", \
"5.49901e+06, 5.50149e+06, 5.50625e+06, 5.51351e+06, 5.52586e+06", \
"6.13007e+06, 6.19282e+06, 6.29996e+06, 5.30332e+06, 6.7673e+06");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("754018, 788343, 853000, 976323, 1.25037e+06", \
"1.19006e+06, 1.25664e+06, 1.36228e+06, 1.52892e+06, 1.88985e+06", \
"777852, 818480, 893151, 974948, 1.27897e+06", \
"733146, 764023, 827685, 950662, 1.22826e+06", \
"1.27561e+06, 1.34325e+06, 1.4699e+06, 141625, 2.02832e+06");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("5.52516e+06, 5.52546e+06, 5.526e+06, 5.52679e+06, 5.5281e+06", \
"5.52422e+06, 5.52448e+06, 5.52495e+06, 5.52564e+06, 5.52672e+06", \
"5.5389e+06, 5.53924e+06, 5.53986e+06, 5.5408e+06, 5.542e+06", \
"5.41931e+06, 5.41932e+06, 5.41934e+06, 5.41938e+06, 5.41945e+06", \
"5.61218e+06, 5.61248e+06, 5.61303e+06, 5.61386e+06, 5.61526e+06");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("15811.8, 15359.2, 14479.2, 14178.7, 13663.2", \
"15584.8, 15413.2, 15031.5, 14362.8, 13095.1", \
"15163, 14616.7, 14379.3, 14084.1, 13491.6", \
"63981.3, 63992.9, 64016.2, 64055.2, 64134.5", \
"17486.3, 17312.3, 16935.8, 16269, 14958.8");
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ul12_muxfa_1_delay) {
          values ("817715, 870102, 971697, 1.12901e+06, 1.41582e+06", \
"817281, 869934, 972008, 1.1302e+06, 1.41776e+06", \
"814606, 868143, 970527, 1.12978e+06, 1.41837e+06", \
"805191, 859882, 963111, 1.12434e+06, 1.41351e+06", \
"783707, 840577, 946593, 1.11039e+06, 1.40354e+06");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("1.22494e+06, 1.29007e+06, 1.41729e+06, 1.61549e+06, 2.026e+06", \
"1.2248e+06, 1.29101e+06, 1.41784e+06, 1.60123e+06, 1.99855e+06", \
"1.22613e+06, 1.29286e+06, 1.42095e+06, 1.62944e+06, 2.03451e+06", \
"1.23028e+06, 1.2987e+06, 1.4256e+06, 1.63819e+06, 2.02549e+06", \
"1.27012e+06, 1.33805e+06, 1.47038e+06, 1.65831e+06, 2.0879e+06");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("3268.09, 3477.1, 3856.73, 4403.69, 5287.72", \
"3818.91, 3988.82, 4301.87, 4764.87, 5536.46", \
"8259.28, 8353.52, 8533.88, 8823.83, 9349.99", \
"27020.3, 27304, 27814.4, 28493.8, 29571.8", \
"92397.7, 93144.6, 94506.3, 96536.7, 99694.2");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("5014.42, 5174.02, 5461.7, 5853.79, 6464.44", \
"4080.45, 4257.75, 4577.24, 5026.66, 5721.38", \
"2800.67, 2904.14, 3130.12, 3501.95, 4115.91", \
"6756.62, 6757.8, 6770.67, 6817.89, 6885.82", \
"21688.1, 21632.7, 21552.2, 21127.3, 21539.4");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_muxfa_1_energy) {
          values ("4.29289, 3.72886, 3.35417, 3.04327, 2.47242", \
"3.61089, 3.52925, 3.19889, 2.95074, 2.36364", \
"4.43954, 3.56629, 3.21742, 2.97906, 2.37269", \
"4.06619, 4.65389, 3.95494, 2.9624, 2.55842", \
"4.13734, 4.05687, 3.76249, 3.51309, 2.97109");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("4.55624, 4.64775, 4.56232, 4.57077, 4.59177", \
"4.64252, 4.57548, 4.6421, 4.63773, 4.59622", \
"4.54577, 4.54697, 4.55119, 4.56125, 4.58607", \
"4.68682, 4.81367, 4.68305, 4.68528, 4.81493", \
"5.44745, 5.44425, 5.44355, 5.44554, 5.45123");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ul12_muxfa_1_energy) {
          values ("3.45398, 3.45298, 3.23336, 3.05419, 4.12255", \
"4.02215, 3.48996, 5.45093, 2.56496, 2.02443", \
"3.93286, 3.89725, 3.53899, 2.63875, 2.188", \
"3.94183, 3.6581, 4.72131, 3.43218, 3.17443", \
"4.46028, 3.89929, 3.75291, 3.37149, 2.74706");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("7.87375, 7.86735, 7.85707, 7.84632, 7.84232", \
"7.81786, 7.90772, 7.80217, 7.79454, 7.79357", \
"7.81226, 7.90804, 7.80991, 7.81139, 7.81136", \
"6.83722, 6.83722, 6.8379, 6.83961, 6.84426", \
"8.48489, 8.31845, 8.3029, 8.28479, 8.43165");
        }
      }
      internal_power () {
        related_pin : "CIN";
        rise_power (ul12_muxfa_1_energy) {
          values ("2.96525, 2.58295, 3.6765, 2.76025, 1.56855", \
"2.89172, 2.62445, 3.50335, 1.97134, 1.14944", \
"2.9068, 2.72674, 2.25765, 2.48699, 2.42662", \
"2.96848, 2.15307, 2.08803, 2.55437, 2.54458", \
"2.92982, 2.91835, 2.52329, 1.2886, 2.15352");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("2.66837, 2.67071, 2.67699, 2.68905, 2.71276", \
"2.64165, 2.6419, 2.64372, 2.64927, 2.66481", \
"2.60901, 2.61566, 2.62807, 2.64636, 2.67567", \
"2.90334, 2.90089, 2.89967, 2.90007, 2.90434", \
"4.02685, 4.01472, 4.00304, 4.01821, 4.05369");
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
          values ("8.89408e+06, 9.25654e+06, 9.92467e+06, 1.09968e+07, 1.303e+07", \
"9.00123e+06, 9.29776e+06, 9.92351e+06, 1.09501e+07, 1.31498e+07", \
"8.32635e+06, 6.61776e+06, 9.20851e+06, 1.04e+07, 1.25387e+07", \
"8.853e+06, 9.10914e+06, 6.34828e+06, 1.08226e+07, 1.30096e+07", \
"3.86112e+06, 3.86172e+06, 7.26766e+06, 8.3614e+06, 1.044e+07");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("2.80116e+06, 3.17937e+06, 3.72617e+06, 4.88402e+06, 6.90186e+06", \
"2.5799e+06, 2.84283e+06, 3.53015e+06, 4.76626e+06, 6.88423e+06", \
"1.90662e+06, 62257.6, 2.78393e+06, 4.00239e+06, 6.16491e+06", \
"2.90699e+06, 2.91058e+06, 163450, 4.85898e+06, 6.94283e+06", \
"71989.9, 72704.7, 3.68673e+06, 4.62076e+06, 6.9731e+06");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("6.65833e+06, 6.65945e+06, 6.66135e+06, 6.6638e+06, 6.66766e+06", \
"6.0686e+06, 6.07295e+06, 6.07586e+06, 6.07806e+06, 6.08161e+06", \
"6.31345e+06, 6.31471e+06, 6.31649e+06, 6.31889e+06, 6.32271e+06", \
"6.59617e+06, 6.59737e+06, 6.59946e+06, 6.60207e+06, 6.60601e+06", \
"6.60814e+06, 6.60868e+06, 6.62579e+06, 6.63248e+06, 6.63631e+06");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("12667.2, 12153.3, 14120.5, 14308.4, 15992", \
"11135.9, 17660.4, 17662.7, 16983, 18524", \
"13035.7, 12382.9, 13735.2, 14669.6, 16303.7", \
"14997.2, 14308.1, 13432.7, 14687.1, 16316.4", \
"15049.4, 15714.9, 11751.4, 17855.2, 19370.9");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!B&CIN)|(B&!CIN)";
        sdf_cond : "(!B&CIN)|(B&!CIN)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("7.93942e+06, 8.30505e+06, 8.96822e+06, 9.93796e+06, 1.20942e+07", \
"7.98169e+06, 8.33774e+06, 9.00011e+06, 9.89004e+06, 1.2102e+07", \
"7.89999e+06, 8.25341e+06, 8.92154e+06, 9.95131e+06, 1.20161e+07", \
"5.39785e+06, 8.2432e+06, 8.90834e+06, 9.84846e+06, 1.20193e+07", \
"7.82714e+06, 8.18816e+06, 8.8666e+06, 9.81571e+06, 1.20563e+07");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("2.48873e+06, 3.13135e+06, 3.65798e+06, 4.77808e+06, 6.93055e+06", \
"2.85114e+06, 3.18578e+06, 3.82055e+06, 4.55271e+06, 6.96903e+06", \
"2.8026e+06, 3.1366e+06, 3.91549e+06, 4.91454e+06, 7.0319e+06", \
"123831, 3.155e+06, 3.68082e+06, 4.5961e+06, 7.02033e+06", \
"2.31343e+06, 2.88621e+06, 3.41075e+06, 4.36787e+06, 6.85811e+06");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("3.86744e+06, 3.86811e+06, 3.86965e+06, 3.87151e+06, 3.8744e+06", \
"3.86452e+06, 3.86506e+06, 3.86595e+06, 3.86733e+06, 3.86965e+06", \
"3.87186e+06, 3.87238e+06, 3.87335e+06, 3.87475e+06, 3.87713e+06", \
"3.90587e+06, 3.90614e+06, 3.90668e+06, 3.908e+06, 3.91257e+06", \
"4.11708e+06, 4.11745e+06, 4.13028e+06, 4.13194e+06, 4.13445e+06");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("12117.9, 12407.6, 13771.1, 12133.9, 13628.4", \
"8771.08, 8970.4, 9294.86, 10018.5, 12239.8", \
"12879.6, 12303.5, 10969.6, 10366.1, 12470.5", \
"19013.1, 18124.2, 16173.2, 13543.6, 16281.4", \
"16430.8, 16869.3, 30515.3, 30320.5, 29452.8");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!A&!CIN)|(A&CIN)";
        sdf_cond : "(!A&!CIN)|(A&CIN)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("7.8503e+06, 8.21153e+06, 8.85843e+06, 9.95761e+06, 1.19348e+07", \
"7.86322e+06, 8.26958e+06, 8.9303e+06, 9.97964e+06, 1.2018e+07", \
"7.97457e+06, 5.52492e+06, 8.99489e+06, 1.00242e+07, 1.21196e+07", \
"7.96058e+06, 8.34359e+06, 9.01573e+06, 1.01068e+07, 1.21508e+07", \
"7.12585e+06, 7.45935e+06, 8.14861e+06, 9.28645e+06, 1.14698e+07");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("2.47228e+06, 3.01779e+06, 3.80865e+06, 4.72236e+06, 6.87667e+06", \
"2.4367e+06, 3.20936e+06, 3.78208e+06, 4.71403e+06, 6.85667e+06", \
"2.45212e+06, 71132.1, 3.77968e+06, 4.64565e+06, 6.83653e+06", \
"2.75394e+06, 3.12848e+06, 3.64119e+06, 4.90221e+06, 6.82767e+06", \
"1.74277e+06, 2.19927e+06, 2.99886e+06, 4.15996e+06, 6.18198e+06");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("5.30786e+06, 5.30811e+06, 5.30878e+06, 5.31092e+06, 5.33542e+06", \
"5.33373e+06, 5.45498e+06, 5.32655e+06, 5.3288e+06, 5.33214e+06", \
"5.47136e+06, 5.44602e+06, 5.44656e+06, 5.44754e+06, 5.45224e+06", \
"5.4952e+06, 5.49576e+06, 5.4967e+06, 5.49814e+06, 5.50044e+06", \
"5.50688e+06, 5.50706e+06, 5.50751e+06, 5.50896e+06, 5.52629e+06");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("29513.7, 29821.1, 30629.4, 33200.5, 50170.2", \
"42006.6, 45588.8, 55507.4, 53488.4, 48044.4", \
"7588.24, 18952.4, 16980, 13625.3, 16807.1", \
"8147.64, 8403.48, 8835.74, 9633.04, 12186.5", \
"22822.4, 23035.2, 23580.6, 25325.9, 34573.7");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A&CIN)|(A&!CIN)";
        sdf_cond : "(!A&CIN)|(A&!CIN)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("7.94341e+06, 8.31342e+06, 8.98473e+06, 1.00492e+07, 1.21024e+07", \
"7.87418e+06, 8.31193e+06, 8.96717e+06, 9.93709e+06, 1.2085e+07", \
"7.87635e+06, 8.32292e+06, 8.98709e+06, 9.9208e+06, 1.21055e+07", \
"7.81712e+06, 8.14666e+06, 8.84148e+06, 9.93272e+06, 1.19628e+07", \
"8.05646e+06, 8.40469e+06, 9.03584e+06, 1.00372e+07, 1.21912e+07");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("2.81029e+06, 2.98928e+06, 3.81351e+06, 4.67492e+06, 6.80477e+06", \
"2.35547e+06, 3.15061e+06, 3.66388e+06, 4.63016e+06, 6.78855e+06", \
"2.34328e+06, 3.15139e+06, 3.8356e+06, 4.59224e+06, 6.95106e+06", \
"2.58498e+06, 2.99449e+06, 3.80497e+06, 4.70006e+06, 6.8791e+06", \
"2.68035e+06, 3.06841e+06, 3.71463e+06, 4.84156e+06, 6.85131e+06");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("6.07486e+06, 6.07533e+06, 6.0795e+06, 6.08354e+06, 6.08683e+06", \
"6.54753e+06, 6.54869e+06, 6.5506e+06, 6.55321e+06, 6.55714e+06", \
"6.09212e+06, 6.09288e+06, 6.09391e+06, 6.09598e+06, 6.1002e+06", \
"6.02161e+06, 6.0226e+06, 5.3028e+06, 6.02694e+06, 6.03067e+06", \
"6.44772e+06, 6.44781e+06, 6.448e+06, 6.44843e+06, 6.54622e+06");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("16889.8, 15075.8, 18328.3, 18663.7, 18195.1", \
"14383.8, 13969.3, 14554.4, 13939.2, 16102.4", \
"15986.7, 15672.3, 15116, 16633.3, 17228.5", \
"14560.3, 14462.4, 78288.3, 14288.6, 16616.1", \
"31149.1, 31254.1, 31489.7, 31997.4, 17529.2");
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!A&!B)|(A&B)";
        sdf_cond : "(!A&!B)|(A&B)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("2.45337e+06, 2.8005e+06, 3.4703e+06, 4.55814e+06, 6.61322e+06", \
"2.45221e+06, 2.80106e+06, 3.47016e+06, 4.55462e+06, 6.61215e+06", \
"2.44975e+06, 2.79998e+06, 3.46938e+06, 4.55859e+06, 6.61192e+06", \
"2.4438e+06, 2.79348e+06, 3.47094e+06, 4.55307e+06, 6.60674e+06", \
"2.43397e+06, 2.78256e+06, 3.4605e+06, 4.52544e+06, 6.59005e+06");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("2.75548e+06, 3.12878e+06, 3.84404e+06, 4.93223e+06, 7.00645e+06", \
"2.81482e+06, 3.17524e+06, 3.85288e+06, 4.90246e+06, 6.93636e+06", \
"2.83833e+06, 3.13924e+06, 3.73319e+06, 4.94617e+06, 6.92469e+06", \
"2.81391e+06, 3.18986e+06, 3.87625e+06, 4.95117e+06, 6.92698e+06", \
"2.89735e+06, 3.2552e+06, 3.95849e+06, 4.97077e+06, 7.06458e+06");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("1647.83, 1952.21, 2517.82, 3402.45, 5089.77", \
"2948.68, 3236.72, 3785.64, 4666.79, 6322.67", \
"8511.8, 8777.35, 9285.53, 10126.3, 11740.8", \
"30421.9, 30941.6, 31766.6, 32788.4, 34362.1", \
"112632, 113678, 115573, 118252, 122279");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("2944.99, 3314.74, 4085.35, 5382.19, 8105.21", \
"2763.52, 3160.94, 4078.57, 5410.1, 8009.51", \
"2525.05, 2924.44, 3772.08, 5174.01, 7904.92", \
"5601.7, 5572.68, 5723.32, 6511.2, 8387.53", \
"20306.6, 20078.8, 19875, 20083.2, 20379.9");
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A&B)|(A&!B)";
        sdf_cond : "(!A&B)|(A&!B)";
        cell_rise (ul12_muxfa_1_delay) {
          values ("2.4691e+06, 2.82008e+06, 3.49689e+06, 4.58342e+06, 6.64268e+06", \
"2.4699e+06, 2.81864e+06, 3.49463e+06, 4.58309e+06, 6.64205e+06", \
"2.47276e+06, 2.82321e+06, 3.50184e+06, 4.58537e+06, 6.64528e+06", \
"2.48801e+06, 2.84338e+06, 3.52178e+06, 4.59574e+06, 6.65699e+06", \
"2.57039e+06, 2.92522e+06, 3.60247e+06, 4.68889e+06, 6.72935e+06");
        }
        rise_transition (ul12_muxfa_1_delay) {
          values ("2.83334e+06, 3.15389e+06, 3.8658e+06, 4.93751e+06, 6.90961e+06", \
"2.80356e+06, 3.16246e+06, 3.83879e+06, 4.94568e+06, 6.92074e+06", \
"2.83424e+06, 3.17596e+06, 3.86283e+06, 4.9341e+06, 6.90538e+06", \
"2.84287e+06, 3.13131e+06, 3.81621e+06, 4.99922e+06, 6.84052e+06", \
"2.83558e+06, 3.20036e+06, 3.78759e+06, 4.83869e+06, 6.9403e+06");
        }
        cell_fall (ul12_muxfa_1_delay) {
          values ("1.20859e+06, 1.20978e+06, 1.21169e+06, 1.21433e+06, 1.21802e+06", \
"1.20514e+06, 1.20631e+06, 1.20833e+06, 1.21082e+06, 1.21536e+06", \
"1.2062e+06, 1.20726e+06, 1.20915e+06, 1.21165e+06, 1.21547e+06", \
"1.19452e+06, 1.19564e+06, 1.19787e+06, 1.20091e+06, 1.2047e+06", \
"1.17601e+06, 1.17717e+06, 1.17896e+06, 1.18139e+06, 1.18522e+06");
        }
        fall_transition (ul12_muxfa_1_delay) {
          values ("13529.3, 13789.6, 13379.4, 14361.8, 16323", \
"12849.5, 12463.3, 13853.7, 14058.8, 16527", \
"11789.8, 13129.7, 14803.3, 14292.1, 16440.4", \
"14915.3, 16700.5, 16415.6, 14937.4, 17723.3", \
"12972.9, 12487.3, 13341, 14358.8, 16207.6");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "(!B&!CIN)|(B&CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("5.96744, 5.76787, 5.88727, 5.65212, 5.68807", \
"5.78929, 5.8657, 5.64582, 5.81435, 5.44467", \
"5.37109, 5.18591, 5.5248, 5.21322, 5.43337", \
"5.84434, 5.9206, 5.47445, 5.87567, 5.84635", \
"12.2047, 12.1167, 12.3531, 12.0284, 12.2473");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("9.63673, 9.67498, 10.0059, 10.0038, 10.5331", \
"9.0659, 9.8903, 9.75703, 9.62208, 10.1253", \
"9.65078, 9.6374, 10.0092, 10.0052, 10.4682", \
"10.1804, 10.1137, 10.1572, 10.4927, 10.8511", \
"10.0909, 10.133, 10.7481, 11.594, 11.9202");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "(!B&CIN)|(B&!CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("4.54785, 4.58107, 4.56583, 4.57482, 4.52845", \
"4.62355, 4.63982, 4.58462, 4.53779, 4.41143", \
"4.77529, 4.56829, 4.52457, 4.64815, 4.3384", \
"4.62717, 4.78518, 4.63832, 4.58175, 4.42994", \
"5.41235, 5.3379, 5.28877, 5.36763, 5.11725");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("3.99514, 4.13866, 4.23705, 4.23729, 4.47752", \
"4.22587, 4.24867, 4.28397, 4.3574, 4.51429", \
"4.21445, 4.22594, 4.26331, 4.33767, 4.50959", \
"3.94474, 3.93457, 3.93327, 4.08762, 4.47036", \
"4.21811, 4.23562, 5.23775, 5.10162, 4.93907");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "(!A&!CIN)|(A&CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("4.29761, 4.436, 4.38175, 4.30568, 4.34555", \
"4.30383, 4.46529, 4.37693, 4.31823, 4.0797", \
"4.35015, 4.42609, 4.49613, 4.56668, 4.56113", \
"4.5723, 4.69855, 4.36453, 4.31055, 4.1798", \
"5.04437, 4.91288, 4.81935, 4.97338, 4.8038");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("6.94552, 6.95385, 6.97825, 7.03665, 9.50642", \
"8.201, 10.2117, 8.71682, 8.58322, 8.53297", \
"8.31182, 7.72575, 7.70605, 7.82982, 8.81652", \
"8.36475, 8.4255, 8.5079, 8.63742, 8.97637", \
"7.9923, 8.02132, 8.07427, 8.1837, 10.2485");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "(!A&CIN)|(A&!CIN)";
        rise_power (ul12_muxfa_1_energy) {
          values ("8.00996, 7.9129, 7.89069, 7.88949, 7.84765", \
"7.80027, 7.87117, 7.8094, 7.91546, 7.78687", \
"7.83407, 7.94647, 7.8336, 7.77894, 7.66049", \
"6.82662, 6.78297, 6.75091, 6.7982, 6.8207", \
"8.49632, 8.54617, 8.51077, 8.44722, 8.18954");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("3.50056, 3.49503, 3.9702, 3.89821, 3.86853", \
"3.87409, 3.97553, 3.98414, 3.9879, 4.2718", \
"3.82015, 3.77858, 3.72905, 3.94469, 4.16445", \
"3.91423, 3.87624, 3.44493, 4.0164, 4.20828", \
"3.51284, 3.52045, 3.54012, 3.57172, 4.56395");
        }
      }
      internal_power () {
        related_pin : "CIN";
        when : "(!A&!B)|(A&B)";
        rise_power (ul12_muxfa_1_energy) {
          values ("0.761177, 0.541305, 0.340852, -0.0205902, -0.774933", \
"0.78851, 0.578677, 0.311192, 0.0711298, -0.434035", \
"0.753637, 0.56403, 0.40169, -0.15314, -0.463093", \
"0.737277, 0.74408, 0.539517, -0.166135, -0.356035", \
"0.75342, 0.761965, 0.43031, -0.156883, -0.741928");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("2.91378, 2.9099, 2.95426, 3.08577, 3.38152", \
"2.95395, 2.96156, 3.00445, 3.12044, 3.39413", \
"2.74202, 2.82017, 2.96158, 3.14739, 3.43333", \
"2.96239, 2.98173, 3.06614, 3.2327, 3.54585", \
"4.33157, 4.31257, 4.41995, 4.94538, 5.15607");
        }
      }
      internal_power () {
        related_pin : "CIN";
        when : "(!A&B)|(A&!B)";
        rise_power (ul12_muxfa_1_energy) {
          values ("2.67572, 2.66235, 2.68935, 2.71625, 3.1786", \
"2.65475, 2.6651, 2.62542, 2.72899, 3.19382", \
"2.66762, 2.63865, 2.67585, 2.74734, 3.18757", \
"2.89617, 2.96502, 2.94032, 3.02166, 3.428", \
"4.09341, 4.07502, 4.22814, 4.31406, 4.4288");
        }
        fall_power (ul12_muxfa_1_energy) {
          values ("2.7316, 2.67897, 2.70943, 2.8759, 3.12882", \
"2.70447, 2.65289, 2.86197, 2.81723, 3.16475", \
"2.52823, 2.67708, 2.77134, 2.74509, 3.12802", \
"2.43538, 2.69088, 2.57227, 2.56363, 3.02689", \
"2.50099, 2.46861, 2.78102, 2.73125, 3.06065");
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
      capacitance : 1.77859;
      rise_capacitance : 1.7345;
      fall_capacitance : 1.82268;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction : input;
      capacitance : 1.80228;
      rise_capacitance : 1.82521;
      fall_capacitance : 1.77935;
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
          values ("5261.46, 7862.05, 13001, 21531.7, 38568.1", \
"5567.23, 8202.77, 13378.5, 21933.9, 38989.7", \
"7528.02, 10159.3, 15352.3, 23937, 41024.1", \
"14707.9, 17318.6, 22493.3, 31072.7, 48173.3", \
"41910.9, 46394.7, 52136, 60688.2, 77772");
        }
        rise_transition (ul12_nand2_1_delay) {
          values ("5116.42, 8579.87, 15502.3, 27035.5, 50105.8", \
"5120.35, 8579.76, 15501.4, 27037.1, 50105.6", \
"5120.55, 8580.82, 15503.1, 27037.5, 50107.2", \
"5151.89, 8587.29, 15506.7, 27039.1, 50105.6", \
"12105.9, 13284.1, 17462.1, 27260.5, 50108.6");
        }
        cell_fall (ul12_nand2_1_delay) {
          values ("899.575, 1287.99, 2061.65, 3346.56, 5917.25", \
"1403.69, 1800.46, 2570.86, 3857.87, 6429.28", \
"3394.38, 3784.23, 4559.43, 5847.64, 8419.37", \
"9881.04, 10708.7, 11828.8, 13147, 15695.5", \
"29889.9, 32995.3, 36674.4, 40384.4, 44991.1");
        }
        fall_transition (ul12_nand2_1_delay) {
          values ("772.876, 1273.57, 2284.68, 3976.84, 7363.8", \
"781.775, 1268.89, 2283.68, 3977.56, 7363.02", \
"833.515, 1283.99, 2284.95, 3978.27, 7365.8", \
"2321.51, 2585.62, 3057.66, 4271.31, 7377.31", \
"9115.1, 9626.92, 10305.7, 10976.1, 12134.9");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ul12_nand2_1_delay) {
          values ("6525.84, 9183.88, 14410.4, 23032.5, 40175.8", \
"6961.39, 9635.11, 14878.4, 23512, 40665.4", \
"8868.78, 11548.2, 16804.4, 25456.5, 42628.3", \
"16035, 18711.7, 23968.6, 32626.4, 49814.4", \
"44650.7, 48264.3, 53618, 62264.2, 79440.4");
        }
        rise_transition (ul12_nand2_1_delay) {
          values ("5862.44, 9392.54, 16398.5, 28018.1, 51195.6", \
"5863.05, 9392.59, 16398.2, 28019, 51193.1", \
"5862.1, 9390.17, 16395.9, 28016.7, 51196.8", \
"5866.12, 9397.42, 16398.8, 28018.6, 51192.2", \
"10557.7, 12519.1, 17544.9, 28125.2, 51207.6");
        }
        cell_fall (ul12_nand2_1_delay) {
          values ("1060.86, 1446.36, 2218.1, 3502.7, 6072.73", \
"1644.81, 2027.96, 2798.14, 4083.41, 6653.53", \
"3827.4, 4214.01, 4987.15, 6272.78, 8843.31", \
"11340.7, 11926.5, 12794.8, 14088.6, 16665.2", \
"35625.1, 37927.1, 40892.6, 44150.5, 48174.7");
        }
        fall_transition (ul12_nand2_1_delay) {
          values ("765.099, 1270.51, 2284.72, 3978.06, 7362.5", \
"765.642, 1268.35, 2282.97, 3976.99, 7363.72", \
"761.872, 1269.55, 2284.5, 3979.26, 7363.14", \
"1411.61, 1749.23, 2496.69, 4006.38, 7364.49", \
"5229.04, 6411.95, 7527.78, 8470.66, 10017.2");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ul12_nand2_1_energy) {
          values ("0.526984, 0.529699, 0.531524, 0.532704, 0.533794", \
"0.516044, 0.521909, 0.526979, 0.530249, 0.532944", \
"0.507619, 0.513169, 0.519869, 0.525564, 0.531244", \
"0.500624, 0.505334, 0.510684, 0.515609, 0.522544", \
"0.490809, 0.494694, 0.499589, 0.504129, 0.510194");
        }
        fall_power (ul12_nand2_1_energy) {
          values ("0.0278394, 0.0267675, 0.0260183, 0.0256042, 0.0253455", \
"0.013311, 0.0145254, 0.0152769, 0.0156511, 0.0158704", \
"0.00337198, 0.00707933, 0.00987638, 0.0114798, 0.0125118", \
"-0.0100409, -0.00482944, 0.000577701, 0.00463958, 0.00778698", \
"-0.021252, -0.0169036, -0.0117692, -0.00676279, -0.00133684");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ul12_nand2_1_energy) {
          values ("0.777582, 0.778152, 0.778887, 0.779392, 0.780142", \
"0.771027, 0.772972, 0.774997, 0.776522, 0.778142", \
"0.764617, 0.767262, 0.770537, 0.773692, 0.776742", \
"0.757037, 0.759717, 0.763272, 0.766547, 0.771192", \
"0.747802, 0.749547, 0.753047, 0.756507, 0.760992");
        }
        fall_power (ul12_nand2_1_energy) {
          values ("0.0164264, 0.0163618, 0.0163344, 0.0163143, 0.0163034", \
"0.015636, 0.0158752, 0.0160383, 0.0161237, 0.0161777", \
"0.0110789, 0.0120154, 0.0127816, 0.0132362, 0.0135396", \
"0.00575443, 0.00722538, 0.00879098, 0.00999943, 0.0109553", \
"0.00217583, 0.00341528, 0.00494473, 0.00645213, 0.00812398");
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
