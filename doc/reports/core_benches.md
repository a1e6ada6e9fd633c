# Core benches on the schematic

The sized bgr_core is judged by signoff through the op, tc, psrr, startup and margin benches at the six signoff corners. bgr_core has no layout yet, so every figure below is from the schematic netlist `build/netlist/bgr_core.spice`, through the items ROW/schematic of `signoff run signoff/bgr.toml`. Each row stays on `signoff/pending` until the same figure is met after extraction.

## Benches

| Bench | Deck | Stimulus and analysis | Figures |
|---|---|---|---|
| op | `benches/op.sp` | VDD at the corner's supply, `.op` | `vref`, `idd_ua` |
| tc | `benches/tc.sp` | `dc temp` from 25 down to -40 C and from 30 up to 125 C in 5 C steps, and one point at 27 C | `tc_ppm`, from `gangmargin figure tc` |
| psrr | `benches/psrr.sp` | 1 V of AC in series with VDD, 10 Hz to 100 MHz at 20 points a decade | `psrr_10k_db`, `psrr_1m_db` |
| startup | `benches/startup.sp` | VDD written as `DC {vdd} PWL(0 0 {tramp} {vdd})`, `.op`, then a transient from 0 V to tramp + 100 us | `t_start_us`, from `gangmargin figure startup` |
| margin | `gangmargin margins` | the reader's op run at the corner | `min_margin_mv` |

Every deck shunts each node with 10 Tohm and sets reltol to 1e-5, as the reader does, because the resistor unit chains stall the operating point at some corners without them (design review row 20).

The tc sweep is split at room temperature because a sweep that starts cold can stall in gmin stepping. The reader joins both halves, refuses a sweep that does not run from -40 to 125 C in steps of at most 5 C, and takes VREF at 27 C from its own point, since 27 C is not on the grid. The figure is (max - min) / (VREF at 27 C x 165 C), rounded up to 0.01 ppm/C.

The start-up figure is the time from the end of the ramp until VREF enters a band of 1 % about its `.op` value and stays there to the end of the run, floored at 0 and rounded up to 1 ns. A run has no figure, and fails, when the `.op` gives VREF under 1.0 V, when VREF ends under 1.0 V or more than 1 % from the `.op` value, or when the transient ends before its stop time. The maximum step is 10 ns + tramp / 1000, at most 1 us, so 10 ns on the 1 us ramp and 1 us on the 1 ms ramp. A 50 ns step stopped with "Timestep too small" in the power-up study (design review row 22), while 10 ns reached the end at every corner. The run lasts 100 us past the ramp, twice the row's limit.

## Results

The figures are from `signoff run signoff/bgr.toml` in the CI run at 1e6a655 on 8 cores, whose spec check took 46 s. The figures of the second checks are from `tests/benches.test` in the same run.

| Corner | VREF at 27 C (V) | TC (ppm/C) | PSRR 10 kHz (dB) | PSRR 1 MHz (dB) | IDD (uA) | Start-up, 1 us ramp (us) | Start-up, 1 ms ramp (us) | Margin (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.18488 | 9.05 | -92.11 | -31.55 | 28.59 | 1.309 | 0 | 160.23 |
| ss_cold | 1.19159 | 21.67 | -74.89 | -31.43 | 20.12 | 1.329 | 0 | 131.94 |
| ss_hot | 1.19159 | 21.67 | -68.75 | -31.24 | 33.72 | 1.046 | 0 | 137.41 |
| ff_cold | 1.18062 | 18.60 | -68.41 | -32.02 | 25.68 | 1.313 | 0 | 193.02 |
| ff_hot | 1.18062 | 18.60 | -65.20 | -31.75 | 41.74 | 1.079 | 0 | 186.56 |
| ss_hot_bcs | 1.18058 | 18.94 | -66.67 | -32.22 | 40.88 | 1.107 | 0 | 105.69 |

The vref row is judged at tt only (1.18488 V against 1.15 to 1.25 V). The VREF column is the tc bench's point at 27 C, which is why ss_cold and ss_hot, and ff_cold and ff_hot, read alike. The tc sweep overrides the corner's temperature, so those pairs also share their TC. The 40-sample run of the op bench at tt gives a sigma of VREF of 8.60 mV, which misses the 6 mV stretch row, against 8.85 mV by the sizer's mismatch budget (`doc/reports/sizing.md`).

| Row | Limit | Worst on the schematic | Corner |
|---|---|---|---|
| vref | 1.15 to 1.25 V at tt | 1.1849 V | tt |
| tc | at most 40 ppm/C | 21.67 ppm/C | ss_cold, ss_hot |
| psrr_10k | at most -60 dB | -65.20 dB | ff_hot |
| idd | at most 80 uA | 41.74 uA, core alone | ff_hot |
| startup | at most 50 us | 1.329 us | ss_cold, 1 us ramp |
| margin | at least 50 mV | 105.69 mV | ss_hot_bcs |
| sigma_vref (stretch) | at most 6 mV | 8.60 mV, missed | tt, 40 samples |
| psrr_1m (stretch) | at most -30 dB | -31.24 dB | ss_hot |

The idd figure is the core's alone, because bgr_top, with the distributor and its eight loaded outputs, has no schematic yet.

### Start-up

On the 1 us ramp VREF overshoots to between 1.95 V (ss_hot_bcs) and 2.12 V (ss_hot) while the loop takes hold, and enters its band between 1.05 and 1.33 us after the ramp ends. On the 1 ms ramp VREF is already inside its band before the ramp ends, so the figure is 0 at every corner. The band is entered at the following supply.

| Corner | Time into the band (us) | VDD at that time (V) |
|---|---|---|
| tt | 468.6 | 1.55 |
| ss_cold | 486.5 | 1.46 |
| ss_hot | 564.5 | 1.69 |
| ff_cold | 402.5 | 1.45 |
| ff_hot | 470.6 | 1.70 |
| ss_hot_bcs | 580.8 | 1.74 |

A core without its start-up circuit (`tests/faults/dead_core.patch`, which removes M9, M10 and M11) still has an `.op` on the started state, 1.1883 V at ss_cold, because the operating point is solved from gmin stepping and not from power-up. Its transient leaves VREF under 0.5 mV at every corner and both ramps (a trial of the twelve runs on a copy), so the run has no figure. The bench therefore tells a dead core by the end of its transient, never by its `.op`. signoff counts a run with no figure as an error, and a fault that only makes runs error is no catch, so the dead core is held by the project's test and not by a `[[fault]]` entry.

## Second checks

Each kind of figure that the benches print is compared once with a second simulation or a hand calculation by `tests/benches.test`, and the readers are tested on synthetic inputs by `tests/figures.test`.

| Figure | Corner | Bench | Second look | Test |
|---|---|---|---|---|
| vref | tt | 1.18488 V | 1.18429 V by hand, (1 + 34/228) VBE3 + (33/4) (V(B) - V(D2)) with VBE3 = 0.63618 V and V(B) - V(D2) = 54.939 mV from an op run, within 1 mV | `op-hand-vref` |
| idd_ua | tt | 28.587 uA | 28.587 uA, the sum of the currents of the eight PMOS devices whose source is on VDD, within 1 % | `op-supply-current` |
| tc_ppm | ss_cold | 21.67 ppm/C | 21.662 ppm/C from 35 separate op runs at the grid temperatures and 27 C, within 0.1 ppm/C | `tc-op-runs` |
| psrr_10k_db | ff_hot | -65.20 dB | -65.19 dB from a transient with a 20 mV sine at 10 kHz on VDD (11.000 uV on VREF), within 2 dB | `psrr-transient` |
| t_start_us | ss_cold, 1 us ramp | 1.329 us, exit 0 | the core without M9, M10 and M11 has no figure at either ramp | `startup-healthy`, `startup-no-switches` |
| min_margin_mv | tt | 160.23 mV | 160.23 mV by hand from the vds and vdss of M4 | `core-hand-margin` in `tests/oppoint.test` |

The hand VREF leaves out the base current of Q3 (about 6 nA through R3A, 0.6 mV of VREF) and the current error between M2 and M3, so its tolerance is 1 mV. The test `op-hand-wrong` checks that VBE3 taken at C3, a doubled R2/R1 term or a doubled current fails each comparison. The transient reads the amplitude of the 10 kHz component over its last two periods, with the mean taken out, for VREF and VDD alike.

The readers' tests in `tests/figures.test` give each a case worked by hand and each failure its own input:

| Reader | Cases |
|---|---|
| tc | a parabola with VREF at 27 C from its own point (55.217 ppm/C), 39.996 and 40.004 ppm/C printed as 40.00 and 40.01, the highest point cold and hot, a missing point, the point at 27 C missing or at 30 C, a missing half sweep, a garbled line |
| startup | exponential settling worked by hand, approach from above and from below, a run that leaves the band and enters again, a run settled before the end of the ramp, an end 0.99 % and 1.01 % from the `.op` value, a core that never starts, an end 8 % low, an `.op` under 1.0 V, a transient that stops early, a garbled or missing file |
| sine amplitude | a 2 mV sine on 1.18 V in both phases on an uneven grid, a window shorter than asked, a garbled value |
