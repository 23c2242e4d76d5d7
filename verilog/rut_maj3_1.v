// rut_maj3_1: written by rutile verilog from lib/rutile_typ_1p20V_25C.lib. Do not edit.
`timescale 1ns/1ps
`celldefine
module rut_maj3_1 (A, B, C, Y);
  input A;
  input B;
  input C;
  output Y;

  wire Y_function;
  assign Y_function = (A & B) | (A & C) | (B & C);
  buf (Y, Y_function);

  specify
    (A => Y) = (0.174876, 0.182072);
    (B => Y) = (0.173483, 0.178564);
    (C => Y) = (0.166864, 0.170863);
  endspecify
endmodule
`endcelldefine
