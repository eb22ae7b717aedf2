# Expected audit of the kit's own libraries, under $PDK_ROOT/ihp-sg13g2/libs.ref.
#
#   gds        GDS files, a glob
#   top_cells  top cells judged, summed over the files
#   devices    npn devices found, by top cell; a count of zero is a figure
#   findings   findings by rule; none are expected

[sg13g2_pr]
gds = "sg13g2_pr/gds/sg13g2_pr.gds"
top_cells = 46
devices = { npn13G2 = 1, npn13G2L = 1, npn13G2V = 1 }

[sg13g2_stdcell]
gds = "sg13g2_stdcell/gds/sg13g2_stdcell.gds"
top_cells = 84
devices = {}

[sg13g2_io]
gds = "sg13g2_io/gds/sg13g2_io.gds"
top_cells = 1
devices = {}

[sg13g2_sram]
gds = "sg13g2_sram/gds/*.gds"
top_cells = 28
devices = {}
