module INVx1_ASAP7_75t_L (input A, output Y);
    assign Y = ~A;
endmodule

module BUFx8_ASAP7_75t_L (input A, output Y);
    assign Y = A;
endmodule

module NAND2xp33_ASAP7_75t_L (input A, input B, output Y);
    assign Y = ~(A & B);
endmodule

module NAND3xp33_ASAP7_75t_L (input A, input B, input C, output Y);
    assign Y = ~(A & B & C);
endmodule
