module chain(a, b, c, y);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  output y;
  wire y;
  wire _0_;
  wire _1_;
  wire _2_;
  INVx1_ASAP7_75t_L _3_ (
    .A(a),
    .Y(_0_)
  );
  NAND2xp33_ASAP7_75t_L _4_ (
    .A(_0_),
    .B(b),
    .Y(_1_)
  );
  INVx1_ASAP7_75t_L _5_ (
    .A(_1_),
    .Y(_2_)
  );
  NAND2xp33_ASAP7_75t_L _6_ (
    .A(c),
    .B(_2_),
    .Y(y)
  );
endmodule
