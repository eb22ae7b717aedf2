# pinch-check

pinch-check is a set of KLayout decks and a Python driver that tell a shuttle participant whether an IHP SG13G2 cell library is ready to submit. The decks check the row rules that the kit's decks leave open (tap reach, tie and antenna-diode connection, fill and decap abutment, rails, pins on Metal1), audit npn13G2, npn13G2L and npn13G2V parameters on the LVS side, and write one readiness report that names every check run and not run.

We prove the decks on row cells of our own, drawn for 3.78 um rows that abut sg13g2_stdcell. The library now holds its eleven central cells with their LEF, their Liberty at tt and ss from our own ngspice runs, and Verilog models written from that Liberty, and a block of our own that the OpenROAD flow places and routes with every one of those cells. `signoff run signoff/pinch_cells.toml` ends in SIGNOFF PASS. The row deck is built and runs on test rows of our cells, on the routed block and on a row of the kit's cells. The connection deck is built and runs on its cases, on every cell of ours and of the kit's, on the kit's row and on the routed block. The bipolar audit is built and runs on its npn cases and on the kit's libraries. The readiness report is not built yet, and `signoff/pending` lists it.

## Set-up

| command | does |
| --- | --- |
| `make` | builds the library and its routed block: every cell's GDS, LEF and extracted netlist, the Liberty of each corner under `build/lib`, the Verilog models under `build/verilog`, pinch_block under `build/block`, the row deck's test rows under `build/rows`, the npn cases of the bipolar audit under `build/bjt`, and runs the row deck and the connection deck on the block |
| `make test` | rebuilds every cell and view and the routed block (beside the characterisation under `make -j`), runs pytest, then `signoff run signoff/pinch_cells.toml` |

`make views` copies the built LEF, Liberty and Verilog into `lef/`, `lib/` and `verilog/`, which are committed. `make extract` writes the extracted netlists under `build/extracted`, `make block` runs the flow alone, and `make deck-scaling` times the row deck against the kit's DRC on the block arrayed up to 8 by 8. `.venv/bin/pinch-check rows GDS [GDS ...]` runs the row deck on any cell, row or block, `.venv/bin/pinch-check ties GDS [GDS ...] [--routed]` the connection deck, and `.venv/bin/pinch-check bjt [--gds GDS] [--netlist FILE ...]` the bipolar audit on a layout, netlists or both.

## What it needs

| tool | where it comes from |
| --- | --- |
| `signoff` | the machine's sign-off command; only a last line of SIGNOFF PASS is signed off |
| the IHP kit | `$PDK_ROOT/ihp-sg13g2` |
| Magic, KLayout, ngspice, netgen, OpenROAD, Yosys | the machine image, on PATH; the decks run in its `klayout` (0.30.8) |
| OpenROAD flow scripts, platform ihp-sg13g2 | `$FLOW_HOME` (default `/opt/orfs/flow`) |
| klayout 0.29.12, lclayout 0.0.18, liberty-parser 0.0.29, pytest | PyPI, installed by `make` into `.venv` from `pyproject.toml` |
| make, python3-venv, time | Debian, installed by `.ci/run` (the flow times its stages with GNU time) |

lclayout 0.0.18 fails in notch filling under klayout 0.30, so the venv pins klayout 0.29.12. The venv uses Debian's `/usr/bin/python3` (`PYTHON=` overrides it). liberty-parser reads the Liberty back, for the Verilog writer and the tests.

## Cells

| cell | function | drawn by | LEF class | size (um) |
| --- | --- | --- | --- | --- |
| pinch_tap_1 | NWell tie to VDD, substrate tie to VSS | `cells/draw.py` | CORE WELLTAP | 0.96 x 3.78 |
| pinch_fill_1, _2, _4, _8 | filler | `cells/draw.py` | CORE SPACER | 0.48 to 3.84 x 3.78 |
| pinch_decap_4, _8 | decoupling capacitor | `cells/draw.py` | CORE SPACER | 1.92 and 3.84 x 3.78 |
| pinch_diode_1 | dantenna from A to VSS | `cells/draw.py` | CORE ANTENNACELL | 0.96 x 3.78 |
| pinch_tiehi_1 | constant 1 on L_HI | lclayout, `cells/finish.py` | CORE TIEHIGH | 1.44 x 3.78 |
| pinch_tielo_1 | constant 0 on L_LO | lclayout, `cells/finish.py` | CORE TIELOW | 1.44 x 3.78 |
| pinch_spare_1 | Y = !(A&B \| B&C \| A&C) | `cells/draw_spare.py` | CORE | 3.84 x 3.78 |

No gate of our cells is tied to a rail. Each tie cell has two transistors in one gate column. In pinch_tiehi_1 a diode-connected NFET holds the output PFET's gate near VSS, and in pinch_tielo_1 a diode-connected PFET holds the output NFET's gate near VDD. Both tie cells are 5.44 um2 against the kit's 7.26 um2.

pinch_spare_1 is the ten-transistor mirror form of the inverting majority in five gate columns, with 0.9 um NFETs and 1.18 um PFETs. It is 14.515 um2 against the 14.52 um2 goal. With C tied low through pinch_tielo_1 it is a NAND2, with C tied high through pinch_tiehi_1 a NOR2, and with B tied low and C tied high an inverter of A. Its inputs joined also make an inverter, but one that the Liberty does not describe: its arcs switch one input at a time, and the joined inputs switch faster than any of them.

We draw it with `cells/draw_spare.py` on Metal1 alone. lclayout drew it first, with B and Y on Metal2, and OpenROAD's router then found no access point on Y or C, because Y's Metal2 lay over C's pin. A scratch search of lclayout drawings, every order of the five gates under the committed technology file and seven variants that change only routing costs (96 runs, not committed), gave none with every pin reachable at the seven track offsets in R0 and MX.

- Both rows run B, A, A, B, C, with VSS or VDD, n2 or p2, VSS or VDD, n1 or p1, Y and n2 or p2 between and beside the gates. Every gate column is one poly line through both rows.
- The two A gates join in poly between the rows, over the middle rail column, and A's contact sits on that joint under a horizontal pin 0.91 by 0.21 um. The two B gates join on a Metal1 wire below it.
- B, Y and C leave as vertical pins 0.26 by 2.2 um between the rows, 0.44 um apart. n2 and p2 pass under and over them beside the rails, with a step down or up in the n1 and p1 diffusion.
- n2 and p2 keep 0.22 um from the rail wherever they run beside it for more than 1 um (M1.e), and come to 0.18 um only under and over Y, so that Y keeps two contacts in each row.
- The wide Y diffusion between the B and C gates (0.75 um) and the longer pins make the cell slower than the lclayout one by 4% to 7% in each mode at tt and ss, with 27% more internal energy in the NAND2 arc.

The decaps are cross-coupled: a PFET from VDD with its gate on nb holds pb at VDD, and an NFET from VSS with its gate on pb holds nb at VSS, so every gate is on. We draw them with `cells/draw.py`, not lclayout. lclayout did draw them with 0.26 um gates from a technology variant, but it puts both gate contacts of a column between the rows, which left 0.66 um of NFET and 1.24 um of PFET, and pinch_decap_4 gave 11.98 fF at tt, under the 12 fF row. The drawn cells put the NFET gate contact low at one end of each gate and the PFET gate contact high at the other, which leaves 0.85 um and 1.24 um of width on Metal1 alone, with one 1.0 um gate (pinch_decap_4) or two 1.27 um gates that share nb (pinch_decap_8).

pinch_diode_1 holds one dantenna of 0.64 by 0.64 um (0.41 um2, 2.56 times Ant.g of the SG13G2 Layout Rules, section 7.1) with four contacts, under a Metal1 pin A 0.26 um wide and 1.54 um long. Magic's LEF gives ANTENNADIFFAREA 0.4096 on A. The cell carries a substrate tie under VSS, as the kit's antenna cell does: without it `signoff`'s lvs finds the diode's anode on an untied substrate. The diode sits 0.41 um below NWell, which keeps A's Metal1 away from the VSS rail.

The other cells with transistors carry no well or substrate ties. pinch_tap_1 ties both, and `signoff` is given it as the library's tap.

## Row geometry

The row constants are written once, in `tech/sg13g2_rows.py`, which is also lclayout's technology file. `cells/finish.py`, `cells/draw.py` and the tests read them from there, and `tests/test_rows.py` compares the site, the rails and the NWell with the kit's own LEF and GDS.

- Gate pitch 0.64 um. A gate with a contact on each side needs 0.51 um, so the 0.48 um site cannot be the gate pitch.
- Activ starts 0.48 um from each rail, so that every PFET gate lies 0.3 um inside pSD and every NFET gate 0.3 um from it (pSD.i and pSD.j).
- Horizontal Metal1 tracks at 0.5, 0.88, 1.26, 1.76, 2.26, 2.64 and 3.02 um, and lclayout adds one on each row of diffusion contacts. Each gate contact lands on a track between the NFET and PFET rows, 0.14 um clear of Activ (Cnt.e): at 1.26 um in pinch_tiehi_1 and at 2.26 um in pinch_tielo_1.
- `cells/finish.py` pads each lclayout cell to a multiple of 0.48 um (1.28 um becomes 1.44 um, centred), redraws NWell and pSD to the kit's extent, draws the boundary and full-width rails, and removes the net names that lclayout writes on drawing layers.
- It grows each signal pin along its column, up to 1 um each way and 0.18 um clear of other Metal1, and keeps the pin one Metal1.pin rectangle, because Magic makes a label a port only inside a pin rectangle. The column is 0.26 um wide, but a side stays on the edge of the Metal1 under the label where widening would come within 0.18 um of another net, so on a 0.16 um strap a side widens only where the neighbour is 0.23 um or more away. Where the pin would still come within 0.18 um of another net, the step stops and names the cell and the pin. It fills Metal1 notches under 0.18 um and grows any Metal1 piece under 0.09 um2 (M1.d) on one free side. lclayout's own minimum-area step ends unsatisfiable on the tie cells, and its log says so. The kit's DRC in `signoff` judges the finished cell.
- Every cell carries a pSD strip on the VSS rail, as the kit's cells do. Without it a kit cell's strip between two of our cells stands alone at 0.22 um2, under pSD.k, which `signoff`'s abutment check found.
- pinch_tap_1 is two sites wide for the same rule. On one site its own strip is 0.22 um2.

lclayout reads a model name that starts with "n" as NMOS, so it would read sg13_lv_nmos as PMOS. `cells/lclayout_input.py` gives it a copy of the schematic with the kit's models mapped to nmos and pmos, and the schematic itself stays in the kit's syntax. The tie cells route on Metal1 alone.

Magic writes the LEF (`lef/write_lef.tcl`). Each pin is its Metal1.pin shape, and the rest of the net's Metal1, such as the stubs from a rail to its contact, goes under OBS.

`tests/test_pin_access.py` runs OpenROAD's `pin_access` on each committed LEF with a signal pin. It places the cell between two sg13g2_inv_1 at each of the seven Metal2 track offsets (0.48 k mod 0.42 um) in N, FS, FN and S, on the platform's tracks, and fails on any DRT-0073 or on a pin with fewer than two access points. Every pin of our cells gets three or more. The lclayout LEF of pinch_spare_1, kept as `tests/cases/pinch_spare_1_blocked_pins.lef`, fails with Y or C blocked at every placement.

## Characterisation

`characterise/` simulates the netlists that `signoff extract` writes (`build/extracted`), which are the netlists that `signoff` simulates again. `python -m characterise.run` writes `build/lib/pinch_CORNER.lib` for each corner of the locked limits.

- The corners (process, supply, temperature, resistor and capacitor sections) come from `signoff/pinch_cells.limits.toml`, and each deck loads the kit's model sections as `signoff`'s own decks do.
- The input edge is a straight ramp from rail to rail whose 20% to 80% time is the index slew, with the solver settings of `signoff`'s arc decks. Delays run from 50% to 50%, and slews from 20% to 80%. Each edge starts from the operating point with its input at the starting level. An edge that follows an earlier one finds charge left on the series nodes of pinch_spare_1, which the tables do not describe.
- The tables are 7 by 7 on the index of the kit's Liberty of the same corner (`TIMING_DELAY_7x7ds1`), in ns and pF. Internal energy is in pJ and leakage in pW.
- Each ngspice process takes one input, one side state and one input slew, and steps both edges through the seven loads. It runs in its own folder under `build/characterise` with one thread (`set num_threads=1` in its `.spiceinit`), and a pool runs as many processes at once as the process may use cores.
- Every ngspice run is bounded by counts that ngspice enforces, not by seconds. Each deck carries `stop after 10000`, so a transient stops at 10,000 time points, where an edge of ours takes at most 315, and an operating point or an AC run is held to ngspice's own iteration limits. A stalled run fails and names its deck and what ngspice said, such as `ramp.sp: ngspice says '1 : condition met: stop after 10000', 'tran simulation interrupted'`. The bound changes no result: both Liberty files rebuilt with it are byte-identical to `lib/`.
- Same input, same bytes out: the Liberty holds no date or host, and `tests/test_liberty.py` and the rebuilt check hold it to that.

The cells are listed in `characterise/cells.toml` with their function or their role. What each kind gives:

| cell | Liberty |
| --- | --- |
| pinch_spare_1 | for each input, one arc under each side state (`when "B&!C"` and `when "!B&C"` for A, and so on) and one arc without a condition that holds, entry by entry, the slowest side state's delay and that state's slew; internal energy of each side state; pin capacitance; leakage of all eight input states |
| pinch_tiehi_1, pinch_tielo_1 | function "1" and "0", leakage |
| pinch_diode_1 | A with its capacitance, leakage with A low and high |
| tap, fill, decap | area, power pins, leakage; `dont_use` and `dont_touch`, with `is_filler_cell` and `is_decap_cell` where they apply |

- Internal energy is the energy drawn from VDD less leakage, and less the load's C V^2 where the supply charges the load (a rising output). Rise plus fall is what a whole pulse costs beyond leakage and C V^2.
- Pin capacitance is the input charge over the swing, from every transient of that input; `capacitance` is the mean, and the ranges are the least and greatest.
- Leakage is the power of all sources at the operating point, every input state its own copy of the cell.
- The diode's A has no arc. Its capacitance is the charge over the swing taken as the integral of its small-signal capacitance at 13 biases from 0 V to the supply. A ramp on the kit's dantenna model makes ngspice take steps under a femtosecond from about 0.5 ns on.

At each corner the characterisation is 54 ngspice processes: 42 for the spare gate's arcs, 11 for leakage and one for the diode's capacitance.

## Verilog

`verilog/write_verilog.py` writes each cell's model from the typical Liberty (`build/lib/pinch_tt.lib`), and every file says so in its second line. The function is a continuous assignment behind a `buf`. Each `specify` delay of pinch_spare_1 is the entry of the arc without a condition at the second index slew and the second load of its `cell_rise` and `cell_fall` tables, 0.0966 ns and 0.0234 pF. `tests/test_verilog.py` checks each delay against that entry.

## Checks against a second simulation

`signoff`'s arcs check simulates each delay and slew table again at one grid point, and compares capacitance, leakage and energy within a factor of 1.35. The pytest suite compares each kind of figure at one point with a second simulation of its own or a hand calculation. The figures below come from the Liberty of this landing and the decks of the tests named.

| figure | Liberty or bench | second simulation or hand | test |
| --- | --- | --- | --- |
| pinch_spare_1, A to Y when B&!C, tt, 0.0966 ns, 0.0234 pF: cell_fall, cell_rise | 148.7 ps, 219.9 ps | 148.6 ps, 216.2 ps, `.meas` on a plain transient | `test_nand2_mode_against_a_plain_transient` (2%) |
| the same arc, fall and rise transition | 131.4 ps, 220.8 ps | 131.2 ps, 220.5 ps | the same (3%) |
| the same arc, rise plus fall energy | 13.39 fJ | 13.03 fJ, a whole pulse less leakage and C V^2 | `test_energy_of_a_pulse_against_the_tables` (5%) |
| pinch_spare_1 A, rise capacitance | 5.98 to 6.11 fF | 6.06 fF, input charge of the same pulse | `test_pin_capacitance_against_the_input_charge` |
| pinch_spare_1 leakage, inputs low, tt | 111.43 pW | 111.43 pW, a separate `.op` | `test_leakage_against_a_separate_op` (1%) |
| pinch_decap_4 capacitance, tt | 26.27 fF | 34.83 fF, Cox W L with the oxide thickness of the kit's model cards | `tests/test_decap.py` (35%) |
| pinch_diode_1 capacitance at 0 V, tt | 0.619 fF, of which 0.198 fF is wiring | 0.4305 fF from the junction model's area and perimeter terms, against 0.4218 fF | `tests/test_diode.py` (25%) |

Cox W L lies above the decap's simulated capacitance, which we take to be poly depletion and the depth of the inversion layer acting as extra oxide; we have not measured those parts apart.

## The spare gate in its modes

`benches/spare.sp` drives A with a 0.0966 ns ramp into 0.0234 pF, with B at its non-controlling level in the NAND2 and NOR2 modes and joined to A and C in the inverter mode, beside the kit's cells in the same deck (the kit cells as `signoff` extracts them). Our figures are from `signoff run` in the 8-core CI run of commit 1da18bb. The kit cells' figures are from the 8-core CI run of the previous landing, and a whole `signoff run` of the drawn cell gave them again unchanged.

| mode | our rise / fall, tt (ps) | kit cell in the bench, tt | kit Liberty, tt | our rise / fall, ss | kit cell in the bench, ss | kit Liberty, ss |
| --- | --- | --- | --- | --- | --- | --- |
| NAND2, against sg13g2_nand2_1 | 216.8 / 147.7 | 118.3 / 151.3 | 129.5 / 165.6 | 326.0 / 223.9 | 163.9 / 227.2 | 175.3 / 240.9 |
| NOR2, against sg13g2_nor2_1 | 214.7 / 149.0 | 192.8 / 106.9 | 204.0 / 123.2 | 324.2 / 224.8 | 289.2 / 150.2 | 301.2 / 170.0 |
| inverter, inputs joined, against sg13g2_inv_1 | 122.5 / 96.9 | 115.4 / 103.0 | 127.4 / 117.8 | 171.0 / 132.0 | 159.5 / 143.9 | 172.2 / 162.2 |

The kit's Liberty entries are at the same index point, but were made with another input waveform, which is why they differ from the kit cells in our bench. The spare gate's rise always runs through two PFETs in series, as the kit's nor2_1 does, so the NAND2 mode rises 83% slower than nand2_1 in the bench. Every mode's outputs stay within 0.06% of their rails. Our own rows hold the levels to 10% of a rail and the delays to 400 ps at both corners.

## Routed block

pinch_block (`block/`) is a small pattern generator and checker in kit cells, 1,235 instances in 29 rows, that `make block` places and routes with the OpenROAD flow on platform ihp-sg13g2. Our cells enter by the flow's own variables and hooks:

| cell | how it enters |
| --- | --- |
| pinch_tiehi_1, pinch_tielo_1 | the flow's tie cells, given on make's command line, and the ties of the spares |
| pinch_tap_1 | `block/tapcell.tcl`, tapcell at a distance of 15 um |
| pinch_spare_1 | `block/spares.tcl` after the floorplan, four with their ties, dont_touch; `block/spread.tcl` puts one in each quarter of the core after global placement |
| pinch_diode_1 | the same step on every input port but the clock, and `block/clock_diode.tcl` on the clock port after clock tree synthesis; each starts at the core edge nearest its pin |
| pinch_decap_4, _8 | `block/decaps.tcl`, insert_decap after detailed placement |
| pinch_fill_1 to _8 | FILL_CELLS, which holds our fill cells alone |

`doc/block.rst` gives the design, the count of each cell, the area, the clock period and the flow's stage times. `pinch_check/block.py` reads the final database through `block/instances.tcl` and fails if a row cell is missing, a spare or its tie lost dont_touch, a spare input is not on a tie, an input port has no diode, a kit filler, decap, antenna or tie cell is placed, or a site lies over 20 um along its row from a tap in its NWell. `make block` runs it, and `tests/test_block.py` runs it on the built block and on small cases. `block/antenna.tcl` keeps the flow's antenna repair on pinch_diode_1.

## Row deck

`decks/rows.drc` is a KLayout DRC script that judges the rows of a GDS against the rules that the kit's decks leave to the library designer. `doc/rules.rst` lists the rules and how each is measured.

| rule | flags | limit |
| --- | --- | --- |
| ROW.TAP.a | P+ Activ in NWell farther than the limit from a working NWell tie in the same NWell | 20 um (LU.a) |
| ROW.TAP.b | N+ Activ in PWell farther than the limit from a working substrate tie | 20 um (LU.b) |
| ROW.TAP.c | an NWell with P+ Activ and no working NWell tie | none allowed |
| ROW.RAIL.a, b | a row edge without a full-width Metal1 rail; a break or notch at an abutment | 0.44 um |
| ROW.PIN.a, b | a row cell's pin on another layer than Metal1.pin; a pin without its label or a label without its pin | none allowed |
| ROW.ABUT.a, b, c | a gap or an overlap between boundaries, or a row cell turned by 90 degrees; NWell or pSD that does not run across a fill or decap | 0 |

- A tie counts only where a Cont on its Activ, outside any gate, lies in the Metal1 of its own rail, VDD over NWell or VSS outside it, only within 6 um of that Cont (LU.d), and an NWell tie only for its own NWell, measured through that well.
- Every limit is passed in as a variable from `pinch_check/limits.toml`, which gives its source, and the deck stops when one is missing.
- Fill and decap roles come from LEF CLASS CORE SPACER or the `[roles]` lists of the library's TOML. Without either, ROW.ABUT.c is reported as not run.
- Each message cites its source. The deck writes a KLayout report database, with the worst tap distance of each row as a figure: the straight distance for ROW.TAP.b, the way through the well for ROW.TAP.a.

### How the deck measures tap reach

The deck works on each piece of Activ with the ties near it, so that its time grows with the area.

- Ties are kept in buckets of 5 um, and those beyond 10 um in a tree of boxes. Each trapezoid of a piece of Activ takes only the ties that can be nearest to some point of it, and each cell of the search only those that can be nearest inside it.
- The farthest point of a piece from its nearest tie is found by branch and bound to within 0.0001 um. Distances run to the tie's box, or to its trapezoids where it has slanted sides. A cell of the piece is bounded by the least over its ties of the distance to the cell's farthest corner, and dropped when that cannot beat the worst found.
- A piece that its ties reach wholly, by that exact distance less the shortfall of the rounded reach polygons on the layout's grid, is clear and costs nothing more. For ROW.TAP.a only ties in straight sight inside the well count. Only a piece that is not clear gets the reach polygons of the deck before this rewrite, drawn round the ties near it: the 256-sided straight reach, and for ROW.TAP.a the growth through the well.
- Where a tie that may be nearest to a P+ piece is out of straight sight, ROW.TAP.a's figure is the shortest way inside the well, which bends only at the well's corners.
- Many small layouts share one KLayout process: `pinch-check rows A.gds B.gds ...` passes them to the deck as a batch list (`-rd batch=LIST`).

`pinch-check rows GDS` runs the deck through the library TOML (`pinch.toml`, our library, by default) and writes `rows.lyrdb` and `rows.json` under `build/pinch-check/rows/<GDS name>` or `--out`. It exits 0 when every rule ran clean, 1 on findings or a rule that did not run, and 2 on bad input, with a message that names the file.

With several GDS, every input is checked first, and bad input exits 2 before the deck runs: an unreadable GDS or one without a row cell, a bad LEF, limits or library file, two GDS with the same stem, or `--top` with more than one GDS. `--out` then names a parent folder (default `build/pinch-check/rows`). Each GDS gets `rows.json` and `rows.lyrdb` in `<parent>/<GDS stem>`, and the run leaves its batch list and KLayout log in `<parent>/rows.batch` and `<parent>/rows.log`. Where the deck fails on one GDS, every rule of that GDS is not run with the deck's error as the reason, and the others are still judged. The driver prints a summary for each GDS and exits 0 when every GDS is clean, 1 otherwise.

We prove the deck on 59 test rows that `tests/cases/rows/rows.py` writes from the built cells at test time, run as 61 cases (two rows are run again with other library files). `tests/cases/rows/findings.toml` holds the findings each must give, with its tap distances calculated by hand, and `tests/test_rows_cases.py` runs them in batches of at most 15 cases of one library, four batches at a time.

- A row of every row cell at a tap pitch of 30.24 um (63 sites, the nearest to 30 um on the grid) is clean. Its worst distance is 14.724 um in NWell and 14.687 um in the substrate, as calculated from the cell geometry.
- The same row with its middle tap removed gives ROW.TAP.a and ROW.TAP.b at 29.109 um. The `[[fault]]` removed_tap of `signoff` does the same to `build/rows/tap_pitch_30.gds` with `tests/faults/remove_tap.py`, and the deck says ROW.TAP.
- A tie without its Cont or its Metal1 to the rail is not counted (uncontacted_ties), and of three rows the third, with its own NWell and no tap, gives ROW.TAP.c (three_rows).
- Each limit has a case just inside and just past it: a reach of 20.000 and 20.001 um, a tie Activ reaching 6.000 and 6.001 um beyond its Cont before that reach, a rail of 0.44 and 0.439 um, a gap and an overlap of 0 and 0.001 um, a pin on Metal1 and on Metal2, NWell and pSD over fills that do and do not join.
- Cases from the deck's reviews place cells off the row grid, across rows, turned by 90 degrees, magnified and under a two-row cell, tie a well to the wrong rail or through a channel, butt a tie, draw a tie as a triangle, bend a well round a slot, notch a rail near an abutment and hide a pin in a sub-cell (`doc/design_review.rst`).
- `make` runs the deck on pinch_block, which is clean, with a worst distance of 7.009 um in NWell and 5.625 um in the substrate. The kit's cells carry their own ties, so the block's worst distances are shorter than the tap cell's 15 um spacing.
- On one row of every sg13g2_stdcell cell the deck gives two findings, both on pin D of sg13g2_sdfbbp_1 (`doc/kit_findings.rst`).

We ran the deck before this rewrite (commit 2112ba4) and after it (commit 4a2ed96) on the 60 cases that both know, on the block, on the block arrayed 2 by 2 and 4 by 4, and on the 43 layouts of the review that both decks judged, and compared each report's rule counts, marker shapes and row figures (a scratch script, not committed). Every count and marker is the same, and every figure is the same to 0.001 um but six ROW.TAP.a figures, which now measure the way through the well where the straight line leaves it. Each new figure is the hand calculation of its case in `findings.toml`:

| case | straight, before | through the well, now |
| --- | --- | --- |
| u_well | 7.427 um | 81.127 um |
| u_well_near | 7.427 um | 12.620 um |
| well_bend | 19.681 um | 20.899 um |
| well_bend_clean | 16.894 um | 19.187 um |
| nwell_tie_on_vss | 30.547 um | 30.564 um |
| abut_row_low | 2.320 um | 2.366 um |

u_well was a listed miss on its figure and is one no longer. In nwell_tie_on_vss the straight line to the nearest tie crosses a step in the NWell, which the earlier hand calculation had not seen, and abut_row_low, whose case gave no figure before, now gives its hand calculation for the same reason. On the review's layouts the figures also change where a tie is drawn as a triangle, now measured to the triangle: the new case slanted_tie gives 20.013 um, and 19.962 um to the triangle's box.

### Cost against the kit's deck

`make deck-scaling` (`decks/scaling.py`) times the row deck against the kit's main DRC deck (`ihp-sg13g2.drc`, deep mode, one thread) on the routed block arrayed 1 by 1, 2 by 2, 4 by 4 and 8 by 8. Each array has one top cell, into which the copies of pinch_block are flattened with their routing, die boundaries and instances, so that neither deck can reuse a copy through hierarchy, while the standard cells stay cells. The copies lie at least 20 um apart on a pitch of whole sites and whole rows, so all their rows lie on one row grid. The row deck must find ROW.ABUT.a at each seam between copies side by side, N x (N - 1) in all, and nothing else. At each size the two decks run three times, interleaved kit, row, kit, row, kit, row, each pinned to one core, and a run that exits badly or finds anything else stops the benchmark. The table lands in `build/decks/scaling/scaling.md` and `scaling.json`.

We ran it at commit 4a2ed96 on the 8-core machine, each run on core 7, from `decks/scaling.py` in a clean checkout of that commit on the block built by `make`. The sizes 1 by 1 to 4 by 4 ran beside a CI run on two other cores and the first 8 by 8 pair beside a pytest run, so the small sizes are slower than on an idle machine; the kit's deck took about 22 s on the block alone in earlier runs. The table is the script's own, with the die 146.4 by 146.4 um on a pitch of 166.56 by 170.1 um:

| size | area mm2 | kit's deck runs s | kit's deck median s | row deck runs s | row deck median s | ratio |
| --- | --- | --- | --- | --- | --- | --- |
| 1x1 | 0.0214 | 39.62 37.59 43.03 | 39.62 | 8.26 6.67 7.60 | 7.60 | 0.19 |
| 2x2 | 0.0857 | 70.40 76.70 67.20 | 70.40 | 9.78 12.73 10.20 | 10.20 | 0.14 |
| 4x4 | 0.3429 | 194.27 145.67 160.28 | 160.28 | 27.66 22.20 24.76 | 24.76 | 0.15 |
| 8x8 | 1.3717 | 624.12 633.42 694.60 | 633.42 | 92.84 79.88 77.52 | 79.88 | 0.13 |

The row deck found 7.009 um in NWell and 5.625 um in the substrate at every size. Fitted over the four medians by least squares, time = start + cost x area:

| deck | start | cost |
| --- | --- | --- |
| kit's main deck | 25.10 s | 440.96 s/mm2 |
| row deck | 6.10 s | 53.80 s/mm2 |

The row deck costs 0.12 of the kit's deck per unit of area, against the half that we require and the tenth that we aim for, and it is below the kit's deck at every size. At the review, before this rewrite, it took 3.2 times the kit's deck at 4 by 4.

Before the rewrite, timers in a copy of the deck at commit 2112ba4 gave these five largest costs, on the block and on the block arrayed 4 by 4, one run each on the 8-core machine. The search that bounds every piece against every tie grows with the square of the area:

| cost before, commit 2112ba4 | block (s) | 4 by 4 (s) |
| --- | --- | --- |
| bounding every Activ piece against every tie box | 0.39 | 105.56 |
| sampling the edges and insides of the pieces | 1.11 | 87.18 |
| climbing from inside samples in 32 directions | 2.86 | 56.52 |
| growth through each well, 40 steps of a 16-sided polygon | 2.10 | 34.34 |
| straight reach, a 256-sided polygon round every tie | 1.31 | 21.18 |
| whole script, from reading the layout | 8.93 | 331.37 |

The same timers in a copy of the deck at commit 4a2ed96, second of two runs on one core while CI ran on two others, give these. The boolean operations of KLayout on the flat layers now cost the most, and all grow with the area:

| cost after, commit 4a2ed96 | block (s) | 4 by 4 (s) |
| --- | --- | --- |
| rails and working ties, boolean operations | 0.50 | 10.66 |
| tap reach: pieces, the ties near them, clearing | 0.23 | 4.13 |
| flattening and merging the layers | 0.23 | 3.88 |
| worst distance in each row | 0.59 | 2.82 |
| fill and decap abutment | 0.10 | 2.10 |
| whole script, from reading the layout | 1.77 | 24.83 |

About 2.5 s of each KLayout run is KLayout's own start, which `pinch-check rows` pays once for all the GDS it is given.

We have not run the deck in KLayout's GUI on this machine. Its GUI path judges the layout of the current view and shows the report there, but KLayout 0.30.8 under Xvfb crashed before the script wrote its report, and under the offscreen platform it never started the script. The row `pinch:deck:rows:gui` in `signoff/pending` holds it.

## Bipolar audit

`decks/bjt.lvs` is a KLayout LVS script that finds every npn of a GDS by its recognition layers, whatever its size, and reports each device's model, place, emitter count and each emitter's we (short side), le (long side) and orientation, with a marker on each. `pinch-check bjt` runs it, runs the kit's LVS on every top cell that holds an npn, reads netlists in the kit's syntax, and judges all of it against one allowed table, `pinch_check/bjt.toml`. `doc/rules.rst` lists the rules and how each is measured.

| model | we | le | Nx | source |
| --- | --- | --- | --- | --- |
| npn13G2 | 0.07 um | 0.9 um | 1 to 10 | BJT Devices, section 4.3.1, and the HBT model library |
| npn13G2l | 0.07 um | 1 um to 2.5 um | 1 to 4 | BJT Devices, section 4.3.2 |
| npn13G2v | 0.12 um | 1 um to 5 um | 1 to 4 | BJT Devices, section 4.3.3 |

| rule | input | flags |
| --- | --- | --- |
| BJT.WE, BJT.LE | layout, netlist | we or le outside the table, to 1 nm |
| BJT.TURN | layout, netlist | a layout emitter turned by 90 degrees, which the kit's LVS extracts with we and le exchanged; netlist sizes that fit only exchanged |
| BJT.MODEL | layout, netlist | emitter windows of no model or of two; a netlist model not in the table, names compared without regard to case |
| BJT.NX | layout, netlist | more emitters than the model card's valid numbers |
| BJT.DROP | layout | an npn that the kit's LVS did not extract |
| BJT.EMITTERS, BJT.REGION | layout | emitters of two sizes in one device; an emitter window outside every device region |
| BJT.MULT | netlist | m, NE or Nx that is not a positive integer, and m other than 1 on a subcircuit call, which the kit's LVS reader does not take |
| BJT.AREA | netlist | AE or PE that disagree with we and le |
| BJT.EL, BJT.DEFAULT | netlist | El and le that differ; npn13G2l or npn13G2v with no length, which simulates at the model card's 2.5 um |
| BJT.COUNT | both | the layout's emitter count given in the netlist as m or NE, which the kit's LVS reports as a mismatch |

- The kit's LVS runs in flat mode with --no_simplify against an empty schematic of the cell's name, one run per top cell holding an npn, each in its own folder under `--out`. The audit reads the devices it extracted from its `.lvsdb`, expanding any device that the kit's combiner merged.
- Netlists may be in the LVS form of BJT Devices (le, we, m), the AE and PE form, the simulation form of the kit's symbols (Nx and El in um, as `XQ1` calls), or the kit's extracted form. A scan first follows includes, skips control blocks and model libraries, and counts elements that are not bipolar as not judged. Each finding names the file, line and instance path.
- With several GDS (`pinch-check bjt --gds A.gds B.gds ...`, without netlists) the deck runs once for all of them, as a batch list (`-rd batch=LIST`), and each GDS gets its own folder under `--out`. `--jobs N` runs N of the kit's LVS runs at a time, each on one thread; the default is one.
- `pinch-check bjt` writes `bjt.json` and the deck's `bjt.lyrdb` under `build/pinch-check/bjt/<GDS or netlist name>` or `--out`, and exits 0 when every rule that its inputs allow ran clean, 1 on a finding or a rule that could not run (the deck or the kit's LVS failed), and 2 on bad input, with a message naming the file and line. A rule whose input was not given is not applicable and does not fail the run. The summary names a rule only where it has findings or did not run.

We prove the audit on 70 cases in `tests/cases/bjt/cases.toml`: netlists of our own in the kit's syntax, and 27 layouts that `tests/cases/bjt/place.py` places from the kit's PCells at test time (`make` places them under `build/bjt`). Every limit has a device at it and just past it in both forms, and the cases hold a turned, a mirrored and a three-emitter device, two devices with one out of range in both orders, eight in parallel with and without one at le 0.91 um, the three netlist forms, m of 0, 1.5 and -1, model names in three cases, four spellings of 0.9 um, a subcircuit used twice, each user report of the kit's issue tracker, and missing, empty and garbled netlists. `tests/test_bjt_cases.py` runs the deck once on all 27 layouts and the kit's LVS on them as many at a time as the tests may use cores, judges each case on its layout's result, and holds each to its findings exactly. Two cases run through the command as well. `tests/test_bjt.py` holds the table, the rounding at each limit, AE and PE against numbers worked by hand, BJT.COUNT in both orders, and every bad input.

- For each of the eleven legal PCell cases, our we, le and emitter count equal the kit's LVS extraction of the same GDS, device by device. The turned case is extracted by the kit with we and le exchanged, which is what BJT.TURN reports.
- AE and PE solve to 0.07 by 0.9 um for AE 0.063 um2 and PE 1.94 um, and to 0.12 by 5 um for 0.6 um2 and 10.24 um, as worked by hand.
- Five `[[fault]]` entries of `signoff` write a legal case again under `build/bjt` with one le outside the table (`tests/faults/npn_le.py`): npn13G2 at 0.91 um, npn13G2L at 0.99 and 2.51 um, npn13G2V at 0.99 and 5.01 um. Each is caught by BJT.LE, and says its finding, such as `BJT.LE npn13G2l le 2.510 um`.
- On the kit's sg13g2_pr the audit finds the three npn cells, clean, and none in sg13g2_stdcell, sg13g2_io or sg13g2_sram (`doc/kit_findings.rst`). `tests/test_bjt_kit.py` runs it on all 31 of the kit's GDS in one command. What we measured of the kit's LVS and model cards is in `doc/kit_findings.rst` too.

We timed the audit and the kit's LVS at commit e371a71, in a clean clone, each run pinned to one core of the 8-core machine while other work ran on six other cores. The audit is `pinch-check bjt --gds GDS`, one GDS a run, and includes its own runs of the kit's LVS on the top cells that hold an npn. The kit's LVS is `run_lvs.py --net_only --run_mode=flat`, one run for each top cell, since it judges one top cell a run. Wall-clock seconds:

| GDS | top cells | npn | audit | of which the kit's LVS | kit's LVS on every top cell | its largest memory |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_pr | 46 | 3 | 38.6 | 32.6 | 352.9 | 0.4 GB |
| sg13g2_stdcell | 84 | 0 | 5.7 | 0 | 635.7 | 0.4 GB |
| sg13g2_io | 1 | 0 | 5.7 | 0 | 94.7 | 1.1 GB |
| RM_IHPSG13_2P_1024x32_c2_bm_bist, the largest sg13g2_sram macro | 1 | 0 | 5.2 | 0 | 1093.2 | 3.4 GB |
| all 28 sg13g2_sram macros, one audit each | 28 | 0 | 133.4 | 0 | not run | |
| npn13G2V_nx_5, the largest case | 1 | 1 | 11.4 | 7.3 | 7.6 | 0.4 GB |

- Of each audit without an npn, about 3 s is KLayout's start. The batch mode pays it once: all 31 of the kit's GDS in one command took 12.3 s with three runs of the kit's LVS at a time, at commit d987be0 on the same machine, otherwise idle.
- Each run of the kit's LVS pays about 5 s even on a small cell, which is most of the sums for sg13g2_pr and sg13g2_stdcell. On the SRAM macro it spent 900 s extracting and the rest writing a 67 MB netlist.

We have not run the deck in KLayout's GUI, for the reason given under the row deck.

## Connection deck

`decks/ties.lvs` is a KLayout LVS script that extracts the MOS devices and antenna diodes of a cell, a row or a block with KLayout's device extractors and judges how they connect. `pinch-check ties GDS` runs it. `doc/rules.rst` gives the derivations and how each rule is measured.

| rule | flags | runs on |
| --- | --- | --- |
| TIE.a | a MOS gate on VDD or VSS whose source and drain are on different nets (a MOS capacitor, source and drain on one net, is not flagged) | every layout |
| TIE.b | a tie cell output that reaches a MOS source or drain outside the tie cell, or a supply | layouts given as routed |
| TIE.c | a tie cell output that reaches no MOS gate outside the tie cell | layouts given as routed |
| ANT.a | a dantenna whose cathode net reaches no MOS gate | layouts given as routed |
| ANT.b | a dantenna whose anode is not the substrate at VSS | every layout |
| ANT.c | a dantenna smaller than 0.16 um2 (SG13G2 Layout Rules, section 7.1, Ant.g) | every layout |

- The netlist stays hierarchical, and the deck follows each net through every cell it passes, so a gate that reaches VSS through a Metal2 detour, or a tie cell inside a sub-cell, is judged. Supply nets are those that carry a VDD or VSS label anywhere.
- Tie and antenna cells come from LEF CLASS CORE TIEHIGH, TIELOW and ANTENNACELL and from the `tie_high`, `tie_low` and `antenna` roles of the library TOML, by cell name. The kit's LEF gives sg13g2_tiehi and sg13g2_tielo CLASS CORE, so `pinch.toml` names them. A tie cell's outputs are its LEF's output pins. Without any tie cell named, or placed, TIE.b and TIE.c are not run, and without any antenna cell named ANT.a is not run. TIE.a is not run on a layout without a MOS device, and TIE.a, TIE.b and ANT.b where no net carries a VDD or VSS label.
- `--routed` says that the layout is wired. Without it TIE.b, TIE.c and ANT.a are not run, with that reason, because an unwired tie or diode in a cell or an abutted row is no fault.
- What the deck cannot judge is listed as not judged, and counts as a check not run: a tie output or a dantenna cathode that leaves through a top-level pin with no fault found inside, a tie cell with no output label, an antenna cell holding no dantenna, and a cell whose LEF gives outputs and no input while no role names it a tie.
- The limit comes from `pinch_check/limits.toml`, table `[ties]`, with its source. `pinch-check ties` writes `ties.json` (each rule's count or reason, what was not judged, the device counts and the least dantenna area), the deck's `ties.lyrdb` with a marker on each finding, and the extracted netlist `ties.cir`, under `build/pinch-check/ties/<GDS stem>` or `--out`. It exits 0 when every rule ran clean and nothing was left not judged, 1 on a finding, a rule not run or anything not judged, and 2 on bad input. Several GDS are judged in one KLayout run, each by an LVS engine of its own.

The routed block is judged as routed by `make` (`make ties`), which fails unless it is clean with nothing not judged. Synthesis drove the four constant outputs id[3:0] from tie cells through buffers that global placement then removed, so each tie ended on an output port. The block's step after the floorplan (`block/spares.tcl`) now keeps those buffers as dont_touch, so each tie drives a gate inside the block.

We prove the deck on 35 cases in `tests/cases/ties/findings.toml`, rows of our cells and the kit's that `tests/cases/ties/ties.py` writes from the built cells at test time and wires in Metal1 to Metal3: each rule just clean and with one finding, a tie to a drain, to VDD and open, a tie-hi shorted to a tie-lo, a gate to VSS straight and through a 60 um Metal2 detour, the kit's decap as a MOS capacitor, a tie in a sub-cell, a tie standing apart, ties and a diode on top-level pins, dantennas of 0.159 and 0.16 um2, two findings of one rule in both orders, the kit's tie cells open and wired, a diode strapped to a rail beside the kit's decap, a label on a tie's inner node, a flattened row and supply labels in lower case. `tests/test_ties_cases.py` runs them and every cell of ours alone in two KLayout runs and holds each to its findings exactly. `tests/test_ties.py` holds the report reader, the limits and every bad input: a missing, an empty and a garbled GDS exit 2.

- The extracted devices of pinch_tiehi_1, pinch_diode_1 and pinch_spare_1 equal those of the netlists that `signoff extract` writes with Magic, device by device, in model, gate and source and drain nets.
- pinch_diode_1 draws its cathode Activ 0.64 by 0.64 um, 0.4096 um2 by hand, and the deck's area is the same. The cases of 0.53 by 0.30 and 0.40 by 0.40 um give 0.159 and 0.16 um2.
- On the kit's sg13g2_stdcell, every cell alone and the kit row find nothing, and each cell's device count equals the kit's CDL (`doc/kit_findings.rst`, `tests/test_ties_kit.py`).

### Cost against the kit's LVS

We timed `pinch-check ties GDS --routed` against the kit's LVS, `run_lvs.py --net_only --run_mode=flat` (extraction alone, as there is no schematic to compare), on the routed block and on the block arrayed 2 by 2, 4 by 4 and 8 by 8 (`decks/scaling.py` writes the arrays), at commit 45e9822. Each run was pinned to core 2 of the 8-core machine, the deck and the kit's LVS one after the other for each size, while a CI run used cores 0 and 1. Wall-clock seconds, two runs each (one at 8 by 8):

| layout | area | connection deck | kit's LVS |
| --- | --- | --- | --- |
| pinch_block | 0.021 mm2 | 5.1, 4.2 | 8.2, 8.8 |
| 2 by 2 | 0.099 mm2 | 6.3, 7.0 | 21.8, 20.7 |
| 4 by 4 | 0.424 mm2 | 17.6, 14.4 | 71.2, 67.2 |
| 8 by 8 | 1.755 mm2 | 59.8 | 278.7 |

- Both grow about as the area. Through these points the deck costs about 32 s per mm2 and the kit's LVS about 156 s per mm2, a fifth of it, and the deck is the cheaper at every size.
- Three more runs on the block alone, each on core 6, gave 3.9 to 5.1 s for the deck and 9.3 to 11.5 s for the kit's LVS. About 3 s of each deck run is KLayout's start.

We have not run the deck in KLayout's GUI, for the reason given under the row deck.

## Sign-off

`signoff/pinch_cells.toml` configures `signoff` for the library, and includes `signoff/pinch_cells.limits.toml`, copied unchanged from the project's lock. Benches of our own give the spec rows: `benches/tap.sp`, `benches/fill.sp`, `benches/decap4.sp`, `benches/diode.sp` and `benches/spare.sp`.

In the CI runs of this landing, every check passes for all eleven cells at tt and ss: lock, drc, abutment, lvs, pex, lef, original, routed, rebuilt (lef/, lib/ and verilog/), liberty, logic, arcs, spec, goals and faults. The verdict is SIGNOFF PASS. routed judges pinch_block (`doc/block.rst`): every row cell in it as now drawn, and the kit's DRC and LVS on its GDS. The tap, fill, decap and diode cells have no logic, so `signoff` judges them by their benches instead of logic and arcs, and it compares only cells with a device with the kit's (original).

| row | tt | ss | limit |
| --- | --- | --- | --- |
| decap4_capacitance | 26.27 fF | 25.04 fF | at least 12 fF (stretch 18 fF) |
| decap4_leakage | 538.8 pA | 146.2 pA | at most 1000 pA |
| decap8_capacitance (ours) | 66.57 fF | 63.40 fF | at least 24 fF |
| decap8_leakage (ours) | 1351 pA | 369.2 pA | at most 2000 pA |
| diode_capacitance | 0.619 fF | 0.658 fF | at most 1.0 fF |
| diode_leakage | 88.6 pA | 680.3 pA | at most 1000 pA |
| tap_leakage, fill_leakage and the wider fillers | 0 pA | 0 pA | at most 1 pA |

- The tap and fill leakage is 0 pA because the extracted netlists of these cells hold no device. The NWell to substrate junction is not a device in the extraction, so the figure says nothing about the junction's leakage.
- The faults stale_lef (`tests/faults/stale_lef.patch`, a committed LEF whose L_HI pin is shorter than the built one) and stale_liberty (`tests/faults/stale_liberty.py`, the committed typical Liberty with the spare gate's delays 10% slower) are both caught by rebuilt.
- The area goals are met: the tie cells are 5.44 um2 against 7.26, and pinch_spare_1 is 14.515 um2 against 14.52.

## Stage times

We timed `bash .ci/run` of commit 8153eee on clean clones with HOME empty, beside a copy of shared/, once on this machine's 8 cores and then under `taskset -c 0,1` for 2 cores, on an otherwise idle machine. The stage times are wall-clock seconds from the start of each run, read from the times of the files each stage writes, and the flow's stage times from its own log. `make -j` runs the block beside the characterisation, so the block's end decides when pytest starts.

| stage | 8 cores | 2 cores |
| --- | --- | --- |
| venv with klayout, lclayout, liberty-parser and pytest from PyPI | 62 | 51 |
| layout, LEF and extraction of the eleven cells | 7 | 13 |
| characterisation, tt and ss, 108 ngspice processes, as the characteriser counts it | 18.7 | 63.4 |
| routed block, `make block` from synthesis to the row-cell check | 370 | 636 |
| of which the flow's detailed routing | 260 | 454 |
| of which the flow's global routing | 28 | 66 |
| pytest, 594 tests | 301.3 | 675.6 |
| signoff run, whole, from pytest's end | about 75 | about 190 |
| signoff faults, eight of them, five with the bipolar audit | 48 | 92 |
| whole CI | 819 | 1573 |

Both runs ended in SIGNOFF PASS. `signoff` runs its checks side by side, so their times overlap and do not add up to the whole run. The detailed router spends most of its time on two or three spacing faults on Metal3 between VDD and the input pins on the east edge, and its time moves from run to run on the same inputs: the previous landing's runs gave it 252 s and 479 s.

pytest took 190 s on 8 cores and 244 s on 2 in the previous landing's CI runs (commit 5d29cd5, 435 tests). The bipolar audit's tests add 159: the 70 cases, the second tool, the kit's libraries and the bad inputs. Each layout case runs the kit's LVS once, at about 5 s of one core a run, and the tests run as many at once as they may use cores. The five le faults each run the audit twice in `signoff`, clean and planted.

The 2-core pytest above is the slowest we saw: the same tests less one (the placement race) took 438 s on 2 cores at commit c161607, and the bipolar tests alone took 196 s on cores 0 and 1 in a run of their own after this CI, in its clone. We have not found what made the rest of pytest slower in this run.

The connection deck's landing ran `bash .ci/run` twice under `taskset -c 0,1`, on clean clones with HOME empty, while other work used the other cores: commit 45e9822 took 831 s, with 679 tests in 368 s, and commit 88651a5 took 730 s, with 691 tests in 318 s. In the second the routed block was done 4.6 min after the venv, and the connection deck judged it in 4 s. Both ended in SIGNOFF PASS. They ran in half the time of the 2-core run above on the same stages and more tests; we have not found what made that run slower, so the budget below keeps it.

## Budget of the finished library

The finished library adds the readiness report, the spare flip-flop and the ff corner to what CI runs now. We count its 2-core cost from measured runs where we can, and from the slowest where runs disagree.

| stage | basis | 2 cores |
| --- | --- | --- |
| CI with the routed block, the row deck and the bipolar audit | the 2-core run of commit 8153eee, the slowest we saw | 26.2 min |
| the connection deck's tests and its run on the block | 40 s for its 98 tests under `taskset -c 0,1` at commit cf06865 in a run of their own, and 4 s on the block | 0.7 min |
| spare flip-flop at tt, ss and ff (about 200 processes) | 1.3 s of one core for each characterisation process of commit 8153eee, five times that for the larger netlist and the searches, an estimate | 11 min |
| ff corner of the other cells (54 processes) | the rate of commit 8153eee | 0.7 min |
| the flip-flop's arcs and spec rows in `signoff` | as the spare gate's at the rate of commit 8153eee, three corners, an estimate | 2 min |
| readiness report, with its cases | an estimate | 1 min |
| total | | about 42 min |

The flip-flop, its sign-off and the report are estimates, and the row `pinch:budget:finished_library` in `signoff/pending` holds this budget until they exist and are measured. The routed block's detailed routing is the largest single stage and moves the most from run to run.

## Layout of the repository

| folder | holds |
| --- | --- |
| `tech/` | lclayout technology file and row constants |
| `cells/` | schematics, placements, finishing and drawing scripts |
| `block/` | the routed block: Verilog, SDC, flow configuration and its Tcl steps |
| `characterise/` | the characteriser and its cell table |
| `lef/` | committed LEF and the Magic script that writes it |
| `lib/` | committed Liberty of each corner, written by `characterise/` |
| `verilog/` | committed Verilog models and the script that writes them |
| `benches/` | ngspice decks for the spec rows |
| `signoff/` | `signoff` configuration, locked limits, pending list |
| `decks/` | the row deck and its scaling benchmark against the kit's main deck, the connection deck and the bipolar deck |
| `pinch_check/` | Python package: the `pinch-check` driver of the row and connection decks, the library and limit files it reads, the bipolar audit with its netlist reader and allowed table, and the block's row-cell check |
| `tests/` | pytest, the test rows (`cases/rows/`), the connection deck's cases (`cases/ties/`), the npn cases (`cases/bjt/`) and the planted faults |
| `doc/` | design review record, rule notes, the routed block and the findings on the kit's cells |
