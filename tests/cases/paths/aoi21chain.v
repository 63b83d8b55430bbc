module aoi21chain(a, a1_odd, a2_odd, a1_even, a2_even, y);
  input a;
  wire a;
  input a1_odd;
  wire a1_odd;
  input a2_odd;
  wire a2_odd;
  input a1_even;
  wire a1_even;
  input a2_even;
  wire a2_even;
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
  AOI21xp5 _8_ (
    .A1(a1_odd),
    .A2(a2_odd),
    .B(_0_),
    .Y(_1_)
  );
  AOI21xp5 _9_ (
    .A1(a1_even),
    .A2(a2_even),
    .B(_1_),
    .Y(_2_)
  );
  AOI21xp5 _10_ (
    .A1(a1_odd),
    .A2(a2_odd),
    .B(_2_),
    .Y(_3_)
  );
  AOI21xp5 _11_ (
    .A1(a1_even),
    .A2(a2_even),
    .B(_3_),
    .Y(_4_)
  );
  AOI21xp5 _12_ (
    .A1(a1_odd),
    .A2(a2_odd),
    .B(_4_),
    .Y(_5_)
  );
  AOI21xp5 _13_ (
    .A1(a1_even),
    .A2(a2_even),
    .B(_5_),
    .Y(_6_)
  );
  INVx1 _14_ (
    .A(_6_),
    .Y(y)
  );
endmodule
