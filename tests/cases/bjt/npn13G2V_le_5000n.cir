.SUBCKT npn13G2V_le_5000n
Q1 C B E sub! npn13G2v le=5000.0n we=120.00n m=1
.ENDS
