.SUBCKT npn13G2L_le_2510n
Q1 C B E sub! npn13G2l le=2510.0n we=70.00n m=1
.ENDS
