module tied (
    input  [1:0] a,
    output       y,
    output       low
);
    assign y   = a[0] & a[1];
    assign low = 1'b0;
endmodule
