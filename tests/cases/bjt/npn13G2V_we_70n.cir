.SUBCKT npn13G2V_we_70n
Q1 C B E sub! npn13G2v le=1.0u we=70.00n m=1
.ENDS
