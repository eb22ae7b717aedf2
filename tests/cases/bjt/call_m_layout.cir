* The layout's two emitters as m on the call of a one-emitter cell.
.SUBCKT leaf C B E sub!
Q1 C B E sub! npn13G2 le=900n we=70n
.ENDS
.SUBCKT report_nx2_m2 C B E sub!
X1 C B E sub! leaf m=2
.ENDS
