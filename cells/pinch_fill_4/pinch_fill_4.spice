* Filler of 4 sites: rails, NWell and pSD only.
.subckt pinch_fill_4 VDD VSS
.ends
