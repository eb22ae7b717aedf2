// Antenna diode from A to VSS; no logic.
// Written by verilog/write_verilog.py from pinch_tt.lib; do not edit.
`timescale 1ns/1ps
`celldefine
module pinch_diode_1 (A);
  input A;
endmodule
`endcelldefine
