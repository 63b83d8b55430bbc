// a port, one INVx1 that drives one NAND2xp33 A input with B high, and y; make paths adds one INVx1 on y
module invnand2(a, y);
  input a;
  wire a;
  output y;
  wire y;
  wire _0_;
  INVx1 i0 (
    .A(a),
    .Y(_0_)
  );
  NAND2xp33 g1 (
    .A(_0_),
    .B(1'b1),
    .Y(y)
  );
endmodule
