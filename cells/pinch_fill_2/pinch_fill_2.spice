* Filler of 2 sites: rails, NWell and pSD only.
.subckt pinch_fill_2 VDD VSS
.ends
