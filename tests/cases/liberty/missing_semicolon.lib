library (garbled) {
  time_unit : "1ps";
  cell (INVx1_garbled) {
    pin (A) {
      direction : input capacitance : 0.25;
    }
  }
}
