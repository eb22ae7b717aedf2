// Constant 1 on L_HI.
// Written by verilog/write_verilog.py from pinch_tt.lib; do not edit.
`timescale 1ns/1ps
`celldefine
module pinch_tiehi_1 (L_HI);
  output L_HI;
  buf (L_HI, 1'b1);
endmodule
`endcelldefine
