/*
hand written, small numbers only
*/
library (forms) {
  /* units as in the shipped files */
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, ff);
  type (bus4) {
    base_type : array;
    data_type : bit;
    bit_width : 4;
    bit_from : 3;
    bit_to : 0;
  }
  cell (NAND2x1_forms) {
    /* function left unquoted */
    area : 0.5;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      /* same as "!(A*B)" */
      function : !(A&B);
    }
  }
  cell (NAND2x2_forms) {
    area : 0.75;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : (A*B)';
    }
  }
  cell (AND2x1_forms) {
    area : 0.5;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : A&B;
    }
  }
  cell (BUF4x1_forms) {
    area : 1;
    bus (D) {
      bus_type : bus4;
      direction : input;
      pin (D[3:0]) {
        capacitance : 0.5;
      }
    }
    bus (Q) {
      bus_type : bus4;
      direction : output;
      function : "D";
    }
  }
}
/* end of forms */
