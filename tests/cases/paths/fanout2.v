module fanout2 (
    input  a,
    input  b,
    input  c,
    input  d,
    output y0,
    output y1
);
    assign y0 = ~(a & b);
    assign y1 = ~(~c & d);
endmodule
