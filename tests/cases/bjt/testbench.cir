* A test bench that calls the cell; the cell gives its three emitters as m.
.SUBCKT emitters_3 C B E sub!
Q1 C B E sub! npn13G2 le=900n we=70n m=3
.ENDS
X0 c b e 0 emitters_3
