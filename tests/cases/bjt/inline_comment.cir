.SUBCKT inline_comment
Q1 C B E sub! npn13G2l le=2.6u we=70n $ too long
Q2 C B E sub! npn13G2l le=2.0u we=70n ; in range
.ENDS
