# Expected connection deck findings on the kit's sg13g2_stdcell, judged with
# the roles of pinch.toml and not as routed. Every cell alone and the row of
# every cell that the row deck's kit_row case builds. A finding or a kind not
# judged that is not listed here fails the test, as does a listed one that is
# not found.

[cells]
top_cells = 84
findings = {}
not_judged = {}

[kit_row]
findings = {}
not_judged = {}
