Design review record
====================

This is our record of each finding on the plan and of what holds it in the
first landing.

Parts built
-----------

These parts exist now:

- the lclayout technology file ``tech/sg13g2_rows.py``, with a gate pitch of
  0.64 um
- the tie cells pinch_tiehi_1 and pinch_tielo_1 and the spare gate
  pinch_spare_1, drawn by lclayout and finished by ``cells/finish.py``
- the tap, fill, decap and antenna cells, drawn by ``cells/draw.py``
- LEF written by Magic, Liberty at tt and ss written by ``characterise/``,
  and Verilog written from the typical Liberty, each built under ``build/``
  and copied to ``lef/``, ``lib/`` and ``verilog/`` by ``make views``
- ``signoff run signoff/pinch_cells.toml`` with every check but routed
  passing for the eleven cells, and the faults stale_lef and stale_liberty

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
     - Pending row ``pinch:block``. The cell count per master and
       signoff's routed check come with the routed block.
   * - R2
     - filler_placement takes one master for each width. pinch_decap_4 is
       as wide as pinch_fill_4, so one of the two is never placed.
     - serious
     - Decaps are placed by insert_decap after detailed placement, and
       FILL_CELLS holds the fill cells alone.
     - Pending row ``pinch:block``, with the same cell count and routed
       check as R1.
   * - R3
     - The connection deck run on a bare library flags every tie cell and
       every antenna cell, ours and the kit's, because nothing loads their
       outputs.
     - serious
     - TIE.a, ANT.b and ANT.c run on cells. TIE.b, TIE.c and ANT.a run only
       on rows and blocks.
     - Pending row ``pinch:deck:ties``. Its tests are the bare library with
       no finding and a row with a floating tie output with one.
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
     - Pending rows ``pinch:audit:bjt`` for the legal PCell cases with their
       we and le, and the five ``pinch:fault:npn13G2*_le_*`` rows for the le
       faults.
   * - R7
     - Plain distance counts a tie of one NWell for the P+ of a neighbouring
       row with its own NWell. In three rows with no tap in the third, the
       floating NWell passes.
     - serious
     - Ties are grown inside their own NWell, and an NWell with P+ and no
       tie is flagged (ROW.TAP.c).
     - Pending row ``pinch:deck:rows``, which holds the three-row case.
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
     - signoff's drc and abutment on pinch_tiehi_1, pinch_tielo_1 and
       pinch_spare_1, the cells that lclayout draws.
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
     - Pending row ``pinch:audit:bjt``, which holds a netlist case in upper,
       lower and mixed case.
   * - R13
     - The removed-tap fault is caught only with a tap pitch over 20.24 um,
       and a clean row needs one under 40.48 um.
     - minor
     - The test row has a tap pitch of 30 um.
     - Pending row ``pinch:fault:removed_tap``.

Cases from the second review of the plan
----------------------------------------

A second reading of the plan gave four more cases. Cases S1 to S3 concern
parts that are not built, so nothing was simulated for them. Each held for
the plan as written. The rule is written into the part's description in our
rule notes, and a pending row holds it until that part and its test exist.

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
     - Yes, as written. Not simulated, because the row deck is not built.
     - The row deck counts a tie only where its Activ connects through Cont
       and Metal1 to the VDD rail (NWell tie) or the VSS rail (substrate
       tie). A test row with one uncontacted tie is added.
     - Pending row ``pinch:deck:rows:uncontacted_tie``.
   * - S2
     - TIE.b, TIE.c and ROW.ABUT.c depend on cell roles (tie, fill, decap)
       that a GDS does not carry. On a participant's library with a tie
       cell named const_one the deck selects nothing, and TIE.c is reported
       as run and passed.
     - Yes, as written. Not simulated, because neither deck is built.
     - Both decks are given the LEF and take each cell's role from its
       CLASS, with an explicit role list in the library's TOML for the rest.
       Without role data these rules are reported as not run.
     - Pending row ``pinch:deck:roles``.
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
