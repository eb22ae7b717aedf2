// Antenna diode on A; no logic.
`celldefine
module pinch_diode_1 (A);
  input A;
endmodule
`endcelldefine
