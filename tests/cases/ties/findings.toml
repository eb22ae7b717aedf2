# Findings of the connection deck cases that tests/cases/ties/ties.py writes.
# routed says whether the case is judged as wired; rules and kinds not named
# find nothing. least_area is the least dantenna area in um2, where the case
# holds a dantenna. A case that does not give its findings stays in with
# miss = "reason" and is a listed miss.

# UNWIRED
# TIE.b, TIE.c and ANT.a are not run; the cell rules run.
[unwired_row]
routed = false
least_area = 0.4096

[kit_decap_row]
routed = false

[diode_in_nwell]
routed = false
findings = { "ANT.b" = 1 }
least_area = 0.4096

# 0.53 by 0.30 um and 0.40 by 0.40 um, against Ant.g of 0.16 um2.
[diode_area_past]
routed = false
findings = { "ANT.c" = 1 }
least_area = 0.159

[diode_area_at]
routed = false
least_area = 0.16

# 0.159 and 0.100 um2 in both orders: the count and the least area hold.
[two_small_diodes_larger_first]
routed = false
findings = { "ANT.c" = 2 }
least_area = 0.1

[two_small_diodes_smaller_first]
routed = false
findings = { "ANT.c" = 2 }
least_area = 0.1

[antenna_cell_without_marker]
routed = false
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

[diode_on_gate]
routed = true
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
