/* hand written: the pins of bundle D take their direction from it */
library (bundles) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  cell (DFFx2_bundles) {
    area : 0.2;
    pin (CLK) {
      direction : input;
      clock : true;
    }
    bundle (D) {
      members (D0, D1);
      direction : input;
      pin (D0) {
        capacitance : 0.5;
      }
      pin (D1) {
        capacitance : 0.5;
      }
    }
    bundle (Q) {
      members (Q0, Q1);
      pin (Q0) {
        direction : output;
      }
      pin (Q1) {
      }
    }
  }
}
