.SUBCKT npn13G2L_le_2500n
Q1 C B E sub! npn13G2l le=2500.0n we=70.00n m=1
.ENDS
