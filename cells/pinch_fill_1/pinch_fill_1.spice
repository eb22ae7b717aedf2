* Filler of 1 site: rails, NWell and pSD only.
.subckt pinch_fill_1 VDD VSS
.ends
