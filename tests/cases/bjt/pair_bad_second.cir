.SUBCKT pair_bad_second
Q1 C1 B1 E1 sub! npn13G2 le=900.0n we=70.00n m=1
Q2 C2 B2 E2 sub! npn13G2 le=910.0n we=70.00n m=1
.ENDS
