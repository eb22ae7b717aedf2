.SUBCKT include_bad_line
$Q1 C B E sub! npn13G2 le=900n we=70n
.ENDS
