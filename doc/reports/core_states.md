# Start-up and latch states of the bgr core

The bgr core biases its amplifier from the mirror gate PB. M12 copies the branch current into the diode M13, and the gate of M13 (node NB) sets the amplifier tail M4 and, through M15 and the diode M14, the cascode gate PC. The amplifier load M7 is a diode on node PL, and M8 drives PB. While VREF is low, M10 and M11 turn on the start-up switch M9, which pulls PB down and starts the mirror. Two parts of the plan's core were changed when the core was drawn, and this study checks both.

| Question | Plan | Drawn core |
|---|---|---|
| Does a cascode on the tail-bias branch give the core a second zero-current state? | M12C between M12 and M13, gate on PC | M12 drain on NB, no M12C |
| Do amplifier loads at the current density of M1 let the core latch at a high current? | M7 and M8 at w = 5 um, l = 5 um, ng = 1 | M7 and M8 at w = 10 um, l = 5 um, ng = 2 |

The study also powers up the drawn core at the six signoff corners and records where ngspice stops.

## Study decks

Every run uses the schematic netlist `build/netlist/bgr_core.spice` with its subcircuits hbt_array and res_array, so the study follows the drawn core. The runner writes the two variants from that netlist with one awk edit each, and stops if an edit does not change exactly two lines.

| Variant | Edit of the drawn netlist |
|---|---|
| drawn | none |
| cascode | XM12 drain on a new net N12, and `XM12C NB PC N12 VDD sg13_hv_pmos w=10u l=1u ng=2 m=1` added |
| equal | XM7 and XM8 at `w=5u l=5u ng=1` instead of `w=10u l=5u ng=2` |

| File | Contents |
|---|---|
| `design/studies/states/powerup.sp` | supply `DC {vdd} PWL(0 0 1u {vdd})` from 0 V, `.tran 10n 100u 0 50n` |
| `design/studies/states/kick.sp` | `.op` without nodesets, then 30 us from it with 200 uA pulled out of PB from 1 us to 3 us |
| `design/studies/states/step.sp` | `.op` without nodesets, then 30 us from it with the supply stepped by 50 mV at 1 us |
| `design/studies/states/run_states.sh` | builds the netlist, writes the variants, runs every deck, checks the runs and prints the table |

Each run folder holds its deck, the core as `core.spice`, and a `run.sp` with the corner's sections of `cornerMOShv.lib`, `cornerHBT.lib`, `cornerRES.lib` and `cornerCAP.lib`, its `.temp` and `.param vdd`, and any solver setting of the run. The runs use the six signoff corners.

| Corner | MOS | HBT, RES, CAP | VDD (V) | Temperature (C) |
|---|---|---|---|---|
| tt | tt | typ | 3.3 | 27 |
| ss_cold | ss | wcs | 3.0 | -40 |
| ss_hot | ss | wcs | 3.0 | 125 |
| ff_cold | ff | bcs | 3.6 | -40 |
| ff_hot | ff | bcs | 3.6 | 125 |
| ss_hot_bcs | ss | bcs | 3.0 | 125 |

The kick source is an ideal current source, which is acceptable in a study deck that is never signed off. It reaches PB inside the instance by its flattened name, as `Ikick xdut.pb 0 PULSE(...)`, and the decks read inner nodes and devices the same way, as `v(xdut.pc)` or `@n.xdut.xm7.nsg13_hv_pmos[ids]`. No probe source is needed.

Each power-up runs under three solver settings. The first is ngspice's default trapezoidal method with the deck's 50 ns maximum step. The two fallbacks are `.option method=gear` with the same step, and the default method with the maximum step cut to 10 ns. The runner cuts the step by editing the `.tran` line of that run's copy of the deck.

| Runs | Variants | Corners | Settings |
|---|---|---|---|
| power-up | cascode | ff_cold | default, gear, 10 ns step |
| power-up | drawn | all six | default, gear, 10 ns step |
| kick | drawn, equal | all six | `tran 10n 30u 0 10n` |
| supply step | equal | ff_cold, ff_hot | `tran 10n 30u 0 10n`, +50 mV and -50 mV |

## Running the study

Run the script from any directory:

```
design/studies/states/run_states.sh
```

It sets `PDK_ROOT=/opt/pdk` and `PDK=ihp-sg13g2`, makes `build/netlist/bgr_core.spice`, and runs the 37 decks with `ngspice -b`, two at a time, each in its own folder under `build/studies/states/` beside a copy of the PDK's `.spiceinit`. Each folder keeps `ngspice.out`, `ngspice.err` and `figures.txt`. The script then lists every run that stopped early, with the time and device of the stop, and every run that found no operating point. It checks that every kick and step started from its `.op`, prints one row per run and then the operating points of the kicks. A stopped run is a result of this study, so the script does not fail on it. It fails if a run writes no figures or a transient does not start from its operating point. Two runs of it took 236 s and 260 s of wall time. Every figure below comes from this command.

## Results

### Drawn core power-up

The drawn core powers up at every signoff corner once the solver runs to the end. VREF settles between 1.1889 V and 1.2090 V, and PC and PB sit well inside the supply.

| Corner | VREF at 100 us, default (V) | gear (V) | 10 ns step (V) | VREF peak (V) | PC (V) | PB (V) |
|---|---|---|---|---|---|---|
| tt | stopped at 0.401 us | 1.1969 | 1.1969 | 1.4910 | 1.2505 | 2.2125 |
| ss_cold | stopped at 0.501 us | 1.1999 | 1.1999 | 1.5353 | 1.1922 | 1.8998 |
| ss_hot | stopped at 0.451 us | 1.2090 | 1.2090 | 1.4952 | 0.5640 | 1.8417 |
| ff_cold | 1.1908 | 1.1908 | 1.1908 | 1.4466 | 1.8112 | 2.5828 |
| ff_hot | stopped at 0.351 us | 1.1897 | 1.1897 | 1.3942 | 1.1173 | 2.5036 |
| ss_hot_bcs | 1.1889 | stopped at 0.507 us | 1.1889 | 1.4120 | 0.3791 | 1.7799 |

The peak, PC and PB columns are from the 10 ns runs. Wherever two settings reach 100 us they give the same VREF, PC and PB to four decimals, and the peak during the ramp differs by up to 0.04 V.

Every stop is ngspice's "Timestep too small" with a timestep of 6.25e-20 s during the supply ramp. The stops at tt, ss_hot and ff_hot and the gear stop at ss_hot_bcs name the Q1 unit (`xdut.x1.xq1_1`), and the stop at ss_cold names the Q3 unit (`xdut.x1.xq3_1`). The default setting stops at four of the six corners, gear fixes those four but stops at ss_hot_bcs, and only the 10 ns maximum step reaches 100 us at all six.

### Cascoded tail bias

With M12C put back, the core at ff_cold stays off under all three settings. All three runs reach 100 us.

| Figure at 100 us, cascode variant at ff_cold | default | gear | 10 ns step |
|---|---|---|---|
| VREF (V) | 6.87e-05 | 6.87e-05 | 6.87e-05 |
| VREF peak during the ramp (V) | 0.1266 | 0.1263 | 0.1263 |
| PC (V) | 3.2545 | 3.2545 | 3.2545 |
| PB (V) | 3.78e-08 | 3.71e-08 | 3.71e-08 |
| NB (V) | 0.2425 | 0.2425 | 0.2425 |

The start-up switch holds PB at 0 V, but PC sits 0.35 V below the 3.6 V supply, so no cascode has more than 0.35 V from source to gate. M12C then feeds NB too little to lift it above 0.24 V, M15 cannot pull PC down, and VREF ends at 0.069 mV. The drawn core, without M12C, reaches 1.1908 V at the same corner under every setting, with NB at 0.7054 V.

### Amplifier loads

The operating point without nodesets is the started state at every corner with the drawn loads. With the equal-density loads it is the started state at ss_cold and ss_hot_bcs, a state with VREF above 3 V at ff_cold and ff_hot, and no solution at tt and ss_hot, where gmin stepping, source stepping and the transient op all fail.

| Corner | Drawn loads, VREF at `.op` (V) | Equal loads, VREF at `.op` (V) |
|---|---|---|
| tt | 1.1969 | no operating point |
| ss_cold | 1.1999 | 1.2026 |
| ss_hot | 1.2090 | no operating point |
| ff_cold | 1.1908 | 3.3118 |
| ff_hot | 1.1897 | 3.1348 |
| ss_hot_bcs | 1.1889 | 1.1947 |

The kick pulls 200 uA out of PB for 2 us, which drives VREF up to between 2.70 V and 3.47 V. With the drawn loads VREF returns to its `.op` value at all six corners within 30 us. With the equal loads it returns where it started from the started state, and stays above 3 V at ff_cold and ff_hot. The equal-load runs at tt and ss_hot have no operating point to start from, so their kick did not run.

| Corner | Drawn peak (V) | Drawn end (V) | Equal peak (V) | Equal lowest (V) | Equal end (V) |
|---|---|---|---|---|---|
| tt | 3.1522 | 1.1969 | not run | not run | not run |
| ss_cold | 2.8939 | 1.1999 | 2.9070 | 1.1825 | 1.2026 |
| ss_hot | 2.7630 | 1.2090 | not run | not run | not run |
| ff_cold | 3.4654 | 1.1908 | 3.4720 | 3.2148 | 3.3358 |
| ff_hot | 3.3382 | 1.1897 | 3.3075 | 3.0612 | 3.0624 |
| ss_hot_bcs | 2.6995 | 1.1889 | 2.7149 | 1.1734 | 1.1947 |

The high state is a latch in the amplifier. M7 carries 46.43 uA at ff_cold and holds PL 18 mV above the tail node, so both input devices sit far in triode and the amplifier has no gain with which to pull PB back up. The drawn loads run M7 at half the current of M1 through the same size.

| Operating point | Drawn, ff_cold | Equal, ff_cold | Drawn, ff_hot | Equal, ff_hot |
|---|---|---|---|---|
| VREF (V) | 1.1908 | 3.3118 | 1.1897 | 3.1348 |
| PL (V) | 2.6903 | 1.2702 | 2.6914 | 1.2573 |
| TAIL (V) | 0.3966 | 1.2522 | 0.5164 | 1.2297 |
| M1 current (uA) | 4.41 | 40.96 | 7.53 | 36.76 |
| M7 current (uA) | 2.15 | 46.43 | 3.75 | 32.57 |
| M5 VDS - VDSAT (V) | 2.086 | -0.813 | 1.821 | -0.790 |
| M6 VDS - VDSAT (V) | 2.194 | -0.930 | 2.009 | -0.910 |

A supply step of 50 mV either way from the high state leaves the equal-load core latched at both corners.

| Corner and step | VREF at `.op` (V) | Peak (V) | Lowest (V) | End (V) |
|---|---|---|---|---|
| ff_cold, +50 mV | 3.3118 | 3.4595 | 3.2645 | 3.2866 |
| ff_cold, -50 mV | 3.3118 | 3.3598 | 3.1638 | 3.3273 |
| ff_hot, +50 mV | 3.1348 | 3.2509 | 3.1100 | 3.1240 |
| ff_hot, -50 mV | 3.1348 | 3.1447 | 3.0272 | 3.0744 |

Where both load sizes start, the equal loads put VREF 2.7 mV higher at ss_cold (1.2026 V against 1.1999 V) and 5.8 mV higher at ss_hot_bcs (1.1947 V against 1.1889 V). The study gives no started equal-load operating point at ff_cold, so it has no comparison there.

## Verdict

Both changes hold. With M12C in the tail-bias branch the core at ff_cold stays off with VREF at 0.069 mV and PC at 3.25 V, while the drawn core starts there and at every other signoff corner. With M7 and M8 at the current density of M1 the operating point at ff_cold and ff_hot is a latch at 3.31 V and 3.13 V that neither the kick nor a 50 mV supply step breaks, while the drawn loads start at every corner and return from the kick.

The plain power-up deck aborts at four of the six corners, so the start-up bench needs a solver setting of its own. In these runs a maximum step of 10 ns was the only one of the three settings that reached 100 us everywhere.

## Limits of the study

The decks are a study of the core's states and are never part of the signed-off block. They leave the following open:

- the cascode variant at any corner other than ff_cold
- the equal-load core at tt and ss_hot, where ngspice finds no operating point without nodesets, so it is not known whether those corners latch
- the uniqueness of the started state, since an operating point without nodesets finds one state and a single kick of 200 uA for 2 us is one disturbance
- slower ramps, such as the 1 ms ramp of the start-up bench, and power-ups of the equal-load core
- a start-up bench with a real start-up source, since the kick is an ideal current source
- mismatch, the extracted netlist and the `rshunt` and `reltol` options that the margin bench uses
- the input-referred offset of the load sizes, since the study compares VREF only

## Sized core

The tables above are from the first-cut sizes. The study was run again on the core that `gangmargin size` sized (commit f9f0043, whose sizes the later commits keep), in 197 s of wall time. The runner now takes the cascode variant's M12C from the size of M1C, and the equal loads at half the width of M1 at its length, so the edits follow the sizes.

| Corner | VREF at 100 us, 10 ns step (V) | default setting | VREF peak (V) | PC (V) | PB (V) |
|---|---|---|---|---|---|
| tt | 1.1990 | reaches 100 us | 1.7060 | 1.4651 | 2.1875 |
| ss_cold | 1.2016 | reaches 100 us | 1.7571 | 1.3467 | 1.8810 |
| ss_hot | 1.2120 | stopped at 0.600 us | 1.7071 | 0.8361 | 1.8076 |
| ff_cold | 1.1924 | reaches 100 us | 1.6736 | 1.9906 | 2.5631 |
| ff_hot | 1.1926 | reaches 100 us | 1.6125 | 1.4286 | 2.4679 |
| ss_hot_bcs | 1.1923 | stopped at 0.592 us | 1.5999 | 0.6693 | 1.7422 |

The sized core powers up at all six corners with the 10 ns step and with gear, to the same VREF. The default setting stops at ss_hot and ss_hot_bcs, both at the Q1 unit. The cascode variant still stays off at ff_cold, with VREF at 7.75e-05 V under all three settings. The kick returns the drawn core to its `.op` value at all six corners. With the equal loads the `.op` now starts at ss_cold, ss_hot, ff_cold and ss_hot_bcs, and finds no solution at tt and ff_hot, so the sized core no longer shows the latched state at ff_cold, but the equal loads still leave two corners without an operating point. The drawn loads stay at half the density of M1.

