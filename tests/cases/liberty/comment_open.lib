library (garbled) {
  time_unit : "1ps";
  cell (INVx1_garbled) {
    pin (A) {
      /* never closed
      direction : input;
    }
  }
}
