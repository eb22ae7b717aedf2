Design review record
====================

This is our record of each finding on the plan and of what holds it in the
first landing.

Parts built
-----------

These parts exist now:

- the lclayout technology file ``tech/sg13g2_rows.py``, with a gate pitch of
  0.64 um
- the tie cells pinch_tiehi_1 and pinch_tielo_1, drawn by lclayout and
  finished by ``cells/finish.py``
- the tap, fill, decap and antenna cells, drawn by ``cells/draw.py``, and
  the spare gate pinch_spare_1, drawn by ``cells/draw_spare.py``
- LEF written by Magic, Liberty at tt and ss written by ``characterise/``,
  and Verilog written from the typical Liberty, each built under ``build/``
  and copied to ``lef/``, ``lib/`` and ``verilog/`` by ``make views``
- the routed block ``block/``, placed and routed by the OpenROAD flow with
  every row cell, and its check ``pinch_check/block.py``
- the row deck ``decks/rows.drc`` with its driver ``pinch-check rows``, its
  test rows ``tests/cases/rows/`` and the findings on the kit's cells, and
  its scaling benchmark against the kit's main deck, ``decks/scaling.py``
- the bipolar audit: its deck ``decks/bjt.lvs``, ``pinch-check bjt`` with
  its netlist reader (``pinch_check/bjt.py``, ``pinch_check/netlist.py``),
  the allowed table ``pinch_check/bjt.toml``, its cases ``tests/cases/bjt/``
  and its run on the kit's libraries
- the connection deck ``decks/ties.lvs`` with ``pinch-check ties``
  (``pinch_check/ties.py``), its cases ``tests/cases/ties/``, its run on the
  kit's sg13g2_stdcell and on the routed block, whose constant outputs are
  now buffered inside it
- ``signoff run signoff/pinch_cells.toml`` passing whole, routed check
  included, with the faults stale_lef, stale_liberty and removed_tap and the
  five le faults of the audit

Every other part is not built yet. Each is held by a row of
``signoff/pending`` under one of our own keys, so a test is named below only
where its part exists. Where a part is missing, the last column names the
pending row that holds the finding until the part and its test land.

Findings R1 to R13
------------------

The findings and their severities are those of the Design review of the
plan. The fixes are all in the plan, so no finding is left without one.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - R1
     - Spare gates whose outputs drive nothing are removed from the block by
       synthesis (opt -purge) and at floorplan (eliminate_dead_logic),
       together with their tie cells. The routed block then lacks cells.
     - serious
     - A Tcl step after the floorplan creates the spares, their tie cells
       and the port diodes, and marks them dont_touch.
     - ``tests/test_block.py`` reads the routed block's final database
       through ``block/instances.tcl`` and fails if a row cell is missing,
       if a spare or one of its ties is not dont_touch, or if a spare input
       is not driven by one tie cell. signoff's routed check passes on the
       same block, with every row cell as now drawn. The clock port's diode
       is made after clock tree synthesis instead, because the tree builder
       moves every load of the clock net and fails on a dont_touch one.
   * - R2
     - filler_placement takes one master for each width. pinch_decap_4 is
       as wide as pinch_fill_4, so one of the two is never placed.
     - serious
     - Decaps are placed by insert_decap after detailed placement, and
       FILL_CELLS holds the fill cells alone.
     - The same test and routed check. ``block/decaps.tcl`` runs
       insert_decap after detailed placement, and FILL_CELLS names our four
       fill cells alone. Both decaps and all four fill cells are in the
       block (``doc/block.rst`` gives the counts).
   * - R3
     - The connection deck run on a bare library flags every tie cell and
       every antenna cell, ours and the kit's, because nothing loads their
       outputs.
     - serious
     - TIE.a, ANT.b and ANT.c run on cells. TIE.b, TIE.c and ANT.a run only
       on rows and blocks.
     - ``test_every_cell_alone_finds_nothing_and_runs_no_wiring_rule`` of
       ``tests/test_ties_cases.py`` (our eleven cells, no finding), the
       kit's 84 cells alone in ``tests/test_ties_kit.py``, and the case
       tie_open (one TIE.c) of ``tests/cases/ties/findings.toml``.
   * - R4
     - With views written straight into the committed folders there is no
       built copy to compare with, so a stale committed view passes.
     - serious
     - Views are built under ``build/``, copied by ``make views``, and
       ``[[rebuilt]]`` entries hold each committed view equal to the built
       one.
     - signoff's rebuilt check on ``lef/``, ``lib/`` and ``verilog/``. The
       fault stale_lef, a committed LEF of pinch_tiehi_1 with a shorter L_HI
       pin, and the fault stale_liberty, a committed typical Liberty with
       pinch_spare_1's delays 10% slower, are both caught by rebuilt.
   * - R5
     - In a fresh clone the readiness report reads report.json before
       ``signoff run`` has written it, so the signoff rows show not run or
       an old verdict.
     - serious
     - The report runs after ``signoff run``, and a report.json older than
       its GDS is taken as not run. Case S3 below widens this age rule.
     - Pending row ``pinch:report``. Its tests are a missing and a stale
       report.json.
   * - R6
     - Taking the npn ring as pSD AND Activ.mask finds no device in the
       kit's PCells, which draw the ring in Activ. An le fault then passes
       unseen.
     - serious
     - Recognition follows the drawn layers, as the kit's LVS derives them.
     - ``tests/test_bjt_cases.py``: every legal PCell case is found with the
       we and le of the kit's own extraction
       (``test_sizes_equal_the_kit_extraction_of_every_legal_case``), and the
       limit cases with their findings; ``tests/test_bjt_kit.py`` finds the
       three npn cells of sg13g2_pr. The five ``[[fault]]`` entries
       npn13G2_le_0.91u to npn13G2V_le_5.01u of ``signoff/pinch_cells.toml``,
       each caught by BJT.LE.
   * - R7
     - Plain distance counts a tie of one NWell for the P+ of a neighbouring
       row with its own NWell. In three rows with no tap in the third, the
       floating NWell passes.
     - serious
     - Ties are grown inside their own NWell, and an NWell with P+ and no
       tie is flagged (ROW.TAP.c).
     - The three_rows case of ``tests/test_rows_cases.py``: rows 1 and 2
       share one NWell and have taps, row 3 has its own NWell and none. The
       deck gives ROW.TAP.c once, for row 3, and "no working tie" as its
       NWell figure, while its N+ is reached from row 2's substrate ties at
       4.032 um.
   * - R8
     - The 2-core budget came to 65 minutes, and both remedies at hand broke
       other requirements. A cut grid fails the rebuilt check, and reusing a
       characterisation skips the runs.
     - serious
     - The full grid runs on every machine, each ngspice process steps seven
       loads, the flow runs beside the characterisation, and measured times
       replace the estimates.
     - The stage times in the README, with the runs that gave them. Each
       characterisation process steps both edges of one arc, side state and
       input slew through the seven loads: 54 processes a corner, counted by
       the characteriser in its output. The budget of the finished library
       is pending row ``pinch:budget:finished_library`` (see S4).
   * - R9
     - The spare flip-flop and the ff corner had no budget, though CI runs
       them on every landing once they exist (about 1,700 transients as
       first counted).
     - serious
     - They are budgeted by process count, and the setup and hold searches
       start from the neighbouring point.
     - Pending row ``pinch:budget:finished_library`` (see S4).
   * - R10
     - At a gate pitch of 0.48 um a contact lies 0.095 um from the gate,
       under Cnt.f (SG13G2 Layout Rules, section 5.14), so every contact
       between gates fails the kit's DRC.
     - serious
     - The gate pitch is 0.64 um. A finishing step pads each cell to the
       0.48 um grid and redraws NWell to the kit's extent.
     - signoff's drc and abutment on pinch_tiehi_1 and pinch_tielo_1, the
       cells that lclayout draws. pinch_spare_1 is now drawn in KLayout
       Python (``cells/draw_spare.py``) at the same 0.64 um pitch, because
       lclayout's version put Y's Metal2 over the C pin.
   * - R11
     - A decap of minimum gate length in four sites gives 9.5 fF at tt,
       under the locked 12 fF row.
     - serious
     - Gates of 0.26 um at the 0.64 um pitch (18.3 fF without wiring), or a
       decap drawn by a KLayout script with the reason in the README.
     - signoff's spec rows decap4_capacitance at tt and ss: 26.27 fF and
       25.04 fF. lclayout drew the decap with 0.26 um gates, but with both
       gate contacts of a column between the rows it gave 11.98 fF at tt, so
       ``cells/draw.py`` draws the decaps with 1.0 um and 1.27 um gates, as
       the README says. ``tests/test_decap.py`` compares the capacitance
       with Cox W L.
   * - R12
     - Model names reach the reader delegate in upper case, so every device
       would be reported as not in the table.
     - minor
     - Model names are compared without regard to case.
     - The case model_case of ``tests/cases/bjt/cases.toml``, with NPN13G2,
       npn13g2, Npn13G2L and NPN13G2v, clean, and model_unknown beside it.
   * - R13
     - The removed-tap fault is caught only with a tap pitch over 20.24 um,
       and a clean row needs one under 40.48 um.
     - minor
     - The test row has a tap pitch of 30 um.
     - The ``[[fault]]`` removed_tap of ``signoff/pinch_cells.toml``. The
       test row has a pitch of 30.24 um, the nearest to 30 um on the 0.48 um
       grid. It is clean at 14.724 um, and with its middle tap removed the
       deck says ROW.TAP.a and ROW.TAP.b at 29.109 um. The same pair is the
       tap_pitch_30 and tap_removed cases of ``tests/test_rows_cases.py``.

Cases from the second review of the plan
----------------------------------------

A second reading of the plan gave four more cases. Each held for the plan
as written. The rule is written into the part's description in our rule
notes. S1 and S2 are now covered by the row deck's test rows. S3 is held by
a pending row until its part and its test exist.

.. list-table::
   :header-rows: 1
   :widths: 5 28 17 32 18

   * - id
     - case
     - held for the plan
     - what we do
     - held by
   * - S1
     - A tie with no contact to its rail still counts as a tap. With ties at
       0, 30 and 60 um in one NWell and the middle one uncontacted, ROW.TAP.a
       reports 14.8 um and passes, though the nearest working tie is 29.8 um
       away. LVS still matches. An uncontacted pSD tie and VSS behave the
       same way.
     - Yes, as written.
     - The row deck counts a tie only where its Activ connects through Cont
       and Metal1 to the VDD rail (NWell tie) or the VSS rail (substrate
       tie). A test row with one uncontacted tie is added.
     - The uncontacted_ties case of ``tests/test_rows_cases.py``: taps 60.48
       um apart with, in the middle, an NWell tie without Cont and a
       substrate tie whose Metal1 does not reach VSS. The deck gives
       ROW.TAP.a at 28.630 um and ROW.TAP.b at 28.616 um, as calculated by
       hand.
   * - S2
     - TIE.b, TIE.c and ROW.ABUT.c depend on cell roles (tie, fill, decap)
       that a GDS does not carry. On a participant's library with a tie
       cell named const_one the deck selects nothing, and TIE.c is reported
       as run and passed.
     - Yes, as written.
     - Both decks are given the LEF and take each cell's role from its
       CLASS, with an explicit role list in the library's TOML for the rest.
       Without role data these rules are reported as not run.
     - For ROW.ABUT.c, the roles_list and roles_none cases of
       ``tests/test_rows_cases.py``: a fill without NWell gives ROW.ABUT.c
       with its role from a TOML list alone, and ROW.ABUT.c is not run, and
       the exit status 1, with neither a LEF nor a list. TIE.b and TIE.c
       stay with pending row ``pinch:deck:ties``.
   * - S3
     - The readiness report shows an old sign-off pass after the LEF,
       Liberty or a netlist changes, because report.json is compared only
       with the GDS.
     - Yes, as written. Not simulated, because the report is not built.
     - report.json is taken as not run when it is older than any file it
       judged (GDS, LEF, Liberty, Verilog, netlists, block or configuration),
       and the report names the newer file.
     - Pending row ``pinch:report:stale_inputs``.
   * - S4
     - The finished library overruns the 60-minute CI limit on 2 cores.
       The plan's own 2-core figures give 49 minutes, plus 12 for the
       flip-flop and 3 for the ff corner, which makes 64. Sign-off is still
       counted at 20 minutes, though it must also simulate the flip-flop's
       arcs.
     - Yes, by the plan's own figures.
     - The stage times measured in this landing are in the README, and the
       budget of the finished library is derived again there from them.
     - Pending row ``pinch:budget:finished_library``, until the spare
       flip-flop and the ff corner exist.

Review of the routed block and the drawn spare gate
---------------------------------------------------

Before the block landed, an independent review, with no part in the work,
was given the routed block's requirements, the plan's Routed block section
and the block as built (``block/``, ``pinch_check/block.py``), and worked
cases: edited instance tables fed to the check, edited copies of the final
database, and scratch flow runs. Two changes from the plan were in its
brief: the spare gate is drawn in KLayout Python instead of lclayout, and
the clock port's diode is made after clock tree synthesis instead of by the
step after the floorplan. For the drawn spare gate it ran the pin-access
test at all 28 placements and judged no other part of the layout, which
signoff's drc, lvs and abutment checks judge.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 52

   * - id
     - failing case
     - severity
     - what we did
   * - B1
     - A spare input with no net passed the check, because the table had no
       line for an open pin.
     - serious
     - ``block/instances.tcl`` writes every signal pin, an open one with net
       ``-``. The check needs A and B on one net from one pinch_tielo_1 and
       C on one from one pinch_tiehi_1, each tie dont_touch. Tests
       ``test_spare_input_open_fails``,
       ``test_spare_input_left_out_of_the_table_fails`` and
       ``test_spare_inputs_on_swapped_ties_fail``.
   * - B2
     - One spare removed, or replaced by a kit gate, passed, because the
       check asked for one instance of each row cell.
     - serious
     - The check takes the number of spares from PINCH_SPARES in
       ``block/config.mk``, which ``block/spares.tcl`` also reads. Tests
       ``test_spare_count_other_than_asked_fails`` and
       ``test_spare_replaced_by_a_kit_gate_fails``.
   * - B3
     - A table cut short, or without ports or most rows, passed.
     - serious
     - The table ends with a line that counts its rows, ports, instances
       and pins, and the reader fails without it or when the counts differ.
       It also fails on an instance named twice or a table without an input
       port, and the check fails an instance that lies in no row. Tests
       ``test_table_cut_short_fails``,
       ``test_end_line_that_counts_otherwise_fails``,
       ``test_instance_twice_fails``,
       ``test_table_without_input_port_fails`` and
       ``test_instance_outside_the_rows_fails``.
   * - B4
     - repair_antennas, called without a cell as the flow does, takes the
       kit's sg13g2_antennanp in spite of DONT_USE_CELLS. On a copy of the
       clock tree database with the antenna ratios set to 0.5 it placed 481
       of them (a scratch run).
     - serious
     - ``block/antenna.tcl`` runs before global routing and makes the kit's
       master plain CORE in the block's database, so repair takes
       pinch_diode_1. The same scratch case then placed 481 pinch_diode_1.
       The block itself has no antenna violation, so no run of ours
       exercises the repair, and the check fails a kit antenna cell if one
       is ever placed.
   * - B5
     - The tap reach covered only rows that share an NWell, though LU.b
       pairs the rows that share VSS.
     - minor
     - The check measures both pairings and reports both figures. Tests
       ``test_substrate_reach_pairs_the_rows_sharing_vss`` and
       ``test_substrate_reach_past_the_limit_fails``. The figures measure
       along the row only; ROW.TAP.a and ROW.TAP.b of the row deck measure
       from each active region.
   * - B6
     - Taps were grouped by row height alone, so a row cut in two counted
       the taps of its other segment.
     - minor
     - A tap counts only within its segment's x range, and a segment
       without one fails. Test ``test_tap_of_another_segment_does_not_count``.
       The block has no cut rows.
   * - B7
     - The port diodes lay among their nets' loads, up to 90 um from their
       pins.
     - minor
     - ``block/spread.tcl``, after global placement, moves each diode to
       the core edge nearest its pin, and detailed placement legalises it.
   * - B8
     - The four spares and their ties sat in one patch of about 12 by
       19 um.
     - minor
     - The same step puts spare group i at the centre of its own part of
       the core.
   * - B9
     - insert_decap stops short of its target, and at 100 fF it placed no
       pinch_decap_8.
     - minor
     - ``block/decaps.tcl`` stops the flow when either decap is missing,
       and the check fails a block without one.
   * - B10
     - Supply pins are not in the table, so the check cannot see a spare
       whose VDD was left open.
     - minor
     - Left to signoff's routed LVS, which reported the open VDD in the
       review's edited database.
   * - B11
     - Under make's jobserver the flow's own Makefile failed (no rule for
       2_1_floorplan.sdc).
     - minor
     - The project Makefile runs the flow with -j1; each stage still uses
       every core.

The review also tried and did not reproduce: a flow stage removing,
resizing, buffering or disconnecting a spare or its tie (all dont_touch,
and ODB refuses the disconnect); a port diode on a net other than its
port's (without dont_touch, port buffering would move it behind the buffer);
a kit row cell entering by clock tree synthesis, fill or decap insertion;
and decaps moved by later placement.

Review of the row deck
----------------------

Before the row deck landed, an independent review, with no part in the
work, was given the rule notes, the plan's Row deck and Driver and report
sections and the deck and driver as built. It ran the driver on about 60
layouts of its own, built with klayout.db from copies of our cells and the
kit's, and checked four figures by hand. It found D1 to D9 and five smaller
faults, D10 to D14. The cases named below are in
``tests/cases/rows/findings.toml``. The first case of each row fails on the
deck the review was given, and the others are controls. u_well stays a
listed miss on its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 28 25

   * - id
     - failing case
     - severity
     - what we did
     - covered by
   * - D1
     - Part of a row lifted off the row height passes: rows were grouped by
       their exact edges, so a lifted cell made a row of its own, whose rail
       no longer met its neighbour's.
     - serious
     - Rows lie on a grid of the row height. ROW.ABUT.a flags every part of
       a row not covered by a boundary.
     - abut_shift (ABUT.a for a 0.005 um lift), abut_next_row
   * - D2
     - Boundaries that overlap across rows pass, for the same reason.
     - serious
     - ROW.ABUT.b compares every pair of row-cell boundaries.
     - abut_row_low (five overlapping pairs), abut_next_row
   * - D3
     - Uncontacted tie Activ merged with a contacted tie lengthens the
       reach: a 19.2 um strip left a spare 23 um from its tap clean.
     - serious
     - A tie counts only within 6 um of a working Cont on its own Activ
       (LU.d and LU.d1), a new limit in ``pinch_check/limits.toml``.
     - tie_strip, and tie_extension_in and tie_extension_out at 6.000 and
       6.001 um
   * - D4
     - One cell with NWell over the VSS rail turned the whole VSS line into
       a VDD rail, so an NWell tie contacted to VSS counted as working.
     - serious
     - A rail line is VDD only where NWell covers more than half of its
       band.
     - nwell_tie_on_vss (ROW.TAP.a at 30.547 um)
   * - D5
     - Reach is a straight line: an NWell bridged from one row pair to the
       next row through a cell passes P+ about 81 um from its tie by way of
       the well, 7.4 um in a straight line.
     - serious, on a contrived row
     - ROW.TAP.a also grows the ties inside their well, 0.5 um at a time,
       and flags P+ that this reach misses. The row's figure stays the
       straight distance, and the rule notes say so.
     - u_well (ROW.TAP.a, and a listed miss on its figure of 7.427 um),
       u_well_near (clean, 12.62 um through the well)
   * - D6
     - A row cell turned by 90 degrees at a row end was not a row cell and
       passed.
     - moderate
     - A turned row cell is flagged under ROW.ABUT.a.
     - turned_end, turned_inside
   * - D7
     - Cells of another height were left out without a word.
     - moderate
     - The report counts them by name under "not judged", and the driver
       prints them.
     - short_cells
   * - D8
     - A pin on Metal2 in a sub-cell of a row cell passed.
     - moderate
     - Pins are judged with the cell's sub-cells.
     - pin_layer_child
   * - D9
     - A butted NWell tie contacted only on its P+ half was flagged
       ROW.TAP.c.
     - moderate
     - The Cont may lie on any part of the tie's own Activ polygon.
     - butted_tie (clean, 9.314 um)
   * - D10
     - A rail notch 0.1 um from an abutment, not touching it, was
       ROW.RAIL.a, against the rule notes.
     - minor
     - ROW.RAIL.b takes a piece lying wholly within one rail width of an
       abutment on its line.
     - rail_notch_near, rail_notch_far
   * - D11
     - With ties on several sides the worst point lies inside an Activ piece
       (3.090 um), and the figure, sought on the boundary, says 3.070 um.
     - minor
     - The figure samples the inside of each piece too, and climbs from
       the worst inside samples.
     - interior_worst (3.090 um)
   * - D12
     - A GDS without a row cell and a LEF with a short RECT gave exit 1,
       not the 2 of bad input.
     - minor
     - The driver refuses both, naming the file and the line.
     - ``test_gds_without_row_cell_exits_2``,
       ``test_lef_with_short_rect_exits_2``
   * - D13
     - ``--out`` naming a file gave a Python traceback.
     - minor
     - Exit 2, naming the file.
     - ``test_out_that_is_a_file_exits_2``
   * - D14
     - A second label of another name inside a pin shape passed.
     - minor
     - ROW.PIN.b flags a pin shape holding labels of two names.
     - pin_label_two

The review also tried and found held: our cells and the kit's mixed in both
orders over four rows in R0, MX, MY and R180; every kit cell flipped; kit
decaps and fills between our cells and at row ends; rows inside sub-cells
and arrays; rows stacked unflipped; notches in the middle of a rail, on its
outer side and one database unit deep; pins drawn as paths and polygons;
labels on other layers; the driver's handling of garbled, truncated and
missing GDS files and of two top cells; and the routed block, clean.

Second review of the row deck
-----------------------------

After the mends for D1 to D14, a second independent review, again with no
part in the work, was given the rule notes and the mended deck and driver,
and asked for faults that the mends brought in or left. It ran the driver
on about 25 layouts of its own, and checked the worst distance against a
brute-force search on 36 random rows, where all agreed within 0.0006 um. It
found E1 to E7.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 28 25

   * - id
     - failing case
     - severity
     - what we did
     - covered by
   * - E1
     - The growth inside the well, by octagons round the circle, was up to
       8.2% long between the axes, so P+ 20.75 um from its tie through a
       slotted well passed.
     - serious, on a contrived well
     - The growth takes 16-sided polygons, up to 2% long, and ROW.TAP.a
       keeps only the part of the straight reach that the growth also
       covers. The rule notes give the limits left.
     - well_bend, well_bend_clean
   * - E2
     - An NWell tie joined to its VDD Cont only through a transistor's
       channel counted as working.
     - serious
     - Ties join their Cont through Activ outside GatPoly, as the kit's
       LU.c and LU.d do.
     - gate_tie (ROW.TAP.c), gate_tie_control
   * - E3
     - A cell two rows high placed over row cells passed with exit 0.
     - serious
     - ROW.ABUT.b compares boundaries of any height.
     - macro_over
   * - E4
     - The same cell filling a two-row gap was flagged ROW.ABUT.a, though
       its boundary covers the gap.
     - minor
     - ROW.ABUT.a counts boundaries of any height as covering.
     - double_height
   * - E5
     - A row cell placed with magnification 2 passed.
     - moderate
     - It is flagged under ROW.ABUT.a, as a turned cell is.
     - magnified
   * - E6
     - Row cells off the grid were flagged only where they met the band of
       a row on the grid.
     - minor
     - Every row cell off the grid is flagged, merged with its gaps.
     - isolated_off_grid, and abut_row_low, which now gives ROW.ABUT.a once
       for its low row
   * - E7
     - A GDS whose only row cell is turned passed the driver's check for a
       row cell and was then refused by the deck, exit 1 with every rule
       not run.
     - minor
     - The deck judges it, and flags the turned cell.
     - only_turned

The second review also tried and found held: a tie strip with one Cont at
its end (flagged where a hand calculation put it); half a row lifted with
equal counts on and off the grid; every kit cell and ours over four rows in
mixed orientations, with only the two listed findings on sg13g2_sdfbbp_1;
the routed block moved and turned by 180 degrees, clean with the same
figures; and the driver's exit codes for ten kinds of bad input.

Review of the plan's next steps
-------------------------------

The bipolar audit, the connection deck, the readiness report and the row
deck's cost were reviewed by one reviewer with no part in them, given the
requirements, the plan and the four work orders. The findings and their
severities are those of the Design review of the plan, third turn. Only T1
has its part built now; the others are held by rows of ``signoff/pending``
until their parts land.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 28 25

   * - id
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - T1
     - A row deck that only saves the kit's fixed start costs as much per
       area as the kit's whole deck, about 8 s per block either way, so it
       loses on a block of about 1 mm2 even when it wins at 4 by 4.
     - serious
     - The row deck works per piece of Activ with the ties near it, found
       in buckets, and ``make deck-scaling`` times it against the kit's
       main deck on the block arrayed up to 8 by 8, three interleaved runs
       each, and fits each deck's cost per unit area, which must be at most
       half the kit's.
     - ``make deck-scaling``, with the run that made the README's table
   * - T2
     - A report at the end of ``make`` runs before ``signoff run``: on a
       clean clone there is no report.json, the report exits 1 and make
       stops before pytest and signoff, so CI is always red.
     - serious
     - The report target depends on the signoff target; ``make`` builds,
       signs off, then reports.
     - ``pinch:report`` in ``signoff/pending``
   * - T3
     - The wiring rules on unwired rows flag every tie and antenna cell.
     - serious
     - TIE.b, TIE.c and ANT.a run only on layouts given as routed, and are
       reported as not run elsewhere with the reason.
     - The case unwired_row (every cell of ours, no finding, the three rules
       not run), ``test_kit_row_gives_the_listed_findings`` of
       ``tests/test_ties_kit.py``, and the cell runs named under R3.
   * - T4
     - The block ties id[3:0] straight to output ports, so it can be
       neither clean nor honestly passed while a net on a pin is not
       judged.
     - serious
     - Not judged counts as not run; the block buffers its constant outputs
       so every tie reaches a gate; a tie on a pin is a test case.
     - ``make ties`` fails unless the block is clean with nothing not
       judged, and ``test_routed_block_is_clean_with_every_tie_on_a_gate``
       reads its result. The cases tie_on_pin, tie_on_pin_only and
       diode_on_pin_only each give one net not judged.
   * - T5
     - The kit's LVS merges eight parallel npn13G2 into one device with
       m=8, so the audit would report seven as dropped.
     - serious
     - Compare with m expanded, or with --no_simplify, after measuring the
       kit's behaviour.
     - We measured the merge (``doc/kit_findings.rst``). The audit runs the
       kit's LVS with --no_simplify and expands a merged device by its m and
       its combined places. The cases parallel_8 (clean) and
       parallel_8_one_long (BJT.LE and BJT.DROP on the one device alone),
       and ``test_emitter_count_that_matches_is_clean_and_parallel_devices_are_not_emitters``
       of ``tests/test_bjt.py``.

Review of the row deck's new measure
------------------------------------

Before this version of the row deck landed, an independent review with no
part in it was given the requirements, the rule notes and the deck at commit
f9bec1b, with the deck before the rewrite to compare. It drew about 50
layouts of its own with klayout.db, ran both decks and the kit's main deck
on them, and worked each figure by hand. It found F1 to F9. The layouts are
scratch files of the review and are not committed; the times below are
single runs on the 8-core machine while other work ran, so they can move by
half.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 28 25

   * - id
     - failing case
     - severity
     - what we did
     - covered by
   * - F1
     - A substrate or NWell tie drawn as a triangle cleared Activ 21.26 um
       from it, because distances ran to the box round each tie piece; the
       deck before the rewrite flagged it, with the same box error in its
       figure only.
     - serious
     - Distances run to the tie's trapezoids where it has slanted sides, for
       clearing and for the figures.
     - slanted_tie (ROW.TAP.b, 20.013 um, where the box gives 19.962 um)
   * - F2
     - With one tap for a whole layout, the search for the nearest tie
       visited every 5 um bucket round each piece: 1338 s at 492 by 484 um,
       against 67 s for the kit's deck.
     - serious
     - Ties beyond 10 um are found in a tree of boxes, and the reach
       polygons of pieces not clear are added to the findings in place, not
       copied each time.
     - the same layout, 19.4 s after the mends
   * - F3
     - An NWell edge with 93 notches and the tie out of sight took 286 s for
       the way through the well (kit 14.6 s).
     - serious
     - The way is built once for each window, from reflex corners only, and
       lines and points meet only the edges and trapezoids near them.
     - the same layout, 7.4 s after the mends, the same 39.435 um
   * - F4
     - Clipping a well with a hole to a window cut the hole open, so the
       growth took 76 to 107 s and cleared P+ that the deck before flagged.
     - medium
     - The growth runs through the whole well from all its ties, as before
       the rewrite.
     - the same layouts, 4.4 s and the old deck's findings
   * - F5
     - The clearing margins were fixed in database units, so on a 0.01 um
       grid the deck cleared P+ that the growth, 0.2 um short there, did
       not reach.
     - low to medium
     - The margins are how far the rounded reach polygons fall short of
       their circles, measured on the layout's own grid.
     - the same layout, flagged as before the rewrite
   * - F6
     - The figures' tolerance was a quarter of a database unit, 2.5 nm on a
       0.01 um grid.
     - low
     - The tolerance is 0.0001 um or a quarter unit, whichever is finer.
     - the same layout, 10.291 and 11.096 um by hand and by the deck
   * - F7
     - A P+ piece between two rows of 100 ties took 44.8 s (kit 15.3 s),
       every search cell checking all 200 ties.
     - medium
     - Each search cell keeps only the ties that can be nearest inside it.
     - the same layout, 6.6 s after the mends
   * - F8
     - In a convex well the growth falls 0.003 um short between the axes,
       so P+ 19.998 um from its tie is flagged. The deck before the rewrite
       does the same.
     - low
     - Not mended: the flags keep the reach polygons of the deck before,
       so that its findings hold. The rule notes give the limit.
     - doc/rules.rst, Limits of the measure
   * - F9
     - The 256-sided reach polygon is 0.0015 um long at its corners, so N+
       20.002 um from its tie is not flagged while the figure says 20.002.
       The deck before the rewrite does the same.
     - low
     - Not mended, as F8.
     - doc/rules.rst, Limits of the measure

The review also tried and found held, with the figure worked by hand where
there is one: 16 probes from 19.995 to 20.005 um at three angles, with the
same findings before and after the rewrite; the way through an L-shaped
well, a zigzag well, a ring round a hole and a 0.2 um neck; a piece across
two rows; a slanted P+ piece; ties on the bucket grid; a convex well that is
no rectangle; empty wells, a well of ties only, wells touching at a corner,
overlapping Conts; and the routed block, clean with its figures. We ran the
mended deck on all of the review's layouts that the deck before the rewrite
had judged (43 of them): every count and every marker is the same, and the
figures differ only where the way through the well or the slanted tie
changes them.

Review of the bipolar audit's plan
----------------------------------

Before any code of the audit was written, an independent review with no part
in it was given the requirements, the plan and our measurements of the kit's
LVS. It worked cases through the plan, ran the kit's LVS, KLayout's SPICE
reader and ngspice on inputs of its own, and found B1 to B16. Its files are
scratch and are not committed. Where the last column names a case, it is a
case of ``tests/cases/bjt/cases.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 28 25

   * - id
     - failing case
     - severity
     - what we did
     - covered by
   * - B1
     - The plan's empty schematic was a circuit named TOP. For a top cell of
       any other name, the kit's runner exits 1 and writes no database, so
       BJT.DROP could run on no user layout and on no npn cell of sg13g2_pr.
     - serious
     - The empty schematic is a circuit of the top cell's name.
     - every PCell case (each top cell is named after its case), and the
       three npn cells of sg13g2_pr in ``tests/test_bjt_kit.py``
   * - B2
     - The kit's database is named after the GDS, so in a shared folder a
       failed run leaves the last one's database to be read.
     - minor
     - Each top cell gets an emptied folder. The database must be the only
       one written since the run started, and hold that top cell.
     - ``read_kit_devices`` checks the cell; the kit runner missing case
       ``test_audit_without_the_kit_lvs_does_not_pass``
   * - B3
     - The stock reader rejects the kit's LVS form of resistors, capacitors
       and diodes, so a real netlist is bad input.
     - serious
     - A scan before the reader keeps only subcircuits, parameters and Q and
       X elements, and counts the others as not judged.
     - other_devices
   * - B4
     - The simulation netlist that xschem writes, with model libraries, a
       control block and sources, is bad input.
     - serious
     - The scan skips control blocks, model libraries and the kit's files,
       and lists them as not read.
     - xschem_simulation
   * - B5
     - A call to npn13G2l_5t, npn13G2v_5t or a misspelt npn13G2lv passes as
       an empty subcircuit.
     - serious
     - A call that no netlist defines, named npn or pnp and not in the table,
       is BJT.MODEL; other undefined calls are listed as not judged.
     - model_unknown_x
   * - B6
     - ngspice takes El before le, so XQ1 with le=2.5u El=2.6 passed.
     - serious
     - The simulation form takes El, then le; the LVS form le, as the kit's
       reader does; both given and different is BJT.EL.
     - length_twice
   * - B7
     - The recognition took about 8 minutes on sg13g2_sram flat, which holds
       no emitter window.
     - serious
     - The deck skips a top cell with no EmWind and no EmWiHV before any
       derivation: about 3 s a macro, most of it KLayout's start.
     - ``tests/test_bjt_kit.py``, README table of times
   * - B8
     - The fault's says text named only the rule, which a clean summary also
       printed, and every le fault is also BJT.DROP.
     - serious
     - A clean summary names no rule, and each fault says the finding's own
       text, such as ``BJT.LE npn13G2l le 2.510 um``.
     - the five le faults; ``test_clean_summary_names_no_rule``
   * - B9
     - BJT.COUNT on a library GDS with one netlist would be not run for every
       top cell; a netlist in BJT Devices' one-line form has no circuit.
     - minor
     - BJT.COUNT judges only top cells that hold an npn, and is not run,
       naming the cell, where no circuit has its name. A circuit defined twice
       is bad input.
     - top_not_circuit, same_circuit_twice
   * - B10
     - The kit's reader ignores AE and PE and reads we 0 and le 0, and AE
       alone passed unjudged.
     - minor
     - AE or PE alone are judged against the fixed width; AE and PE alone
       give a note on the device. The kit's behaviour is a kit finding.
     - area_alone, area_perimeter
   * - B11
     - No input at all, or an empty netlist, exited 0.
     - minor
     - Both are bad input.
     - ``test_command_without_input_is_bad_input``, netlist_empty,
       netlist_comments_only
   * - B12
     - The scan did not follow includes, so a line the reader drops in an
       included file went unseen.
     - minor
     - The scan follows includes.
     - include, include_garbled, include_missing
   * - B13
     - Element names lost their letter, and m on a subcircuit call was
       dropped with a warning.
     - minor
     - Devices keep their whole names and paths; m on a call is judged and
       multiplies the devices below it.
     - call_multiplier, ``test_netlist_keeps_names_paths_and_multipliers``
   * - B14
     - Nx past the model card's valid numbers passed; the kit's npn13G2V
       PCell draws up to 8.
     - minor
     - BJT.NX, with the model cards' limits in the table.
     - emitter_limits, npn13G2V_nx_4, npn13G2V_nx_5
   * - B15
     - The kit's extracted netlist was bad input for every npn13G2L and
       npn13G2V.
     - minor
     - A line whose name starts with a digit and whose model is an npn is
       read as a Q element.
     - kit_writer_prefix
   * - B16
     - Emitters of two sizes in one device: the kit's extractor takes the
       first one's.
     - minor
     - BJT.EMITTERS.
     - unequal_emitters

Probe of the built audit
------------------------

After the audit was built, an independent probe with no part in it ran it
from a clean clone at commit c8417f3 on netlists and layouts of its own, and
ran the kit's LVS by hand where a finding rested on it. It found P1 to P13.
Its inputs are scratch files and are not committed; each finding is a case
of ``tests/cases/bjt/cases.toml`` or a test named below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 28 25

   * - id
     - failing case
     - severity
     - what we did
     - covered by
   * - P1
     - A top-level .param used inside a subcircuit, or a name the reader
       cannot evaluate, reached the audit as text and crashed it.
     - serious
     - Top-level parameters are repeated in each subcircuit whose header
       does not declare them; any value that is not a number is bad input.
     - global_parameter, name_unknown,
       ``test_netlist_gives_top_level_parameters_to_subcircuits``
   * - P2
     - A top cell named ``../..`` made the kit's run folder climb out of
       ``--out``, and a second run deleted a folder outside it.
     - serious
     - The run folder's name is the cell's with every other character than
       letters, digits, _ and - replaced, after a running number.
     - ``test_cell_named_as_a_path_stays_inside_its_folder``
   * - P3
     - Nx=1e999 and we=0 crashed the audit.
     - minor
     - A count that is not finite is BJT.MULT; a size that is zero, negative
       or not finite a finding of its rule.
     - no_size, ``test_value_that_is_no_size_is_a_finding``
   * - P4
     - BJT.COUNT multiplied the devices below a call by its m, which the
       kit's LVS does not take (checked in its database: one device of m=1).
     - minor
     - m other than 1 on a call is BJT.MULT, and BJT.COUNT reads the devices
       below once.
     - call_multiplier, call_m_layout
   * - P5
     - m=copies on a call, with .PARAM copies=2, was bad input.
     - minor
     - m on a call is judged as written, without evaluating it.
     - call_parameter
   * - P6
     - After a subcircuit defined inside another, the outer one's elements
       lost their line and a call's m=-1 passed.
     - minor
     - The scan keeps a stack of subcircuits.
     - nested
   * - P7
     - Two elements of one name in a circuit: the finding named the wrong
       line.
     - minor
     - An element named twice in one circuit is bad input.
     - name_twice
   * - P8
     - An inline comment after $ was bad input; ngspice takes it.
     - minor
     - The scan removes inline comments after $ or ; on the lines it keeps.
     - inline_comment
   * - P9
     - Lines after .end were read; ngspice stops there.
     - minor
     - The scan stops at .end.
     - after_end
   * - P10
     - A Q element with El alone was reported as giving neither le nor El.
     - minor
     - Its own message: the kit's LVS reader takes le alone.
     - el_on_q, ``test_el_on_a_q_element_says_the_reader_takes_le_alone``
   * - P11
     - A cell circuit called by a test bench left BJT.COUNT not run, with
       the reason that there was no such circuit.
     - minor
     - BJT.COUNT takes any defined circuit of the cell's name and the
       devices whose instance path passes through it.
     - testbench
   * - P12
     - A GDS path with a space left BJT.DROP not run, because the kit's
       runner splits its paths at spaces.
     - minor
     - Such a run goes to a temporary folder without spaces and is copied
       back.
     - ``test_paths_with_spaces_reach_the_kit_lvs``
   * - P13
     - The rule notes said BJT.MULT flags m on a call, which the code did not.
     - minor
     - The code now does, as P4 says.
     - call_multiplier

The probe also tried and found held: a three-level hierarchy with an array
and devices turned and mirrored inside turned cells, rings that touch or
overlap, an npn under NWell, a database unit of 0.5 nm, two top cells, a
twelve-emitter npn13G2, CRLF line ends, tabs, comments between continuation
lines, units such as 2.5um and 2.5e-6m, parameters on subcircuit headers and
calls, and a circuit name in other case.


Review of the connection deck's plan
------------------------------------

Before the deck was written, an independent review with no part in it was
given the requirements and the plan. It built scratch models of the plan's
derivations and flattening, ran scratch KLayout decks on our cells, the
kit's cells and the routed block, compared each kit cell's extraction with
the kit's CDL, and timed the kit's LVS. It found C1 to C8. Its files are
scratch and are not committed. Where the last column names a case, it is a
case of ``tests/cases/ties/findings.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 28 25

   * - id
     - failing case
     - severity
     - what we did
     - covered by
   * - C1
     - The plan took the dantenna's anode from the substrate, a shape of the
       top cell, so KLayout built every diode in the top circuit. No antenna
       cell then held a dantenna: the block's twelve pinch_diode_1 and the
       kit row's sg13g2_antennanp were all not judged, and the mended block
       would exit 1.
     - serious
     - The anode is drawn from the Recog.diode marker inside the cell
       (outside NWell for a dantenna on the substrate, inside it for one in
       NWell) and joined to the substrate or NWell.
     - ``make ties`` on the block, the kit row, and the case
       antenna_cell_without_marker (the one antenna cell that is not judged)
   * - C2
     - The kit's LEF gives sg13g2_tiehi and sg13g2_tielo CLASS CORE, so the
       kit's tie cells were never tie cells and an open sg13g2_tielo passed.
     - serious
     - ``pinch.toml`` names them as roles. A cell whose LEF gives outputs
       and no input, in neither role, is not judged (kind tie role).
     - kit_tie_open (one TIE.c), kit_ties_wired (clean), and
       ``test_roles_from_the_library_toml_make_a_tie`` of
       ``tests/test_ties.py`` (two tie role items without the roles)
   * - C3
     - KLayout joins the labels of one net with a comma, so a spare gate
       copy with A strapped to VSS inside the cell had a net named A,VSS and
       passed TIE.a when judged alone.
     - serious
     - Net names are split at commas before the supply names are looked
       for.
     - spare_input_on_vss_cell (four TIE.a)
   * - C4
     - Without the salicide joint between N+ or P+ diffusion and an abutting
       tap, nine kit flip-flop and gate cells extract with sources on inner
       nets where the CDL has a rail.
     - minor
     - Abutting N+ and P+ outside SalBlock are joined.
     - ``test_every_kit_cell_has_the_devices_of_the_kit_cdl`` counts the
       devices of every kit cell. The nets are compared with Magic's only
       for our three cells (``test_extraction_matches_magic``); no test
       compares a kit cell's nets with the CDL.
   * - C5
     - A second source in one LVS engine fails, so the plan's batch of
       several layouts in one KLayout run could not work.
     - minor
     - Each layout of a batch gets an LVS engine of its own in one KLayout
       process; an error names the layout and top cell and the rest are
       still judged.
     - ``test_batch_names_the_failing_layout_and_judges_the_rest``
   * - C6
     - The plan's connections left the ties and the cathode unconnected to
       Cont, so KLayout stopped, or the substrate floated and ANT.b flagged
       every antenna cell alone.
     - minor
     - All N+ and P+ diffusion connects to Cont; N+ in NWell joins NWell and
       P+ outside it joins the substrate.
     - the cell runs named under R3, and the kit's sg13g2_antennanp alone
   * - C7
     - The expected result of a diode under NWell was incomplete: its
       cathode is an NWell tie.
     - minor
     - The case is judged alone, unwired, where it gives ANT.b and nothing
       else.
     - diode_in_nwell (one ANT.b)
   * - C8
     - The plan's buffers between the ties and the output ports were dont_touch,
       which global_connect skips, so their supply pins would be left open.
     - minor
     - The block step joins VDD and VSS of each such cell by hand, as it
       does for the spares and the port diodes.
     - No test of ours reads these supply pins. signoff's routed check
       passes on the block, and each buffer's rails abut its neighbours'.

The review also tried and found held: every kit cell alone with the device
counts of the kit's CDL and no finding, our cells against Magic's netlists,
the diode extractor's area in um2 equal to the cathode's Activ, labels on the
kit's cells and ours, labels in the top cell naming top nets and labels in
child cells not doing so, the block's contents, and the deck's cost on the
block against the kit's extraction.

While building the cases we found one more fault of the same kind. KLayout
leaves out every subcircuit of a circuit that has no pins, so a cell that
touches nothing around it (a tie cell standing apart, or a cell copy wired
to its own rail inside) was never reached from the top circuit, and its
devices were not judged. Each occurrence of such a circuit is now found in
the layout and numbered apart. The cases tie_apart (one TIE.c, marked where
the cell stands) and spare_input_on_vss_cell cover it.


Probe of the built connection deck
----------------------------------

After the deck was built, an independent probe with no part in it ran it on
inputs of its own: rows turned and mirrored, arrays, deep and pinless
hierarchies, labels on other layers and in other case, diodes split and
under NWell, flattened layouts, libraries with other roles, the block with
its ties cut or shorted, and bad inputs. It found G1 to G7. Its inputs are
scratch files and are not committed; each finding is now a case or a test.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 28 25

   * - id
     - failing case
     - severity
     - what we did
     - covered by
   * - G1
     - The top cell was never taken as a tie or antenna cell, so
       pinch_tiehi_1 alone passed as routed, and pinch_diode_1 alone without
       its marker passed.
     - serious
     - The top cell takes its role by its name as any other cell does.
     - ``test_tie_cell_as_the_top_is_judged_and_its_output_is_a_pin`` and
       ``test_antenna_cell_as_the_top_without_its_marker_is_not_judged`` of
       ``tests/test_ties.py``
   * - G2
     - TIE.b and TIE.c ran clean on a layout that held no tie cell they
       knew, such as a flattened row or a library whose tie role names a
       cell that is not placed.
     - serious
     - With no tie cell in the layout both are not run, with that reason.
     - flattened_tie_open, and
       ``test_a_tie_role_that_the_layout_does_not_hold_leaves_the_tie_rules_not_run``
   * - G3
     - A gate of the kit's decap on a rail counted as a load, so a diode
       strapped to that rail passed ANT.a.
     - serious
     - A MOS capacitor is no load for ANT.a or TIE.c.
     - diode_on_vss_with_decap and diode_on_vdd_with_decap (one ANT.a each)
   * - G4
     - Every label of a tie cell was taken as an output, so a label on its
       inner node gave a false TIE.c.
     - serious
     - A tie cell's outputs are its LEF's output pins, and its labels only
       where no LEF gives the cell.
     - tie_inner_label (clean)
   * - G5
     - A routed layout with no device passed clean.
     - minor
     - TIE.a is not run on a layout without a MOS device.
     - ``test_layout_without_devices_is_not_clean``, and the diode cases
       alone, which name TIE.a as not run
   * - G6
     - A LEF whose pin ended with another name passed, and the next macro's
       class was lost.
     - minor
     - The driver refuses a LEF whose MACRO or PIN blocks do not close by
       their names (exit 2), and so does the deck.
     - ``test_garbled_lef_exits_2``
   * - G7
     - With the supply labels in lower case, the tie cells' rails were
       taken as outputs and the gate on VSS passed.
     - minor
     - Where no net carries VDD or VSS, TIE.a, TIE.b and ANT.b are not run,
       with the supply names in the reason.
     - lower_case_supplies

The probe also tried and found held: rows mirrored, turned by 180 and by 90
degrees, arrays of tie cells, a tie four wrappers deep and behind a
wrapper's pin, pinless wrappers nested and arrayed, two tie-hi shorted, a
route up the whole via stack, a sub-cell label named like a pin, labels on
Metal2 and on pin purposes, names with commas and of 400 characters, diodes
of 0.16 um2 drawn tall, wide, as an L and split between two cells, a diode
half under NWell, the block as built, with a tie strapped to VSS and with a
tie's via removed, two top cells, and missing, empty, random and truncated
GDS files.
