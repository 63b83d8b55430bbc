module cmpmux4 (
    input  [3:0] a,
    input  [3:0] b,
    output [3:0] y,
    output       gt
);
    assign gt = a > b;
    assign y  = gt ? a : b;
endmodule
