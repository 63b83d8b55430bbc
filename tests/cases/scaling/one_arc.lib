library (one_arc) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  cell (INVx1_ASAP7_75t_L) {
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
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("10, 20");
          index_2 ("1, 2");
          values ("11, 12", "13, 14");
        }
        rise_transition (delay_template_2x2) {
          index_1 ("10, 20");
          index_2 ("1, 2");
          values ("21, 22", "23, 24");
        }
        cell_fall (delay_template_2x2) {
          index_1 ("10, 20");
          index_2 ("1, 2");
          values ("31, 32", "33, 34");
        }
        fall_transition (delay_template_2x2) {
          index_1 ("10, 20");
          index_2 ("1, 2");
          values ("41, 42", "43, 44");
        }
      }
    }
  }
}
