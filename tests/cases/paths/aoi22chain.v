module aoi22chain(a, a1_odd, a2_odd, b2_odd, a1_even, a2_even, b2_even, y);
  input a;
  wire a;
  input a1_odd;
  wire a1_odd;
  input a2_odd;
  wire a2_odd;
  input b2_odd;
  wire b2_odd;
  input a1_even;
  wire a1_even;
  input a2_even;
  wire a2_even;
  input b2_even;
  wire b2_even;
  output y;
  wire y;
  wire _0_;
  wire _1_;
  wire _2_;
  wire _3_;
  wire _4_;
  wire _5_;
  wire _6_;
  INVx1 _7_ (
    .A(a),
    .Y(_0_)
  );
  AOI22xp5 _8_ (
    .A1(a1_odd),
    .A2(a2_odd),
    .B1(_0_),
    .B2(b2_odd),
    .Y(_1_)
  );
  AOI22xp5 _9_ (
    .A1(a1_even),
    .A2(a2_even),
    .B1(_1_),
    .B2(b2_even),
    .Y(_2_)
  );
  AOI22xp5 _10_ (
    .A1(a1_odd),
    .A2(a2_odd),
    .B1(_2_),
    .B2(b2_odd),
    .Y(_3_)
  );
  AOI22xp5 _11_ (
    .A1(a1_even),
    .A2(a2_even),
    .B1(_3_),
    .B2(b2_even),
    .Y(_4_)
  );
  AOI22xp5 _12_ (
    .A1(a1_odd),
    .A2(a2_odd),
    .B1(_4_),
    .B2(b2_odd),
    .Y(_5_)
  );
  AOI22xp5 _13_ (
    .A1(a1_even),
    .A2(a2_even),
    .B1(_5_),
    .B2(b2_even),
    .Y(_6_)
  );
  INVx1 _14_ (
    .A(_6_),
    .Y(y)
  );
endmodule
