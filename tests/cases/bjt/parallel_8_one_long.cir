.SUBCKT parallel_8_one_long
Q1 C B E sub! npn13G2 le=900.0n we=70.00n m=7
Q2 C B E sub! npn13G2 le=910.0n we=70.00n m=1
.ENDS
