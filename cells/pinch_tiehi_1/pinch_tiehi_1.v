// Constant 1 on L_HI.
`timescale 1ns/10ps
`celldefine
module pinch_tiehi_1 (L_HI);
  output L_HI;
  buf (L_HI, 1'b1);
endmodule
`endcelldefine
