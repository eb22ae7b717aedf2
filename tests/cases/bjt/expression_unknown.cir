.SUBCKT expression_unknown
Q1 C B E sub! npn13G2 le={length*2} we=70n
.ENDS
