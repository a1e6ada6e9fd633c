# hbt_array characterisation

The bipolar array holds Q1, Q2 and Q3 of the bandgap core at n : 8n : n units of npn13G2 (Nx = 1 each), with n = 12 in the committed sizes. The bench `benches/hbt.sp` forces 5 uA into the diode nodes D1 and D2 with the emitters E12 on ground, and 5 uA into Q3 with its collector and base tied, and prints the PTAT voltage dVBE = V(D1) - V(D2), its ratio to VT ln 8, and VBE of Q3.

Every figure below was produced by `signoff sim signoff/bgr.toml hbt` on the netlist that Magic extracted from the hbt_array layout. The mismatch rows come from the same command with `--corner tt --samples 40` and `--samples 300`. The sections Corners and Mismatch at tt were run at n = 1, before the sizing study; the section At the sized unit count holds the figures at n = 12.

## Corners

| Corner | HBT corner | Temperature | dVBE (mV) | dVBE / (VT ln 8) | VBE of Q3 (mV) |
|---|---|---|---|---|---|
| tt | typ | 27 C | 55.17 | 1.0257 | 708.1 |
| ss_cold | wcs | -40 C | 42.44 | 1.0158 | 795.9 |
| ss_hot | wcs | 125 C | 74.39 | 1.0426 | 590.4 |
| ff_cold | bcs | -40 C | 42.36 | 1.0139 | 785.0 |
| ff_hot | bcs | 125 C | 74.32 | 1.0416 | 571.4 |
| ss_hot_bcs | bcs | 125 C | 74.32 | 1.0416 | 571.4 |

The ratio stands above 1 because the model's forward emission coefficient is 1.018 at 27 C and rises with temperature (tnf = 1.5e-4 per kelvin). By hand at 27 C, 1.018 x 25.865 mV x ln 8 gives 54.75 mV, and the emitter resistance of the single Q1 unit (28.5 ohm at 5 uA) adds 0.13 mV, so 54.88 mV against 55.17 mV simulated. The 0.5 % that remains is not modelled by hand. Note that R1 must therefore be sized from the simulated dVBE (11.0 kohm at 5 uA), not from VT ln 8 (10.8 kohm).

## Mismatch at tt

Each npn13G2 instance of the kit's mismatch model carries its own saturation-current spread, so the eight units of Q2 average and the single Q1 unit does not.

| Figure | 40 samples | 300 samples | By hand |
|---|---|---|---|
| sigma of dVBE | 2.88 mV | 2.82 mV | 2.76 mV |
| sigma of VBE of Q3 | 2.88 mV | 2.88 mV | 2.60 mV |

The hand figures take a 10 % sigma of the saturation current per unit, so sigma of VBE is VT x 0.1 = 2.6 mV for one unit, and sigma of dVBE is 2.6 mV x sqrt(1 + 1/8). The 300-sample run agrees within 2 % for dVBE. For VBE of Q3 it lies 11 % above the hand figure. A 300-sample sigma is itself uncertain by about 4 % and a 40-sample one by about 11 %, so that figure sits between two and three of its own standard errors high.

The core multiplies dVBE by about R2/R1 = 7 at VREF, so the array alone gives about 20 mV of VREF sigma at n = 1, against the 6 mV stretch row. The unit count n must be chosen by the sizer, and sigma falls as 1/sqrt(n).

## At the sized unit count

The sizer chose n = 12 (`doc/reports/sizing.md`), so the committed array holds 12 : 96 : 12 units on a grid of 12 x 14 with 48 dummies. `make characterise` at 6fc4cc5 gives the figures below on its extracted netlist. By hand, the dVBE sigma is 2.6 mV x sqrt(1/12 + 1/96) = 0.80 mV and the VBE sigma of Q3 is 2.6 mV / sqrt(12) = 0.75 mV.

| Corner | dVBE (mV) | dVBE / (VT ln 8) | VBE of Q3 (mV) |
|---|---|---|---|
| tt | 55.05 | 1.0235 | 642.2 |
| ss_cold | 42.29 | 1.0122 | 745.2 |
| ss_hot | 74.28 | 1.0411 | 501.5 |
| ff_cold | 42.28 | 1.0120 | 734.4 |
| ff_hot | 74.26 | 1.0409 | 482.6 |
| ss_hot_bcs | 74.26 | 1.0409 | 482.6 |

| Figure | 300 samples | By hand |
|---|---|---|
| sigma of dVBE | 0.87 mV | 0.80 mV |
| sigma of VBE of Q3 | 0.74 mV | 0.75 mV |

## Grid

The generator `layout/hbt_array.py` and the schematic writer (`hbtGrid` in `gangmargin/lib/schematic.tcl`) choose the grid by the same rule. The writer sets the number of dummies from it, and the generator refuses a netlist whose dummies do not fill its own grid.

The inner grid, inside the ring of dummies, must hold the 10n active units. When n is odd, both of its sides are odd so that Q1 can take the centre unit, and it keeps at least three spare units. When n is even, at least one side is even. For each row count the rule takes the fewest columns that meet this. Of those grids it keeps the one whose cell outline, with the guard ring and the port spines, has the shortest long side, and on a tie the one of least area. That is the grid that fits in the smallest square, which is also the one of least area times aspect.

The units are ranked by their distance from the centre of the unit grid. Q1 takes the centre unit when n is odd, and then the pairs of units mirrored through the centre that lie nearest to it. Q2 takes the next 4n pairs and Q3 the pairs after those, and the dummies fill the rest. A mirrored pair has its centroid on the centre, so each group of pairs has too. For an odd n of 3 or more, Q3 also takes three units whose offsets add up to zero. They are chosen before Q2, as the three that take the fewest and outermost units from the ring Q2 would fill. Their mirrors pair with nothing and become dummies. For every n up to 30, each such dummy has no active unit between it and the dummy ring on at least one side.

So every centroid lies exactly on the centre for n from 2 to 30, which `tests/hbt_array.test` checks for each of them. At n = 1 the lone Q3 unit cannot share the centre with Q1, and Q2 fills the eight units around Q1, so Q3 sits two rows above the centre, 15 um in y and 0 in x. The aspect, long side over short, is then 1.28 at n = 1, and from n = 2 to 30 it stays within 1.23.

The figures below are from `build/gds/hbt_array.place.txt`, which `make build/gds/hbt_array.gds` writes. Each n was set as the units of hbt_array in `design/sizes.tcl` and written out with `tclsh gangmargin/bin/gangmargin write-schematic` before the build. You can see any other n the same way, but set the sizer's value back afterwards, because `make size-check` fails unless the file is what the sizer writes. The grid counts units with the dummy ring, as rows by columns. The aspect is width over height, and the offsets are of each group's centroid from the centre of the unit grid, in um as x, y.

| n | Grid | Dummies | Width (um) | Height (um) | Area (um2) | Aspect | Q1 offset | Q2 offset | Q3 offset |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 7 x 5 | 25 | 44.30 | 56.91 | 2521 | 0.778 | 0, 0 | 0, 0 | 0, 15.000 |
| 4 | 9 x 8 | 32 | 65.60 | 71.91 | 4717 | 0.912 | 0, 0 | 0, 0 | 0, 0 |
| 16 | 14 x 16 | 64 | 122.40 | 109.41 | 13392 | 1.119 | 0, 0 | 0, 0 | 0, 0 |
| 20 | 16 x 17 | 72 | 129.50 | 124.41 | 16111 | 1.041 | 0, 0 | 0, 0 | 0, 0 |
| 25 | 17 x 19 | 73 | 143.70 | 131.91 | 18955 | 1.089 | 0, 0 | 0, 0 | 0, 0 |

A grid closer to square costs dummies. At n = 16, for example, 15 x 16 would give an aspect of 1.05, but 240 units and 6.9 % more area.

## Sign-off at larger n

The layouts at n = 1, 16 and 20 were checked with `signoff run signoff/bgr.toml --only drc,lvs,pex` on two cores (`taskset -c 6,7`). The times are those that signoff reports for each check. The checks run side by side, so the whole command took 9.3 s at n = 1, 10.9 s at n = 16 and 10.9 s at n = 20.

| n | drc | lvs | pex | Devices matched | Wiring capacitance |
|---|---|---|---|---|---|
| 1 | pass, 8.8 s | pass, 0.7 s | pass, 0.7 s | 35 | 114 fF |
| 16 | pass, 10.3 s | pass, 3.3 s | pass, 3.2 s | 224 | 1109 fF |
| 20 | pass, 10.4 s | pass, 6.0 s | pass, 5.9 s | 272 | 1391 fF |

The project's guard-ring rule (`rules/guard_ring.py`) passes on all three. At n = 16, `signoff sim signoff/bgr.toml hbt --corner tt` gives dVBE = 55.05 mV (dVBE / (VT ln 8) = 1.0234) and a VBE of Q3 of 634.5 mV, at the same 5 uA per device. The drop of 0.12 mV from n = 1 is the emitter-resistance term of the hand check above, which falls from 0.13 mV to 0.008 mV when each unit of Q1 carries a sixteenth of the current.
