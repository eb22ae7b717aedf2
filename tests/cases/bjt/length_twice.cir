* El and le both given: the simulator takes El, the kit's LVS reader le.
.SUBCKT length_twice
XQ1 C1 B1 E1 sub! npn13G2l Nx=1 le=2.5u El=2.6
XQ2 C2 B2 E2 sub! npn13G2l Nx=1 le=2.6u El=2.5
Q3 C3 B3 E3 sub! npn13G2l le=2.0u we=70n El=2.0
.ENDS
