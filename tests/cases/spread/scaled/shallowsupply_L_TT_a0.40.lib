library (shallowsupply_L_TT_a0.40) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  nom_voltage : 0.292;
  nom_temperature : 25;
  voltage_map (VDD, 0.292);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_3x3_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("8, 16, 40");
    index_2 ("0.5, 1, 2");
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.08748;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3_1) {
          index_1 ("8, 16, 40");
          index_2 ("0.5, 1, 2");
          values ( \
            "24.28, 39.03, 68.08", \
            "27.51, 42.56, 72.05", \
            "36.42, 52.09, 82.45" \
          );
        }
        rise_transition (delay_template_3x3_1) {
          index_1 ("8, 16, 40");
          index_2 ("0.5, 1, 2");
          values ( \
            "35.66, 56.91, 98.96", \
            "39.77, 61.32, 103.8", \
            "51.32, 73.49, 116.8" \
          );
        }
        cell_fall (delay_template_3x3_1) {
          index_1 ("8, 16, 40");
          index_2 ("0.5, 1, 2");
          values ( \
            "19.46, 31.71, 55.76", \
            "22.37, 34.92, 59.41", \
            "30.32, 43.49, 68.85" \
          );
        }
        fall_transition (delay_template_3x3_1) {
          index_1 ("8, 16, 40");
          index_2 ("0.5, 1, 2");
          values ( \
            "30.34, 48.59, 84.64", \
            "34.13, 52.68, 89.17", \
            "44.72, 63.89, 101.2" \
          );
        }
      }
    }
  }
  cell (NAND2xp33_ASAP7_75t_L) {
    area : 0.08748;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "(!(A * B))";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3_1) {
          index_1 ("8, 16, 40");
          index_2 ("0.5, 1, 2");
          values ( \
            "27.28, 42.03, 71.08", \
            "30.51, 45.56, 75.05", \
            "39.42, 55.09, 85.45" \
          );
        }
        rise_transition (delay_template_3x3_1) {
          index_1 ("8, 16, 40");
          index_2 ("0.5, 1, 2");
          values ( \
            "38.66, 59.91, 102", \
            "42.77, 64.32, 106.8", \
            "54.32, 76.49, 119.8" \
          );
        }
        cell_fall (delay_template_3x3_1) {
          index_1 ("8, 16, 40");
          index_2 ("0.5, 1, 2");
          values ( \
            "22.46, 34.71, 58.76", \
            "25.37, 37.92, 62.41", \
            "33.32, 46.49, 71.85" \
          );
        }
        fall_transition (delay_template_3x3_1) {
          index_1 ("8, 16, 40");
          index_2 ("0.5, 1, 2");
          values ( \
            "33.34, 51.59, 87.64", \
            "37.13, 55.68, 92.17", \
            "47.72, 66.89, 104.2" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3_1) {
          index_1 ("8, 16, 40");
          index_2 ("0.5, 1, 2");
          values ( \
            "30.28, 45.03, 74.08", \
            "33.51, 48.56, 78.05", \
            "42.42, 58.09, 88.45" \
          );
        }
        rise_transition (delay_template_3x3_1) {
          index_1 ("8, 16, 40");
          index_2 ("0.5, 1, 2");
          values ( \
            "41.66, 62.91, 105", \
            "45.77, 67.32, 109.8", \
            "57.32, 79.49, 122.8" \
          );
        }
        cell_fall (delay_template_3x3_1) {
          index_1 ("8, 16, 40");
          index_2 ("0.5, 1, 2");
          values ( \
            "25.46, 37.71, 61.76", \
            "28.37, 40.92, 65.41", \
            "36.32, 49.49, 74.85" \
          );
        }
        fall_transition (delay_template_3x3_1) {
          index_1 ("8, 16, 40");
          index_2 ("0.5, 1, 2");
          values ( \
            "36.34, 54.59, 90.64", \
            "40.13, 58.68, 95.17", \
            "50.72, 69.89, 107.2" \
          );
        }
      }
    }
  }
  cell (NAND3xp33_ASAP7_75t_L) {
    area : 0.08748;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.5;
    }
    pin (C) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "(!((A * B) * C))";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3_1) {
          index_1 ("8, 16, 40");
          index_2 ("0.5, 1, 2");
          values ( \
            "30.28, 45.03, 74.08", \
            "33.51, 48.56, 78.05", \
            "42.42, 58.09, 88.45" \
          );
        }
        rise_transition (delay_template_3x3_1) {
          index_1 ("8, 16, 40");
          index_2 ("0.5, 1, 2");
          values ( \
            "41.66, 62.91, 105", \
            "45.77, 67.32, 109.8", \
            "57.32, 79.49, 122.8" \
          );
        }
        cell_fall (delay_template_3x3_1) {
          index_1 ("6, 12, 30");
          index_2 ("0.5, 1, 2");
          values ( \
            "24.68, 36.82, 60.74", \
            "26.94, 39.36, 63.65", \
            "33.09, 46.03, 71.07" \
          );
        }
        fall_transition (delay_template_3x3_1) {
          index_1 ("6, 12, 30");
          index_2 ("0.5, 1, 2");
          values ( \
            "35.34, 53.48, 89.4", \
            "38.26, 56.68, 92.97", \
            "46.39, 65.33, 102.4" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3_1) {
          index_1 ("8, 16, 40");
          index_2 ("0.5, 1, 2");
          values ( \
            "33.28, 48.03, 77.08", \
            "36.51, 51.56, 81.05", \
            "45.42, 61.09, 91.45" \
          );
        }
        rise_transition (delay_template_3x3_1) {
          index_1 ("8, 16, 40");
          index_2 ("0.5, 1, 2");
          values ( \
            "44.66, 65.91, 108", \
            "48.77, 70.32, 112.8", \
            "60.32, 82.49, 125.8" \
          );
        }
        cell_fall (delay_template_3x3_1) {
          index_1 ("8, 16, 40");
          index_2 ("0.5, 1, 2");
          values ( \
            "28.46, 40.71, 64.76", \
            "31.37, 43.92, 68.41", \
            "39.32, 52.49, 77.85" \
          );
        }
        fall_transition (delay_template_3x3_1) {
          index_1 ("8, 16, 40");
          index_2 ("0.5, 1, 2");
          values ( \
            "39.34, 57.59, 93.64", \
            "43.13, 61.68, 98.17", \
            "53.72, 72.89, 110.2" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3_1) {
          index_1 ("8, 16, 40");
          index_2 ("0.5, 1, 2");
          values ( \
            "36.28, 51.03, 80.08", \
            "39.51, 54.56, 84.05", \
            "48.42, 64.09, 94.45" \
          );
        }
        rise_transition (delay_template_3x3_1) {
          index_1 ("8, 16, 40");
          index_2 ("0.5, 1, 2");
          values ( \
            "47.66, 68.91, 111", \
            "51.77, 73.32, 115.8", \
            "63.32, 85.49, 128.8" \
          );
        }
        cell_fall (delay_template_3x3_1) {
          index_1 ("8, 16, 40");
          index_2 ("0.5, 1, 2");
          values ( \
            "31.46, 43.71, 67.76", \
            "34.37, 46.92, 71.41", \
            "42.32, 55.49, 80.85" \
          );
        }
        fall_transition (delay_template_3x3_1) {
          index_1 ("8, 16, 40");
          index_2 ("0.5, 1, 2");
          values ( \
            "42.34, 60.59, 96.64", \
            "46.13, 64.68, 101.2", \
            "56.72, 75.89, 113.2" \
          );
        }
      }
    }
  }
}
