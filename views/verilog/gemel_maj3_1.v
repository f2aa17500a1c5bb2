// gemel_maj3_1: three-input majority, X = A.B + A.C + B.C (functional model).
// Hand-kept until the Verilog writer of the characterisation step generates this view.
`timescale 1ns / 1ps
`default_nettype none
module gemel_maj3_1 (
    input  wire A,
    input  wire B,
    input  wire C,
    output wire X
);
  assign X = (A & B) | (A & C) | (B & C);
endmodule
`default_nettype wire
