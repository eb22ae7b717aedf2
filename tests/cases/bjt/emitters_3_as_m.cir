.SUBCKT emitters_3
Q1 C B E sub! npn13G2 le=900.0n we=70.00n m=3
.ENDS
