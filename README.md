# pinch-check

pinch-check is a set of KLayout decks and a Python driver that tell a shuttle participant whether an IHP SG13G2 cell library is ready to submit. The decks check the row rules that the kit's decks leave open (tap reach, tie and antenna-diode connection, fill and decap abutment, rails, pins on Metal1), audit npn13G2, npn13G2L and npn13G2V parameters on the LVS side, and write one readiness report that names every check run and not run.

We prove the decks on row cells of our own, drawn for 3.78 um rows that abut sg13g2_stdcell. This first landing holds those cells, their LEF and their sign-off. The decks, the audit and the report are not built yet, and `signoff/pending` lists them.

## Set-up

| command | does |
| --- | --- |
| `make` | builds the library: every cell's GDS under `build/gds` and LEF under `build/lef` |
| `make test` | rebuilds every cell and view, runs pytest, then `signoff run signoff/pinch_cells.toml` |

`make views` copies the built LEF into `lef/`, which is committed. `make extract` writes the extracted netlists under `build/extracted`.

## What it needs

| tool | where it comes from |
| --- | --- |
| `signoff` | the machine's sign-off command; only a last line of SIGNOFF PASS is signed off |
| the IHP kit | `$PDK_ROOT/ihp-sg13g2` |
| Magic, KLayout, ngspice, netgen | the machine image, on PATH |
| klayout 0.29.12, lclayout 0.0.18, pytest | PyPI, installed by `make` into `.venv` from `pyproject.toml` |
| make, python3-venv | Debian, installed by `.ci/run` |

lclayout 0.0.18 fails in notch filling under klayout 0.30, so the venv pins klayout 0.29.12. The venv uses Debian's `/usr/bin/python3` (`PYTHON=` overrides it).

## Cells

| cell | function | drawn by | LEF class | size (um) |
| --- | --- | --- | --- | --- |
| pinch_tap_1 | NWell tie to VDD, substrate tie to VSS | `cells/draw.py` | CORE WELLTAP | 0.96 x 3.78 |
| pinch_fill_1, _2, _4, _8 | filler | `cells/draw.py` | CORE SPACER | 0.48 to 3.84 x 3.78 |
| pinch_tiehi_1 | constant 1 on L_HI | lclayout, `cells/finish.py` | CORE TIEHIGH | 1.44 x 3.78 |
| pinch_tielo_1 | constant 0 on L_LO | lclayout, `cells/finish.py` | CORE TIELOW | 1.44 x 3.78 |

Each tie cell has two transistors in one gate column. In pinch_tiehi_1 a diode-connected NFET holds the output PFET's gate near VSS, and in pinch_tielo_1 a diode-connected PFET holds the output NFET's gate near VDD, so no gate is tied to a rail. Both tie cells are 5.44 um2 against the kit's 7.26 um2.

The cells with transistors carry no well or substrate ties. pinch_tap_1 ties both, and `signoff` is given it as the library's tap.

## Row geometry

The row constants are written once, in `tech/sg13g2_rows.py`, which is also lclayout's technology file. `cells/finish.py`, `cells/draw.py` and the tests read them from there, and `tests/test_rows.py` compares the site, the rails and the NWell with the kit's own LEF and GDS.

- Gate pitch 0.64 um. A gate with a contact on each side needs 0.51 um, so the 0.48 um site cannot be the gate pitch.
- Activ starts 0.48 um from each rail, so that every PFET gate lies 0.3 um inside pSD and every NFET gate 0.3 um from it (pSD.i and pSD.j).
- Horizontal Metal1 tracks at 0.5, 0.88, 1.26, 1.76, 2.26, 2.64 and 3.02 um, and lclayout adds one on each row of diffusion contacts. Each gate contact lands on a track between the NFET and PFET rows, 0.14 um clear of Activ (Cnt.e): at 1.26 um in pinch_tiehi_1 and at 2.26 um in pinch_tielo_1.
- `cells/finish.py` pads each lclayout cell to a multiple of 0.48 um (1.28 um becomes 1.44 um, centred), redraws NWell and pSD to the kit's extent, draws the boundary and full-width rails, and removes the net names that lclayout writes on drawing layers.
- It also grows each signal pin along its column, up to 1 um each way and 0.18 um clear of other Metal1, so that the pin meets M1.d and the router has room to reach it. lclayout's own minimum-area step ends unsatisfiable on both tie cells, and its log says so. The kit's DRC in `signoff` judges the finished cell.
- Every cell carries a pSD strip on the VSS rail, as the kit's cells do. Without it a kit cell's strip between two of our cells stands alone at 0.22 um2, under pSD.k, which `signoff`'s abutment check found.
- pinch_tap_1 is two sites wide for the same rule. On one site its own strip is 0.22 um2.

lclayout reads a model name that starts with "n" as NMOS, so it would read sg13_lv_nmos as PMOS. `cells/lclayout_input.py` gives it a copy of the schematic with the kit's models mapped to nmos and pmos, and the schematic itself stays in the kit's syntax. Both tie cells route on Metal1 alone.

Magic writes the LEF (`lef/write_lef.tcl`). Each pin is its Metal1.pin shape, and the rest of the net's Metal1, such as the stubs from a rail to its contact, goes under OBS.

## Sign-off

`signoff/pinch_cells.toml` configures `signoff` for the library, and includes `signoff/pinch_cells.limits.toml`, copied unchanged from the project's lock. The benches `benches/tap.sp` and `benches/fill.sp` give the spec rows tap_leakage and fill_leakage, and fill2_leakage, fill4_leakage and fill8_leakage hold the wider fillers to the same limit.

In the runs of this landing, drc, abutment, lvs, pex, lef and rebuilt pass for all seven cells, and so do the spec rows tap_leakage, fill_leakage and the three wider filler rows. original passes for the two tie cells; `signoff` compares only cells with a device with the kit's, so it does not judge the tap and fill cells. lock passes. The fault stale_lef (`tests/faults/stale_lef.patch`, a committed LEF whose L_HI pin is shorter than the built one) is caught by rebuilt. The area goals of both tie cells are met. The verdict is SIGNOFF OPEN: logic, liberty and arcs wait for the characteriser, routed waits for the block, and the decap, diode and spare-gate rows wait for their cells. Each is a row of `signoff/pending`, which also lists every cell, rule and fault that the project asks for and that is not built yet.

- The tap and fill leakage is 0 pA because the extracted netlists of these cells hold no device. The NWell to substrate junction is not a device in the extraction, so the figure says nothing about the junction's leakage.
- The Verilog models of the tie, tap and fill cells are written by hand in `cells/`. Models with specify delays from the typical Liberty come with the characteriser.

## Stage times

We timed `bash .ci/run` on clean clones with HOME empty, on this machine's 8 cores and under `taskset -c 0,1` for 2 cores. The whole-CI and `signoff` figures come from runs of this landing's code, before the README took these figures. The build stages were timed one at a time in clones of an earlier commit with the same build steps, right after its CI runs. All figures are wall-clock seconds.

| stage | 8 cores | 2 cores |
| --- | --- | --- |
| Debian packages (update and install) | 4 | 4 |
| venv with klayout, lclayout and pytest from PyPI | 60 | 62 |
| lclayout with its input copy, per tie cell | 1.3 | 1.7 to 2.1 |
| finishing, per tie cell | 0.4 | 0.5 to 0.7 |
| drawing, per tap or fill cell | 0.5 to 0.6 | 0.5 to 0.7 |
| LEF by Magic, per cell | 0.5 | 0.6 |
| extraction of the seven cells (`signoff extract`) | 1.8 | 4.4 |
| pytest | 5.5 | 6.1 |
| signoff run, whole | 17 | 38 |
| signoff drc | 11.2 | 27.6 |
| signoff abutment | 14.1 | 35.5 |
| signoff lvs | 0.9 | 4.0 |
| signoff pex | 0.9 | 4.0 |
| signoff spec (rails benches) | 1.5 | 27.7 |
| signoff logic (bench items only) | 1.6 | 27.9 |
| signoff faults (stale_lef) | 1.6 | 1.6 |
| signoff lock, lef, original, rebuilt, liberty, arcs, goals | under 0.5 each | under 0.5 each |
| whole CI | 76 | 106 |

`signoff` runs its checks side by side, so their times overlap and do not add up to the whole run. These figures replace the plan's estimates for these stages (5 and 10 minutes for lclayout, 10 and 20 for sign-off, on 8 and 2 cores).

## Budget of the finished library

The finished library adds the decap, diode and spare gate, the characteriser, the routed block, the decks, the spare flip-flop and the ff corner. We count its 2-core cost from measured rates where we have them.

| stage | basis | 2 cores |
| --- | --- | --- |
| install, layout, LEF, extraction, pytest | the 2-core figures above, with the venv dominant and twelve more cells at the measured rates | 2 min |
| characterisation of the gates at tt and ss (about 144 processes) | 1.3 to 1.9 s per ngspice process that steps seven loads on a kit inverter at tt, measured on this machine | 2.5 min |
| spare flip-flop at tt, ss and ff (about 200 processes) | five times a gate's process for the larger netlist and the searches, an estimate | 15 min |
| ff corner of the other cells (60 processes) | the gates' rate | 1 min |
| routed block, beside the characterisation | the plan's estimate | 10 min, overlapped |
| decks | the plan's estimate | 4 min |
| signoff run, with arcs simulated again for every cell and the flip-flop | 38 s for seven cells on 2 cores, drc and abutment growing with cells and pairs, arcs about as many processes as the characterisation | 25 min |
| total | | about 50 min |

The flip-flop and sign-off's growth are estimates. The row `pinch:budget:finished_library` in `signoff/pending` holds this budget until the flip-flop and the ff corner exist and their stages are measured. If the flip-flop runs slower than counted, stepping all slews and loads of an arc in one ngspice process is the next saving.

## Layout of the repository

| folder | holds |
| --- | --- |
| `tech/` | lclayout technology file and row constants |
| `cells/` | schematics, placements, Verilog models, finishing and drawing scripts |
| `lef/` | committed LEF and the Magic script that writes it |
| `benches/` | ngspice decks for the spec rows |
| `signoff/` | `signoff` configuration, locked limits, pending list |
| `pinch_check/` | Python package (row constants and the kit's row, so far) |
| `tests/` | pytest |
| `doc/` | design review record |
