library (paths_cells) {
  time_unit : "1ps";
  cell (INVx1_ASAP7_75t_L) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (NAND2xp33_ASAP7_75t_L) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "(!A) + (!B)";
    }
  }
  cell (NAND3xp33_ASAP7_75t_L) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (C) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "(!A) + (!B) + (!C)";
    }
  }
  cell (TIELOx1_ASAP7_75t_L) {
    pin (L) {
      direction : output;
      function : "0";
    }
  }
}
