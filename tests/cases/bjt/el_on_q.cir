* El is a parameter of the simulation form; the kit's LVS reader takes le alone.
.SUBCKT el_on_q
Q1 C B E sub! npn13G2l El=2.0 we=70n
.ENDS
