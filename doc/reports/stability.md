# Loop stability of the bgr core

The amplifier of the core (the pair M5, M6 on the tail M4, with the loads M7 and M8) drives PB, the common gate of the mirror M1, M2, M3 and M12. The mirror feeds branch A (Q1) and branch B (R1, Q2), whose nodes A and B are the amplifier inputs, so the loop closes through PB. CC, a cap_cmim from PB to VDD, sets its dominant pole. This report gives the phase margin of that loop at the six signoff corners for CC as drawn (26 x 26 um) and for six other sides, the response of VREF to a current step into PB, and a hand check of the unity-gain frequency.

## How the loop is read

`gangmargin stability` breaks the loop at PB. It moves the gates of M1, M2, M3 and M12 to a new net PB_far and joins PB to PB_far with a Tian probe, a zero-volt source from PB to PB_far and a current source into PB. The drains of M5, M8 and M9 and the plate of CC stay on PB.

| Element on PB | Side of the break | Reason |
|---|---|---|
| gates of M1, M2, M3, M12 | far side (PB_far) | they carry the loop into the branches |
| drains of M5 and M8 | PB | they drive the net |
| drain of M9 | PB | its gate follows VREF through M10 and M11, so its path runs through the break and counts in the loop gain |
| CC | PB | a capacitor to the supply carries no loop signal, and the loop gain is the same on either side |

Two further runs of the tt loop-gain deck back the placement, one with the plate of CC on PB_far and one with the drain of M9 on PB_far. The first gives the same unity-gain frequency and phase margin to seven digits. The second changes the margin by 0.0002 degrees, because M9 is off in the started core.

Each loop-gain run makes two AC sweeps from 1 Hz to 1 GHz at 20 points a decade, one with the voltage source driven and one with the current source driven. The tool combines the four responses as Tian's return ratio T, which is positive for a negative feedback loop, so the phase margin is 180 degrees plus the phase of T where |T| = 1. The test `tian-ideal` pins this sign on an ideal loop in ngspice. The phase is unwrapped before the margin is read, and the margin is interpolated at the 0 dB crossing in log frequency.

At each corner the command also runs the op of the unbroken netlist, and each loop-gain run prints its own op. The two decks differ by a zero-volt source alone, and the command fails if their VREF differs by more than 20 uV. Over the 42 loop-gain runs below, the largest difference is 0.49 uV.

## Phase margin with CC as drawn

The margins and unity-gain frequencies below are what `signoff sim signoff/bgr.toml stability --schematic` prints, and the 26 um rows of `make stability` give the same values with the other columns.

| Corner | UGF (kHz) | Hand UGF (kHz) | Phase margin (deg) | Loop gain at 1 Hz (dB) |
|---|---|---|---|---|
| tt | 945.3 | 974.6 | 65.88 | 44.29 |
| ss_cold | 799.6 | 823.4 | 68.03 | 44.18 |
| ss_hot | 827.3 | 851.8 | 67.23 | 43.32 |
| ff_cold | 1011.4 | 1044.5 | 65.10 | 44.02 |
| ff_hot | 1044.3 | 1079.0 | 64.27 | 43.42 |
| ss_hot_bcs | 972.1 | 1003.2 | 65.94 | 42.06 |

The worst margin is 64.27 degrees, at ff_hot. The signoff bench prints it as `pm_deg = 64.26`, since it rounds the margin down to 0.01 degree.

## Phase margin for each CC candidate

`make stability` runs `gangmargin stability -cc "10 14 18 22 26 30 36"`. The 48 ngspice runs of the loop gain (six closed-loop ops and 42 loop-gain decks) took 43.5 s of wall time, two at a time on two cores. The table gives the phase margin in degrees.

| CC side (um) | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_hot_bcs | Worst |
|---|---|---|---|---|---|---|---|
| 10 | 40.05 | 41.76 | 40.15 | 41.23 | 39.70 | 41.48 | 39.70 |
| 14 | 47.46 | 49.60 | 48.24 | 47.80 | 46.54 | 48.37 | 46.54 |
| 18 | 54.61 | 56.89 | 55.78 | 54.33 | 53.19 | 55.12 | 53.19 |
| 22 | 60.79 | 63.06 | 62.13 | 60.15 | 59.22 | 60.99 | 59.22 |
| 26 | 65.88 | 68.03 | 67.23 | 65.10 | 64.27 | 65.94 | 64.27 |
| 30 | 70.02 | 71.93 | 71.29 | 69.14 | 68.47 | 69.97 | 68.47 |
| 36 | 74.68 | 76.32 | 75.82 | 73.85 | 73.32 | 74.61 | 73.32 |

The unity-gain frequency in kHz at each corner is below.

| CC side (um) | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_hot_bcs |
|---|---|---|---|---|---|---|
| 10 | 1969.7 | 1759.2 | 1820.1 | 1988.8 | 2054.2 | 1967.3 |
| 14 | 1669.6 | 1467.3 | 1518.0 | 1714.0 | 1770.2 | 1681.3 |
| 18 | 1387.1 | 1200.8 | 1242.3 | 1446.9 | 1494.0 | 1408.0 |
| 22 | 1144.3 | 978.0 | 1011.8 | 1210.3 | 1249.7 | 1169.8 |
| 26 | 945.3 | 799.6 | 827.3 | 1011.4 | 1044.3 | 972.1 |
| 30 | 785.6 | 659.1 | 681.9 | 848.4 | 876.0 | 811.8 |
| 36 | 604.7 | 502.7 | 520.1 | 660.0 | 681.5 | 628.4 |

ff_hot is the worst corner at every side. With the default guard of 5 degrees, CC sizing asks for 50 degrees at every corner, and the least side that keeps it is 18 um, with 53.19 degrees at ff_hot. The drawn 26 um keeps 64.27 degrees, 14 degrees above that target. The unity-gain frequency falls more slowly than the area of CC grows, because the four mirror gates add 0.59 pF to PB whatever the side.

## PB current step

The step bench adds a 100 nA current into PB inside the core at 2 us, with a 10 ns edge, and runs to 40 us with a maximum time step of 10 ns. The current lifts PB and turns down the mirror, so VREF falls to a new value, and the loop gain sets how far. VREF has settled once it stays within 1 % of its shift from the final value. Overshoot is the largest excursion past the final value as a percentage of the shift, and a ring is a crossing of the final value by more than the band. These figures come from the same `make stability` run, with CC as drawn, and the six transients took 28.4 s.

| Corner | VREF before (V) | Shift (mV) | Peak deviation (mV) | Settling (us) | Overshoot (%) | Rings |
|---|---|---|---|---|---|---|
| tt | 1.19904 | -18.772 | 18.878 | 0.322 | 0.6 | 0 |
| ss_cold | 1.20161 | -22.072 | 22.074 | 0.492 | 0.0 | 0 |
| ss_hot | 1.21200 | -20.399 | 20.439 | 0.402 | 0.2 | 0 |
| ff_cold | 1.19241 | -18.081 | 18.236 | 0.292 | 0.9 | 0 |
| ff_hot | 1.19260 | -16.701 | 16.986 | 0.442 | 1.7 | 1 |
| ss_hot_bcs | 1.19230 | -17.574 | 17.693 | 0.302 | 0.7 | 0 |

At tt, VREF moves by 18.9 mV at most and settles in 0.32 us. Only ff_hot, the corner with the least phase margin, overshoots by more than the band. The shift itself is expected, since a DC current into PB moves PB by about I / (gm_input gm_mirror R1) = 100 nA / 9.86 uS = 10 mV whatever the amplifier's output resistance.

## Hand check

A rise v at PB takes gm_mirror v out of branches A and B alike. The joined emitters move both amplifier inputs together, and only R1 in branch B sets them apart, so the pair sees gm_mirror R1 v. The mirror-loaded pair returns gm_input gm_mirror R1 v of current into PB, whose capacitance C is CC and the gates of the four mirror devices. The loop gain is 1 where that current equals 2 pi f C v.

The values below come from the op that the tt loop-gain run of `make stability` prints, and gds from `gangmargin margins -corner tt_typ_typ_3v3_27`.

| Quantity | Value at tt |
|---|---|
| gm of M5 (gm_input) | 42.16 uS |
| gm of M1 (gm_mirror) | 21.95 uS |
| R1, from v(B) - v(D2) over the current of M2 | 10.652 kohm |
| CC | 1.018 pF |
| cgg of M1, M2, M3 and M12 together | 0.592 pF |
| gds of M5 and M8 | 52.26 nS and 7.57 nS |

| Figure | Hand | Simulated | Hand over simulated |
|---|---|---|---|
| UGF with C = CC + mirror gates | 974.6 kHz | 945.3 kHz | 1.031 |
| UGF with C = CC alone | 1540.8 kHz | 945.3 kHz | 1.63 |
| Loop gain at low frequency, gm_input gm_mirror R1 / (gds5 + gds8) | 164.8 (44.34 dB) | 163.8 (44.29 dB) | 1.006 |

With CC alone, the estimate is 63 % high, so you must count the mirror gates on PB. With them it lands 3 % above the simulation at tt, and 2 % to 7 % above it at every corner and side of the tables above. The test `core-loop-tt` of `tests/stability.test` runs the tt loop gain and holds the hand estimate within 0.8 to 1.25 of the simulated UGF, which catches a factor of 2.

## Limits

The loop gain runs on the schematic. On an extracted netlist whose PB comes in pieces, no single wire carries the loop, so `gangmargin stability` runs the step alone and prints no phase margin. The step is small by design, so it reads the small-signal response only, and says nothing of slewing or start-up. The specification has no row on the phase margin or the step, so the signoff bench `stability` gates nothing, and `signoff run` leaves it out. You run it with `signoff sim`.
