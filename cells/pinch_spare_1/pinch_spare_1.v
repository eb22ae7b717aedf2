// Inverting majority of A, B and C.
`timescale 1ns/10ps
`celldefine
module pinch_spare_1 (Y, A, B, C);
  output Y;
  input A, B, C;
  wire ab, bc, ac;
  and (ab, A, B);
  and (bc, B, C);
  and (ac, A, C);
  nor (Y, ab, bc, ac);
endmodule
`endcelldefine
