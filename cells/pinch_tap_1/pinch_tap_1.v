// Well and substrate tie; no logic.
`celldefine
module pinch_tap_1 ();
endmodule
`endcelldefine
