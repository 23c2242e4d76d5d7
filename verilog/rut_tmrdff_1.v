// rut_tmrdff_1: written by rutile verilog from lib/rutile_typ_1p20V_25C.lib. Do not edit.
`timescale 1ns/1ps
`celldefine
module rut_tmrdff_1 (CLK, D, Q);
  input CLK;
  input D;
  output Q;

  // one register a copy, named as the copies in the netlist
  reg x1, x2, x3;
  reg notifier;
  wire CLK_delayed, D_delayed;
  always @(posedge CLK_delayed) begin
    x1 <= D_delayed;
    x2 <= D_delayed;
    x3 <= D_delayed;
  end

  // a timing violation leaves every copy unknown
  always @(notifier) begin
    x1 <= 1'bx;
    x2 <= 1'bx;
    x3 <= 1'bx;
  end

  // majority vote
  wire IQ;
  assign IQ = (x1 & x2) | (x1 & x3) | (x2 & x3);
  wire Q_function;
  assign Q_function = IQ;
  buf (Q, Q_function);

  specify
    (posedge CLK => (Q +: D)) = (0.319851, 0.325329);
    $setuphold(posedge CLK, D, 0.0881, -0.0152, notifier, , , CLK_delayed, D_delayed);
    $width(posedge CLK, 0.161, 0, notifier);
    $width(negedge CLK, 0.161, 0, notifier);
  endspecify
endmodule
`endcelldefine
