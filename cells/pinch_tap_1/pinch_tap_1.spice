* NWell tie to VDD and substrate tie to VSS; the ties extract as wires.
.subckt pinch_tap_1 VDD VSS
.ends
