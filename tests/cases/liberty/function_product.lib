library (garbled) {
  time_unit : "1ps";
  cell (AND2x1_garbled) {
    pin (Y) {
      direction : output;
      function : A*B;
    }
  }
}
