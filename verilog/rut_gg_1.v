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
    (A => Y) = (0.202259, 0.148435, 0.00124115, 0.202259, 0.0151076, 0.148435);
    (B => Y) = (0.211395, 0.1538, 0.00638366, 0.211395, 0.0355709, 0.1538);
  endspecify
endmodule
`endcelldefine
