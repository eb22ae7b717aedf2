* we and le exchanged, as Magic's extraction writes them.
.SUBCKT magic_exchanged
Q1 C B E sub! npn13g2l le=70n we=2.5u m=1
.ENDS
