.SUBCKT name_twice
Q1 C1 B1 E1 sub! npn13G2l le=2.6u we=70n
Q1 C2 B2 E2 sub! npn13G2l le=2.0u we=70n
.ENDS
