module adder4 (
    input  [3:0] a,
    input  [3:0] b,
    input        ci,
    output [3:0] s,
    output       co
);
    wire [4:0] carry;

    assign carry[0] = ci;

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : bit_slice
            assign s[i] = a[i] ^ b[i] ^ carry[i];
            assign carry[i + 1] = (a[i] & b[i]) | (carry[i] & (a[i] ^ b[i]));
        end
    endgenerate

    assign co = carry[4];
endmodule
