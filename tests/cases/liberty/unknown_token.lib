library (garbled) {
  time_unit : "1ps";
  cell (INVx1_garbled) {
    area = 0.5;
  }
}
