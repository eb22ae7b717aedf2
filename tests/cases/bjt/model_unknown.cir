.SUBCKT model_unknown
Q1 C1 B1 E1 sub! npn13G3 le=900.0n we=70.00n m=1
Q2 C2 B2 E2 sub! npn13G2_5t le=900.0n we=70.00n m=1
Q3 C3 B3 E3 pnpMPA a=1.4p p=5.4u m=1
.ENDS
