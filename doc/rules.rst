Rule notes
==========

These are the rules of the decks and the report as we will build them. None
of these parts exists yet, and each rule below is a row of ``signoff/pending``
until its part and its tests land. The limits are the specification's, taken
from the SG13G2 Layout Rules.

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
     - a signal pin of a row cell on any layer but Metal1.pin
     - none allowed
   * - ROW.PIN.b
     - a pin shape without a label, or a label without a pin shape
     - none allowed
   * - ROW.ABUT.a
     - a gap between the boundaries of neighbouring cells in a row
     - 0
   * - ROW.ABUT.b
     - overlapping cell boundaries
     - 0
   * - ROW.ABUT.c
     - NWell or pSD that does not continue across a fill or decap abutment
     - none allowed

A working tie is one whose Activ reaches its rail through Cont and Metal1: an
NWell tie the VDD rail, a substrate tie the VSS rail. A tie drawn without that
path is not counted, so a filler that carries an uncontacted tie between two
taps 60 um apart leaves a reach of 29.8 um, not 14.8 um. The test rows hold one
uncontacted NWell tie and one uncontacted substrate tie.

Cell roles
----------

TIE.b, TIE.c and ROW.ABUT.c apply to tie, fill and decap cells, which a GDS
does not mark. Both decks take each cell's role from the CLASS of its LEF
(CORE TIEHIGH, CORE TIELOW, CORE SPACER, CORE WELLTAP, CORE ANTENNACELL),
and from a role list in the library's TOML for cells whose LEF says less.
Where a rule needs roles and neither source gives any, the report says the
rule was not run, with that reason. It never reports such a rule as passed.

Readiness report
----------------

The report reads the ``report.json`` of ``signoff`` as it stands. It takes the
sign-off rows as not run when ``report.json`` is missing, or older than any
file it judged: the GDS, LEF, Liberty, Verilog, schematics, the routed block
or the ``signoff`` configuration. The reason names the newer file.
