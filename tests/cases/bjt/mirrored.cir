.SUBCKT mirrored
Q1 C B E sub! npn13G2 le=900.0n we=70.00n m=1
.ENDS
