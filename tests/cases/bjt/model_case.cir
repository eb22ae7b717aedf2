.SUBCKT model_case
Q1 C1 B1 E1 sub! NPN13G2 le=900.0n we=70.00n m=1
Q2 C2 B2 E2 sub! npn13g2 le=900.0n we=70.00n m=1
Q3 C3 B3 E3 sub! Npn13G2L le=1.0u we=70.00n m=1
Q4 C4 B4 E4 sub! NPN13G2v le=1.0u we=120.00n m=1
.ENDS
