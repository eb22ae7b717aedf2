// Constant 0 on L_LO.
// Written by verilog/write_verilog.py from pinch_tt.lib; do not edit.
`timescale 1ns/1ps
`celldefine
module pinch_tielo_1 (L_LO);
  output L_LO;
  buf (L_LO, 1'b0);
endmodule
`endcelldefine
