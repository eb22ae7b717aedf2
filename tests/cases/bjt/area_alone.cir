* AE or PE alone, judged against the fixed width.
.SUBCKT area_alone
Q1 C1 B1 E1 sub! npn13G2 AE=0.063p m=1
Q2 C2 B2 E2 sub! npn13G2 AE=0.1p m=1
Q3 C3 B3 E3 sub! npn13G2l PE=4.14u m=1
.ENDS
