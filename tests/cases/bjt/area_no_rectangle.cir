* Perimeter too short for the area: no rectangle has both.
.SUBCKT area_no_rectangle
Q1 C B E sub! npn13G2 AE=0.063p PE=0.5u m=1
.ENDS
