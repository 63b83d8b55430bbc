/* hand written: pin A has no direction */
library (probe) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_voltage : 0.7;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20");
    index_2 ("0.5, 1, 4");
  }
  power_lut_template (passive_3) {
    variable_1 : input_transition_time;
    index_1 ("5, 10, 20");
  }
  cell (INVx1_probe) {
    area : 0.04;
    pin (A) {
      capacitance : 0.5;
      internal_power () {
        rise_power (passive_3) {
          values ("1, 2, 3");
        }
        fall_power (passive_3) {
          values ("1, 2, 3");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x3) {
          index_1 ("5, 20");
          values ( \
            "10, 16, 30", \
            "13, 21, 40" \
          );
        }
        rise_transition (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
        cell_fall (delay_2x3) {
          values ( \
            "8, 12, 20", \
            "11, 17, 30" \
          );
        }
        fall_transition (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
}
