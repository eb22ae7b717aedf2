.SUBCKT npn13G2L_le_1000n
Q1 C B E sub! npn13G2l le=1000.0n we=70.00n m=1
.ENDS
