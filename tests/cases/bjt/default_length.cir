* LVS form without le: the kit's reader reads 0, the simulator the model card's default.
.SUBCKT default_length
Q1 C1 B1 E1 sub! npn13G2l we=70n m=1
Q2 C2 B2 E2 sub! npn13G2 m=1
.ENDS
