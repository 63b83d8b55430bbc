/* each module holds one fault that the reader refuses */

module positional(a, y);
  input a;
  wire a;
  output y;
  wire y;
  INVx1_ASAP7_75t_L _0_ (a, y);
endmodule

module bus_pin(a, y);
  input [1:0] a;
  wire [1:0] a;
  output y;
  wire y;
  INVx1_ASAP7_75t_L _0_ (
    .A(a),
    .Y(y)
  );
endmodule

module net_twice(a, y);
  input a;
  wire a;
  output y;
  wire y;
  NAND2xp33_ASAP7_75t_L _0_ (
    .A(a),
    .B(a),
    .Y(y)
  );
endmodule

module pin_twice(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  INVx1_ASAP7_75t_L _0_ (
    .A(a),
    .A(b),
    .Y(y)
  );
endmodule

module garbled(a, y);
  input a;
  wire a;
  output y;
  wire y;
  INVx1_ASAP7_75t_L _0_ (
    .A(a) % .Y(y)
  );
endmodule

module comma(a, y);
  input a;
  wire a;
  output y;
  wire y;
  INVx1_ASAP7_75t_L _0_ (
    .A(a)
    .Y(y)
  );
endmodule

module behaviour(a, y);
  input a;
  wire a;
  output y;
  reg y;
  always @(a) y = a;
endmodule

module undeclared(a, y);
  input a;
  wire a;
  output y;
  wire y;
  assign y = b;
endmodule

module widths(a, y);
  input [1:0] a;
  wire [1:0] a;
  output y;
  wire y;
  assign y = a;
endmodule

module assigned_twice(a, y);
  input [1:0] a;
  wire [1:0] a;
  output y;
  wire y;
  assign y = a[0];
  assign y = a[1];
endmodule

module unknown(a, y);
  input a;
  wire a;
  output y;
  wire y;
  assign y = 1'hx;
endmodule

module escaped_bit(a, y);
  input [1:0] a;
  wire [1:0] a;
  output y;
  wire y;
  wire \a[1] ;
  assign y = \a[1] ;
endmodule

module inout_port(a, y);
  inout a;
  wire a;
  output y;
  wire y;
  assign y = a;
endmodule

module twice(a, y);
  input a;
  wire a;
  output y;
  wire y;
  assign y = a;
endmodule

module twice(a, y);
  input a;
  wire a;
  output y;
  wire y;
  assign y = a;
endmodule
