.SUBCKT garbled
Q1 C B E sub! npn13G2 le=900n we=
.ENDS
