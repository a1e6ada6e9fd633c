# Loop stability of the bgr core

The amplifier of the core (the pair M5, M6 on the tail M4, with the loads M7 and M8) drives PB, the common gate of the mirror M1, M2, M3 and M12. The mirror feeds branch A (Q1) and branch B (R1, Q2), whose nodes A and B are the amplifier inputs, so the loop closes through PB. CC, a cap_cmim from PB to VDD, sets its dominant pole. This report gives the phase margin of that loop at the six signoff corners for CC as drawn (40 x 40 um) and for eight other sides, the response of VREF to a current step into PB, and a hand check of the unity-gain frequency. The core is the one of `design/sizes.tcl`, with n = 12 HBT units, rppd units of 1 x 10.4 um (R1 4, RC 14, R2 33, R3A 34, R3B 228) and the input pair M5, M6 at 90.7/10 um.

Every figure comes from one run of `make stability` on a clean working tree of commit 6fc4cc5, on 8 cores, unless a row or sentence names another source. The target runs `gangmargin stability -cc "14 18 22 26 30 36 40 44 50"`, the CC sides of the specification, and took 5 min 3 s of wall time. Its output is in `build/runs/stability` (`stability.md`, `stability.csv` and one folder per run).

## How the loop is read

`gangmargin stability` breaks the loop at PB. It moves the gates of M1, M2, M3 and M12 to a new net PB_far and joins PB to PB_far with a Tian probe, a zero-volt source from PB to PB_far and a current source into PB. The drains of M5, M8 and M9 and the plate of CC stay on PB.

| Element on PB | Side of the break | Reason |
|---|---|---|
| gates of M1, M2, M3, M12 | far side (PB_far) | they carry the loop into the branches |
| drains of M5 and M8 | PB | they drive the net |
| drain of M9 | PB | its gate follows VREF through M10 and M11, so its path runs through the break and counts in the loop gain |
| CC | PB | a capacitor to the supply carries no loop signal, and the loop gain is the same on either side |

Two further runs of the tt loop-gain deck backed the placement on the earlier core (n = 1, CC 26 um), one with the plate of CC on PB_far and one with the drain of M9 on PB_far. The first gave the same unity-gain frequency and phase margin to seven digits. The second changed the margin by 0.0002 degrees, because M9 is off in the started core. These two runs were not repeated on this core. M9 is still off here, with a drain current of 12 fA at tt in the `make margins` run at the same commit.

Each loop-gain run makes two AC sweeps from 1 Hz to 1 GHz at 20 points a decade, one with the voltage source driven and one with the current source driven. The tool combines the four responses as Tian's return ratio T, which is positive for a negative feedback loop, so the phase margin is 180 degrees plus the phase of T where |T| = 1. The test `tian-ideal` pins this sign on an ideal loop in ngspice. The phase is unwrapped before the margin is read, and the margin is interpolated at the 0 dB crossing in log frequency.

At each corner the command also runs the op of the unbroken netlist, and each loop-gain run prints its own op. The two decks differ by a zero-volt source alone, and the command fails if their VREF differs by more than 20 uV. Over the 54 loop-gain runs below, the largest difference is 0.55 uV, and every run crosses 0 dB once.

## Phase margin with CC as drawn

CC is drawn at 40 x 40 um. The rows below are the 40 um rows of `stability.csv`.

| Corner | UGF (kHz) | Hand UGF (kHz) | Phase margin (deg) | Loop gain at 1 Hz (dB) |
|---|---|---|---|---|
| tt | 498.2 | 519.0 | 57.75 | 49.72 |
| ss_cold | 413.2 | 428.0 | 60.80 | 49.84 |
| ss_hot | 428.4 | 445.7 | 59.68 | 48.62 |
| ff_cold | 546.7 | 568.9 | 56.44 | 49.16 |
| ff_hot | 565.4 | 591.4 | 55.38 | 48.36 |
| ss_hot_bcs | 522.9 | 544.5 | 57.98 | 47.35 |

The worst margin is 55.38 degrees, at ff_hot, with a unity-gain frequency of 565.4 kHz. The command prints it as `pm_deg = 55.37` and `ugf_khz = 565.4`, since it rounds the margin down to 0.01 degree. The signoff bench (`signoff sim signoff/bgr.toml stability --schematic`) runs the same command on CC as drawn, but it was not run again for this core.

The sizer chose 40 um by the same rule as this report, the least side whose worst margin over the signoff corners is at least 50 degrees (see the Loop stability section of `doc/reports/sizing.md`). Its table gives the same margins as this run to 0.01 degree.

## Phase margin for each CC candidate

The 60 ngspice runs of the loop gain (six closed-loop ops and 54 loop-gain decks) took 46.1 s of wall time, 8 at a time. The table gives the phase margin in degrees.

| CC side (um) | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_hot_bcs | Worst |
|---|---|---|---|---|---|---|---|
| 14 | 4.34 | 6.83 | 6.19 | 3.83 | 3.36 | 6.44 | 3.36 |
| 18 | 15.07 | 18.25 | 17.29 | 14.15 | 13.35 | 16.72 | 13.35 |
| 22 | 25.33 | 28.97 | 27.73 | 24.17 | 23.14 | 26.52 | 23.14 |
| 26 | 34.61 | 38.32 | 37.01 | 33.24 | 32.10 | 35.48 | 32.10 |
| 30 | 42.64 | 46.35 | 45.00 | 41.28 | 40.05 | 43.28 | 40.05 |
| 36 | 52.49 | 55.84 | 54.65 | 51.16 | 49.97 | 52.86 | 49.97 |
| 40 | 57.75 | 60.80 | 59.68 | 56.44 | 55.38 | 57.98 | 55.38 |
| 44 | 62.07 | 64.91 | 63.87 | 60.86 | 59.88 | 62.28 | 59.88 |
| 50 | 67.29 | 69.69 | 68.82 | 66.20 | 65.36 | 67.39 | 65.36 |

The unity-gain frequency in kHz at each corner is below.

| CC side (um) | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_hot_bcs |
|---|---|---|---|---|---|---|
| 14 | 1431.8 | 1266.2 | 1291.6 | 1499.6 | 1530.2 | 1469.6 |
| 18 | 1224.5 | 1067.9 | 1092.6 | 1296.4 | 1325.4 | 1263.3 |
| 22 | 1037.3 | 893.5 | 916.7 | 1108.6 | 1136.2 | 1074.7 |
| 26 | 876.3 | 746.1 | 768.0 | 943.6 | 969.5 | 911.2 |
| 30 | 741.1 | 625.2 | 645.2 | 803.5 | 827.3 | 773.1 |
| 36 | 581.2 | 484.9 | 502.0 | 635.3 | 655.9 | 608.8 |
| 40 | 498.2 | 413.2 | 428.4 | 546.7 | 565.4 | 522.9 |
| 44 | 429.9 | 355.0 | 368.4 | 473.5 | 490.2 | 452.1 |
| 50 | 349.2 | 286.8 | 298.0 | 386.3 | 400.4 | 368.1 |

ff_hot is the worst corner at every side. With the default guard of 5 degrees, CC sizing asks for 50 degrees at every corner, and the least side that keeps it is 40 um, with 55.38 degrees at ff_hot. The next smaller side, 36 um, misses by 0.03 degree. The unity-gain frequency falls more slowly than the area of CC grows, because the four mirror gates add 0.59 pF to PB whatever the side.

Scaling the input pair to L = 10 um for mismatch lowered the phase margin, and this is why CC grew from 26 um to 40 um. Row 30 of the design review records that with the pair at 10 um instead of 5 um, the margin at tt with CC of 26 um fell from 62.0 to 32.6 degrees. In this run the present core keeps 34.61 degrees at tt and 32.10 degrees at ff_hot with CC of 26 um, so 26 um no longer meets the rule. The one-pole hand estimate also runs further above the simulation as CC shrinks (20 % to 24 % at 14 um against 2 % to 3 % at 50 um), which points to a second pole near the crossing at the small sides.

## PB current step

The step bench adds a 100 nA current into PB inside the core at 2 us, with a 10 ns edge, and runs to 40 us with a maximum time step of 10 ns. The current lifts PB and turns down the mirror, so VREF falls to a new value, and the loop gain sets how far. VREF has settled once it stays within 1 % of its shift from the final value. Overshoot is the largest excursion past the final value as a percentage of the shift, and a ring is a crossing of the final value by more than the band. These figures come from the same `make stability` run, with CC as drawn at 40 um, and the six transients took 254.9 s, 8 at a time.

| Corner | VREF before (V) | Shift (mV) | Peak deviation (mV) | Settling (us) | Overshoot (%) | Rings |
|---|---|---|---|---|---|---|
| tt | 1.18488 | -22.504 | 24.382 | 1.092 | 8.3 | 1 |
| ss_cold | 1.18832 | -26.783 | 27.891 | 1.322 | 4.1 | 1 |
| ss_hot | 1.19258 | -24.021 | 25.585 | 1.252 | 6.5 | 1 |
| ff_cold | 1.18015 | -22.020 | 24.083 | 1.002 | 9.4 | 1 |
| ff_hot | 1.17715 | -19.832 | 22.205 | 1.302 | 12.0 | 2 |
| ss_hot_bcs | 1.17705 | -20.848 | 22.610 | 1.012 | 8.5 | 1 |

At tt, VREF moves by 24.4 mV at most and settles in 1.09 us. Every corner rings once past the band, and ff_hot, the corner with the least phase margin, overshoots by 12.0 % and rings twice. The command prints the worst of each figure over the corners, which are `peak_mv = 27.891` and `settle_us = 1.322` (both at ss_cold), and `overshoot_pct = 12.0` and `rings = 2` (both at ff_hot). The shift itself is expected, since a DC current into PB moves PB by about I / (gm_input gm_mirror R1) = 100 nA / 9.77 uS = 10.2 mV whatever the amplifier's output resistance.

## Hand check

A rise v at PB takes gm_mirror v out of branches A and B alike. The joined emitters move both amplifier inputs together, and only R1 in branch B sets them apart, so the pair sees gm_mirror R1 v. The mirror-loaded pair returns gm_input gm_mirror R1 v of current into PB, whose capacitance C is CC and the gates of the four mirror devices. The loop gain is 1 where that current equals 2 pi f C v.

The values below come from the op that the tt loop-gain run with CC of 40 um prints (`build/runs/stability/loop-40um-tt/ngspice.out`). gds comes from the tt_typ_typ_3v3_27 rows of `build/runs/margins/margins.csv`, from `make margins` at the same commit.

| Quantity | Value at tt |
|---|---|
| gm of M5 (gm_input) | 41.23 uS |
| gm of M1 (gm_mirror) | 21.61 uS |
| R1, from v(B) - v(D2) over the current of M2 | 10.968 kohm |
| CC | 2.406 pF |
| cgg of M1, M2, M3 and M12 together | 0.591 pF |
| gds of M5 and M8 | 24.53 nS and 7.38 nS |

| Figure | Hand | Simulated | Hand over simulated |
|---|---|---|---|
| UGF with C = CC + mirror gates | 519.0 kHz | 498.2 kHz | 1.042 |
| UGF with C = CC alone | 646.4 kHz | 498.2 kHz | 1.30 |
| Loop gain at low frequency, gm_input gm_mirror R1 / (gds5 + gds8) | 306.4 (49.72 dB) | 306.2 (49.72 dB) | 1.001 |

The first row equals the hand UGF column of `stability.csv` at tt and 40 um. With CC alone, the estimate is 30 % high, so you must count the mirror gates on PB. With them it lands 4.2 % above the simulation at tt, 3.6 % to 4.6 % above it at every corner with CC as drawn, and 2.1 % to 23.7 % above it over every corner and side of the tables above.

`tests/stability.test` holds the following. The test `core-loop-tt` runs the tt loop gain with CC as drawn in the core netlist, now 40 um. It holds the broken-loop VREF within 20 uV of the closed loop, asks for one 0 dB crossing, and holds the hand estimate within 0.8 to 1.25 of the simulated UGF, which catches a factor of 2. The test `hand-values` checks the hand values of that run against wide bounds (gm_input from 20 to 80 uS, R1 within 1.5 kohm of 10.7 kohm, CC within 20 % of 1.506 fF/um2 times the drawn area, and the mirror gates from 0.3 to 0.9 pF), which the values above meet. The test `hand-formula` checks only the arithmetic of the hand formula, with the tt values of the earlier core (42.16 uS, 21.95 uS, 10.652 kohm and 1.610 pF, giving 974 kHz), not the values of this core.

## Limits

The loop gain runs on the schematic. On an extracted netlist whose PB comes in pieces, no single wire carries the loop, so `gangmargin stability` runs the step alone and prints no phase margin. The step is small by design, so it reads the small-signal response only, and says nothing of slewing or start-up. The specification has no row on the phase margin or the step, so the signoff bench `stability` gates nothing, and `signoff run` leaves it out. You run it with `signoff sim`.
