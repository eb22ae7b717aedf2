// Decoupling capacitor of eight sites; no logic.
// Written by verilog/write_verilog.py from pinch_tt.lib; do not edit.
`timescale 1ns/1ps
`celldefine
module pinch_decap_8 ();
endmodule
`endcelldefine
