# Our cells, with the fill role of the test copies that rows.py draws.
name = "pinch-cases"

[library]
lef = ["../../../lef/pinch_*.lef"]

[roles]
fill = ["case_fill_1_no_nwell", "case_fill_2_no_nwell", "case_fill_1_no_psd", "case_fill_2_psd"]
