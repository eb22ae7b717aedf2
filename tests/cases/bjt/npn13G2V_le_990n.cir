.SUBCKT npn13G2V_le_990n
Q1 C B E sub! npn13G2v le=990.0n we=120.00n m=1
.ENDS
