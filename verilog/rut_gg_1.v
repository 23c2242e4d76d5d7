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
    (A => Y) = (0.202166, 0.148376, 0.00124205, 0.202166, 0.0151145, 0.148376);
    (B => Y) = (0.211086, 0.153601, 0.00607734, 0.211086, 0.0337883, 0.153601);
  endspecify
endmodule
`endcelldefine
