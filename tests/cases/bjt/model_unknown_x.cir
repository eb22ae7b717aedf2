* The kit's five-terminal models and a misspelt one, in simulation form.
.SUBCKT model_unknown_x
XQ1 C1 B1 E1 sub! T1 npn13G2l_5t Nx=1 El=2.6
XQ2 C2 B2 E2 sub! T2 npn13G2v_5t Nx=9 El=5.5
XQ3 C3 B3 E3 sub! npn13G2lv Nx=1 El=2.0
.ENDS
