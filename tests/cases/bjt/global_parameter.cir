* A top-level parameter used inside a subcircuit, as SPICE allows.
.param length=2.6u
.SUBCKT global_parameter
Q1 C B E sub! npn13G2l le={length} we=70n
.ENDS
