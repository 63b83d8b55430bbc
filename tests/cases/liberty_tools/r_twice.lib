/* hand written: INVx1_ASAP7_75t_R stands twice */
library (shallowsupply_R_TT_base) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_template_2x2_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20");
    index_2 ("0.5, 2");
  }
  lu_table_template (delay_template_2x3_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 40");
    index_2 ("0.5, 1, 4");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    pin (A) {
      direction : input;
      capacitance : 0.52;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2_1) {
          index_1 ("5, 20");
          index_2 ("0.5, 2");
          values ( \
            "10, 16", \
            "13, 21" \
          );
        }
        cell_fall (delay_template_2x2_1) {
          values ( \
            "8, 12", \
            "11, 17" \
          );
        }
      }
    }
  }
  cell (NAND2xp33_ASAP7_75t_R) {
    area : 0.08748;
    pin (A) {
      direction : input;
      capacitance : 0.47;
    }
    pin (B) {
      direction : input;
      capacitance : 0.49;
    }
    pin (Y) {
      direction : output;
      function : "(!(A B))";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x3_2) {
          values ( \
            "14, 19, 40", \
            "20, 26, 51" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x3_2) {
          values ( \
            "15, 21, 43", \
            "22, 28, 55" \
          );
        }
      }
    }
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    pin (A) {
      direction : input;
      capacitance : 0.52;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2_1) {
          index_1 ("5, 20");
          index_2 ("0.5, 2");
          values ( \
            "10, 16", \
            "13, 21" \
          );
        }
        cell_fall (delay_template_2x2_1) {
          values ( \
            "8, 12", \
            "11, 17" \
          );
        }
      }
    }
  }
}
