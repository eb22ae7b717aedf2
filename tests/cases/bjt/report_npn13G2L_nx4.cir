* LVS form of the kit's npn13G2l symbol at Nx=4 and El=2.5, which writes m=@Nx.
.SUBCKT report_npn13G2L_nx4
QQ1 C B E sub! npn13G2l le=2.5e-06 we=70.0n m=4
.ENDS
