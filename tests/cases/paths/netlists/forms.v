/* the forms that yosys write_verilog -noattr gives a mapped netlist, with escaped names, constants and assigns */

module other(a, y);
  input a;
  wire a;
  output y;
  wire y;
  always @(a) y = a;
endmodule

module forms(\a.b , c, y, z, \out[0] );
  input [1:0] \a.b ;
  wire [1:0] \a.b ;
  input c;
  wire c;
  output [2:0] y;
  wire [2:0] y;
  output [1:0] z;
  wire [1:0] z;
  output \out[0] ;
  wire \out[0] ;
  wire \n$1 ;
  wire [3:0] w;
  wire low;
  // w[3] is declared and never used
  INVx1_ASAP7_75t_L \u/inv[0]  (
    .A(\a.b [0]),
    .Y(\n$1 )
  );
  NAND3xp33_ASAP7_75t_L _1_ (
    .A(1'h1),
    .B(c),
    .C(\a.b [1]),
    .Y(w[2])
  );
  TIELOx1_ASAP7_75t_L _2_ (
    .L(low)
  );
  assign y = { w[2], \n$1 , low };
  assign z[1:0] = \a.b [1:0];
  assign w[1:0] = 2'h2, \out[0]  = w[1];
endmodule

module ansi(input [0:1] a, input c, output y, output [1:0] z);
  NAND2xp33_ASAP7_75t_L u1 (.A(a[0]), .B(c), .Y(y));
  assign z = { 1'b1, a[1] };
endmodule
