library (shallowsupply_L_TT_base) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  default_fanout_load : 1;
  default_max_transition : 320;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.7;
    vimin : 0;
    vimax : 0.7;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.7;
    vomin : 0;
    vomax : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_template_5x4_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 320");
    index_2 ("0.72, 1.44, 5.76, 46.08");
  }
  lu_table_template (delay_template_5x4_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 320");
    index_2 ("0.36, 0.72, 5.76, 23.04");
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      output_voltage : default_VDD_VSS_output;
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x4_1) {
          index_1 ("5, 10, 20, 40, 320");
          index_2 ("0.72, 1.44, 5.76, 46.08");
          values ( \
            "5.58799, 8.08784, 22.6882, 157.775", \
            "6.89196, 9.37233, 23.9942, 159.115", \
            "9.0319, 12.0318, 26.6635, 161.798", \
            "11.9839, 16.0014, 32.1071, 167.181", \
            "31.8447, 41.3117, 78.7636, 244.172" \
          );
        }
        rise_transition (delay_template_5x4_1) {
          index_1 ("5, 10, 20, 40, 320");
          index_2 ("0.72, 1.44, 5.76, 46.08");
          values ( \
            "7.61845, 12.9502, 45.4408, 348.767", \
            "8.49855, 13.4476, 45.4444, 348.767", \
            "10.8492, 15.3353, 45.8537, 348.766", \
            "15.1523, 20.1274, 48.5751, 348.78", \
            "49.073, 60.0739, 105.136, 376.024" \
          );
        }
        cell_fall (delay_template_5x4_1) {
          index_1 ("5, 10, 20, 40, 320");
          index_2 ("0.72, 1.44, 5.76, 46.08");
          values ( \
            "4.99, 7.09753, 19.4481, 133.939", \
            "6.19086, 8.31413, 20.6806, 135.196", \
            "7.79741, 10.6081, 23.2005, 137.714", \
            "9.79938, 13.6002, 28.2885, 142.761", \
            "16.1137, 25.4192, 61.7541, 214.68" \
          );
        }
        fall_transition (delay_template_5x4_1) {
          index_1 ("5, 10, 20, 40, 320");
          index_2 ("0.72, 1.44, 5.76, 46.08");
          values ( \
            "6.10135, 10.1966, 35.8123, 274.952", \
            "7.01749, 10.8367, 35.8224, 274.953", \
            "9.50164, 12.8908, 36.5044, 274.952", \
            "13.3269, 17.5698, 39.6484, 274.975", \
            "48.8127, 58.3077, 95.2474, 308.158" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.639231;
      rise_capacitance : 0.639231;
      fall_capacitance : 0.637624;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
    }
  }
  cell (NAND2xp33_ASAP7_75t_L) {
    area : 0.05832;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (Y) {
      direction : output;
      function : "!A + !B";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      output_voltage : default_VDD_VSS_output;
      max_capacitance : 23.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x4_2) {
          index_1 ("5, 10, 20, 40, 320");
          index_2 ("0.36, 0.72, 5.76, 23.04");
          values ( \
            "9.47816, 13.1706, 63.8355, 237.04", \
            "10.742, 14.4411, 65.1538, 238.374", \
            "13.4722, 17.1314, 67.8246, 241.057", \
            "18.147, 22.5462, 73.2679, 246.451", \
            "54.3815, 63.8935, 146.546, 324.047" \
          );
        }
        rise_transition (delay_template_5x4_2) {
          index_1 ("5, 10, 20, 40, 320");
          index_2 ("0.36, 0.72, 5.76, 23.04");
          values ( \
            "14.4349, 22.5127, 135.666, 523.413", \
            "14.8184, 22.6271, 135.667, 523.411", \
            "16.4589, 23.865, 135.666, 523.412", \
            "20.8389, 27.6541, 135.849, 523.41", \
            "59.0128, 71.7623, 184.433, 538.817" \
          );
        }
        cell_fall (delay_template_5x4_2) {
          index_1 ("5, 10, 20, 40, 320");
          index_2 ("0.36, 0.72, 5.76, 23.04");
          values ( \
            "6.67204, 9.29817, 45.621, 169.99", \
            "7.44369, 10.0809, 46.4398, 170.814", \
            "8.55892, 11.5284, 47.995, 172.372", \
            "9.8934, 13.5003, 51.0944, 175.478", \
            "5.90392, 14.829, 82.4135, 219.339" \
          );
        }
        fall_transition (delay_template_5x4_2) {
          index_1 ("5, 10, 20, 40, 320");
          index_2 ("0.36, 0.72, 5.76, 23.04");
          values ( \
            "9.28199, 14.9003, 93.895, 364.78", \
            "9.76213, 15.202, 93.8943, 364.78", \
            "11.2287, 16.3392, 93.9076, 364.785", \
            "14.5508, 19.7749, 94.7125, 364.802", \
            "52.3647, 60.4441, 138.525, 384.172" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x4_2) {
          index_1 ("5, 10, 20, 40, 320");
          index_2 ("0.36, 0.72, 5.76, 23.04");
          values ( \
            "8.68049, 12.5026, 63.3977, 236.637", \
            "9.8465, 13.6578, 64.691, 237.975", \
            "12.5022, 16.2232, 67.3, 240.645", \
            "16.5575, 21.3555, 72.634, 246.003", \
            "47.8858, 58.6536, 144.823, 323.221" \
          );
        }
        rise_transition (delay_template_5x4_2) {
          index_1 ("5, 10, 20, 40, 320");
          index_2 ("0.36, 0.72, 5.76, 23.04");
          values ( \
            "12.4767, 20.5535, 133.608, 521.26", \
            "12.788, 20.5771, 133.61, 521.258", \
            "14.6374, 21.8736, 133.623, 521.254", \
            "19.2989, 25.8644, 133.709, 521.253", \
            "56.5311, 69.6891, 182.969, 536.608" \
          );
        }
        cell_fall (delay_template_5x4_2) {
          index_1 ("5, 10, 20, 40, 320");
          index_2 ("0.36, 0.72, 5.76, 23.04");
          values ( \
            "6.58935, 9.25519, 45.6356, 170.013", \
            "7.68575, 10.3606, 46.7829, 171.171", \
            "9.47001, 12.6462, 49.1078, 173.495", \
            "11.4585, 15.7235, 53.8102, 178.162", \
            "13.083, 23.4737, 102.635, 244.843" \
          );
        }
        fall_transition (delay_template_5x4_2) {
          index_1 ("5, 10, 20, 40, 320");
          index_2 ("0.36, 0.72, 5.76, 23.04");
          values ( \
            "9.2634, 14.8976, 93.8951, 364.78", \
            "10.0095, 15.2608, 93.8983, 364.781", \
            "12.3053, 17.1072, 93.909, 364.782", \
            "16.6956, 21.9435, 94.8251, 364.789", \
            "55.9112, 66.2107, 153.493, 393.096" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.345963;
      rise_capacitance : 0.345963;
      fall_capacitance : 0.342527;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
    }
    pin (B) {
      direction : input;
      capacitance : 0.366329;
      rise_capacitance : 0.365917;
      fall_capacitance : 0.366329;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_voltage : default_VDD_VSS_input;
    }
  }
}
