* An extracted netlist that gives the two emitters of one device twice, as Nx and as m.
.SUBCKT report_nx2_m2
Q$1 C B E S npn13G2 we=70n le=900n Nx=2 m=2
.ENDS
