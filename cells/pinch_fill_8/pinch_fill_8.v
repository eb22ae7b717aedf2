// Filler of 8 sites; no logic.
`celldefine
module pinch_fill_8 ();
endmodule
`endcelldefine
