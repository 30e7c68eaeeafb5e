`timescale 1ns / 1ps
module lib__inv (input A, output Y);
  assign Y = !A;
endmodule
module lib__nand2 (input A, input B, output Y);
  assign Y = !(A && B);
endmodule
module lib__dff (input CLK, input D, output reg Q);
  always @(posedge CLK) Q <= D;
endmodule
