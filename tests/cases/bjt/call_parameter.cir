.PARAM copies=2
.SUBCKT cell C B E sub!
Q1 C B E sub! npn13G2 le=900n we=70n
.ENDS
.SUBCKT call_parameter
X1 C B E sub! cell m=copies
.ENDS
