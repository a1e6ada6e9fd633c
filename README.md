# gangmargin

gangmargin is a Tcl sizing tool for bandgap and bias circuits on IHP SG13G2. It reads |VDS| and VDSAT of every device at every corner, finds the stack that runs out of supply, and fixes it. The tool is proved on one block, `bgr`, a bandgap reference with an eight-output bias distributor that sits beside noisy 1.2 V logic. The specification of the block is `signoff/bgr.limits.toml`, a locked copy that is never edited here.

The block is built one cell at a time. The bipolar array `hbt_array` and the resistor array `res_array` are carried from schematic to layout, DRC, LVS and extraction. The core `bgr_core` and the distributor `bias_dist` have schematics whose sizes come from the tool's equation sizer, each from its own specification and topology, and the top cell `bgr_top` joins the two. The tool's op-point reader reads the margin of every device of `bgr_top` at every corner, and signoff holds the schematic of `bgr_top` to every row with the op, tc, psrr, startup, dist and margin benches. Every other cell, bench, tool part and view of the plan stands as a row in `signoff/pending` until it is built.

| Cell | Contents | State |
|---|---|---|
| hbt_array | Q1, Q2 and Q3 of the core in a common-centroid grid with dummies and a guard ring | schematic, layout, DRC, LVS, extraction, bench |
| res_array | R1, R2, the lift resistor RC and the multiplier resistors R3A and R3B, as chains of one rppd unit | schematic, layout, DRC, LVS, extraction with wire resistance, unit rule |
| bgr_core | bandgap core: mirror with cascodes, amplifier, start-up, both arrays | schematic sized by `gangmargin size`, stability bench |
| bias_dist | bias distributor: VREF across RSET by an amplifier and a follower, a PMOS mirror, a wide-swing cascoded NMOS mirror with eight outputs, start-up | schematic sized by `gangmargin size` |
| rset_array | RSET of bias_dist as a chain of the rppd unit | schematic |
| bgr_top | bgr_core and bias_dist, with the block's pins | schematic and symbol, op, tc, psrr, startup, dist and margin benches |

## Getting started

The project runs on a machine with the IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`) and with KLayout, xschem, Magic, Netgen and ngspice 45 on the PATH. It also needs `signoff`, the sign-off command of this machine, which judges what the project builds. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine, two commands are all you need. Each one installs the Debian packages it uses (Tcl, patch, rsync) when they are missing, and stops with a message if a tool or the PDK is missing.

| Command | What it does |
|---|---|
| `make signoff` | builds every netlist and layout from source, runs the own layout rules (the guard ring of hbt_array and the units of res_array), then runs `signoff run signoff/bgr.toml` |
| `make test` | runs every unit test, the test files side by side, ending with a line `N passed, N failed, N skipped` |
| `make margins` | reads the margin of every device of `bgr_top` at every corner of the tool's set, with the consumers on the 1.08 V end of their rail, where every device keeps its least margin (`gangmargin margins`) |
| `make shuffles` | runs `bgr_top` at every corner on both ends of the rail in its drawn device order and in five seeded shuffles of it, outside CI, and writes `doc/reports/shuffles.md` (`gangmargin order`) |
| `make benches` | runs the op, tc, psrr, startup, dist and margin benches of signoff on the schematic of `bgr_top` at the six signoff corners, and the 40 samples of the op and dist benches at tt |
| `make stability` | reads the phase margin of the core's loop for each CC candidate and of the distributor's loop for each CD candidate at the six signoff corners, and steps a current into each loop (`gangmargin stability`) |
| `make size` | measures the device models of both cells in one run (`make models`, `gangmargin models`), then sizes the core from `design/bgr.spec.tcl` and the distributor from `design/bias_dist.spec.tcl`, and writes their sizes files and schematics (`gangmargin size`) |
| `make size-check` | runs `make margins` and `make models`, then sizes both cells at once into `build/size` and `build/size-dist` and fails unless the committed sizes and schematics are what the sizer writes. Both sizers read the models of the one run, and the core's check reads its ops from the margins run |
| `make reports` | runs the 40-sample op bench on the committed schematic, then `make size-check` with its values, copies `size.md` and `sizing.md` into `doc/reports`, and writes the margins of `bgr_top` on both ends of the rail, one run of each corner |
| `make cace-files` | writes the plain decks under `benches/` and the CACE datasheet and testbenches under `cace/` from `design/bgr.benches.tcl` (`gangmargin cace`) |
| `make cace-check` | runs the CACE datasheet at tt on the schematic and holds its figures to signoff's, from a `signoff sim` at tt of its own or, with `SIGNOFF_VALUES=build/signoff/bgr/spec/values.csv`, from the last `signoff run` |
| `make cace` | runs the whole CACE datasheet at the six signoff corners, then signoff's four benches on the same corners, and writes `doc/reports/cace.md` |

Both commands set `PDK=ihp-sg13g2` for their own runs, whatever your shell has.

The continuous integration script `.ci/run` runs `make test`, builds everything, runs `make size-check` (the margins of the whole block, then both cells), runs `signoff run signoff/bgr.toml` whole, then `make cace-check` against that run's figures at tt, and prints `signoff/pending` and the verdict as the last line. It passes with an empty HOME, because xschem and CACE are given a home of their own under `build/`. `make test` also installs CACE into `build/cace-venv` when it is missing (see CACE datasheet below).

| Run of `.ci/run` on a clean clone at ffa031c | Wall time | of which `make size-check` (919 and 873 ngspice runs) | of which `make margins` (2 x 271 ngspice runs) | of which `make cace-check` | of which the spec check of signoff |
|---|---|---|---|---|---|
| 8 cores | 1259 s | 269.3 s and 104.6 s, 8 runs at a time | 139.9 s and 134.2 s, 8 runs at a time | 63 s | 134 s |
| `taskset -c 0,1` | 2320 s | 615.0 s and 255.7 s, 2 runs at a time | 270.1 s and 261.5 s, 2 runs at a time | 180 s | 259 s |

Both were measured on this machine with an empty HOME, the two-core run after the eight-core one, with nothing else running beside either. The sizer's times are the core's and then the distributor's, and the margins' the 1.08 V and then the 1.32 V rail. At 9571229, before res_array was laid out, the same runs took 1217 s and 2268 s, and at 8af8455, with the core alone, 689 s and 1258 s. No layout fault is in the flow yet, so both must be measured again when the first one lands.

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

The layout generator `layout/hbt_array.py` reads the units and their nets from that netlist, never from a copy of them, and refuses a netlist whose unit counts do not fit the grid. The grid is chosen to be near square. Of the grids that hold the 10n active units, it takes the one whose cell outline has the shortest long side, and the schematic writer applies the same rule (`hbtGrid`) to set the number of dummies. Q1 sits in the centre, Q2 in the ring around it and Q3 outside that, each in pairs of units mirrored through the centre, so that every centroid lies on the centre of the array. Only at n = 1 is one offset left, where the single Q3 unit sits two rows above the centre. A ring of dummies surrounds the grid, so no active unit is at an edge, which gives 7 rows by 5 columns for n = 1 and 16 by 17 for n = 20. A contacted p+ ring closes around the whole array. Collectors and bases are wired on Metal1 stubs to Metal2 tracks between the rows, emitters rise on Metal3, and every port is a Metal3 spine labelled at the top edge. Beside the GDS the generator writes `build/gds/hbt_array.place.txt`, which gives the grid, the outline and the centroid offset of each group. Given `-rd plan_units=N` in place of a netlist, it prints the same figures for N units without drawing, which the sizer's report takes. The rule and its figures for n = 1 to 25 are in `doc/reports/hbt_array.md`.

| Figure | Value | Source |
|---|---|---|
| Area | 10215 um2 | `signoff run signoff/bgr.toml` in the CI run at 6fc4cc5, item hbt_array.area_um2 |
| Wiring capacitance | 805 fF | the same run, hbt_array.wiring_fF |
| dVBE at 5 uA, tt, 27 C | 55.05 mV | `make characterise` at 6fc4cc5 |
| sigma of dVBE, 300 samples | 0.87 mV | `make characterise` at 6fc4cc5 |

These figures are for n = 12, the unit count that the sizer chose. The figures for n = 1 are in `doc/reports/hbt_array.md`.

The characterisation and its hand comparison are in `doc/reports/hbt_array.md`.

The project's own rule `rules/guard_ring.py` fails unless every npn13G2 emitter lies inside a closed p+ ring that is tied through contacts under Metal1. Run it with `make rules`, or on any GDS as `$PYTHON_EXE rules/guard_ring.py FILE CELL`. Note that the PCell's own uncontacted ring around each device does not count.

## bgr_core

The core follows the plan. Branch A feeds Q1, branch B feeds R1 and Q2, and one lift resistor RC carries both from the joined emitters E12 to VSS. The output branch feeds R2 and Q3 with its VBE multiplier (R3A, R3B). A PMOS mirror (M1, M2, M3, M12) with cascodes (M1C, M2C, M3C) sets the branch currents from its gate PB, which the amplifier drives. The amplifier is the NMOS pair M5, M6 on the tail M4, with the PMOS loads M7, M8, and M9 to M11 start it. The schematic `xschem/bgr_core.sch` holds the MOS devices and CC, and its two arrays are cells of their own.

The schematic is typed out by `xschem/draw_bgr_core.tcl` from `design/sizes.tcl`, and the drawing procedures it shares with `xschem/draw_bias_dist.tcl` are in `xschem/drawing.tcl`. It is drawn in three sections. The mirror row and the cascodes are on top, and each of the three branches runs down as one column of wires into the resistor array and then the HBT array. The cascode bias, the amplifier and its tail, M13 and CC form the second section, and the start-up devices the third. Labels appear only where PB, PC, NB, A, B and VREF leave a section, and the internal nets keep their names through net names on the wires. The array symbols have their ports where the branches meet them. The bulk of a device whose bulk is not on its source (the cascodes and the input pair) leaves through the narrow lane between the drain-source line and the device text, so that its wire crosses no device text. The netlist lists the devices in the order in which they are drawn. Every op deck starts from the nodeset of the sizes file (see Device order below), so no figure depends on that order. Test `drawing-same-devices` in `tests/core_drawing.test` compares the devices of the drawing's netlist with those of the earlier drawing (commit 60c3099), which is kept in `tests/cases/bgr_core_60c3099.spice`.

| Port | Connection |
|---|---|
| VDD | 3.0 to 3.6 V supply |
| VSS | ground |
| VREF | bandgap output, for gate loads only |

Its W, L and finger counts, and the unit counts of its arrays, are written by `gangmargin size` (see Sizing below) into `design/sizes.tcl`, and from there into the schematics by the schematic writer, which changes only the w, l and ng values of the drawn instances. Two devices differ from the plan. M12 feeds M13 without a cascode, and M7 and M8 run at half the current density of M1. Rows 18 and 19 of `doc/design_review.rst` give the failing cases behind both changes. At tt, 27 C and 3.3 V the sized core gives VREF = 1.1849 V, and its PMOS branches draw 28.59 uA of the block's 45.79 uA (test `op-supply-current` in `tests/benches.test`). The sizing study behind the unit count, the fitted resistors and CC is in `doc/reports/sizing.md`.

`res_array` is written from `design/sizes.tcl` by `make schematics`, as hbt_array is, so that every resistor is drawn as the series units that the layout will use. Its ports are B, D2, VREF, C3, B3, E12 and VSS.

## res_array layout

The layout generator `layout/res_array.py` reads the units of R1, RC, R2, R3A and R3B and their end nets from the netlist `build/netlist/res_array.spice`, so a changed unit count in `design/sizes.tcl` moves the layout with it. Every unit is the kit's rppd PCell (1 x 10.4 um), standing upright in rows of equal units at a pitch of 1.82 um. The pattern runs along the rows back and forth and reads the same from both ends, so each unit has a partner of the same resistor mirrored through the array's centre and every centroid lies on the centre. R2, the one resistor with an odd unit count, takes the centre unit. The four smaller resistors are cut into two-unit segments that are spread evenly along the pattern, and R3B fills the places between them. Every row ends in a dummy unit on both sides, tied to VSS, and the two places that the grid has beyond the 313 units hold dummies too.

Within a row, the units of a segment are joined in series by Metal1 straps at alternating ends. Each end of a segment rises on a Metal1 stub to a Metal2 track in the channel between two rows, and a net that spans channels, and every port, has a Metal3 trunk 0.6 um wide. Each port's trunk runs up to its label at the top edge. The start side of each segment is chosen so that as many joints as possible stay in one channel, in the channel that the other resistors use least. A contacted p+ ring closes around the array and joins VSS where the ground trunk crosses it. The generator tries every grid of odd row and column counts and keeps the one whose outline has the shortest long side, which gives 7 rows of 45 units. It refuses a netlist with two odd unit counts, because only one unit stands on the centre, and a resistor that res_array does not have.

Beside the GDS the generator writes `build/gds/res_array.place.txt` with the grid, the outline, each resistor's centroid offset and rms spread from the centre, and the pattern row by row. The pattern, the offsets and the resistors after extraction are in `doc/reports/res_array.md`.

signoff's LVS merges series resistors and does not compare resistor bodies, so the project's own rule `rules/res_units.py` (run by `make rules`) holds the layout to the sizes. It finds every rppd unit in the GDS as the kit's LVS deck does, reads its width and length, follows each resistor's chain of units from port to port over the metal, and compares the count and the unit's size with `design/sizes.tcl`, with each resistor's ports taken from `design/bgr.topology.tcl`. It prints every resistor as it goes and fails on a unit short or extra, a unit of another size, two chains that meet where they must not, a floating unit or a missing port label.

| Figure | Value | Run |
|---|---|---|
| Area | 10409 um2 (87.72 x 118.66 um) | `signoff run signoff/bgr.toml` in the CI run at ffa031c, item res_array.area_um2 |
| Wiring capacitance | 984.4 fF, with 617 wire resistors | the same run, res_array.wiring_fF |
| R1 at tt, 27 C | 10967.8 ohm on the schematic, 11086.5 ohm extracted | test `res_layout-r1-extracted` |

## bias_dist

The distributor turns VREF into eight equal currents that sink 10 uA each from consumers on the 1.2 V rail. An NMOS-input amplifier (MI1, MI2 on the tail MT, with the PMOS loads ML1, ML2) holds the source VS of the follower MF at VREF, so that RSET carries ISET = VREF / RSET. The diode MPD takes that current from VDD, and the PMOS mirror copies it into the reference MPR and, at 0.4 times, into the cascode bias MPB. The reference feeds a wide-swing cascoded NMOS mirror: MR sinks it under its cascode MRC, with its gate NG on the drain of MRC, and the diode MCB sets the cascode gates VCN. Each output is a cascode MOCk over a sink MOk at twice the density ratio of MR, so each sinks 2 ISET. CD, from the amplifier's output OUT to VSS, compensates the loop.

| Port | Connection |
|---|---|
| VDD | 3.0 to 3.6 V supply |
| VSS | ground |
| VREF | from bgr_core, a gate load only (MI1 and MSN) |
| IOUT0 to IOUT7 | current sinks, 10 uA each, from a node of 0.5 V up to the 1.32 V rail |

The loop has a second zero-current state, where ISET, the mirror and the amplifier's tail are all off. MSP, a small leg of the PMOS mirror, holds the node SU high while the mirror carries current, against the weak pull-down MSN. With the mirror off, SU falls and MSK feeds current into NG, which biases the tail, and the amplifier then lifts the follower. A kick on the follower's gate instead fought the amplifier, and the op of bgr_top failed to converge at tt, wcs, 3.0 V and 125 C. Tests `dist-startup-*` power bgr_top up from 0 V at tt and at ss, -40 C, where every output ends within 1 % of its op value, and test `dist-startup-dead` shows that without MSK every output stays under 1 uA.

The schematic `xschem/bias_dist.sch` is typed out by `xschem/draw_bias_dist.tcl`, which takes its sizes from `design/bias_dist.sizes.tcl`, so that running it again gives the same file. `gangmargin size` writes the sizes file, `xschem/rset_array.sch` (RSET as 87 units of the core's rppd unit) and the sizes in `xschem/bias_dist.sch`. The sizing, its stacks and its loop are in `doc/reports/dist.md`.

| Device | W / L (um) | Current at tt (uA) | Sized by |
|---|---|---|---|
| MPD, MPR | 18.4 / 10 | 4.95 | IC 30 |
| MPB | 7.4 / 10 | 1.98 | IC 30 |
| MF | 9.2 / 2 | 4.95 | IC 5 |
| MI1, MI2 | 10.1 / 4 | 2.48 | IC 5 |
| ML1, ML2 | 4.5 / 5 | 2.48 | IC 30 |
| MT, MR | 85.6 / 5 | 4.95 | IC 1.5 |
| MO0 to MO7 | 171.3 / 5 | 9.9 | IC 1.5 |
| MRC | 66 / 2 | 4.95 | IC 0.7 |
| MOC0 to MOC7 | 132 / 2 | 9.9 | IC 0.7 |
| MCB | 5.4 / 10 | 1.98 | IC searched for the best least spare |
| RSET | 87 units of 1 / 10.4 | | VREF over the current |
| CD | 12 x 12 cmim | | least side with 50 degrees at every signoff corner |

The sinks sit at 5 um, because at 2 um four times their area moved VGS by 19 mV, over the 10 mV limit. The cascodes hold no matched group, because a cascode's VGS only moves the drain of its sink. They run at about half the sinks' inversion level, because at the same level MRC lacked 6.7 mV between NG and NR at ff and 125 C.

## bgr_top

The top cell holds one `bgr_core` (xcore) and one `bias_dist` (xdist). VREF runs from the core to the distributor and to the VREF pin, and the VSS of the core and of the distributor join only at the VSS pin. The consumers belong to the benches. `xschem/bgr_top.sym` is the block's symbol, which every testbench places.

| Port | Connection |
|---|---|
| VDD | 3.0 to 3.6 V supply |
| VSS | ground |
| VREF | bandgap output, for gate loads only |
| IOUT0 to IOUT7 | the distributor's outputs |

## Benches

signoff judges the block by six benches, each run at the six signoff corners. Five of them are decks, written by `gangmargin cace` from the bench description `design/bgr.benches.tcl` together with their CACE testbenches (see CACE datasheet below), so edit the description and run `make cace-files` rather than editing a deck. Every deck drives `bgr_top` with all eight outputs loaded by their consumers: each IOUTk feeds a diode-connected `sg13_lv_pmos` of 10/1 um whose source sits on the rail `vdd12`, through a zero-volt source that reads the output's current. The consumers draw from vdd12, so the op bench's `idd_ua` is the whole block's current from VDD. Each deck sets `.param vdd12=1.2`, which signoff's own parameter line overrides where a row gives vdd12 (the iout row at 1.08 and 1.32 V). Until bgr_top is laid out, the item ROW/schematic holds its schematic to each row, and the row itself stays on `signoff/pending` for the missing layout. `make benches` runs them all on the schematic, and `signoff sim signoff/bgr.toml BENCH --schematic` runs one.

| Bench | Deck | Stimulus and analysis | Figures |
|---|---|---|---|
| op | `benches/op.sp` | `.op` at the corner's supply | `vref`, `idd_ua` |
| tc | `benches/tc.sp` | `dc temp` from 25 down to -40 C and from 30 up to 125 C in 5 C steps, and one point at 27 C | `tc_ppm` |
| psrr | `benches/psrr.sp` | 1 V of AC in series with VDD, 10 Hz to 100 MHz | `psrr_10k_db`, `psrr_1m_db` |
| startup | `benches/startup.sp` | VDD as `DC {vdd} PWL(0 0 {tramp} {vdd})`, `.op`, then a transient from 0 V to tramp + 100 us | `t_start_us` |
| dist | `benches/dist.sp` | `.op` at the corner's supply and the row's vdd12 | `iout_ua`, once for each output |
| margin | `gangmargin margins -topology design/bgr_top.topology.tcl` | the reader's op run, with each output's consumer on a 1.08 V rail | `min_margin_mv` |

Every deck shunts each node with 10 Tohm and sets reltol to 1e-5, as the reader does. Every deck also starts from the nodeset of bgr_top, which the description names through its key `topology` (see Device order below), and ends its control block with a `let` of every nodeset node, so that a netlist without one of them voids the run, where ngspice alone would warn and solve from zero. The tc and startup decks write their waveforms into the run folder, and signoff's post script `gangmargin figure tc|startup` turns them into the figure (give `-dir FOLDER` to run it by hand). The box TC is (max - min) / (VREF at 27 C x 165 C), with VREF at 27 C from its own point, and a sweep that does not run from -40 to 125 C in steps of at most 5 C fails. The start-up time runs from the end of the ramp until VREF enters a band of 1 % about the `.op` value of the same deck and stays there, floored at 0. The run has no figure, and fails, if the `.op` gives VREF under 1.0 V, if VREF ends under 1.0 V or more than 1 % from the `.op` value, or if the transient stops early. The maximum step is 10 ns on the 1 us ramp and 1 us on the 1 ms ramp. Both figures are rounded up, so that rounding never brings a miss under its limit. The startup deck sets `noopiter`, because at ss_cold the transient's own operating point at 0 V of supply ran the HBT model into NaN without it. It also switches ngspice to KLU for the transient, after its `.op` has run on the default Sparse solver: in the drawn device order Sparse's fill-in made the 1 us ramp at ss_hot take 349 s against 28 s with KLU (one core), and KLU gave the same start-up time to the nanosecond at all 12 runs of `signoff sim signoff/bgr.toml startup --schematic`. The `.op` stays on Sparse, as in the reader's op decks, all 1626 of which converged in `make shuffles` (see Device order below). A trial of KLU for the op too, whose run folder was not kept, stopped on a singular matrix in some shuffled orders.

Note that the `.op` of a core without its start-up circuit still lands on the started state, so only the end of the transient shows a dead core. signoff counts a run without a figure as an error, which a `[[fault]]` entry does not take as a catch, so the dead core is held by `tests/benches.test` rather than by signoff, and the dead distributor by `tests/dist.test`.

| Row | Limit | Schematic | Corner |
|---|---|---|---|
| vref | 1.15 to 1.25 V at tt | 1.1849 V | tt |
| tc | at most 40 ppm/C | 21.67 ppm/C | ss_cold, ss_hot |
| psrr_10k | at most -60 dB | -65.20 dB | ff_hot |
| idd | at most 80 uA | 60.41 uA, all eight outputs loaded | ff_hot |
| startup | at most 50 us | 1.353 us | ss_cold, 1 us ramp |
| margin | at least 50 mV | 76.92 mV, MR of bias_dist | ss_hot |
| iout | 8 to 12 uA | 8.976 to 11.104 uA | ss_hot at 1.08 V, ff_cold at 1.32 V |
| iout_mc | 8 to 12 uA in every sample | 9.715 to 10.231 uA | tt, 40 samples |
| sigma_vref (stretch) | at most 6 mV | 8.60 mV, missed | tt, 40 samples |
| psrr_1m (stretch) | at most -30 dB | -30.65 dB | ss_hot |

The figures are from `signoff run signoff/bgr.toml` in the CI run at 9571229 on 8 cores. Loading the outputs moved psrr_1m from -31.24 dB (the core alone) to -30.65 dB, and the start-up time from 1.329 to 1.353 us. `doc/reports/core_benches.md` gives every corner of the core alone, the start-up overshoot and supply, and the second check of each kind of figure: the op bench's VREF against the bandgap equation worked by hand, the TC against separate op runs, and the PSRR at 10 kHz against a transient. On bgr_top, test `op-supply-current` holds idd at tt to the sum of the PMOS currents from VDD, 28.59 uA in the core and 17.21 uA in the distributor, and test `dist-hand` holds each output at tt (9.973 uA) within 1 % of 2 VREF / RSET (9.934 uA), with RSET from a run of one rppd unit.

## CACE datasheet

`cace/bgr_top.yaml` is a CACE datasheet of the block, for a designer who characterises the block with CACE on the IHP open PDK. It holds every row of the specification with its limit, unit and stretch flag, and the six signoff corners as the condition `corner`. Like the plain decks, it is written by `gangmargin cace` (`make cace-files`) and never edited by hand, and test `cace-written` fails if a committed file differs from what the writer gives. The writer reads `signoff/bgr.limits.toml`, `design/corners.tcl` and `design/bgr.benches.tcl`, and refuses a missing or garbled limits file, a row whose figure names a bench that the description neither holds nor lists apart, and a signoff corner that the corner set lacks, naming the file and key.

| File | Contents |
|---|---|
| `design/bgr.benches.tcl` | each bench once: its title, sources, netlist lines, control lines and figures, and the tolerances of the comparison |
| `benches/*.sp` | the plain decks that signoff runs |
| `cace/templates/*.sch` | the xschem testbenches for CACE, each with bgr_top placed by its symbol, the sources, the eight consumers and a code block |
| `cace/corners/*.spice` | one include file for each signoff corner, with nominal or mismatch models, the temperature and `vdd` |
| `cace/scripts/*.py` | the scripts by which CACE takes the tc and startup figures from `gangmargin figure`, and the sigma of VREF |
| `cace/requirements.txt` | CACE and its dependencies at fixed versions |

The two forms of a bench carry the same sources, netlist lines and control lines. The CACE form adds its CACE placeholders, the include lines of the cell and the corner, the seed, and one line that writes the figures to the run's data file. The plain deck prints each figure as `name = number` for signoff, which supplies the models and the cell itself. The consumers are described once in the description's `consumer` key, as the kit's `sg13_lv_pmos` symbol, and the writer draws them on every pin of kind `sink` in the testbench and types the same lines into the deck, so `gangmargin cace` needs the PDK to read the symbol. Tests `cace-forms-op`, `-tc`, `-psrr`, `-startup` and `-dist` netlist each CACE testbench with xschem as CACE does and fail if it differs from the deck in any other line.

CACE is version 2.13.0 from PyPI. `make cace-install` (and `make test`) puts it into `build/cace-venv`, and you can then run the datasheet by hand from the project's root:

```
make cace-install
mkdir -p build/home/.xschem
HOME=$PWD/build/home PDK_ROOT=/opt/pdk build/cace-venv/bin/cace cace/bgr_top.yaml --source schematic
```

CACE exits with 2 when a row misses its limit, which is the case while sigma_vref stays at 8.60 mV, and the make targets pass on that code. Any other non-zero code, such as an error in a run or a script, fails them.

A few of CACE's features do not fit this block as they stand, so the datasheet uses the nearest one that does.

- CACE 2.13.0 fills in placeholders only in xschem templates (a `.spice` template stops with "TODO: Implement substitution for spice templates"), so every CACE testbench is a schematic.
- CACE runs every combination of its conditions, and the six signoff corners are not a grid. The corner is therefore one condition, and each of its values names an include file with that corner's libraries, temperature and supply.
- CACE's limits know a minimum, maximum, median and mean, but no sigma. The sigma_vref row runs the op testbench at seeds 1 to 40 with the kit's mismatch sections and takes the sample standard deviation in a script. Its 8.603 mV is signoff's 8.60 mV, because the seeds and samples are the same.
- CACE scales a limit by its unit's prefix (80 uA is 8e-5), so each testbench hands CACE its figures in SI units.
- CACE marks a stretch limit that may not fail as a pass even when it is missed, so every limit fails in CACE, and a stretch row is flagged with `stretch: true` and in its description.
- CACE reads its data file by columns, so the dist testbench writes the eight output currents as eight lines of one column. vdd12 is a condition with 1.2 V as its typical value, which the iout parameter sets to 1.08 and 1.32 V, and iout_mc runs seeds 1 to 40 at tt with the mismatch sections. iout is plotted as a histogram, because CACE's corner plot stops on eight values a run.

Two rows have no CACE testbench. CACE does not read the datasheet's key `rows_outside_cace`, which holds them with their limits and reasons.

| Row | Figure | Why |
|---|---|---|
| margin | margin.min_margin_mv | a command, `gangmargin margins`, that reads every device at each corner |
| area | bgr_top.area_um2 | a layout figure, and bgr_top has no layout |

`make cace-check`, in every CI run, writes a short form of the datasheet at tt into `build/cace/tt`, runs it on the schematic, runs `signoff sim signoff/bgr.toml op tc psrr startup dist --schematic --corner tt`, and compares the two with `gangmargin cace-compare -corner tt`. Given `SIGNOFF_VALUES`, the values file of a finished `signoff run`, it takes signoff's figures at tt from that file instead of a run of its own. CI does so after its `signoff run`, which runs the same benches on the same schematic at tt, so that no bench runs twice. `cace-compare` keeps the figures whose place starts with the corner, fails if none is left, and refuses any of them that signoff judged on an extracted netlist, so once bgr_top is laid out, CI must go back to the check's own `signoff sim` on the schematic (tests `signoff-values-corner*` in `tests/cace.test`). A figure fails if it lies further from signoff's than its tolerance, or if either side lacks it. CACE's summaries round to three decimals, so the comparison reads the values that CACE collected from its run folders.

| Row | Tolerance |
|---|---|
| vref | 0.5 mV |
| tc | 0.5 ppm/C |
| psrr_10k, psrr_1m | 0.5 dB |
| startup | 5 % of signoff's time, and at least 0.01 us |
| iout | 0.01 uA, for the least and the greatest of the eight outputs at each corner and vdd12, because signoff's `values.csv` keeps each distinct value of a run once |

`make cace` runs the whole datasheet at the six corners, with its plots, into `build/cace/all`, then runs signoff's five benches on the same corners, compares all of them and writes `doc/reports/cace.md`. All 55 figures agree with signoff's, within 1e-4 dB and otherwise exactly. The table gives the wall time of both runs on 6 cores from one sitting (`make cace` at f17cb31, in `doc/reports/cace.md`).

| Run, 6 cores | Wall time |
|---|---|
| CACE, `cace cace/bgr_top.yaml --source schematic` (9 rows) | 145 s |
| `signoff sim signoff/bgr.toml op tc psrr startup dist --schematic` (5 benches) | 122 s |

CACE runs more: the op testbench serves the vref, idd and sigma_vref rows, the psrr testbench both psrr rows, and the dist testbench the iout and iout_mc rows, each as a parameter of its own.

## Sizing

`gangmargin size` sizes the core from `design/bgr.spec.tcl`, writes `design/sizes.tcl` and the three schematics, and then checks the sized core at every corner of the tool's set. The specification holds the supply and temperature range, the branch current (5 uA at 27 C), the 50 mV margin, the 15 % stack tolerance, the 5 % density tolerance and the 10 mV area-scaling limit. It also gives each matched group an inversion coefficient and a length, the currents of the branches, and the rule for each resistor.

The sizer first runs a short DC sweep of sg13_hv_nmos and sg13_hv_pmos at each length in use, one npn13G2 unit and one rppd unit at every corner. From each gate sweep it takes the slope factor n from weak inversion, the specific current and VT0 where gm n UT / ID = 1 - 1/e (IC = 1), a mobility reduction theta from IC 0.3 to 500, and gamma and phi of the square-root body law from sweeps at 0.3 V and 1.0 V of source bias. It also takes a saturation factor that matches the EKV saturation voltage to PSP's vdss at IC = 1. The hand formulas are then

| Quantity | Hand formula |
|---|---|
| VGS in saturation | VT0 + gamma (sqrt(phi + VSB) - sqrt(phi)) + n UT v(IC'), with v(IC) = 2 ln(exp(sqrt(IC)) - 1) and IC' = IC (1 + theta UT v(IC')) |
| VDSAT | saturation factor x (2 UT sqrt(IC + 1/4) + 3 UT) |
| VBE of one unit | nf UT ln(I / IS) |
| Branch current | nf UT ln 8 / R1 |

Widths come from the inversion coefficient of each group at the sizing corner (tt_typ_typ_3v3_27), on a 0.1 um grid with fingers of at most 5 um. R1 takes the unit count for 5 uA. RC takes the least unit count at which every stack keeps a hand spare of at least 50 mV at every corner, and M14 takes, from a list of inversion levels, the one with the best least spares.

Before the widths are set, a mismatch budget chooses the HBT unit count n (Q1 : Q2 : Q3 = n : 8n : n) and the factor by which the pair and the mirror are drawn larger (W and L both times the factor). It adds four terms of VREF sigma: the HBT areas from the kit's 10 % per-instance sigma, the offset of the amplifier, the mirror, and the resistor ratios, the last from the sigma of one rppd unit that a run of 200 units gives. It weighs each candidate against the 6 mV sigma target and the 40,000 um2 area target of the specification, with the area from a layout estimate. Where no candidate meets both, it keeps the area and takes the least sigma inside it.

After the widths, R2, R3A and R3B are fitted on the core netlist, whose resistors are chains of the one rppd unit that the layout uses. Each pass sweeps the core from -40 to 125 C at the four distinct signoff corners (ss_cold and ss_hot differ only in temperature), steps each of R2, R3A and R3B once, models VREF at every point as linear in R2, R3A/R3B and 1/R3B, and takes the counts with the least worst box TC that keep VREF at tt within 20 mV of 1.20 V. The choice is simulated, and the fit stops when the model promises less than 0.5 ppm/C more, or after three passes. The nine HBT and resistor corner pairs are then swept at tt and 3.3 V. Last, CC takes the least square side of the specification's list whose phase margin is at least 50 degrees at every signoff corner, from the loop-gain runs of `gangmargin stability`.

The sizer also weighs the repairs of the amplifier tail (no repair, a longer input pair, a wider tail, separate lift resistors, the common lift, the cascoded output mirror) by their hand tail margin at every corner, their area and their VREF sigma, and sets the separate lift's offset terms beside the common lift's. A miss of the TC limit, of the VREF range or of the phase margin is printed as `UNMET`, counted in `tc_unmet = N`, and does not fail the command, because those rows stand on `signoff/pending` until they are met. The corner set already loads cornerCAP with the resistor corner and cornerMOSlv with the hv MOS corner, and holds tt at 3.3 V, so the fit and the loop-gain runs use the signoff corners as full tuples.

Each branch of the topology is cut into stacks at the nodes that rails, followers and gates fix: the source of a follower (the tail node under M5 and M6, and the cascode sources under PC), and a net that is the gate of a device that carries current (PB, which the mirror's VSG places below VDD, or NG of the distributor, which the VGS of its sinks places). A saturated device needs its VDSAT and the margin, a diode, an HBT or a resistor needs its drop, and the room is the voltage between the stack's ends. A stack of drops alone, such as RSET under the follower, has its own drop for room, so its room is not checked. The gate cut found the stack that the branch sums had hidden in the distributor: MRC between the gate of MR and MR's drain, which kept 43.7 mV of margin at ff_bcs_bcs_3v6_125 while every summed stack passed. The command fails, and names the stack or device and the corner, when:

- a stack's need exceeds its room, by hand or in the simulated operating point,
- a branch's whole hand need, or a node that a follower or a gate places, is more than 15 % from the simulated one (a node that drops place is left to its branch's need),
- two members of a matched group differ in id / (W/L) by more than 5 %,
- a matched device, diode-connected at its simulated current and source bias, moves VGS by 10 mV or more when W and L are doubled.

| Option | Default | Meaning |
|---|---|---|
| -spec | design/bgr.spec.tcl | the specification |
| -topology | design/bgr.topology.tcl | the branch topology |
| -corners | design/corners.tcl | the tool's corner set |
| -corner | * | glob patterns of the corners to run, which must take in the sizing corner |
| -sizes | design/sizes.tcl | the sizes file to write |
| -schematics | xschem | the folder of the schematics to write and netlist |
| -out | build/runs/size | run folders, `size.md` and `stacks.csv` |
| -jobs | number of cores | ngspice runs at a time, each on one thread |
| -samples | none | values.csv of a 40-sample `signoff sim ... op` run of the same core, for the budget's comparison |
| -top, -ops | none | the topology of a top cell that holds the cell as one part, and a `gangmargin margins` run of that top cell at one load rail, whose ops the check reads in place of op runs of its own |
| -models | none | a models file of `gangmargin models`, whose device models the sizer reads in place of its own sweeps |

`gangmargin models -cells "SPEC TOPOLOGY SPEC TOPOLOGY ..."` measures the device models of several cells at every corner in one sweep deck a corner, each device class once, and writes them into `build/runs/models/models.tcl` with the HBT current and the resistor unit that they were taken at. It fails where two cells ask for different HBT currents or resistor units. A sizer given `-models` reads its models from that file and fails where the file lacks a class, a corner, its HBT current or its resistor unit. The core's models so read agree with a sweep deck of the core's own classes within 1e-6 of each number (test `models-shared`), and `make size` and `make size-check` take the models of both cells from one run, eight classes at each corner in place of six and six.

To size the distributor, give its files: `gangmargin size -spec design/bias_dist.spec.tcl -topology design/bias_dist.topology.tcl -sizes design/bias_dist.sizes.tcl -out build/runs/size-dist`, which `make size` does. Its current is set by RSET, whose rule `across VREF` gives it the units of VREF over the specified current, and in the hand figures the current at each corner is VREF over RSET. Its outputs are held at 0.5 V, below the node of the consumer on the 1.08 V rail at every corner (0.505 V at ss and -40 C), so every output stack is sized at the bottom of its compliance. MCB takes from its list of inversion levels the one with the best least spares, and CD the least side of its list whose phase margin is at least 50 degrees at the six signoff corners, from the loop-gain runs of `gangmargin stability`. The report is `doc/reports/dist_size.md`, from `make reports`.

The core's sizing run of `make size-check` in the CI runs above took 281.1 s on 8 cores and 581.4 s on 2 cores, with 919 ngspice runs: 271 device sweeps, one resistor mismatch run, 45 temperature sweeps, 60 loop-gain and closed-loop runs, 271 op runs of the sized core and 271 area-scaling runs. The last line is `size_misses = N`. The report `sizing.md` holds the repair options, the mismatch budget with its candidates and its comparison with a 40-sample run, the plan of hbt_array at the chosen count, the fit with the nine corner pairs, the phase margin of every CC side and the margins of the sized core, and `doc/reports/sizing.md` is the committed copy from `make reports`. The report `size.md` holds the device models at the sizing corner, the lift and bias search, the sizes, the least spares and largest errors at every corner, the stacks in full at the sizing corner, the density spread of each group and the largest area-scaling shift of each device. `stacks.csv` holds every stack at every corner. The report of the committed sizes is `doc/reports/size.md`.

### Describing a circuit

The tool knows no circuit by name. Each circuit is described by its topology and its specification, and `gangmargin size`, `gangmargin margins` and `gangmargin stability` take both as options, so a second circuit needs new input files and no new code. `tests/cases/cascode_mirror` holds a small example, a cascoded NMOS mirror with a diode-connected PMOS load, which `tests/mirror.test` sizes and reads at two corners.

| Topology key | Meaning |
|---|---|
| cell | the subcircuit of the netlist |
| ports | each port's role, one supply, one ground, and any outputs and inputs |
| drives | the bench source of each input port, `{voltage V}` to ground or `{current A}` from the supply into the port, and of any output that the bench holds at `{voltage V}` |
| started | a window of each net that proves the operating point is the intended state |
| devices | each device with its role, model, terminal nets and matched group |
| branches | each current path, from the supply or a driven port down to ground |
| arrays | the HBT array and the resistor array drawn from the sizes, each with its cell, the core net on each port, and for the HBT array the name of its dummies |
| bandgap | the parts that only a bandgap has: the HBT pair with the larger second, the PTAT resistor, the lift, the output resistor that carries I R2, and the two resistors of the VBE multiplier |
| loads | the bench's load on output ports: a diode-connected MOS device from each listed port to a rail at a voltage, which `-rail` of `gangmargin margins` overrides |
| loop | the net where the loop breaks for the loop-gain runs |
| sizes | the sizes file that the sizer writes for the cell, whose nodeset every op deck of the cell takes |
| parts | in a top cell, each instance of a cell with its own topology and the top net on each of its ports; such a topology holds no devices or branches of its own |

A branch that starts at a current-driven input has no fixed room, because its top sits wherever the drops below it put it. Its stack is therefore left out of the room check and the least spare, and its top is compared hand against simulated within the stack tolerance, as a node that a follower fixes is. The mismatch budget, the repair options, the zero-TC fit and the sizing study run only for a topology with a `bandgap` section, and the specification keys `vref`, `sigma_vref`, `area_um2`, `hbt` and `tc_fit` are refused without one. A resistor `from current` must be the PTAT resistor, and the fitted resistors must be the output and multiplier resistors. The budget takes its mirror, input and load groups from the roles of the devices, so each of these roles must sit in one group.

A top cell that names parts, as `design/bgr_top.topology.tcl` names xcore and xdist, reads as the devices and branches of all its parts, each device, branch and inner net under its instance (xdist.MR, xdist.NG), as the reader flattens the top cell. A port of a part takes the top net it is joined to, the supply and ground of every part must join the top cell's own, and the started windows of two parts on one net give their overlap. The reader and the margins command take such a topology; the sizer and the loop-gain runs take the parts one by one.

A specification with a `compensation` entry and no zero-TC fit gives the corners of its loop-gain runs in the entry's own `corners` key. A resistor with the rule `across NET` sets the current: NET must be an input driven by a voltage, and the resistor must have one end on ground.

The sizes file has one section for the cell and one for each array, named by their cells, and a section `nodeset` with the hand voltage at the sizing corner of each net that follows the supply, given from the supply, as `PB {VDD -1.0939}`, which a deck at any supply writes as `{vdd-1.0939}`. A net follows the supply where a drop, a follower or a gate places it and its hand voltage moves with the supply. The sizer writes the nodeset with every sizes file and takes it for its own fit, loop-gain and op runs. `gangmargin write-schematic` writes the arrays' schematics and puts the sizes into the cell's schematic, and takes `-spec` and `-topology` as well, by default the design's own files.

## Margins

`gangmargin margins` reads the operating point of every MOS device and every bipolar unit of a cell at each corner, and reports how much of the supply each device keeps. The margin of a MOS device is |vds| - vdss, taken from PSP's operating-point outputs. The devices listed as switches in the topology are exempt. On an extracted netlist, each device is matched to its topology device by model, gate net and the unordered pair of drain and source nets, after any net piece suffix (`__...`) is stripped, so a device that matches nothing is named and is not exempt.

| Option | Default | Meaning |
|---|---|---|
| -topology | design/bgr.topology.tcl | cell, ports, started window, devices and branches |
| -corners | design/corners.tcl | the tool's corner set, 270 grid points and tt at 3.3 V |
| -corner | * | run only the corners whose names match one of these glob patterns |
| -netlist | build/netlist/CELL.spice | the netlist to read, schematic or extracted |
| -header | none | run this one ngspice header instead of the corner set, as the signoff bench does |
| -out | build/runs/margins | one run folder per corner, and the reports |
| -jobs | number of cores | ngspice runs at a time, each on one thread |
| -limit | 50 | margin in mV below which a device is listed |
| -rail | the topology's | voltage of the rail of the topology's loads, or a list of voltages, one op of each run for each |

Every deck starts from the nodeset of the cell (see Device order below). Before any run, the command fails if the netlist lacks a net of the nodeset or a net that the deck saves, and a run fails if ngspice warns of a nodeset on a node that it lacks, because ngspice then solves from zero. With several rails, each corner is one run that reads the netlist once and runs one op for each rail, the rail set by an `alter` of its source. Each rail has its own reports, in `rail-1v08` and `rail-1v32` under the run folder, and the last line is the least margin over all rails. Each op uses dynamic gmin stepping three times finer than ngspice's default (`gminfactor=3`), because with the default the cold corners of bgr_top took 10 to 16 s against 2 to 3.5 s. A corner whose op finds no DC solution so runs once more, in a folder CORNER.2, with the default steps, and the report names each corner that took the second attempt. In a study of 1084 runs of bgr_top in four device orders, with a nodeset then on every placed net, each setting alone left a different few without a solution, and no run failed both (row 56 of `doc/design_review.rst`). The deck leaves out ngspice's transient op, which the reader never takes as a solution, because a failed one took over 100 s.

| All 271 corners of bgr_top on both rails, 4 runs at a time on 4 cores | Wall time |
|---|---|
| one run for each rail, an op each (`-rail 1.08`, then `-rail 1.32`) | 122 s + 126 s |
| one run with a DC sweep of the rail over both rails | 229 s |
| one run with an op for each rail | 220 s |

A DC sweep reaches its second rail by Newton iterations from the first, but 90 of the 271 corners took gmin stepping again there, and at tt_bcs_wcs_3v0_m40 the sweep took 56 s against 4 s for two ops. The times are from `gangmargin margins -topology design/bgr_top.topology.tcl -jobs 4` on 9147972 with this section's changes. The two runs of one rail ran on cores 4 to 7 beside the DC sweep on cores 0 to 3, and the run with an op for each rail ran on cores 0 to 3 beside a run of `gangmargin order` on cores 4 to 7. The nodeset then held every placed net, not yet the nets on the supply alone.

A command that runs more than 20 corners, as `gangmargin margins`, `gangmargin order`, `gangmargin models` and the sizer's batches do, prints a line at each tenth of its runs, such as `margins: 136 of 271 corners, 2 failed so far`, where a run counts as failed when its log shows an error, an aborted analysis or no DC solution.

Each corner's deck saves only the nodes that it prints, and prints every value in one `print line` command between two echo markers, which the reader parses in one pass. Most of the print time of the earlier deck, with one `print` per vector, went to device queries rather than to the count of print commands. Each query adds a vector to the op plot, and ngspice then rebuilds its vector table, which without a save holds every node of the resistor arrays. The table gives the CPU time of one corner (tt_typ_typ_3v3_27) on the sized core netlist from `make netlists`, user and system with ngspice included, as the median of five runs interleaved on one core in one sitting at 1b7c505. The decks were timed with `/usr/bin/time -f "%U %S" taskset -c 5 ngspice -b deck.sp` in the run folder, and the command with `/usr/bin/time -f "%U %S" taskset -c 5 tclsh gangmargin/bin/gangmargin margins -corner tt_typ_typ_3v3_27 -jobs 1`, on 945d802 for the old form. The instruction counts are from one run of each deck under `valgrind --tool=callgrind`. Note that the same rows moved by up to 0.14 s between sittings on this machine, so compare rows of one sitting only.

| Run | CPU (s) | Instructions (1e9) |
|---|---|---|
| op deck without prints or save | 0.70 | 4.10 |
| op deck of 945d802, one `print` per vector | 0.90 | 5.47 |
| op deck of 1b7c505, save and one `print line` | 0.74 | 4.36 |
| `gangmargin margins` at 945d802 | 0.89 | not counted |
| `gangmargin margins` at 1b7c505 | 0.77 | not counted |

The last line is `min_margin_mv = N`, the least margin rounded down to 0.01 mV, and the line before it names the device and corner. The run folder holds `margins.md` (least margin of each device and of each corner), `margin_table.csv` (device by corner), `margins.csv` (every value of every MOS device), `hbt.csv` (ic, vbe, vbc and VCE = vbe - vbc of each bipolar unit), `nets.csv` (the voltage of every branch net) and `netlist.spice`, a copy of the netlist that it ran.

The sizer's check of a part reads its ops from such a run, with `-top` and `-ops`, in place of op runs of its own. It first holds the run's copy of the netlist to the netlist that it sized, device by device with every parameter and net, and fails on any difference, and it fails where the run lacks a corner that it checks. `make size-check` reads the core's ops from the margins run of bgr_top, which holds the same core at the same 271 corners, so that each of these ops runs once in CI. The ops read so agree with an op run of the core alone within 10 uV (test `part-ops-against-own`), because VREF drives only gates of the distributor. The distributor's check keeps its own runs, because it holds VREF and the outputs at the voltages that it was sized for. A run fails if ngspice reports an error, falls back on a transient op, or lands outside a started window, or if a value is missing or a printed line does not parse.

The signoff bench `margin` runs the same command with `-topology design/bgr_top.topology.tcl` on `$SIGNOFF_NETLIST` at each signoff corner, so it reads every device of the core and of the distributor, with each output loaded by its consumer on a 1.08 V rail, the low end, where an output's cascode has the least room. Until bgr_top is laid out, `signoff sim signoff/bgr.toml margin --schematic` runs it on the schematic. `make margins` runs it over the tool's set on the 1.08 V end of the rail alone, because a higher rail only lifts the drains of the outputs' cascodes. At every one of the 271 corners, no device's margin on the 1.32 V rail lay more than 0.0012 mV below its margin on the 1.08 V rail, worked out from the vds and vdss of `margins.csv` (`gangmargin margins -rail "1.08 1.32"` at 1abd19a). The block keeps at least 67.87 mV on either rail, in MR of the distributor at ff_bcs_wcs_3v0_125, whose drain the cascode bias sets whatever the consumers' node (the same run). `make reports` still writes the tables of both rails. The margins of every device at every corner on both rails agree within 0.002 mV with those of 9147972, before the nodeset and the drawn order (`gangmargin margins -rail 1.08` and `-rail 1.32` at 9147972 against the run above). The core alone kept at least 105.69 mV, in M4 at ss_bcs_bcs_3v0_125 (`make margins` at 6fc4cc5). `doc/reports/margins.md` holds the core's table and the hand check, and `doc/reports/top_margins_1v08.md` and `top_margins_1v32.md` the tables of bgr_top from `make margins` at 78ec4ae.

## Device order

An extracted netlist lists its devices in the extractor's order, and ngspice's sparse solver orders its pivots by the order of the netlist, so an operating point that converges in one order only is a fault of the run, not of the circuit. With the core's devices in the order of the redrawn schematic and no help, the op of bgr_top at tt_bcs_wcs_3v6_125 on the 1.08 V rail found no solution: gmin stepping, source stepping and the transient op all failed, after 102 s (row 45 of `doc/design_review.rst`, run again at 9147972 with the held order taken out). Every op deck of the tool and every bench deck therefore starts from a nodeset of the tool's own hand voltages. `gangmargin size` writes them into the sizes file (see Sizing above), the topology names that file through its key `sizes`, and a top cell takes the nodesets of its parts, each net under its instance. The nodeset holds the nets that follow the supply, the mirror gates and the cascode and load nets below VDD, which set the mirrors conducting and so pick the started state. It leaves out the nets that junctions and resistors place from ground, which move by up to 0.2 V with temperature. Held there too, they left one of 1084 runs of `gangmargin order` over three shuffles without a solution at its first attempt, where the nets on the supply alone left none (row 56 of `doc/design_review.rst`). The hand voltages lie within 30.3 mV of the op of bgr_top at tt at 3.3 and 3.6 V, the largest at PC (test `nodeset-against-op`).

Where an op still finds no DC solution, `gangmargin margins` runs that corner once more with ngspice's default gmin steps (see Margins above). A bench deck gets the nodeset and no second attempt, because signoff voids a run on any ngspice error, so a first attempt that fails inside the deck would void the run anyway.

`gangmargin order` runs a cell in its netlist's own order and in seeded shuffles of it, at the corners given, and holds each shuffle to the own order. A shuffle holds when its op converges in the started window at every rail and every started net and the margin of every MOS device lie within 0.1 mV of the own order's. A shuffle keeps every element card of every subcircuit, with its continuation lines, and draws their order from the seed with a Fisher-Yates shuffle on a Park-Miller sequence, so the same seed gives the same netlist on any machine. The report `order.md` gives each order's failures and largest difference, and the twelve corners whose op took longest in the own order. The last line is `order_failures = N`, and the command exits 1 on any failure.

| Option | Default | Meaning |
|---|---|---|
| -topology | design/bgr.topology.tcl | cell, ports, started windows, nodeset and loads |
| -corners | design/corners.tcl | the tool's corner set |
| -corner | * | glob patterns of the corners to run |
| -netlist | build/netlist/CELL.spice | the netlist in its own order |
| -seeds | 1 2 3 4 5 | one shuffle for each seed, from 1 to 2147483646 |
| -rail | the topology's | voltages of the load rail, one op of each run for each, as `gangmargin margins` takes them |
| -out | build/runs/shuffles | the shuffled netlists, one run folder per order and corner, and `order.md` |
| -jobs | number of cores | ngspice runs at a time, each on one thread |

`make shuffles` runs bgr_top at all 271 corners on both ends of the rail, in its drawn order and in the shuffles of seeds 1 to 5, which is 1626 runs and stays outside CI, and copies its report to `doc/reports/shuffles.md`. At c330812 every one of them converged at its first attempt, and each shuffle's margins lay within 0.0032 mV of the drawn order's. Test `order-block` in `tests/order.test` runs the same six orders on both rails in every CI run at the eleven corners whose op took longest there and at tt_bcs_wcs_3v6_125, where the drawn order once found no op.

## Stability

`gangmargin stability` reads the phase margin of the core's loop and the response of VREF to a small current step into PB. The amplifier drives PB, the gate of the mirror M1, M2, M3 and M12, and the loop closes through branches A and B back to the amplifier inputs. The command breaks the loop at PB by moving the four mirror gates to a new net PB_far, and joins the two nets with a Tian probe, a zero-volt AC source and an AC current source. Two AC runs, one for each source, give the loop gain T, which is positive for negative feedback, so the phase margin is 180 degrees plus the phase of T where |T| = 1. The drains of M5, M8 and M9 and the plate of CC stay on PB. Each loop-gain run must hold the watched net, the first net of the topology's started windows (VREF in the core), within 20 uV of a closed-loop op run at the same corner, or the command fails.

The step bench adds a 100 nA current source into the loop net inside the cell, with its edge at 2 us, runs 40 us of transient and watches the same net. Since it needs no break, it also runs on an extracted netlist. Where PB comes in extraction pieces (`PB__*`), no single wire carries the loop, so the command says so and runs the step alone. VREF has settled once it stays within 1 % of its shift from the final value.

| Option | Default | Meaning |
|---|---|---|
| -topology | design/bgr.topology.tcl | cell, ports, started window and devices |
| -corners | design/corners.tcl | the tool's corner set |
| -corner | none | run the tool corners whose names match these glob patterns, instead of the signoff corners |
| -limits | signoff/bgr.limits.toml | the file whose `[[corner]]` tables give the signoff corners |
| -netlist | build/netlist/CELL.spice | the netlist to read, schematic or extracted |
| -header | none | run this one ngspice header instead, as the signoff bench does |
| -name | SIGNOFF_CORNER, or header | the name of the header's run |
| -out | build/runs/stability | one run folder per deck, and the reports |
| -jobs | number of cores | ngspice runs at a time, each on one thread |
| -cc | none | square CC sides in um to size from, or CC as drawn without it |
| -guard | 5 | degrees of phase margin above 45 that CC must keep at every corner |

The command ends with `name = number` figures. With -cc the first is `cc_um`, the least side that keeps 45 degrees plus the guard at every corner, and the command exits 1 if no side does. Then `pm_deg` gives the worst margin over the corners, rounded down to 0.01 degree, for that side or for CC as drawn, and `ugf_khz` the unity-gain frequency at that corner. The last four, `peak_mv`, `overshoot_pct`, `rings` and `settle_us`, are the worst of each step figure over the corners. Each loop-gain folder holds `loopgain.txt`, the magnitude in dB and the phase in degrees against frequency. The run folder holds `stability.md` and `stability.csv`.

The signoff bench `stability` runs the same command on `$SIGNOFF_NETLIST` at each signoff corner, and `signoff sim signoff/bgr.toml stability --schematic` runs it on the schematic. The specification has no row on the phase margin or the step, so `signoff run` leaves the bench out, and it gates nothing. `doc/reports/stability.md` holds the tables for each CC candidate and the hand check of the unity-gain frequency. To size CC from another tool, call `::gangmargin::sizeCompensation topology netlistPath runs sides outDir jobs ?guard? ?minimum?`, which returns the loop-gain rows and the choice.

The distributor's loop runs through the amplifier, the follower MF and RSET, and `gangmargin stability -topology design/bias_dist.topology.tcl` breaks it at OUT, the gate of MF, and watches VS. CD may sit from the loop net to either rail; CD runs to VSS. The hand estimate of a loop that is not a bandgap is gm of the input on the loop net times the follower's gain gm / (gm + gmb + gds + 1/R), over 2 pi times the capacitance on the net. The follower's gain is 0.77 at tt, most of the loss from body effect (gmb is 0.21 of gm). The poles of VS and of the load mirror bend the curve before it crosses, so test `dist-loop-tt` holds the estimate, 12.85 MHz at tt, to the part of the simulated curve that falls at one pole (13.74 MHz, |T| f a decade below the crossing), while the crossing itself is 10.90 MHz with 57.07 degrees. With CD of 12 um the worst phase margin over the signoff corners is 54.05 degrees at ff_cold, and a 100 nA step into OUT moves VS by 3.61 mV at tt, the step over gm of MI2 (27.6 uS), and settles within 0.13 us (`gangmargin stability -topology design/bias_dist.topology.tcl -cc "8 10 12 14 16 18 22 26 30"`, the distributor's half of `make stability`, at 78ec4ae, in `doc/reports/dist_stability.md`).

## Tests

The tests are tcltest files in `tests/`, run by `tests/all.tcl`. Run without options, it first brings the netlists and layouts up to date with `make all`, because files that ask make for the same netlist at once could leave it torn for a third. It then runs each test file in a tclsh of its own (`tclsh tests/all.tcl -file NAME.test`), as many at a time as `nproc` gives cores, with the slowest files first. Each file's output is printed whole when it ends, followed by a line with its time and totals. The run ends on `N passed, N failed, N skipped` over all files, after a line naming any file that stopped before its end or gave no totals. Given any tcltest option, such as `-file margins.test`, it runs the chosen files in its own process, as signoff's fault checks do. Test inputs of the project's own are in `tests/cases`, and planted faults are patches in `tests/faults`, applied to a copy of the project by the tests or by signoff. The fault `reader_best` makes the reader keep the largest margin, and signoff checks that `tests/margins.test` catches it. The fault `cc_best` makes CC sizing keep the best corner of each candidate, and `tests/stability.test` catches it. The fault `compare_loose` doubles the absolute tolerances of the CACE comparison, and `tests/cace.test` catches it. The patch `no_body_effect` takes body effect out of the hand formulas, and `tests/sizer.test` checks that the stack check then fails on the tail node. The patch `dead_core` takes the start-up circuit out of the core's schematic, and `tests/benches.test` checks that the startup bench then has no figure at ss_cold with either ramp. The patch `dead_dist` takes the kick MSK out of the distributor, and `tests/dist.test` checks that its outputs then stay dead after power-up. Each test builds its own files under `build/tests`.

| File | What it holds |
|---|---|
| tests/hbt_array.test | schematic writer, netlist, the grid rule and placement for every n from 1 to 30, layout generator for n = 1, 2, 4, 15, 16 and 25, bad inputs and counts, guard ring on the real cell and on a copy of the generator with the ring removed |
| tests/guard_ring.test | guard-ring rule on small layouts with a closed, cut, untied, partial and NWell ring, and on missing or garbled files |
| tests/res_array.test | res_array schematic writer, bad sizes files, the unit chains, and the bgr_core netlist |
| tests/res_layout.test | res_array layout generator: the real layout's counts, centroids and mirrored pattern, a three-row case worked by hand, a netlist with two odd counts, an unknown or missing resistor, units of two sizes, a broken chain and a garbled or missing netlist, R1 of the schematic and of the extracted array against the rppd model by hand, and every extracted resistor against its schematic value |
| tests/res_units.test | resistor-unit rule on small layouts of the rppd PCell (healthy, a unit short, a unit extra, a unit 10.42 um long, a unit 1.02 um wide, two chains bridged, a missing label, an uncontacted head, no unit), on missing or garbled GDS, sizes and topology files, without tclsh, and on the real res_array |
| tests/corners.test | the tool's corner set, each bad corner file, the ngspice header, and every signoff corner in the set |
| tests/topology.test | the branch topology and each bad topology file |
| tests/dist.test | the distributor's topology and specification and each bad edit of them (a set resistor across a wrong net or with no end on ground, two of them, compensation without corners or with two sets), the current and the output and reference stacks worked by hand, an output's compliance stack 0.1 mV inside and past its margin, the cuts of a branch, bgr_top read from its parts and each bad join or load, the consumers' lines, the overlap of two windows in either order, the margins of bgr_top at tt, ISET against VREF / RSET and the outputs against ISET at every signoff corner, the distributor's loop at tt against the hand estimate, power-up at tt and at ss, -40 C, and the distributor without its kick |
| tests/margins.test | picking the least margin, the 50 mV limit, matching an extracted netlist, bad netlists and bad ngspice output, the values of several ops in one run and a run with fewer of them, and the deck with an op for each of two rails |
| tests/stability.test | the phase-margin reader on synthetic curves and bad ones, the CC choice, Tian's probe on an ideal loop, the break at PB, the step figures, the signoff corners, and the core's loop at tt with the hand check |
| tests/oppoint.test | the reader's runs: model output names, a deck with no DC solution, the core at tt with a hand check, both rails of bgr_top in one run against a run of each, short runs beside a long one, the count of a long batch, the second attempt, its failure and the logs that call for it, bad command inputs, and a layout extracted at test time |
| tests/core_writer.test | the bgr_core part of the schematic writer, each bad sizes file or schematic, and the written sizes in the netlist |
| tests/core_drawing.test | the bgr_core drawing's netlist against the earlier drawing's, device by device, and drawings with a device taken out, a device added, a gate moved to another net and a wider device, the comparison in both orders, bad netlists, both drawing writers against their committed schematics, and the core's writer on bad sizes files and on a device drawn twice |
| tests/order.test | shuffles of small netlists and of bgr_top, bad seeds and netlists, the comparison of a shuffle's margins with the own order's just inside and past 0.1 mV and in both device orders, each bad nodeset section, nodeset and saved nets that the netlist lacks, ngspice's nodeset warning, the nodeset against the op at tt, and bgr_top in its own order and in five shuffles at twelve corners on both ends of the rail |
| tests/sizer.test | the specification and each bad edit of it, the hand formulas against hand calculations, extraction from synthetic sweeps, each check just inside and just past its limit (a gate-placed node 15.1 % off, a node that drops place, a stack of drops alone), the sizer on the core at two corners, and the copy without body effect |
| tests/figures.test | the tc and startup readers and the sine amplitude on synthetic inputs worked by hand, just inside and just past 40 ppm/C, both orders of approach, missing, garbled and short inputs, and the `figure` command |
| tests/benches.test | the op, tc, psrr, startup and dist decks on bgr_top run as signoff assembles them, each against a hand calculation or a second simulation, and the core without its start-up circuit |
| tests/mirror.test | the cascoded NMOS mirror sized and read at two corners, the simulated top of its current-driven branch against a deck of two diodes, and each topology or specification that names a device, group, drive or bandgap role wrongly |
| tests/cace.test | the writer against the committed files and on each bad limits, corner or bench file, the limits reader, the two forms of each bench, the datasheet through CACE's own loader, the run reader, the comparison just inside and just outside each tolerance in both orders, and the CACE scripts |
| tests/study.test | the box TC against a hand calculation and on bad sweeps, the zero-TC fit on a synthetic core (just inside and just past 40 ppm/C, the worst corner in both orders), the unit chains of every core resistor with a planted long unit, the lift slopes against the lift study, the budget terms and the kit's mismatch constants |

## Repository

| Folder | Contents |
|---|---|
| gangmargin/ | the tool, `bin/gangmargin` and `lib/*.tcl` |
| design/ | specification, generated sizes, corner set, topology, bench description, and studies of the plan (`design/studies`) |
| xschem/ | schematics, symbols, the script that draws `bias_dist.sch`, and the project's `xschemrc` |
| layout/ | KLayout generators |
| rules/ | the project's own layout rules |
| benches/ | ngspice decks that signoff runs, written by `gangmargin cace`, and the hand-written hbt deck |
| cace/ | the CACE datasheet, its xschem testbenches, corner files and scripts, written by `gangmargin cace` |
| signoff/ | `bgr.toml`, the locked `bgr.limits.toml`, `pending` |
| doc/ | design review and reports |
| tests/ | tcltest files, cases, fixtures and fault patches |

The design review of the plan, with the test or run that covers each finding, is in `doc/design_review.rst`. Reports of characterisation and studies are in `doc/reports`.
