.SUBCKT multiplier
Q1 C1 B1 E1 sub! npn13G2 le=900.0n we=70.00n m=0
Q2 C2 B2 E2 sub! npn13G2 le=900.0n we=70.00n m=1.5
Q3 C3 B3 E3 sub! npn13G2 le=900.0n we=70.00n m=-1
Q4 C4 B4 E4 sub! npn13G2 le=900.0n we=70.00n Nx=0
Q5 C5 B5 E5 sub! npn13G2 le=900.0n we=70.00n NE=2.5
Q6 C6 B6 E6 sub! npn13G2 le=900.0n we=70.00n m=2 Nx=2
.ENDS
