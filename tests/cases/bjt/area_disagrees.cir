.SUBCKT area_disagrees
Q1 C1 B1 E1 sub! npn13G2 le=900.0n we=70.00n AE=0.07p PE=1.94u m=1
Q2 C2 B2 E2 sub! npn13G2l le=2.0u we=70.00n AE=0.14p PE=4.2u m=1
.ENDS
