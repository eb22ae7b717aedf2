* The kit's symbols in simulation form: El in um, no we.
.SUBCKT simulation_form
XQ1 C1 B1 E1 sub! npn13G2 Nx=1
XQ2 C2 B2 E2 sub! npn13G2l Nx=1 El=2.5
XQ3 C3 B3 E3 sub! npn13G2v Nx=2 El=5.0
XQ4 C4 B4 E4 sub! npn13G2l Nx=1 El=2.51
XQ5 C5 B5 E5 sub! npn13G2v Nx=1
XM1 C1 B1 E1 sub! sg13_lv_nmos w=1u l=0.13u
.ENDS
