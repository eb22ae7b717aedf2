.SUBCKT continuation
Q1 C B E sub! npn13G2l
+ le=2.5u
+ we=70n m=1
.ENDS
