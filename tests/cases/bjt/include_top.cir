.include include_cell.cir
.SUBCKT include_top
X1 C B E sub! include_cell
.ENDS
