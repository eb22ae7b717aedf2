.SUBCKT npn13G2V_le_5010n
Q1 C B E sub! npn13G2v le=5010.0n we=120.00n m=1
.ENDS
