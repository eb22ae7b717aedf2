.SUBCKT stage IN OUT sub!
Q1 OUT IN E sub! npn13G2l le=2.6u we=70.00n m=1
Q2 OUT IN E sub! npn13G2l le=2.0u we=70.00n m=1
.ENDS
.SUBCKT subcircuit_twice A Y sub!
X1 A N sub! stage
X2 N Y sub! stage
.ENDS
