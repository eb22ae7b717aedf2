* Antenna diode: N+ in PWell from A (cathode) to the substrate at VSS (anode).
.subckt pinch_diode_1 A VDD VSS
XD1 VSS A dantenna l=0.64u w=0.64u m=1
.ends
