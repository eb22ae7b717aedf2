// Filler of 1 site; no logic.
`celldefine
module pinch_fill_1 ();
endmodule
`endcelldefine
