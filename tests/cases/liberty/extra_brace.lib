library (garbled) {
  time_unit : "1ps";
  cell (INVx1_garbled) {
    area : 0.5;
    }
  }
  cell (BUFx1_garbled) {
    area : 0.75;
  }
}
