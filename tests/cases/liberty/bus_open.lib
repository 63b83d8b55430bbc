library (garbled) {
  time_unit : "1ps";
  cell (BUF4x1_garbled) {
    bus (D) {
      pin (D[3:0) {
        direction : input;
      }
    }
  }
}
