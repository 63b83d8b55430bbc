library (garbled) {
  cell (INVx1_garbled) {
    pin (Y) {
      timing () {
        cell_rise (delay_3x3) {
          index_1 ("1, 2, 4");
          values ("1, 2, 3" "4, 5, 6");
        }
      }
    }
  }
}
