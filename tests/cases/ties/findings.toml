# Findings of the connection deck cases that tests/cases/ties/ties.py writes.
# routed says whether the case is judged as wired; rules and kinds not named
# find nothing. not_run names the rules that the case leaves not run beyond
# TIE.b, TIE.c and ANT.a on an unwired case. least_area is the least dantenna
# area in um2, where the case holds a dantenna. A case that does not give its
# findings stays in with miss = "reason" and is a listed miss.

# UNWIRED
# TIE.b, TIE.c and ANT.a are not run; the cell rules run.
[unwired_row]
routed = false
least_area = 0.4096

[kit_decap_row]
routed = false

[diode_in_nwell]
routed = false
not_run = ["TIE.a"]
findings = { "ANT.b" = 1 }
least_area = 0.4096

# The diode cells alone hold no MOS, so TIE.a does not run.
# 0.53 by 0.30 um and 0.40 by 0.40 um, against Ant.g of 0.16 um2.
[diode_area_past]
routed = false
not_run = ["TIE.a"]
findings = { "ANT.c" = 1 }
least_area = 0.159

[diode_area_at]
routed = false
not_run = ["TIE.a"]
least_area = 0.16

# 0.159 and 0.100 um2 in both orders: the count and the least area hold.
[two_small_diodes_larger_first]
routed = false
not_run = ["TIE.a"]
findings = { "ANT.c" = 2 }
least_area = 0.1

[two_small_diodes_smaller_first]
routed = false
not_run = ["TIE.a"]
findings = { "ANT.c" = 2 }
least_area = 0.1

[antenna_cell_without_marker]
routed = false
not_run = ["TIE.a"]
not_judged = { "antenna cell" = 1 }

# Input A to VSS inside the cell: the net carries both labels.
[spare_input_on_vss_cell]
routed = false
findings = { "TIE.a" = 4 }

# WIRED
[wired_clean]
routed = true
least_area = 0.4096

[wired_metal1]
routed = true
least_area = 0.4096

[tie_to_drain]
routed = true
findings = { "TIE.b" = 1 }
least_area = 0.4096

[tie_to_vdd]
routed = true
findings = { "TIE.b" = 1 }
least_area = 0.4096

[tie_open]
routed = true
findings = { "TIE.c" = 1 }
least_area = 0.4096

[tie_high_low_short]
routed = true
findings = { "TIE.b" = 2 }
least_area = 0.4096

# No tie cell in the row, so TIE.b and TIE.c have nothing to judge.
[diode_on_gate]
routed = true
not_run = ["TIE.b", "TIE.c"]
least_area = 0.4096

[diode_open]
routed = true
findings = { "ANT.a" = 1 }
least_area = 0.4096

# A drives the gates of two NMOS and two PMOS.
[gate_to_vss]
routed = true
findings = { "TIE.a" = 4 }

[gate_detour_vss]
routed = true
findings = { "TIE.a" = 4 }

[mos_capacitor]
routed = true
least_area = 0.4096

[tie_in_subcell]
routed = true

[tie_in_subcell_open]
routed = true
findings = { "TIE.c" = 1 }

[tie_apart]
routed = true
findings = { "TIE.c" = 1 }

[tie_on_pin]
routed = true
not_judged = { "pin" = 1 }
least_area = 0.4096

[tie_on_pin_only]
routed = true
not_judged = { "pin" = 1 }
least_area = 0.4096

[diode_on_pin_only]
routed = true
not_judged = { "pin" = 1 }
least_area = 0.4096

[two_open_ties_high_first]
routed = true
findings = { "TIE.c" = 2 }

[two_open_ties_low_first]
routed = true
findings = { "TIE.c" = 2 }

[kit_tie_open]
routed = true
findings = { "TIE.c" = 1 }
least_area = 0.4096

[kit_ties_wired]
routed = true

# A flattened row holds no cell that is a tie cell.
[flattened_tie_open]
routed = true
not_run = ["TIE.b", "TIE.c"]
least_area = 0.4096

# A gate of the kit's decap on the rail is no load for the diode.
[diode_on_vss_with_decap]
routed = true
findings = { "ANT.a" = 1 }
least_area = 0.4096

[diode_on_vdd_with_decap]
routed = true
findings = { "ANT.a" = 1 }
least_area = 0.4096

# The tie's output is its LEF's output pin, not every label in it.
[tie_inner_label]
routed = true
least_area = 0.4096

[lower_case_supplies]
routed = true
not_run = ["TIE.a", "TIE.b", "ANT.b"]
