// rut_gg_1: written by rutile verilog from lib/rutile_typ_1p20V_25C.lib. Do not edit.
`timescale 1ns/1ps
`celldefine
module rut_gg_1 (A, B, Y);
  input A;
  input B;
  output Y;

  wire Y_function;
  assign Y_function = ~A;
  wire Y_disable;
  assign Y_disable = (A & ~B) | (~A & B);
  bufif0 (Y, Y_function, Y_disable);

  specify
    (A => Y) = (0.202772, 0.148761, 0.00123335, 0.202772, 0.0150166, 0.148761);
    (B => Y) = (0.212239, 0.154349, 0.00687738, 0.212239, 0.0386029, 0.154349);
  endspecify
endmodule
`endcelldefine
