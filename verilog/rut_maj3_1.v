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
    (A => Y) = (0.175053, 0.182232);
    (B => Y) = (0.173667, 0.178724);
    (C => Y) = (0.167058, 0.171021);
  endspecify
endmodule
`endcelldefine
