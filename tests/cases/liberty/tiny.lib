/* hand written, small numbers only */
library (tiny) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_map (VDD, 0.7);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 4");
    index_2 ("10, 20, 40");
  }
  cell (INVx1_tiny) {
    area : 0.5
    pin (A) {
      direction : input;
      capacitance : 0.25;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          values ( \
            "1, 2, 4", \
            "3, 5, 9", \
            "7, 11, 20" \
          );
        }
      }
    }
  }
  cell (BUFx1_tiny) {
    area : 0.75;
    pin (A) {
      direction : input;
    }
  }
}
