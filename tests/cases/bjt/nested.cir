.SUBCKT outer
.SUBCKT inner C B E sub!
Q1 C B E sub! npn13G2l le=2.0u we=70n
.ENDS inner
X1 C B E sub! inner m=-1
Q2 C B E sub! npn13G2l le=2.6u we=70n
.ENDS outer
