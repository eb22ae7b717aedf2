.SUBCKT npn13G2_le_910n
Q1 C B E sub! npn13G2 le=910.0n we=70.00n m=1
.ENDS
