* LVS form of the kit's npn13G2 symbol at Nx=2, which writes m=@Nx.
.SUBCKT report_turned_nx2
QQ1 C B E sub! npn13G2 le=900e-9 we=70.0n m=2
.ENDS
