.SUBCKT cell C B E sub!
Q1 C B E sub! npn13G2 le=900n we=70n
.ENDS
.SUBCKT call_multiplier
X1 C1 B1 E1 sub! cell m=2
X2 C2 B2 E2 sub! cell m=-1
X3 C3 B3 E3 sub! cell m=1.5
.ENDS
