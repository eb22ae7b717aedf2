Findings on the kit's cells
===========================

We run the row deck on one row of every sg13g2_stdcell cell, once each, in
alphabetical order and abutting, built by ``tests/cases/rows/rows.py`` (case
kit_row) from the kit's GDS, with the roles and pins of the kit's LEF
(``tests/cases/rows/kit.toml``). ``tests/test_rows_cases.py`` runs it in
``make test`` and fails when the findings differ from the list below, by
one more or one fewer.

Row deck
--------

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - rule
     - cell
     - finding, and whether it is a real problem
   * - ROW.PIN.a
     - sg13g2_sdfbbp_1
     - Pin D is drawn on Metal2.pin in the GDS, and its LEF port holds
       Metal2 and Via1 rectangles beside the Metal1 one. The deck gives
       one item for the GDS shape and one for the LEF pin. It is a real
       departure from pins on Metal1: the Metal2 track over D is taken by
       the pin, so a row that counts on free Metal2 tracks over every cell
       meets a blocked one here. It is not a fault of the cell as a
       circuit, and the OpenROAD flow routes to a Metal2 pin.

Every other rule of the row deck is clean on the kit's row. The kit's cells
carry their own NWell and substrate ties, and the worst distance to a working
tie was 1.725 um in NWell and 1.640 um in the substrate in the run at commit
95cfbde. Rails, labels, abutment and the NWell and pSD of the kit's fill and
decap cells hold.

Connection deck
---------------

We run ``pinch-check ties`` on every cell of sg13g2_stdcell alone (84 top
cells of the kit's GDS) and on the kit row of the row deck's case kit_row,
with the roles of ``pinch.toml``, not as routed. ``tests/test_ties_kit.py``
runs it in ``make test`` and holds it to ``tests/cases/ties/kit.toml``. In
the run of ``tests/test_ties_kit.py`` at commit 75e75a7 the deck found
nothing, and left nothing not judged, on any cell alone or on the kit row.
TIE.b, TIE.c and ANT.a are not run there, as on any unwired layout, and
TIE.a is not run on the four fill cells and sg13g2_antennanp, which hold no
MOS device.

- The kit's LEF gives sg13g2_tiehi and sg13g2_tielo CLASS CORE, not TIEHIGH
  and TIELOW, so a library of kit cells must name them as tie roles. Without
  them the deck lists both as not judged, since their LEF gives an output
  and no input.
- sg13g2_decap_4 and sg13g2_decap_8 hold the only kit gates on a rail, with
  source and drain on the other rail, so TIE.a passes them as MOS
  capacitors.
- sg13g2_antennanp holds a dantenna of 0.6084 um2 on the substrate at VSS,
  and a dpantenna, which no rule judges.
- The device count of every kit cell, gate fingers and m expanded, equals
  the kit's CDL. The review of the deck's plan found that nine flip-flop and
  clock-gate cells reach their rails only through N+ or P+ butted to a tap
  (``doc/design_review.rst``, C4), which the deck joins as the salicide does.

Bipolar audit
-------------

We run ``pinch-check bjt`` on every GDS of the kit's sg13g2_pr,
sg13g2_stdcell, sg13g2_io and sg13g2_sram, each on its own, with every top
cell judged. ``tests/test_bjt_kit.py`` runs it in ``make test`` and holds it
to the counts below (``tests/cases/bjt/kit.toml``): no finding in any
library, and the npn devices of each.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 52

   * - library
     - top cells
     - npn devices
     - what the audit says
   * - sg13g2_pr
     - 46
     - 3
     - npn13G2 we 0.070 um le 0.900 um, npn13G2L 0.070 by 1.000 um,
       npn13G2V 0.120 by 1.000 um, each in its own cell, one emitter each,
       and the kit's LVS extracts each at the same size. The npn13G2 cell
       draws its emitter window twice, as two equal boxes, which merge into
       one emitter for the deck and for the kit. pnpMPA holds no emitter
       window and is not judged.
   * - sg13g2_stdcell
     - 84
     - 0
     - no EmWind or EmWiHV in any cell
   * - sg13g2_io
     - 1 (sg12g2_Gallery)
     - 0
     - no EmWind or EmWiHV
   * - sg13g2_sram
     - 28, one a file
     - 0
     - no EmWind or EmWiHV in any macro

The kit's LVS and simulation models
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We measured these with the kit's ``run_lvs.py`` in flat mode under KLayout
0.30.8, on the PCell cases of ``tests/cases/bjt/place.py``, and with
ngspice 45 on the kit's HBT model library at its typical section. Each is a
case of ``tests/cases/bjt/cases.toml`` where it concerns the audit.

- The kit's LVS drops an npn outside its size filters before extraction,
  without a message: npn13G2 at le 0.89 and 0.91 um, npn13G2L at 0.99 and
  2.51 um, npn13G2V at 0.99 and 5.01 um and at we 0.07 um. The kit's PCells
  draw each of them.
- A device turned by 90 degrees is extracted with we and le exchanged
  (npn13G2 as we 0.9 um, le 0.07 um). A mirrored one is extracted right.
- Eight npn13G2 wired in parallel come out as one device with m=8, and with
  --no_simplify as eight devices of m=1. With one of them at le 0.91 um, the
  seven others merge into m=7 and the eighth is not extracted.
- A layout npn13G2 of three emitters is extracted as Nx=3, m=1. Against a
  schematic written m=3 the device pair is a mismatch, against Nx=3 (or
  m=1 Nx=3) a match, against NE=3 a mismatch: the kit's reader takes Nx and
  m and ignores NE. With two emitters, Nx=2 m=2 and m=2 are mismatches and
  Nx=2 a match. The kit's schematic symbols write m=@Nx in their LVS form,
  so their netlist of a device of several emitters never matches its layout.
- The kit's reader ignores AE and PE. A schematic device with only
  AE=0.063p PE=1.94u is read as we 0, le 0 and is a mismatch, although BJT
  Devices allows either form. The audit reports such a device as a note.
- The kit's reader does not take m on a subcircuit call: ``X1 C B E sub!
  leaf m=2`` over a leaf of one npn13G2 is read as one device of m=1, and
  KLayout warns that M is not a known parameter of the circuit. ngspice
  multiplies the leaf.
- The kit's PCell library writes each PCell module to a fixed name in the
  temporary folder (``via_stack_code_pre.py`` and so on) and removes it once
  loaded, so two processes that load the library at once can fail. One of
  ``signoff``'s faults, built beside the others, failed so in the 8-core CI
  run of commit c161607 (FileNotFoundError on
  ``via_stack_code_pre.py``). ``tests/cases/bjt/place.py`` gives each
  process a temporary folder of its own.
- The kit's runner builds its command line as text and splits it at spaces,
  so a GDS or run folder whose path holds a space cannot be run.
- The kit's reader makes no device from the simulation form of the
  symbols (``XQ1 ... npn13G2l Nx=1 El=2.0``), and says nothing about it.
- The kit's extracted netlist writes npn13G2l and npn13G2v devices with
  their device id as the element name (``2$2 ... npn13G2l ...``), because
  the writer's prefix map is keyed npn13G2L and npn13G2V. KLayout's own
  reader drops such a line with a warning.
- The user report of an npn13G2L at Nx=4 and le 2.5 um not recognised does
  not reproduce here: at 2.5 and 2.499 um the device is extracted.
- Every run against a layout without top-level labels ends in "Netlists
  don't match" unless --ignore_top_ports_mismatch is given, even where the
  circuits match.

The HBT model library gives these defaults and uses these parameters:

.. list-table::
   :header-rows: 1
   :widths: 16 30 26 28

   * - model
     - defaults of the model card
     - used by its equations
     - valid numbers in its header
   * - npn13G2
     - le 0.96 um, we 0.12 um, Nx 1
     - Nx alone
     - Nx 1 to 10
   * - npn13G2l
     - le 2.5 um, we 0.12 um, El = le in um, Nx 1
     - El and Nx
     - Nx 1 to 4, El 1 to 2.5
   * - npn13G2v
     - le 2.5 um, we 0.12 um, El = le in um, Nx 1
     - El and Nx
     - Nx 1 to 4, El 1 to 5

- npn13G2's defaults differ from BJT Devices' fixed 0.07 by 0.9 um, but no
  equation reads them, so the simulated device does not change: the
  collector current at Vce 1 V, Vbe 0.8 V is 1.399e-4 A with no parameters,
  with le 0.9u we 0.07u, and with le 5u we 1u.
- For npn13G2l and npn13G2v both El and le reach the model, and El wins
  where both are given: El=1.0 with le=2.5u gives the current of El=1.0.
  ngspice takes unknown parameters on the line without a message.
- An npn13G2l or npn13G2v without El or le simulates at the default 2.5 um.
  The audit reports it as BJT.DEFAULT.
- The kit's npn13G2V PCell draws up to 8 emitters, past the model card's 4.
  The audit reports such a device as BJT.NX.
