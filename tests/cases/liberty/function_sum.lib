library (garbled) {
  time_unit : "1ps";
  cell (OR2x1_garbled) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : A+B;
    }
  }
}
