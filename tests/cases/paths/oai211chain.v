module oai211chain(a, a1_odd, a2_odd, c_odd, a1_even, a2_even, c_even, y);
  input a;
  wire a;
  input a1_odd;
  wire a1_odd;
  input a2_odd;
  wire a2_odd;
  input c_odd;
  wire c_odd;
  input a1_even;
  wire a1_even;
  input a2_even;
  wire a2_even;
  input c_even;
  wire c_even;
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
  OAI211xp5 _8_ (
    .A1(a1_odd),
    .A2(a2_odd),
    .B(_0_),
    .C(c_odd),
    .Y(_1_)
  );
  OAI211xp5 _9_ (
    .A1(a1_even),
    .A2(a2_even),
    .B(_1_),
    .C(c_even),
    .Y(_2_)
  );
  OAI211xp5 _10_ (
    .A1(a1_odd),
    .A2(a2_odd),
    .B(_2_),
    .C(c_odd),
    .Y(_3_)
  );
  OAI211xp5 _11_ (
    .A1(a1_even),
    .A2(a2_even),
    .B(_3_),
    .C(c_even),
    .Y(_4_)
  );
  OAI211xp5 _12_ (
    .A1(a1_odd),
    .A2(a2_odd),
    .B(_4_),
    .C(c_odd),
    .Y(_5_)
  );
  OAI211xp5 _13_ (
    .A1(a1_even),
    .A2(a2_even),
    .B(_5_),
    .C(c_even),
    .Y(_6_)
  );
  INVx1 _14_ (
    .A(_6_),
    .Y(y)
  );
endmodule
