/* hand written, small numbers only */
library (comments) {
  /* units as in the shipped files */
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("10, 20, 40");
  }
  /* the inverter comes first */
  cell (INVx1_comments) {
    area : 0.5;
    pin (A) {
      direction : input;
      capacitance : 0.25;
    }
    pin (Y) {
      direction : output;
      function : !A;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("1.5, 3");
          index_2 ("10, 20, 40");
          /* rows follow index_1 */
          values ( \
            "1, 2, 4", \
            "3, 5, 9" \
          );
        }
      }
    }
  }
  cell (BUFx1_comments) {
    area : 0.75;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
    }
  }
  /* after the last cell */
}
/* after the library */
