Rule notes
==========

These are the rules of the decks and the report. The row deck
(``decks/rows.drc``), the connection deck (``decks/ties.lvs``) and the
bipolar audit (``decks/bjt.lvs`` and ``pinch_check/bjt.py``) are built. The
readiness report is not, and its rules are rows of ``signoff/pending`` until
it and its tests land. The limits are the specification's, taken from the
SG13G2 Layout Rules, the kit's LEF and BJT Devices (section 4.3 of the
SG13G2 KLayout LVS documentation). ``pinch_check/limits.toml`` holds the row
and connection decks' once, and ``pinch_check/bjt.toml`` the allowed npn
table.

Row deck
--------

.. list-table::
   :header-rows: 1
   :widths: 14 60 26

   * - rule
     - what is flagged
     - limit
   * - ROW.TAP.a
     - any part of P+Activ inside NWell farther than the limit from a working
       NWell tie in the same NWell, measured inside that NWell
     - 20 um (LU.a, section 7.2.2)
   * - ROW.TAP.b
     - any part of N+Activ in PWell farther than the limit from a working pSD
       substrate tie
     - 20 um (LU.b, section 7.2.2)
   * - ROW.TAP.c
     - an NWell that holds P+Activ and no working NWell tie
     - none allowed
   * - ROW.RAIL.a
     - a row edge without a Metal1 rail of the full width along its length
     - 0.44 um
   * - ROW.RAIL.b
     - a break or notch in a rail across an abutment
     - none allowed
   * - ROW.PIN.a
     - a pin of a row cell on any layer but Metal1.pin
     - none allowed
   * - ROW.PIN.b
     - a pin shape without a label, or with labels of two names, or a label
       without a pin shape
     - none allowed
   * - ROW.ABUT.a
     - a gap between the boundaries of neighbouring cells in a row, or a row
       cell turned out of its row
     - 0
   * - ROW.ABUT.b
     - overlapping cell boundaries
     - 0
   * - ROW.ABUT.c
     - NWell or pSD that does not run straight across a fill or decap cell
       and its abutments
     - none allowed

A working tie is one whose Activ reaches its rail through Cont and Metal1: an
NWell tie the VDD rail, a substrate tie the VSS rail. A tie drawn without that
path is not counted, so a filler that carries an uncontacted tie between two
taps 60 um apart leaves a reach of about 30 um, not 15 um. The test rows hold
one uncontacted NWell tie and one uncontacted substrate tie.

How the row deck measures
~~~~~~~~~~~~~~~~~~~~~~~~~

- A row cell is a cell whose own prBoundary is one row high. Rows lie on a
  grid of the row height, from the bottom edge that most row cells share.
  A GDS without a row cell is refused as bad input. Placed cells whose
  prBoundary is not one row high are not judged as row cells, and the
  report counts them by name, but their boundaries take part in ROW.ABUT.a
  and ROW.ABUT.b.
- N+ Activ is Activ outside pSD, P+ Activ is Activ under pSD. An NWell tie is
  N+ Activ in NWell, a substrate tie P+ Activ outside it.
- A rail band is a row cell's bottom or top edge widened by half the rail
  width to each side. A rail line is VDD where NWell covers more than half of
  its band, VSS otherwise, and its rail is the Metal1 polygon over the band.
- A tie works where a Cont on its own Activ polygon, on the tie or on a P+
  or N+ part butted to it, lies inside the Metal1 of its rail. The polygon
  is Activ outside GatPoly, so a tie joined to its Cont only through a
  channel does not work. Only the part of the tie within 6 um of such a
  Cont counts (SG13G2 Layout Rules, section 7.2.2, LU.d and LU.d1, the
  longest extension of tie Activ beyond Cont).
- Reach is the straight distance from the working tie, to its box or, where
  the tie has slanted sides, to its trapezoids. ROW.TAP.a takes only the
  ties of the NWell polygon that holds the P+ Activ. A piece of Activ that
  its ties reach wholly by the exact distance, found as the worst distance
  below, is clear. The distance is held inside the reach by as much as the
  reach polygons below, with their corners rounded to the grid, fall short
  of their circles, so a clear piece is one the polygons would also cover.
  For ROW.TAP.a only ties in straight sight count for that: the box round
  the piece and the part of the tie nearest to it lies inside the well.
- A piece that is not clear is judged by the ties near it: their straight
  reach drawn as a 256-sided polygon round the circle, exact along the axes,
  and for ROW.TAP.a only the part of it that they also reach by growing
  inside the whole well, 0.5 um at a time by a 16-sided polygon round the
  circle, clipped to the well after each step. In a convex well the reach
  is the straight one, to within the growth's shortfall below. Where the
  well bends round, as when one NWell is bridged from a row pair into the
  next row, it flags P+ whose way through the well is too long.
- An NWell with P+ Activ and no working tie is ROW.TAP.c alone, and its
  Activ is not flagged again under ROW.TAP.a.
- The worst distance of each row is the greatest distance from a point of
  its Activ to the nearest working tie, found by branch and bound to within
  0.0001 um or a quarter of a database unit, whichever is finer. Each piece
  is cut into cells, a cell is bounded by the least over the ties of the
  distance to its farthest corner, and a cell whose bound cannot beat the
  worst found is dropped. Ties are kept in buckets of 5 um, and those beyond
  10 um in a tree of boxes. Each piece meets only the ties that can be
  nearest to some point of it, and each cell only those that can be nearest
  inside it.
- For ROW.TAP.a the worst distance is the way through the well. Where a tie
  that may be nearest is out of straight sight, and the ties in sight leave
  a greater worst than all ties do, the deck finds the shortest way inside
  the well polygon, which bends only at its reflex corners. It is sought
  inside the well clipped to a window round the piece, whose margin doubles
  until the way fits inside it, and each window is built once. The figures group cells by their own edges, so
  cells placed off the grid, which ROW.ABUT.a flags, give a row of figures
  of their own.
- An uncovered piece of a rail band is ROW.RAIL.b when it lies wholly within
  one rail width of an abutment on its rail line, and ROW.RAIL.a otherwise.
- ROW.ABUT.a flags every part of a row, from its first boundary to its last,
  that no boundary covers, and every row cell placed off the grid, turned by
  90 degrees or magnified, merged with the gaps it leaves. ROW.ABUT.b flags
  the overlap of any two boundaries, in one row or across rows.
- ROW.ABUT.c takes each fill or decap cell with one database unit of each
  neighbour it abuts, and flags NWell or pSD that does not run across the
  whole window at the same height, so a break, a notch or an island.
- ROW.PIN.a flags every pin shape of a row cell or its sub-cells on a pin
  layer other than Metal1.pin, and with a LEF, every pin but a supply whose
  port holds another layer. ROW.PIN.b pairs each merged pin shape with
  labels of one name, on its own layer's pin or text purpose, inside it, and
  each such label with a pin shape. Both are judged once for each cell, in
  its own coordinates.

Limits of the measure
~~~~~~~~~~~~~~~~~~~~~

- ROW.TAP.b and its figures take the straight distance, as LU.b does.
- The flags rest on the reach polygons. The 256-sided polygon is up to
  0.0015 um long at its corners at 20 um, so Activ that far past the reach
  between the axes is not flagged while its figure shows it. The growth
  falls up to 0.003 um short between the axes in a convex well, so P+ that
  far inside the reach can be flagged. On a coarser grid both errors grow:
  on a 0.01 um grid the growth falls 0.2 um short.
- ROW.TAP.a's figure is the way through the well, but its flag, where the
  well bends, rests on the growth, which is up to 2% long between the axes,
  may cut a corner of the well by up to 0.15 um in a step, and can cross a
  slot narrower than 0.5 um in one step. Near the limit the flag and the
  figure can then disagree by that much.

Bipolar audit
-------------

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - rule
     - input
     - what is flagged
   * - BJT.MODEL
     - layout, netlist
     - an emitter window on layers of no npn model, or of two models in one
       device; a Q element, or a subcircuit call named npn or pnp that the
       netlists do not define, whose model is not in the table
   * - BJT.WE
     - layout, netlist
     - we other than the table's, to 1 nm
   * - BJT.LE
     - layout, netlist
     - le outside the table's range, to 1 nm
   * - BJT.TURN
     - layout, netlist
     - a layout emitter whose long side runs along x, which the kit's
       extractor reads with we and le exchanged; netlist sizes that fit the
       table only exchanged, as Magic's extraction writes them
   * - BJT.NX
     - layout, netlist
     - more emitters than the model card's valid numbers
   * - BJT.EMITTERS
     - layout
     - emitters of two sizes in one device; the kit's extractor gives every
       emitter the first one's size
   * - BJT.REGION
     - layout
     - an emitter window outside every npn device region
   * - BJT.DROP
     - layout
     - an npn that the kit's LVS did not extract, or extracted as another
       model or emitter count
   * - BJT.MULT
     - netlist
     - m, NE or Nx that is not a positive integer, and m other than 1 on a
       subcircuit call
   * - BJT.AREA
     - netlist
     - AE or PE that disagree with we and le by more than 1 nm on each side,
       or AE and PE of no rectangle
   * - BJT.EL
     - netlist
     - El and le both given and different
   * - BJT.DEFAULT
     - netlist
     - npn13G2l or npn13G2v with neither le, El, AE nor PE
   * - BJT.COUNT
     - both
     - a netlist device that gives the layout's emitter count under m or NE

.. list-table::
   :header-rows: 1
   :widths: 16 14 18 14 38

   * - model
     - we
     - le
     - Nx
     - source
   * - npn13G2
     - 0.07 um
     - 0.9 um
     - 1 to 10
     - BJT Devices, section 4.3.1; HBT model library, npn13G2 model card
   * - npn13G2l
     - 0.07 um
     - 1 um to 2.5 um
     - 1 to 4
     - BJT Devices, section 4.3.2; npn13G2l model card
   * - npn13G2v
     - 0.12 um
     - 1 um to 5 um
     - 1 to 4
     - BJT Devices, section 4.3.3; npn13G2v model card

How the audit measures
~~~~~~~~~~~~~~~~~~~~~~

- The deck follows the drawn layers as the kit's LVS derives them, with no
  size filter and without the kit's exclusion layers. A device region is
  TRANS in PWell inside a hole of the ring of Activ AND pSD. An npn13G2
  emitter is EmWind AND Activ.mask AND nSD.block, an npn13G2l emitter EmWind
  AND Activ outside both, an npn13G2v emitter EmWiHV AND Activ. Any other
  emitter window in a region makes the device unclassified.
- Every top cell is judged flat. A top cell with no EmWind and no EmWiHV is
  skipped before the derivations, so a memory macro costs its read alone.
- we is the short side of an emitter's box and le the long side, so a turned
  device is measured right, and its orientation is reported apart.
- A size that is zero, negative or not finite is a finding of its rule, not
  a figure.
- For each top cell that holds a device, the kit's LVS runs in flat mode with
  --no_simplify against an empty schematic of the cell's name, in a folder of
  its own. We do not pass the user's netlist: the extraction does not depend
  on the schematic, and the kit's reader makes no device of the simulation
  form. The folder's name is made from the cell's with every character but
  letters, digits, _ and - replaced, so no cell name reaches outside it. The
  kit's runner splits its paths at spaces, so where the GDS or the folder has
  one the run goes to a temporary folder and is copied back. A kit device
  belongs to our device whose region holds the kit
  device's place. A device merged by the kit's combiner is expanded by its m
  and its combined places. A kit device in no region of ours, a database of
  another cell or a run that writes none leaves BJT.DROP not run.
- Netlists are read by KLayout's SPICE reader with a delegate that keeps the
  parameters of Q elements, and of subcircuit calls to the table's models,
  which the simulation form uses. Before reading, a scan follows includes,
  skips control blocks, model libraries and files of the kit, keeps only
  subcircuits, parameters and Q and X elements, and counts the other elements
  as not judged. A line the reader would drop (a name that does not start
  with a letter) is bad input, but the kit's own extracted lines with a device
  id for a name are read as Q elements where their model is an npn. The scan
  stops at .end, takes inline comments after $ or ; as ngspice does, gives
  every subcircuit the top-level parameters that its header does not declare
  (SPICE makes them visible there, KLayout's reader does not), and takes an
  element named twice in one circuit, or a value that the reader cannot
  evaluate, as bad input.
- Sizes of a Q element come from le and we, as the kit's LVS reader takes
  them. In the simulation form El, in um, comes before le, because the
  simulator takes El (HBT model library). Where only AE and PE are given, we
  and le are the rectangle's sides. npn13G2 without sizes takes its fixed
  size.
- BJT.COUNT compares the layout's top cell with the netlist circuit of its
  name, both flat, for each model, we and le, whether or not a test bench
  calls that circuit. The kit's LVS reads a netlist
  device as m devices of Nx emitters and ignores NE. Where that reading
  differs from the layout but reading m, or NE, as the emitter count matches
  it, the device is flagged. A top cell holding an npn without a circuit of
  its name leaves BJT.COUNT not run.

Limits of the audit
~~~~~~~~~~~~~~~~~~~

- An emitter that is not a rectangle is measured by its box.
- KLayout's reader makes a circuit of its own for each parameter set of a
  subcircuit, and the audit judges each at its own values.
- m on a subcircuit call is BJT.MULT whatever its value, because the kit's
  LVS reader does not take it and the simulator does. BJT.COUNT reads the
  devices below such a call once, as the kit's LVS does.
- The audit does not judge whether the kit's LVS matched. BJT.COUNT names a
  cause of a mismatch that we measured, and where layout and netlist differ
  otherwise the audit says nothing.

Connection deck
---------------

.. list-table::
   :header-rows: 1
   :widths: 14 60 26

   * - rule
     - what is flagged
     - runs on
   * - TIE.a
     - a MOS gate on a supply net whose source and drain are on different
       nets; a MOS capacitor, source and drain on one net, is not flagged
     - every layout
   * - TIE.b
     - a tie cell output that reaches a MOS source or drain outside that tie
       cell, or a supply net
     - layouts given as routed
   * - TIE.c
     - a tie cell output that reaches no MOS gate outside that tie cell
     - layouts given as routed
   * - ANT.a
     - a dantenna whose cathode net reaches no MOS gate
     - layouts given as routed
   * - ANT.b
     - a dantenna whose anode is not the substrate, or whose substrate
       carries no VSS label
     - every layout
   * - ANT.c
     - a dantenna under 0.16 um2 (SG13G2 Layout Rules, section 7.1, Ant.g);
       0.16 um2 itself is clean
     - every layout

How the connection deck extracts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The layers are those of the kit's layer table: Activ, GatPoly, Cont, nSD.block,
pSD, SalBlock, NWell, ThickGateOx, Recog.diode, Metal1 to TopMetal2 with
their fill, and Via1 to TopVia2. Labels on the pin and text purposes of each
metal name its nets.

- P+ is Activ under pSD, N+ is the rest of Activ outside nSD.block. A gate is
  GatPoly on Activ. sg13_lv_nmos and sg13_lv_pmos are extracted outside
  ThickGateOx, sg13_hv_nmos and sg13_hv_pmos under it, each with source,
  gate and drain and no bulk.
- N+ in NWell joins the NWell, P+ outside it joins the substrate (the
  layout's extent outside NWell). N+ and P+ that abut outside SalBlock are
  joined, as the salicide joins a source butted to a tap.
- A dantenna is N+ under Recog.diode. Its anode is drawn from the marker
  inside the cell and joined to the substrate, so that KLayout extracts the
  diode in the cell that holds it. Under NWell the same diode is extracted
  with NWell as its anode, and ANT.b flags it. P+ under Recog.diode in NWell
  is a dpantenna, which is counted and not judged.
- The extracted netlist stays hierarchical. The deck numbers every net of
  every cell occurrence and merges the nets joined through pins, so each
  flat net knows every name it carries and each device the tie or antenna
  cell above it. KLayout leaves out the occurrences of a cell that has no
  pins, and the deck finds those in the layout and numbers them apart.
- A supply net carries a VDD or VSS label anywhere, also where KLayout has
  joined two labels of one net with a comma. A top-level pin is a net named
  by a label in the top cell itself, other than VDD and VSS.
- The outputs of a tie cell are the nets of its LEF's output pins, or,
  where no LEF gives the cell, its own labelled nets other than VDD and VSS.
  Its own devices do not count for TIE.b and TIE.c, and a MOS capacitor's
  gate is no load for TIE.c or ANT.a. The top cell takes its role by its
  name as any other cell does.

Rules not run
~~~~~~~~~~~~~

A rule not run is reported with its reason and never as a pass:

- TIE.b, TIE.c and ANT.a on a layout not given as routed
- TIE.b and TIE.c when no LEF class or role names a tie cell, or when the
  layout holds no cell of those names, as in a flattened row
- ANT.a when no LEF class or role names an antenna cell
- TIE.a on a layout without a MOS device
- TIE.a, TIE.b and ANT.b when no net carries a VDD or VSS label

What the deck leaves not judged
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each of these is an item of the category not judged, and the driver counts
it as a check not run (exit 1), never as a pass:

- a tie output with no TIE.b finding, or a dantenna cathode with no gate,
  that leaves through a top-level pin, whose loads lie outside the GDS
- a tie cell without a label other than VDD and VSS
- an antenna cell holding no dantenna that the deck recognises, for
  instance one drawn without Recog.diode
- a cell whose LEF gives output pins and no input pin, which no role names
  a tie

Limits of the connection deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Supply names are VDD and VSS, matched whole and in that case.
- A MOS without a bulk terminal cannot show a gate tied to its own well.
- The deck does not judge a dpantenna, a diode outside Recog.diode, or
  which pin of a cell is an input or an output beyond the tie cells' labels.

Cell roles
----------

TIE.b, TIE.c and ROW.ABUT.c apply to tie, fill and decap cells, which a GDS
does not mark. Both decks take each cell's role from the CLASS of its LEF
(CORE TIEHIGH, CORE TIELOW, CORE SPACER, CORE WELLTAP, CORE ANTENNACELL),
and from a role list in the library's TOML for cells whose LEF says less.
Where a rule needs roles and neither source gives any, the report says the
rule was not run, with that reason. It never reports such a rule as passed.
The row deck does this for ROW.ABUT.c, taking CORE SPACER and the TOML's
fill and decap lists. The connection deck does it for TIE.b and TIE.c,
taking CORE TIEHIGH, CORE TIELOW and the tie_high and tie_low lists, and for
ANT.a, taking CORE ANTENNACELL and the antenna list.

Readiness report
----------------

The report reads the ``report.json`` of ``signoff`` as it stands. It takes the
sign-off rows as not run when ``report.json`` is missing, or older than any
file it judged: the GDS, LEF, Liberty, Verilog, schematics, the routed block
or the ``signoff`` configuration. The reason names the newer file.
