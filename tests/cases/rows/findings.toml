# Expected findings of decks/rows.drc on the rows that rows.py writes, one
# table a case.
#
#   counts            findings of each rule; a rule absent has none
#   not_run           rules the deck must report as not run
#   library           library TOML where it is not pinch.toml
#   gds               the case whose GDS is read, where not the case's own
#   tap_nwell_um      worst tap distance of the case in um, compared to 0.01 um;
#   tap_substrate_um  "none" where there is no such Activ
#   rows              the same figures for each row band, where given
#   not_judged        cells placed whose prBoundary is not a row high, with
#                     their placement count; absent where there is none
#   miss              why the deck's result differs from the table
#
# TAP DISTANCES BY HAND
# Distances are straight lines from a point of the Activ to the nearest
# working tie's Activ. Cell geometry, y from the cell's VSS rail in um:
#   pinch_tap_1      NWell tie x 0 to 0.96, y 3.63 to 3.93; substrate tie x 0 to 0.96, y -0.15 to 0.15
#   pinch_diode_1    the same substrate tie; dantenna N+ x 0.16 to 0.80, y 0.70 to 1.34
#   pinch_decap_4/8  N+ y 0.48 to 1.33, P+ y 2.06 to 3.30, x 0.12 from each side
#   pinch_spare_1    N+ y 0.48 to 1.38, P+ y 2.12 to 3.30, x 0.21 from each side
# The lowest edge of P+ lies 3.63 - 2.06 = 1.57 (decap) or 1.51 (spare) below
# the NWell tie, and the top edge of N+ 1.33 - 0.15 = 1.18 (decap) or 1.23
# (spare) above the substrate tie. In a flipped row the same offsets hold
# about its own rails.

[tap_pitch_30]
# Taps at 0, 30.24 and 60.48, gaps 0.96 to 30.24 and 31.2 to 60.48 (29.28
# each), midpoints 15.6 and 45.84, each under decap_8 Activ (14.04 to 17.64
# and 44.28 to 47.88). The diode after the last tap ties nothing between taps.
# NWell hypot(15.6 - 0.96, 1.57) = hypot(14.64, 1.57) = 14.724
# Substrate hypot(14.64, 1.18) = 14.687
tap_nwell_um = 14.724
tap_substrate_um = 14.687

[tap_removed]
# tap_pitch_30 without its middle tap: a 0.96 hole between the spares
# (ROW.ABUT.a), where NWell parts (0.48 between the overhangs), so each half
# has its end tap alone. The spares' Activ (26.61 to 30.03 and 31.41 to 34.83)
# are the only pieces past 20: two of P+ and two of N+. Neither spare is a
# spacer, so the hole is no ROW.ABUT.c.
# NWell hypot(30.03 - 0.96, 1.51) = hypot(29.07, 1.51) = 29.109
# Substrate hypot(29.07, 1.23) = 29.096
counts = { "ROW.TAP.a" = 2, "ROW.TAP.b" = 2, "ROW.ABUT.a" = 1 }
tap_nwell_um = 29.109
tap_substrate_um = 29.096

[uncontacted_ties]
# Taps at 0 and 60.48. Between the spares (25.92 and 31.68) lie
# case_tap_nwell_uncontacted (29.76, NWell tie without Cont) and
# case_tap_substrate_unconnected (30.72, substrate tie on a Metal1 pad 0.2
# off the VSS rail); neither counts. The spares' Activ (26.13 to 29.55 and
# 31.89 to 35.31) then lies past 20 from both taps: two of P+, two of N+.
# Counted, the two ties would leave under 5 (hypot(35.31 - 30.72, 1.51) = 4.83).
# NWell hypot(29.55 - 0.96, 1.51) = hypot(28.59, 1.51) = 28.630
# Substrate hypot(28.59, 1.23) = 28.616
counts = { "ROW.TAP.a" = 2, "ROW.TAP.b" = 2 }
tap_nwell_um = 28.630
tap_substrate_um = 28.616

[three_rows]
# Rows 0 and 1, flipped to share one NWell: tap, decap_8, spare_1, tap, taps
# at 0 and 8.64 in both. The midpoint 4.8 falls between decap_8 (Activ to
# 4.68) and the spare (from 5.01).
# NWell: decap_8 hypot(4.68 - 0.96, 1.57) = 4.038, spare hypot(8.64 - 5.01, 1.51) = 3.932
# Substrate: decap_8 hypot(3.72, 1.18) = 3.903, spare hypot(3.63, 1.23) = 3.833
# Row 2, unflipped on row 1's VSS rail: decap_8, spare_1, fill_4, no tap. Its
# NWell (9.31 to 11.73) holds P+ and no tie: ROW.TAP.c once. Row 1's NWell
# ties lie 5.69 below its decap_8 P+, so a tie counted across NWells would
# hide it. Its N+ is tied by row 1's taps on the shared rail, worst at the
# midpoint 4.8 in the spare: hypot(4.8 - 0.96, 1.23) = 4.032.
counts = { "ROW.TAP.c" = 1 }
tap_nwell_um = "no working tie"
tap_substrate_um = 4.032
rows = [
  { y0_um = 0.0, y1_um = 3.78, tap_nwell_um = 4.038, tap_substrate_um = 3.903 },
  { y0_um = 3.78, y1_um = 7.56, tap_nwell_um = 4.038, tap_substrate_um = 3.903 },
  { y0_um = 7.56, y1_um = 11.34, tap_nwell_um = "no working tie", tap_substrate_um = 4.032 },
]

# REACH: the probe's far edge 20.000 (in) or 20.001 (out) from the tie's near
# edge at 0.96, its height within the tie's, so every metric gives the same.
[tap_reach_nwell_in]
# Tap, then fill. P+ probe x 20.66 to 20.96, y 3.63 to 3.78 under its own pSD,
# over case_fill_4_probe (19.68 to 21.6), a copy of fill_4 without a role:
# over a fill cell that pSD would not run straight across it (ROW.ABUT.c).
tap_nwell_um = 20.000
tap_substrate_um = "none"

[tap_reach_nwell_out]
counts = { "ROW.TAP.a" = 1 }
tap_nwell_um = 20.001
tap_substrate_um = "none"

[tap_reach_substrate_in]
# N+ probe x 20.66 to 20.96, y 0 to 0.15, in a cut of the VSS pSD strip of
# case_fill_4_open (19.68 to 21.6; cut 20.28 to 21.34).
tap_nwell_um = "none"
tap_substrate_um = 20.000

[tap_reach_substrate_out]
counts = { "ROW.TAP.b" = 1 }
tap_nwell_um = "none"
tap_substrate_um = 20.001

# RAILS: case_fill_8_rail at 4.8 to 8.64, its VSS rail and pin redrawn.
[rail_width_in]
# Rail 0.44 wide.

[rail_width_out]
# Rail 0.439 wide from 0.48 to 3.36 in the cell: 1 nm of the band uncovered,
# touching no abutment.
counts = { "ROW.RAIL.a" = 1 }

[rail_width_cell]
# Rail 0.439 wide across the whole cell. Its piece touches both abutments but
# runs 3.84 along the rail, farther than one rail width from them: a rail not
# of full width (ROW.RAIL.a), not a break across an abutment.
counts = { "ROW.RAIL.a" = 1 }

[rail_break_in]
# Rail whole to the cell's edge.

[rail_break_out]
# Rail ends 1 nm short of the abutment with the next fill_8.
counts = { "ROW.RAIL.b" = 1 }

# ABUTMENT: the third fill_8 and the rest moved right (gap) or left (overlap).
[abut_gap_in]

[abut_gap_out]
counts = { "ROW.ABUT.a" = 1 }

[abut_overlap_in]

[abut_overlap_out]
counts = { "ROW.ABUT.b" = 1 }

# PINS: a copy of pinch_diode_1, whose pin A is one Metal1.pin box with its
# label. The dantenna N+ lies over the diode's own tie, its top 1.34 - 0.15 =
# 1.190 above it.
[pin_layer_in]
tap_nwell_um = "none"
tap_substrate_um = 1.190

[pin_layer_out]
# A's pin box and label on Metal2.pin and Metal2.text, with Metal2 under them.
counts = { "ROW.PIN.a" = 1 }
tap_substrate_um = 1.190

[pin_label_in]

[pin_label_missing]
# A's pin box without its label.
counts = { "ROW.PIN.b" = 1 }

[pin_shape_missing]
# A's label without its pin box.
counts = { "ROW.PIN.b" = 1 }

[pin_split]
# A's pin as two abutting Metal1.pin boxes, one polygon when merged, with its
# label in the upper box.

# WELLS ACROSS FILL: a copy between fill_4 on each side, its role from
# cases.toml. NWell overhangs 0.24 past a cell, pSD 0.07.
[nwell_fill_in]
# fill_1 without NWell: the overhangs meet at its middle.
library = "tests/cases/rows/cases.toml"

[nwell_fill_out]
# fill_2 without NWell: 0.96 - 2 x 0.24 = 0.48 of the band without NWell.
library = "tests/cases/rows/cases.toml"
counts = { "ROW.ABUT.c" = 1 }

[psd_fill_in]
# fill_2 whose upper pSD ends at 0.89, where the right neighbour's begins.
library = "tests/cases/rows/cases.toml"

[psd_fill_out]
# The same pSD ending at 0.889: 1 nm apart.
library = "tests/cases/rows/cases.toml"
counts = { "ROW.ABUT.c" = 1 }

[psd_fill_none]
# fill_1 without pSD: 0.48 - 2 x 0.07 = 0.34 without pSD, in the upper band
# and in the VSS strip.
library = "tests/cases/rows/cases.toml"
counts = { "ROW.ABUT.c" = 2 }

# ROLES: nwell_fill_out with the role from a list alone, and with no role.
[roles_list]
gds = "nwell_fill_out"
library = "tests/cases/rows/roles_list.toml"
counts = { "ROW.ABUT.c" = 1 }

[roles_none]
gds = "nwell_fill_out"
library = "tests/cases/rows/roles_none.toml"
not_run = ["ROW.ABUT.c"]

# TWO ROWS: a flipped pair sharing one NWell.
# Pitch-30 row: as tap_pitch_30. Dense row: taps at 0 and 30.24, then every
# 10.08 to 60.48, fill alone between 0.96 and 30.24, decap_8 (33.6, 43.68,
# 53.76) over each short gap's midpoint, 4.56 from the taps on either side.
# Over the pitch-30 row's first gap both rows have taps at the same x, so its
# worst stays 14.724 and 14.687 at 15.6; its second decap_8 lies within 4.56
# of the dense row's taps, and the other row's substrate ties lie 6.08 or
# more above or below.
# Dense row: NWell hypot(4.56, 1.57) = 4.823, substrate hypot(4.56, 1.18) = 4.710
[two_rows_a]
# Pitch-30 row at the bottom.
tap_nwell_um = 14.724
tap_substrate_um = 14.687
rows = [
  { y0_um = 0.0, y1_um = 3.78, tap_nwell_um = 14.724, tap_substrate_um = 14.687 },
  { y0_um = 3.78, y1_um = 7.56, tap_nwell_um = 4.823, tap_substrate_um = 4.710 },
]

[two_rows_b]
# Dense row at the bottom.
tap_nwell_um = 14.724
tap_substrate_um = 14.687
rows = [
  { y0_um = 0.0, y1_um = 3.78, tap_nwell_um = 4.823, tap_substrate_um = 4.710 },
  { y0_um = 3.78, y1_um = 7.56, tap_nwell_um = 14.724, tap_substrate_um = 14.687 },
]

[kit_row]
# Every sg13g2_stdcell cell once, in alphabetical order. sg13g2_sdfbbp_1 has
# pin D on Metal2: one item for its Metal2.pin shape in the GDS, and one for
# its LEF port, which holds Metal2 and Via1 beside Metal1.
library = "tests/cases/rows/kit.toml"
counts = { "ROW.PIN.a" = 2 }

# PLACEMENT: rows of cells that are no fill or decap, so that no spacer
# abutment is judged. The grid of bands starts at the most common bottom
# edge of the row cells.
[abut_shift]
# Tap, spare, tiehi, tielo, then a spare and a tap lifted by 5 nm. Four of
# the six cells sit at 0, so the grid starts there. The lifted cells leave
# a sliver of the row's band, x 7.68 to 12.48 and y 0 to 0.005, uncovered:
# one gap. Their rails cover their own rail bands.
counts = { "ROW.ABUT.a" = 1 }

[abut_next_row]
# Two flipped rows of tap, spare, tiehi, spare, tap. The upper row's tiehi
# (4.80 to 6.24) is placed 1 um low, y 2.78 to 6.56: it overlaps the lower
# row's tiehi from 2.78 to 3.78 (one pair) and leaves its own band uncovered
# from 6.56 to 7.56 (one gap).
counts = { "ROW.ABUT.a" = 1, "ROW.ABUT.b" = 1 }

[abut_row_low]
# Row 0: tap, spare, tiehi, spare, tap, edges at 0, 0.96, 4.80, 6.24, 10.08
# and 11.04. Row 1, flipped and 3 um low (y 0.78 to 4.56): tiehi, spare,
# tap, edges at 0, 1.44, 5.28 and 6.24. Five of the eight cells sit at 0,
# so row 1 lies on no band of the grid. Pairs overlapping by area: row 1's
# tiehi with the tap and the first spare, its spare with that spare and the
# tiehi, its tap with the tiehi, five in all. Row 0's band is covered. Row
# 1's three cells lie off the grid and abut, one ROW.ABUT.a piece.
# NWell in row 0's band: row 1's well reaches down to 0.39 left of x 6.48,
# row 0's starts at 1.75 right of it. Along the top of row 0's second spare
# P+ (y 3.30), the tap's tie (10.08, 3.63) and row 1's tap tie (6.45 to 6.48,
# to 1.38), reached round the well's corner (6.48, 1.75), are equally far at
# x 7.737: hypot(10.08 - 7.737, 0.33) = 2.366 and hypot(7.737 - 6.48, 1.55)
# + 0.37 = 2.366. The straight line to the corner tie leaves the well.
counts = { "ROW.ABUT.a" = 1, "ROW.ABUT.b" = 5 }
tap_nwell_um = 2.366

[turned_end]
# fill_8 turned by 270 degrees after the last tap: x 11.04 to 14.82, y 0 to
# 3.84.
counts = { "ROW.ABUT.a" = 1 }

[turned_inside]
# fill_8 turned by 90 degrees between the first spare and the second (x 4.80
# to 8.58, y 0 to 3.84). It covers the band, so its one item is the turned
# cell.
counts = { "ROW.ABUT.a" = 1 }

[short_cells]
# Tap, decap_8, spare, tap, and above them two placements of case_short_cell,
# whose prBoundary is 1.92 by 2.52.
not_judged = { case_short_cell = 2 }

# TIE EXTENSION: a tie counts within 6 um of a working Cont on its Activ.
# pinch_tap_1's Conts lie at x 0.16 to 0.32 and 0.64 to 0.80, at y 3.70 to
# 3.86 on the NWell tie and -0.08 to 0.08 on the substrate tie. Copies of
# the tap without Cont (case_tap_no_cont) after it merge their ties with the
# tap's into strips, which count to 0.80 + 6.000 = 6.800 at the height of
# the Cont. At the strips' edges, 0.07 above and below the Cont, a true
# circle ends 0.0004 short of that, below the tolerance.
[tie_extension_in]
# Tap, ten copies (strips to 10.56), fill. P+ probe x 26.500 to 26.800, y
# 3.70 to 3.78, under its own pSD; N+ probe x 26.500 to 26.800, y 0 to 0.08,
# in the cut of case_fill_4_open (25.44 to 27.36, cut 26.04 to 27.10). Both
# lie within the height of the Cont, their far edge at 0.80 + 6.000 +
# 20.000 = 26.800. Counted whole, the strips would leave 26.800 - 10.56 =
# 16.240.
tap_nwell_um = 20.000
tap_substrate_um = 20.000

[tie_extension_out]
# The probes' far edge at 26.801.
counts = { "ROW.TAP.a" = 1, "ROW.TAP.b" = 1 }
tap_nwell_um = 20.001
tap_substrate_um = 20.001

[tie_strip]
# Tap, twenty copies (strips to 20.16), fill_8, spare (24.00 to 27.84,
# Activ 24.21 to 27.63).
# NWell hypot(27.63 - 6.80, 3.63 - 2.12) = hypot(20.83, 1.51) = 20.885
# Substrate hypot(20.83, 1.38 - 0.15) = hypot(20.83, 1.23) = 20.866
# Counted whole, the strips would leave hypot(27.63 - 20.16, 1.51) = 7.621.
counts = { "ROW.TAP.a" = 1, "ROW.TAP.b" = 1 }
tap_nwell_um = 20.885
tap_substrate_um = 20.866

[butted_tie]
# Diode, case_fill_8_butted (0.96 to 4.80), fill_8, spare (8.64 to 12.48).
# The butted cell holds one Activ, x 1.36 to 2.96 and y 2.40 to 3.30, in
# NWell and under pSD to 2.16: P+ from 1.36 to 2.16, N+ from 2.16 to 2.96.
# Its one Cont (1.58 to 1.74, 2.77 to 2.93) lies on the P+ half, in Metal1
# that joins the VDD rail. The N+ half lies within hypot(2.96 - 1.74, 2.77
# - 2.40) = 1.275 of it, so it counts whole.
# NWell: the spare's P+ (8.85 to 12.27, 2.12 to 3.30) to the N+ half,
# hypot(12.27 - 2.96, 2.40 - 2.12) = hypot(9.31, 0.28) = 9.314
# Substrate: the spare's N+ (to 1.38) to the diode's tie (to 0.96, 0.15),
# hypot(12.27 - 0.96, 1.38 - 0.15) = hypot(11.31, 1.23) = 11.377
tap_nwell_um = 9.314
tap_substrate_um = 11.377

# RAIL LINES: a row edge line is VDD where NWell covers more than half of
# its rail band.
[nwell_tie_on_vss]
# Row 0: case_tap_nwell_on_vss, spare (0.96 to 4.80), three fill_8, 16.32
# long. The copy's N+ tie (0.09 to 0.87, -0.15 to 0.15) lies on the VSS
# rail and is contacted to it, in NWell drawn from -0.24 to 1.16 and down to
# -0.40. NWell covers 1.16 of the line's 16.32, so the line is VSS and the
# tie does not work. Row 1, flipped: diode at 0, eight fill_8, tap at 31.68
# to 32.64 on the shared VDD line. One NWell holds both rows.
# NWell: the spare's P+ (1.17 to 4.59, 2.12 to 3.30) to the tap's tie. Row
# 1's fills have no NWell below 3.39, so the straight line from (1.17, 2.12)
# leaves the well at x 16.56 and the way bends round its corner (16.56,
# 3.39): hypot(16.56 - 1.17, 3.39 - 2.12) + hypot(31.68 - 16.56, 3.63 - 3.39)
# = hypot(15.39, 1.27) + hypot(15.12, 0.24) = 15.442 + 15.122 = 30.564
# Substrate: the spare's N+ (to 4.59, from 0.48) to the diode's tie (to
# 0.96, from 7.41), hypot(3.63, 6.93) = 7.823. The diode's own N+ (6.22 to
# 6.86) lies 7.41 - 6.22 = 1.190 from its tie.
# Counted, the copy's tie would leave hypot(4.59 - 0.87, 3.30 - 0.15) = 4.875.
counts = { "ROW.TAP.a" = 1 }
tap_nwell_um = 30.564
tap_substrate_um = 7.823
rows = [
  { y0_um = 0.0, y1_um = 3.78, tap_nwell_um = 30.564, tap_substrate_um = 7.823 },
  { y0_um = 3.78, y1_um = 7.56, tap_nwell_um = "none", tap_substrate_um = 1.190 },
]

# NOTCHES: case_fill_8_rail at 4.80 to 8.64 after fill_8, its VSS rail
# notched 0.2 long and 0.1 deep in its inner edge (y 0.12 to 0.22).
[rail_notch_near]
# Notch 4.90 to 5.10: 0.1 from the abutment at 4.80, not touching it, and
# wholly within 0.44 of it.
counts = { "ROW.RAIL.b" = 1 }

[rail_notch_far]
# Notch 5.80 to 6.00, 1 um from the abutment.
counts = { "ROW.RAIL.a" = 1 }

# PINS IN SUB-CELLS AND LABELS
[pin_layer_child]
# A's pin box with Metal2 under it and its label on Metal2.pin and
# Metal2.text in case_diode_pin_part, placed in the diode copy unturned.
counts = { "ROW.PIN.a" = 1 }
tap_substrate_um = 1.190

[pin_label_two]
# A second label, B, on Metal1.text at (0.48, 1.00), inside A's pin box
# (0.35 to 0.61, 0.72 to 2.26).
counts = { "ROW.PIN.b" = 1 }

# KNOWN LIMITS
[u_well]
# Rows 0 and 1, flipped, share one NWell (y 1.75 to 5.81) tied by one tap at
# 0. Row 1 ends in case_fill_2_plain and case_fill_2_bridge (39.36 to
# 40.32), whose NWell runs up to 9.50 across the VSS line at 7.56 into row
# 2's NWell (9.31 to 11.73). Row 2: spare at 0 (P+ 0.21 to 3.63, 9.68 to
# 10.86), fill to 39.36, no tap.
# Straight hypot(3.63 - 0.96, 10.86 - 3.93) = hypot(2.67, 6.93) = 7.427,
# but that line leaves the well. Inside the NWell from (0.21, 10.86), round the corners (39.36, 9.31) and
# (39.36, 5.81): hypot(39.15, 1.55) + 3.50 + hypot(38.40, 1.88) = 39.181 +
# 3.500 + 38.446 = 81.127
# Substrate: the spare's N+ (to 3.63, 8.94) to the tap's tie (to 0.96,
# 0.15), hypot(2.67, 8.79) = 9.187
counts = { "ROW.TAP.a" = 1 }
tap_nwell_um = 81.127
tap_substrate_um = 9.187

[u_well_near]
# u_well with one fill_8 in row 0 and row 1, so that the bridge lies at 4.80
# to 5.76 and row 2 is the spare and one fill_2. Inside the NWell from
# (0.21, 10.86) round (4.80, 9.31) and (4.80, 5.81): hypot(4.59, 1.55) + 3.50
# + hypot(3.84, 1.88) = 4.845 + 3.500 + 4.275 = 12.620, within the reach.
# The substrate figure is u_well's.
tap_nwell_um = 12.620
tap_substrate_um = 9.187

[interior_worst]
# Four copies of fill_8 without a role (case_fill_8_probe). N+ x 2 to 12, y
# 0.5 to 1.3. Substrate ties, each contacted at its centre and strapped to
# the VSS rail: x 6.8 to 7.2 at y -0.1 to 0.1 and 1.5 to 1.7, and y 0.8 to
# 1.0 at x 0.3 to 0.7 and 13.3 to 13.7. The worst point lies at y 0.8,
# midway in height between the two middle ties, where the side tie is as
# far as they are: x - 0.7 = hypot(6.8 - x, 0.7), x = 46.24 / 12.2 = 3.790,
# 3.090 (and mirrored at x 10.210). On the boundary of the N+ the worst is
# 3.070.
tap_nwell_um = "none"
tap_substrate_um = 3.090

[slanted_tie]
# Six copies of fill_8 without a role. The substrate tie is the triangle
# (0.30, -0.15), (1.50, -0.15), (0.30, 1.05), contacted at its corner under
# the VSS rail. The N+ strip's far corner (21.46, 1.30) is nearest to the
# triangle's corner (1.50, -0.15): hypot(19.96, 1.45) = 20.013, past the
# reach. Its distance to the triangle's bounding box, hypot(19.96, 0.25) =
# 19.962, would be within it.
counts = { "ROW.TAP.b" = 1 }
tap_nwell_um = "none"
tap_substrate_um = 20.013

# BENT WELL: rows 0 and 1 of case_fill_8_bare (fill_8 without NWell or pSD,
# no role), 0 to 23.04, under one NWell y 1.75 to 5.81 with a slot at x 17.0
# to 17.6 from its bottom up to 5.30. One NWell tie, x 1.90 to 2.20 and y
# 3.63 to 3.93, contacted under the VDD rail. P+ strip y 1.85 to 2.15 from
# x 18.0, under its own pSD. The way through the well from the tie's corner
# (2.20, 3.93) round the slot's corners (17.0, 5.30) and (17.6, 5.30) to the
# strip's far corner (x, 1.85) is hypot(17.0 - 2.20, 5.30 - 3.93) + 0.60 +
# hypot(x - 17.6, 5.30 - 1.85) = 14.863 + 0.600 + hypot(x - 17.6, 3.45).
# The straight distance, hypot(x - 2.20, 3.63 - 1.85), crosses the slot.
# The figures are the way through the well.
[well_bend]
# Strip to 21.8: through the well 15.463 + hypot(4.2, 3.45) = 15.463 +
# 5.435 = 20.899, 0.899 past the reach; straight hypot(19.6, 1.78) = 19.681.
counts = { "ROW.TAP.a" = 1 }
tap_nwell_um = 20.899
tap_substrate_um = "none"

[well_bend_clean]
# Strip to 19.0: through the well 15.463 + hypot(1.4, 3.45) = 15.463 +
# 3.723 = 19.187, 0.813 within the reach; straight hypot(16.8, 1.78) = 16.894.
tap_nwell_um = 19.187
tap_substrate_um = "none"

# TIE THROUGH A GATE: two copies of fill_8 without pSD (case_fill_8_no_psd),
# NWell y 1.75 to 4.17. One Activ x 1.0 to 4.0, y 2.2 to 2.7: N+ tie to 1.5,
# P+ under pSD from 1.5. A Cont at x 1.80 to 1.96 in Metal1 of its own, one
# at 3.50 to 3.66 in Metal1 that joins the VDD rail.
[gate_tie]
# GatPoly x 2.50 to 2.65 crosses the Activ between the two Conts, so the tie
# reaches the VDD Cont only through the channel: the NWell holds P+ and no
# working tie.
counts = { "ROW.TAP.c" = 1 }
tap_nwell_um = "no working tie"
tap_substrate_um = "none"

[gate_tie_control]
# No gate: the tie works, wholly within 6 um of the VDD Cont. The P+ (1.5 to
# 4.0) lies at the tie's height, its far edge 4.0 - 1.5 = 2.500 from it.
tap_nwell_um = 2.500
tap_substrate_um = "none"

# TWO ROWS HIGH: case_double_height, a prBoundary 3.84 by 7.56 without a
# layer else, over or between two flipped rows.
[macro_over]
# Rows of tap, spare, spare, tap, edges at 0, 0.96, 4.80, 8.64 and 9.60. The
# tall cell at x 2.0 to 5.84 overlaps both spares of each row: four pairs.
counts = { "ROW.ABUT.b" = 4 }
not_judged = { case_double_height = 1 }

[double_height]
# Tap and spare (0 to 4.80), the tall cell (4.80 to 8.64), spare and tap
# (8.64 to 13.44) in both rows. The tall cell covers the gap and overlaps no
# row cell. NWell parts at the tall cell; each side has its tap.
# NWell: the left spare's P+ (1.17 to 4.59) to the left tap, hypot(4.59 -
# 0.96, 1.51) = 3.932, and the right spare's (8.85 to 12.27) to the right
# tap, hypot(12.48 - 8.85, 1.51) = 3.932
# Substrate: hypot(3.63, 1.23) = 3.833 on either side
not_judged = { case_double_height = 1 }
tap_nwell_um = 3.932
tap_substrate_um = 3.833

# ROW CELLS OUT OF THE GRID
[magnified]
# Tap, spare, tap, then a spare placed with magnification 2 at x 5.76: a
# boundary 7.68 by 7.56, flagged as a row cell out of its row.
counts = { "ROW.ABUT.a" = 1 }

[isolated_off_grid]
# Tap, spare, tiehi, spare, tap in row 0; a tap and a spare (0 to 4.80)
# abutting 1 um above row 10, y 38.80 to 42.58. Five cells sit on the grid
# from 0, so the two lie off it: one ROW.ABUT.a piece, merged where they
# touch.
counts = { "ROW.ABUT.a" = 1 }

[only_turned]
# One tap turned by 90 degrees, x 0 to 3.78 and y 0 to 0.96, and no other
# cell: a row cell, so no refusal, flagged as turned out of its row. The tap
# holds no P+ in NWell and no N+ in PWell.
counts = { "ROW.ABUT.a" = 1 }
tap_nwell_um = "none"
tap_substrate_um = "none"
