* Nx at and past the model cards' valid numbers.
.SUBCKT emitter_limits
Q1 C1 B1 E1 sub! npn13G2 le=900n we=70n Nx=10
Q2 C2 B2 E2 sub! npn13G2 le=900n we=70n Nx=11
Q3 C3 B3 E3 sub! npn13G2l le=2u we=70n Nx=4
Q4 C4 B4 E4 sub! npn13G2l le=2u we=70n Nx=5
XQ5 C5 B5 E5 sub! npn13G2v Nx=4 El=2.0
XQ6 C6 B6 E6 sub! npn13G2v Nx=5 El=2.0
.ENDS
