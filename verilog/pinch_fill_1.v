// Filler of one site; no logic.
// Written by verilog/write_verilog.py from pinch_tt.lib; do not edit.
`timescale 1ns/1ps
`celldefine
module pinch_fill_1 ();
endmodule
`endcelldefine
