// Inverting majority of A, B and C.
// Written by verilog/write_verilog.py from pinch_tt.lib; do not edit.
`timescale 1ns/1ps
`celldefine
module pinch_spare_1 (Y, A, B, C);
  output Y;
  input A;
  input B;
  input C;
  wire Y_function;
  assign Y_function = ~((A&B)|(B&C)|(A&C));
  buf (Y, Y_function);
  specify
    (A => Y) = (0.208, 0.143);
    (B => Y) = (0.210, 0.144);
    (C => Y) = (0.198, 0.137);
  endspecify
endmodule
`endcelldefine
