# Truslew

Truslew is a Python sizing tool for the amplifiers inside 3.3 V references on IHP SG13G2. It sizes a PMOS-input two-stage Miller OTA from the specification, writes its netlists and draws its layout. We prove it by signing off the amplifier it sized and by holding its predictions against ngspice.

`truslew size` chooses the sizing, `design/ota/sizing.toml`, from the specification and a short file of design choices. The netlists of the whole OTA (`ota`) and of its matched cells, the input pair (`ota_pair`) and the mirror load (`ota_mirror`), its xschem schematic and its symbol are rendered from that sizing, and a test netlists the schematic with xschem and holds it to `ota.spice` device by device. The layout is assembled from unit devices drawn by Magic's SG13G2 generators, placed common-centroid with end dummies inside guard rings, and wired into the top cell `ota` (191.6 x 97.2 um, 18618 um2 for the present sizing, see the document Layout). Sign-off passes drc, lvs and pex on `ota`, `ota_pair` and `ota_mirror`, and every binding row of the specification on the extracted netlist at its 9 corners and at the two crossings of the passive corners where rows bind (see the document Corner crossings).

## Setup

On a fresh machine we run two commands:

```
make         # tables, sizing, netlists, layouts, benches and sign-off
make test    # the tests, with the tables, passive values and benches they need
```

The make targets create their own virtual environment (.venv) from pyproject.toml, and the `truslew` commands are then found in .venv/bin. The machine must have these:

| tool | where it is found |
|---|---|
| IHP SG13G2 PDK | `$PDK_ROOT/ihp-sg13g2`, with `PDK_ROOT` set in the environment and `PDK=ihp-sg13g2` set by the Makefile and .ci/run |
| Python 3.11 | `python3.11` on PATH (the Makefile's `PYTHON`) |
| ngspice | on PATH, with the kit's .spiceinit beside each deck |
| Magic | on PATH, run in batch with the kit's magicrc |
| netgen | on PATH, used by sign-off for LVS |
| KLayout | on PATH, and the `klayout` Python module in the virtual environment |
| xschem | on PATH, for the schematic test and the benches |
| signoff | on PATH, the project's sign-off |

## Commands

| command | what it does |
|---|---|
| `make` | sweeps the gm/ID tables, runs the sizer into build/sizer, renders the netlists, builds the layouts and the benches under build/ and runs `signoff run signoff/ota.toml` |
| `make tables` | sweeps the gm/ID tables into build/tables, ten ngspice runs in parallel, and the ten post-layout tables (`pre_layout=0`) into build/tables/post |
| `make passives` | measures rppd and cap_cmim in ngspice at the three passive corners and fits them into build/passives |
| `make benches` | netlists every xschem testbench under benches/ into build/benches with xschem |
| `make test` | builds the tables, passive values and benches when they are missing or out of date and runs the tests with pytest |
| `truslew tables-check` | holds the gm/ID tables against direct operating points in ngspice |
| `truslew size` | keeps the drawn sizing while it meets every target with its own parasitics (design/ota/parasitics.toml), else searches design/ota/choices.toml for the sizing with the least supply current that meets every binding row with our margins and the extracted wiring, and writes design/ota/sizing.toml, the netlists, ota.sch and ota.sym (`make size` writes them into build/sizer instead) |
| `truslew netlist` | renders the netlists of ota_pair, ota_mirror and ota, with ota.sch and ota.sym, from the sizing into build/ota (`make netlist`) |
| `truslew layout` | draws the GDS of ota_pair, ota_mirror and ota, or of the cells it is given, from the sizing into build/ota (`make layout`) |
| `make slew-study` | holds the slew model of `truslew predict` against the slew bench on the chosen sizing, the first cut, eight drawn sizings and three off-target variants, and writes doc/slew_study.csv |
| `make slew-phases` | runs the slew bench with the OTA's devices metered at ss_3v0_125c, ss_3v0_m40c and ff_3v0_m40c, on the chosen sizing and on that of d8d9e53, and draws the plots of doc/analysis.rst |
| `make floorplan` | draws doc/floorplan.png from build/ota/ota.gds with KLayout |
| `make parasitics` | extracts ota with `signoff extract` and writes its wiring per net, the branch resistance and the pair's well into build/parasitics/parasitics.toml with `truslew parasitics`, which sign-off holds equal to design/ota/parasitics.toml |
| `truslew predict` | predicts each binding row of the sizing at all corners from the tables and passive values, with the fault margins, and of the extracted block with `--parasitics design/ota/parasitics.toml` |
| `truslew crossings generate` | writes signoff/crossings.toml, every crossing of the MOS, rppd and cap_cmim corners, supply and temperature that signoff/ota.toml does not hold |
| `make crossings` | runs the loop and supply benches at all 405 crossings on the extracted netlist, the slew and hd3 benches where they are likely worst, outside CI, and writes doc/crossings.csv and doc/crossings_table.rst (`truslew crossings run`) |
| `truslew predict-check` | runs our open-loop deck on the whole-OTA netlist in ngspice at tt, ss_3v0_125c and ff_3v0_m40c and compares it with the predicted open loop |
| `truslew bench-check` | compares the prediction at every corner with the figures that sign-off measured with our benches (build/signoff/ota/spec/values.csv), on the extracted netlist with `--netlist layout --parasitics design/ota/parasitics.toml` as CI runs it, and with `--out` writes the table for the sizing document |
| `truslew equations` | prints the reverse-direction analysis of the input pair and the figures of the column "Are Op Amps Really Linear?" beside our own (doc/analysis.rst) |

`truslew netlist` and `truslew layout` take `--sizing` and `--out` to work from another sizing or into another folder. CI runs `.ci/run`, which calls `make test` and the `truslew` commands, builds everything from source, runs the slew study and sign-off, prints the figures that sign-off measured at every corner (build/signoff/ota/spec/values.csv) and prints signoff/pending. On a fresh clone of cf6b15f held to 2 cores, CI took 1474 s: 257 s for the tables (the ten post-layout tables included), 248 s for the tests, 4 s for `truslew size`, which kept the drawn sizing, 10 s for the extraction of `make parasitics`, 199 s for the slew study and 740 s for sign-off, of which the specification's benches after extraction at 11 corners took 426 s and the seven faults 313 s. `make crossings` runs outside CI and took 419 s with six ngspice runs at a time on the same tree.

## Sign-off

`signoff` is the project's sign-off. It runs the kit's DRC, LVS by Magic and netgen, extraction and the specification's benches over corners. A block counts as signed off only when the last line of `signoff run signoff/ota.toml` reads SIGNOFF PASS. What is not met yet stands in signoff/pending, a row each, and a run whose every failure is listed there ends in SIGNOFF OPEN. The present OTA ends there: every binding row, drc, lvs and pex pass, but the fault that halves the tail leaves the falling slew above its limit (5.007 V/us at ss_rbcs_cwcs_3v0_125c), so that fault entry stands in the list.

The specification is signoff/ota.limits.toml, a copy of the locked file, and signoff/ota.toml adds the cells, benches and faults.

## Documents

| document | contents |
|---|---|
| doc/design_review.rst | the findings of the design review, their fixes and what covers each |
| doc/tables.rst | the gm/ID tables of sg13_hv_nmos and sg13_hv_pmos, their grid and loader, and the second simulation |
| doc/passives.rst | the values of rppd and cap_cmim at each corner, measured in ngspice and fitted |
| doc/benches.rst | the loop, slew, supply, hd3, psrr and offset testbenches, how they measure, their figures at every corner, their second simulations and their run times |
| doc/sizing.rst | the search of `truslew size`, the chosen sizing and its predictions, and how a prediction is made |
| doc/layout.rst | the floorplan, the groups with their rings and taps, the wiring, the extracted parasitics and every row after extraction |
| doc/crossings.rst | the OTA at every crossing of the specification's ranges, the worst crossing of each row and what it changed in the design |
| doc/analysis.rst | the reverse-direction analysis of the input pair and the column's figures, printed by `truslew equations`, and the phases of each slewing edge with the laws that predict them |
