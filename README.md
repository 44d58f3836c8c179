# Truslew

Truslew is a Python sizing tool for the amplifiers inside 3.3 V references on IHP SG13G2. It sizes a PMOS-input two-stage Miller OTA from the specification, writes its netlists and draws its layout. We prove it by signing off the amplifier it sized and by holding its predictions against ngspice.

The first cells are the OTA's input pair (`ota_pair`) and mirror load (`ota_mirror`). Their netlists are rendered from `design/ota/sizing.toml`, and their layouts are assembled from unit devices drawn by Magic's SG13G2 generators, placed common-centroid with end dummies inside guard rings.

## Commands

| command | what it does |
|---|---|
| `make` | sweeps the gm/ID tables, renders the netlists, builds the layouts under build/ and runs `signoff run signoff/ota.toml` |
| `make tables` | sweeps the gm/ID tables into build/tables, ten ngspice runs in parallel |
| `make test` | runs the tests with pytest |

Both create their own virtual environment (.venv) from pyproject.toml on a fresh machine, with Python 3.11. `make netlist` and `make layout` build the two parts on their own. CI runs `.ci/run`, which calls `make test`, builds everything from source, runs sign-off and prints signoff/pending.

## Tools

| tool | where it is found |
|---|---|
| IHP SG13G2 PDK | `$PDK_ROOT/ihp-sg13g2`, with `PDK=ihp-sg13g2` (the Makefile and .ci/run set it) |
| ngspice | on PATH, with the kit's .spiceinit beside each deck |
| Magic | on PATH, run in batch with the kit's magicrc |
| KLayout | on PATH, and the `klayout` Python module in the virtual environment |
| xschem | on PATH, for the benches |
| netgen | on PATH, used by sign-off for LVS |
| signoff | on PATH, the project's sign-off |

## Sign-off

`signoff` is the project's sign-off. It runs the kit's DRC, LVS by Magic and netgen, extraction and the specification's benches over corners. A block counts as signed off only when the last line of `signoff run signoff/ota.toml` reads SIGNOFF PASS. What is not met yet stands in signoff/pending, a row each, and a run whose every failure is listed there ends in SIGNOFF OPEN.

The specification is signoff/ota.limits.toml, a copy of the locked file, and signoff/ota.toml adds the cells, benches and faults.

## Documents

| document | contents |
|---|---|
| doc/design_review.rst | the findings of the design review, their fixes and what covers each |
| doc/tables.rst | the gm/ID tables of sg13_hv_nmos and sg13_hv_pmos, their grid and loader, and the second simulation |
| doc/analysis.rst | the reverse-direction analysis of the input pair and the column's figures, printed by `truslew equations` |
