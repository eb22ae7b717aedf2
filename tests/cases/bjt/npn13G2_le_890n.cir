.SUBCKT npn13G2_le_890n
Q1 C B E sub! npn13G2 le=890.0n we=70.00n m=1
.ENDS
