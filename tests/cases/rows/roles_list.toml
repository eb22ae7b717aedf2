# Roles from the list alone: no LEF.
name = "pinch-roles-list"

[roles]
fill = ["case_fill_2_no_nwell"]
