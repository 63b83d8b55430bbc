`timescale 1ns / 1ps

module adder4_tb;
    reg  [3:0] a;
    reg  [3:0] b;
    reg        ci;
    wire [3:0] s;
    wire       co;
    integer    vector;
    integer    errors;

    adder4 dut (.a(a), .b(b), .ci(ci), .s(s), .co(co));

    initial begin
        errors = 0;
        for (vector = 0; vector < 512; vector = vector + 1) begin
            {ci, b, a} = vector;
            #1;
            if ({co, s} !== a + b + ci) begin
                errors = errors + 1;
                $display("mismatch a=%0d b=%0d ci=%0d gives s=%0d co=%0d", a, b, ci, s, co);
            end
        end
        $display("vectors %0d errors %0d", vector, errors);
        $finish;
    end
endmodule
