# gangmargin

gangmargin is a Tcl sizing tool for bandgap and bias circuits on IHP SG13G2. It reads |VDS| and VDSAT of every device at every corner, finds the stack that runs out of supply, and fixes it. The tool is proved on one block, `bgr`, a bandgap reference with an eight-output bias distributor that sits beside noisy 1.2 V logic. The specification of the block is `signoff/bgr.limits.toml`, a locked copy that is never edited here.

The block is built one cell at a time. The bipolar array `hbt_array` is the first cell, and it is carried from schematic to layout, DRC, LVS and extraction. Every other cell, bench, tool part and view of the plan stands as a row in `signoff/pending` until it is built.

| Cell | Contents | State |
|---|---|---|
| hbt_array | Q1, Q2 and Q3 of the core in a common-centroid grid with dummies and a guard ring | schematic, layout, DRC, LVS, extraction, bench |
| res_array | R1, R2, the lift resistor and the multiplier resistors | not built |
| bgr_core | bandgap core | not built |
| bias_dist | bias distributor | not built |
| bgr_top | bgr_core and bias_dist | not built |

## Getting started

The project runs on a machine with the IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`) and with KLayout, xschem, Magic, Netgen and ngspice 45 on the PATH. It also needs `signoff`, the sign-off command of this machine, which judges what the project builds. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine, two commands are all you need. Each one installs the Debian packages it uses (Tcl, patch, rsync) when they are missing, and stops with a message if a tool or the PDK is missing.

| Command | What it does |
|---|---|
| `make signoff` | builds every netlist and layout from source, runs the own layout rules, then runs `signoff run signoff/bgr.toml` |
| `make test` | runs every unit test, ending with a line `N passed, N failed, N skipped` |

Both commands set `PDK=ihp-sg13g2` for their own runs, whatever your shell has.

The continuous integration script `.ci/run` runs `make test`, builds everything, runs `signoff run signoff/bgr.toml` whole and prints `signoff/pending`. It passes with an empty HOME, because xschem is given a home of its own under `build/`.

| Run of `.ci/run` on a clean clone | Wall time |
|---|---|
| 8 cores | 33 s |
| `taskset -c 0,1` | 34 s |

Both times were measured on this machine at commit 697525e, on clean clones with an empty HOME. No fault, mismatch run or start-up bench is in the flow yet, so both must be measured again when they land.

## hbt_array

The array holds the three bipolar devices of the core as separate npn13G2 units of one emitter each (Nx = 1). Q1 and Q2 are diode-connected and share their emitters, so the core can lift both with one resistor. Q3 brings its collector and base out for the VBE multiplier.

| Port | Devices | Connection |
|---|---|---|
| D1 | Q1, n units | collector and base |
| D2 | Q2, 8n units | collector and base |
| E12 | Q1 and Q2 | emitters |
| C3 | Q3, n units | collector |
| B3 | Q3 | base |
| VSS | Q3 emitter, every substrate terminal, every dummy, guard ring | ground |

The unit count n is set in one place, `design/sizes.tcl`, which the sizer will write. The schematic `xschem/hbt_array.sch` is generated from it by `make schematics` (`gangmargin write-schematic`), so you never edit the schematic itself. xschem netlists it to `build/netlist/hbt_array.spice` in the build.

The layout generator `layout/hbt_array.py` reads the units and their nets from that netlist, never from a copy of them, and refuses a netlist whose unit counts do not fit the grid. It places a grid of 5 rows by 3n + 2 columns (5 x 5 for n = 1). Q1 sits in the centre, the eight blocks of Q2 around it, and Q3 and dummies on the outer ring of that grid, with Q3 centred above the core (and below it as well from n = 2). A further ring of dummies surrounds the grid, so no active unit is at an edge, which gives 7 x 7 units for n = 1. A contacted p+ ring closes around the whole array. Collectors and bases are wired on Metal1 stubs to Metal2 tracks between the rows, emitters rise on Metal3, and every port is a Metal3 spine labelled at the top edge.

| Figure | Value | Source |
|---|---|---|
| Area | 3329 um2 | `signoff run signoff/bgr.toml`, item hbt_array.area_um2 |
| Wiring capacitance | 142 fF | the same run, hbt_array.wiring_fF |
| dVBE at 5 uA, tt, 27 C | 55.17 mV | `make characterise` |
| sigma of dVBE, 300 samples | 2.84 mV | `make characterise` |

The characterisation and its hand comparison are in `doc/reports/hbt_array.md`.

The project's own rule `rules/guard_ring.py` fails unless every npn13G2 emitter lies inside a closed p+ ring that is tied through contacts under Metal1. Run it with `make rules`, or on any GDS as `$PYTHON_EXE rules/guard_ring.py FILE CELL`. Note that the PCell's own uncontacted ring around each device does not count.

## Tests

The tests are tcltest files in `tests/`, run by `tests/all.tcl`. Test inputs of the project's own are in `tests/cases`, and planted faults are patches in `tests/faults`, applied by the tests to a copy of the project. Each test builds its own files under `build/tests`.

| File | What it holds |
|---|---|
| tests/hbt_array.test | schematic writer, netlist, layout generator for n = 1 and n = 2, bad inputs, guard ring on the real cell and on a copy of the generator with the ring removed |
| tests/guard_ring.test | guard-ring rule on small layouts with a closed, cut, untied, partial and NWell ring, and on missing or garbled files |

## Repository

| Folder | Contents |
|---|---|
| gangmargin/ | the tool, `bin/gangmargin` and `lib/*.tcl` |
| design/ | sizes, and studies of the plan (`design/studies`) |
| xschem/ | schematics and symbols |
| layout/ | KLayout generators |
| rules/ | the project's own layout rules |
| benches/ | ngspice decks that signoff runs |
| signoff/ | `bgr.toml`, the locked `bgr.limits.toml`, `pending` |
| doc/ | design review and reports |
| tests/ | tcltest files, cases, fixtures and fault patches |

The design review of the plan, with the test or run that covers each finding, is in `doc/design_review.rst`.
