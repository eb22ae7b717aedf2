Rule notes
==========

These are the rules of the decks and the report. The row deck is built
(``decks/rows.drc``). The connection deck and the readiness report are not,
and each of their rules is a row of ``signoff/pending`` until its part and
its tests land. The limits are the specification's, taken from the SG13G2
Layout Rules and the kit's LEF, and ``pinch_check/limits.toml`` holds each
once.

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
- Reach is the straight distance from the working tie, drawn as a 256-sided
  polygon round the circle, exact along the axes. ROW.TAP.a takes only the
  ties of the NWell polygon that holds the P+ Activ, and only the part of
  their straight reach that they also reach by growing inside that
  polygon, 0.5 um at a time by a 16-sided polygon round the circle,
  clipped to the well after each step. In a convex well the reach stays the
  straight one. Where the well bends round, as when one NWell is bridged
  from a row pair into the next row, it flags P+ whose way through the well
  is too long.
- An NWell with P+ Activ and no working tie is ROW.TAP.c alone, and its
  Activ is not flagged again under ROW.TAP.a.
- The worst distance of each row is found by sampling the boundary and the
  inside of each Activ piece about every 0.2 um. Where the nearest tie is
  the same at both ends of an edge interval or at all corners of a grid
  cell, its distance, convex, bounds the interval or cell by its ends.
  Elsewhere the deck refines along the edge or climbs inside the piece, to
  0.001 um. The figures group cells by their own edges, so cells placed
  off the grid, which ROW.ABUT.a flags, give a row of figures of their own.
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

- The figures are straight distances. Where a well bends round, ROW.TAP.a
  judges the way through the well, but the row's figure can be far shorter
  than that way (case u_well, a listed miss on its figure).
- Where the well bends, the growth inside it is up to 2% long between the
  axes, a step may cut a corner of the well by up to 0.15 um, and a slot in
  one well polygon narrower than 0.5 um can be crossed in one step. A way
  through the well is then judged that much short.

Cell roles
----------

TIE.b, TIE.c and ROW.ABUT.c apply to tie, fill and decap cells, which a GDS
does not mark. Both decks take each cell's role from the CLASS of its LEF
(CORE TIEHIGH, CORE TIELOW, CORE SPACER, CORE WELLTAP, CORE ANTENNACELL),
and from a role list in the library's TOML for cells whose LEF says less.
Where a rule needs roles and neither source gives any, the report says the
rule was not run, with that reason. It never reports such a rule as passed.
The row deck does this for ROW.ABUT.c, taking CORE SPACER and the TOML's
fill and decap lists. The connection deck is not built yet.

Readiness report
----------------

The report reads the ``report.json`` of ``signoff`` as it stands. It takes the
sign-off rows as not run when ``report.json`` is missing, or older than any
file it judged: the GDS, LEF, Liberty, Verilog, schematics, the routed block
or the ``signoff`` configuration. The reason names the newer file.
