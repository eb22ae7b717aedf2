* Filler of 8 sites: rails, NWell and pSD only.
.subckt pinch_fill_8 VDD VSS
.ends
