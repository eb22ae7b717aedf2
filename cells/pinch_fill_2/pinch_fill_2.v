// Filler of 2 sites; no logic.
`celldefine
module pinch_fill_2 ();
endmodule
`endcelldefine
