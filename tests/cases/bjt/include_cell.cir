.SUBCKT include_cell C B E sub!
Q1 C B E sub! npn13G2v le=5.01u we=120n m=1
.ENDS
