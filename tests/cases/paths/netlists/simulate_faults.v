/* each module reads, and holds one fault that the simulation refuses */

module foreign(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  NOR2xp33_ASAP7_75t_L _0_ (
    .A(a),
    .B(b),
    .Y(y)
  );
endmodule

module loop(a, y);
  input a;
  wire a;
  output y;
  wire y;
  wire _0_;
  NAND2xp33_ASAP7_75t_L _1_ (
    .A(a),
    .B(y),
    .Y(_0_)
  );
  INVx1_ASAP7_75t_L _2_ (
    .A(_0_),
    .Y(y)
  );
endmodule

module assign_loop(a, y);
  input a;
  wire a;
  output y;
  wire y;
  wire _0_;
  INVx1_ASAP7_75t_L _1_ (
    .A(_0_),
    .Y(y)
  );
  assign _0_ = y;
endmodule

module double(a, y);
  input a;
  wire a;
  output y;
  wire y;
  INVx1_ASAP7_75t_L _0_ (
    .A(a),
    .Y(y)
  );
  INVx1_ASAP7_75t_L _1_ (
    .A(a),
    .Y(y)
  );
endmodule

module assign_on_output(a, y);
  input a;
  wire a;
  output y;
  wire y;
  INVx1_ASAP7_75t_L _0_ (
    .A(a),
    .Y(y)
  );
  assign y = a;
endmodule

module driven_input(a, y);
  input a;
  wire a;
  output y;
  wire y;
  INVx1_ASAP7_75t_L _0_ (
    .A(y),
    .Y(a)
  );
endmodule

module undriven(a, y);
  input a;
  wire a;
  output y;
  wire y;
  wire _0_;
  NAND2xp33_ASAP7_75t_L _1_ (
    .A(a),
    .B(_0_),
    .Y(y)
  );
endmodule

module open_output(a, y);
  input a;
  wire a;
  output [1:0] y;
  wire [1:0] y;
  INVx1_ASAP7_75t_L _0_ (
    .A(a),
    .Y(y[0])
  );
endmodule

module unconnected(a, y);
  input a;
  wire a;
  output y;
  wire y;
  NAND2xp33_ASAP7_75t_L _0_ (
    .A(a),
    .B(),
    .Y(y)
  );
endmodule

module stray_pin(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  INVx1_ASAP7_75t_L _0_ (
    .A(a),
    .C(b),
    .Y(y)
  );
endmodule

module tied_output(a, y);
  input a;
  wire a;
  output y;
  wire y;
  INVx1_ASAP7_75t_L _0_ (
    .A(a),
    .Y(1'h0)
  );
  assign y = a;
endmodule

module wide(a, y);
  input [16:0] a;
  wire [16:0] a;
  output y;
  wire y;
  assign y = a[16];
endmodule
