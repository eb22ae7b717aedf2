.SUBCKT name_unknown
Q1 C B E sub! npn13G2l le=length we=70n
.ENDS
