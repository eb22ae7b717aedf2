// Filler of 4 sites; no logic.
`celldefine
module pinch_fill_4 ();
endmodule
`endcelldefine
