/* hand written: a cell with no library around it */
cell (INVx1_probe) {
  area : 0.04;
  pin (A) {
    direction : input;
    capacitance : 0.5;
  }
  pin (Y) {
    direction : output;
    function : "(!A)";
  }
}
