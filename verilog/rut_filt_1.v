// rut_filt_1: written by rutile verilog from lib/rutile_typ_1p20V_25C.lib. Do not edit.
`timescale 1ns/1ps
`celldefine
module rut_filt_1 (A, Y);
  input A;
  output Y;

  wire Y_function;
  assign Y_function = A;
  buf (Y, Y_function);

  specify
    (A => Y) = (0.359532, 0.373221);
  endspecify
endmodule
`endcelldefine
