* AE and PE alone, for one emitter of each model at a legal size
.SUBCKT area_perimeter
Q1 C1 B1 E1 sub! npn13G2 AE=0.063p PE=1.94u m=1
Q2 C2 B2 E2 sub! npn13G2l AE=0.14p PE=4.14u m=1
Q3 C3 B3 E3 sub! npn13G2v AE=0.6p PE=10.24u m=1
.ENDS
