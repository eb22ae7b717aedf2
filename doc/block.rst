Routed block
============

``block/`` holds pinch_block, a small pattern generator and checker that we
place and route with the OpenROAD flow on platform ihp-sg13g2 (``make
block``, into ``build/block``). Its logic is kit cells. It exists to put
every one of our row cells into real rows, beside kit cells, routed, so that
``signoff``'s routed check can judge them and the row and connection decks
have a real block to run on.

Design
------

pinch_block has a 16-bit Galois LFSR that a byte loads, an 8-bit counter, a
CRC-8 over the input byte, a running 8-bit sum of the LFSR's low byte and the
input, and a match flag, all clocked by ``clk`` with an asynchronous reset.
A constant 4-bit identity on ``id`` makes synthesis map tie cells.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - clk
     - input
     - clock, 5 ns in ``block/pinch_block.sdc``
   * - rst_n
     - input
     - asynchronous reset, low
   * - en, load
     - input
     - step the LFSR, counter, CRC and sum, or load the LFSR from data_in
   * - data_in[7:0]
     - input
     - input byte
   * - lfsr[15:0], count[7:0], crc[7:0], sum[7:0], match
     - output
     - registered state
   * - id[3:0]
     - output
     - constant 1010

Inputs and outputs are delayed by 20% of the period against ``clk``.

How each row cell enters
------------------------

- pinch_tiehi_1 and pinch_tielo_1 are the flow's tie cells. The Makefile
  gives TIEHI_CELL_AND_PORT and TIELO_CELL_AND_PORT on make's command line,
  because the platform sets them with ``=``.
- pinch_tap_1 comes from ``block/tapcell.tcl``, ``tapcell -distance 15``.
  tapcell puts a tap every 29.76 um in a row (every 14.4 um in the bottom
  and top rows) and offsets neighbouring rows by half that, so no site lies more than 14.88 um along its row from a tap
  in its own NWell or on its own VSS rail, against the 20 um of LU.a and
  LU.b (SG13G2 Layout Rules, section 7.2.2).
- ``block/spares.tcl`` runs after the floorplan, past synthesis and
  dead-logic removal. It makes PINCH_SPARES (four) pinch_spare_1, each with
  its own pinch_tielo_1 on A and B and pinch_tiehi_1 on C (so Y rests high),
  and marks the cells and their nets dont_touch. global_connect skips
  dont_touch cells, so the step joins their supply pins itself.
- The same step puts a dont_touch pinch_diode_1 on every input port but the
  clock. The clock port's diode comes from ``block/clock_diode.tcl`` after
  clock tree synthesis, because the tree builder moves every load of the
  clock net and stops on a dont_touch one.
- Synthesis drives each bit of ``id`` from a tie cell through a buffer.
  Global placement's remove_buffers would take the buffer out and leave the
  tie on the output port, and buffer_ports does not buffer a constant net,
  so the tie would drive no gate inside the block. The same step therefore
  marks dont_touch every cell between a tie and an output port, with its
  supply pins joined by hand. The connection deck then finds every tie
  output on a gate inside the block. A port that synthesis drove straight
  from a tie would show there as a net not judged, and ``make ties`` would
  fail.
- ``block/spread.tcl`` runs after global placement, which packs the spares
  into one patch and leaves each diode among its net's loads. It puts spare
  group i at the centre of its own quarter of the core, and each diode at
  the core edge nearest its port's pin. Detailed placement legalises them.
- ``block/decaps.tcl`` runs after detailed placement. It analyses the VDD
  grid and lets insert_decap place pinch_decap_8 and pinch_decap_4 (66.6 fF
  and 26.3 fF, our tt spec figures) up to 400 fF where the grid drops most,
  and stops the flow if either is missing.
- FILL_CELLS names pinch_fill_8, _4, _2 and _1 alone.
- DONT_USE_CELLS adds the kit's tie, antenna, decap and fill cells, so that
  the resizer takes none, and pinch_spare_1, so that synthesis does not map
  logic to it. Antenna repair ignores DONT_USE_CELLS and takes the first
  antenna cell it finds, so ``block/antenna.tcl`` makes the kit's
  sg13g2_antennanp plain CORE in the block's database before global
  routing. The block has no antenna violation, so the repair placed no
  diode in our runs.

Because the port diodes are dont_touch, the flow does not buffer the input
ports (RSZ-0085 in the global placement log, one line per port).

Results
-------

The figures are from the CI run of commit 343fa27 on 8 cores (``bash
.ci/run`` in a clean clone, ``build/block``). The 2-core run of the same
commit placed the same number of each cell.

.. list-table::
   :header-rows: 1

   * - row cell
     - placed instances
   * - pinch_tap_1
     - 108
   * - pinch_fill_1
     - 158
   * - pinch_fill_2
     - 133
   * - pinch_fill_4
     - 131
   * - pinch_fill_8
     - 351
   * - pinch_decap_4
     - 7
   * - pinch_decap_8
     - 3
   * - pinch_diode_1
     - 12, one on each input port
   * - pinch_tiehi_1
     - 6, 2 from synthesis and 4 on spares
   * - pinch_tielo_1
     - 6, 2 from synthesis and 4 on spares
   * - pinch_spare_1
     - 4, one in each quarter of the core

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - instances
     - 1,235, of which 316 are kit cells
   * - die and core
     - 146.4 x 146.4 um, core 110.88 x 109.62 um (12,155 um2, 29 rows)
   * - utilisation
     - 43%, fill cells not counted (the flow's final report)
   * - clock period at tt, with our typical Liberty
     - 5 ns met, worst setup slack 2.92 ns, no negative slack (the flow's
       report gives a minimum period of 2.08 ns)
   * - worst distance along a row to a tap in its NWell, and on its VSS rail
     - 14.88 um and 14.88 um
   * - port diodes
     - 17.6 to 38.5 um from their pins, of which 17.4 um is the margin that
       the platform keeps between core and die for its power ring (commit
       65a3282, an 8-core ``make block``)
   * - signoff routed check
     - every row cell as now drawn, the kit's DRC without a violation, LVS
       of 3,028 devices matched

Stage times
-----------

The flow's own stage times, in seconds, from the CI runs of commit 343fa27
on 8 cores and under ``taskset -c 0,1``; the flow rounds each to the
second. ``make block`` as a whole, from synthesis to the row-cell check,
took 210 s and 433 s.

.. list-table::
   :header-rows: 1

   * - stage
     - 8 cores
     - 2 cores
   * - synthesis
     - 1
     - 1
   * - floorplan, taps, spares and power grid
     - 0
     - 3
   * - global placement, both passes, and resizing
     - 1
     - 4
   * - clock tree synthesis
     - 4
     - 4
   * - global routing
     - 15
     - 52
   * - detailed routing
     - 135
     - 289
   * - GDS merge and final report
     - 3
     - 5
   * - total, as the flow counts it
     - 159
     - 358

The detailed router spends most of its time on two or three spacing faults
on Metal3 between VDD and the input pins on the east edge of the die, and
in the 8-core run clears them at its 27th iteration.

Checks
------

- ``block/instances.tcl`` writes the rows, ports, instances with their
  dont_touch flag, and signal pins (an open one with net ``-``) of the final
  database to ``build/block/instances.tsv``, and ends with a line that
  counts them.
- ``pinch_check/block.py`` reads that table and fails if the table is cut
  short or garbled, if a row cell of the library is missing, if the block
  holds other than PINCH_SPARES spares, if a spare or one of its ties is not
  dont_touch, if a spare's A and B are not on one pinch_tielo_1 or its C not
  on one pinch_tiehi_1, if an input port has no pinch_diode_1 on its net,
  if an instance lies in no row, if a kit filler, decap, antenna or tie
  cell is placed, or if a site lies more than 20 um along its row segment
  from a tap in its NWell or on its VSS rail. It takes the kit's such cells
  from the kit's LEF: class SPACER or ANTENNACELL, or signal outputs without
  an input.
- ``make block`` runs the check, and ``tests/test_block.py`` runs it on the
  built block and on cases just inside and just past each rule.
- ``signoff``'s routed check runs the kit's DRC and LVS on the block's GDS.
  Its LVS also covers the supply pins that ``block/spares.tcl`` joins by
  hand, which the table leaves out. It does not judge the block's timing,
  antennas or density.
