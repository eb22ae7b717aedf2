.SUBCKT units
Q1 C1 B1 E1 sub! npn13G2 le=900n we=70n m=1
Q2 C2 B2 E2 sub! npn13G2 le=0.9u we=0.07u m=1
Q3 C3 B3 E3 sub! npn13G2 le=9e-7 we=7e-8 m=1
Q4 C4 B4 E4 sub! npn13G2 le=0.9e-6 we=0.07e-6 m=1
Q5 C5 B5 E5 sub! npn13G2 LE=900N WE=70N M=1
.ENDS
