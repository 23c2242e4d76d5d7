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
    (A => Y) = (0.202226, 0.148415, 0.00124146, 0.202226, 0.0151145, 0.148415);
    (B => Y) = (0.211261, 0.153713, 0.00624267, 0.211261, 0.0347173, 0.153713);
  endspecify
endmodule
`endcelldefine
