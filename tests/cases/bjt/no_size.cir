.SUBCKT no_size
Q1 C1 B1 E1 sub! npn13G2 le=900n we=70n Nx=1e999
Q2 C2 B2 E2 sub! npn13G2l we=0 AE=0.175p
.ENDS
