.SUBCKT npn13G2_le_900n
Q1 C B E sub! npn13G2 le=900n we=70n m=1
.ENDS
