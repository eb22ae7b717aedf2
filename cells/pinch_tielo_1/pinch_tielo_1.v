// Constant 0 on L_LO.
`timescale 1ns/10ps
`celldefine
module pinch_tielo_1 (L_LO);
  output L_LO;
  buf (L_LO, 1'b0);
endmodule
`endcelldefine
