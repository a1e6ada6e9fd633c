# Sizing study of bgr_core

Written by gangmargin size from design/bgr.spec.tcl. Run: gangmargin size at f17cb31, 271 corners matching '*', 919 ngspice runs (271 device sweeps, 1 resistor mismatch run, 45 temperature sweeps, 60 loop-gain and closed-loop runs, 271 op runs of the sized bgr_core, 271 area-scaling runs), 6 at a time on 6 cores, 304.1 s of wall time.

The sized core carries 12 : 96 : 12 HBT units and the common lift RC of 14 units, with R2, R3A and R3B fitted for the least worst box TC. At tt_typ_typ_3v3_27 VREF is 1.1849 V.

## Repair of the amplifier tail

Each option is drawn into the sized core and its tail margin is worked out by the hand model (VDS - VDSAT of M4, with the body effect of the pair) at every corner of the run. The area is the change of the layout estimate against no repair, and the sigma is the budget's VREF sigma for that option at 12 HBT units.

| Option | Drawn as | Tail margin at ss_bcs_bcs_3v0_125 (mV) | Least tail margin (mV) | Corner | Area (um2) | VREF sigma (mV) |
|---|---|---|---|---|---|---|
| No repair | Plain NMOS pair, no lift | -223.1 | -223.1 | ss_wcs_bcs_3v0_125 | 0 | 8.85 |
| Longer L on M5 and M6 | Pair at the longest length of the specification, same W/L, no lift | -223.1 | -223.1 | ss_wcs_bcs_3v0_125 | 7086 | 8.58 |
| Wider M4 | Tail pair M4 and M13 four times wider at the same current, no lift | -164.1 | -164.2 | ss_wcs_bcs_3v0_125 | 2700 | 8.85 |
| Separate lift RCA and RCB | One resistor of twice RC under each HBT | 102.3 | 101.2 | ss_bcs_bcs_3v0_27 | 2691 | 20.02 |
| Common lift RC | One resistor RC from the joined emitters to VSS | 102.3 | 101.2 | ss_bcs_bcs_3v0_27 | 1425 | 8.85 |
| Cascoded output mirror | Cascodes only, no lift | -223.1 | -223.1 | ss_wcs_bcs_3v0_125 | 1003 | 8.85 |

The options with a least tail margin of at least 50 mV repair the tail: Separate lift RCA and RCB, Common lift RC. Of those, the option "Common lift RC" has the least VREF sigma, so the schematic carries it. The cascodes stay as well, for the output impedance and PSRR that they give, not for the tail.

The two lifts differ in their offset terms. With d the split of the A and B branch currents and dR/R that of RCA against RCB, the loop equation gives dVREF = (I R2 + m VT) dI/I, with dI/I = (1/ln 8 + 1/2 + RC/R1) d - (RC/R1) dR/R for the separate lift and (1/ln 8 + 1/2) d for the common one. At the sized point (I = 5.000 uA, R1 = 10.97 kohm, R2 = 90.49 kohm, m = 1.1491, common RC = 38.39 kohm):

| Term | Separate lift | Common lift | Sigma of the split | Separate (mV) | Common (mV) |
|---|---|---|---|---|---|
| Mirror, dVREF/dd (V) | 3.848 | 0.473 | 0.450 % | 17.33 | 2.13 |
| Lift resistor, dVREF/d(dR/R) (V) | -3.375 | none | 0.153 % | 5.18 | 0 |

## Mismatch budget

The budget takes the kit's mismatch constants (per-instance npn13G2 area sigma 0.100, MOS threshold and current-factor coefficients from the thick-oxide mismatch library) and gm/ID from the EKV interpolation at each group's inversion level. One rppd unit has a relative sigma of 0.574 %, from 200 units in one run with the kit's mismatch models.

| Term | Formula | Sigma of VREF (mV) |
|---|---|---|
| hbt | VT sigma_area sqrt(1/n + 1/8n) (I R2 + m VT)/(I R1), with m VT sigma_area / sqrt(n) of Q3 | 7.02 |
| pair | sqrt(2) (sigma_VT,in (+) gm_load/gm_in sigma_VT,load) (I R2 + m VT)/(I R1) | 4.38 |
| mirror | (I R2 + m VT) sigma_I sqrt(1/ln^2 8 + (1 + 1/ln 8)^2 + 1) | 2.84 |
| resistor | I R2 sigma(R2/R1) (+) (m - 1) VBE3 sigma(R3A/R3B) | 1.38 |
| total | root sum of squares | 8.85 |

gm/ID of the budget against the simulated operating point at tt_typ_typ_3v3_27:

| Group | Hand gm/ID (1/V) | Simulated gm/ID (1/V) | Ratio |
|---|---|---|---|
| mirror | 4.66 | 4.31 | 1.081 |
| pair | 16.63 | 16.64 | 1.000 |
| load | 6.49 | 5.98 | 1.084 |

### Unit count and device areas

The budget weighs every HBT unit count of the specification against every area scale of the pair, load and mirror groups (W and L both times the scale). The area is a layout estimate: the hbt_array outline of the generator's grid rule, MOS gate area times 2.5, rppd units at their pitch with heads, the MIM plate at the largest CC candidate (CC is sized after the budget), 6000 um2 for the distributor, and 1.25 times the sum for routing. The table gives the least-area scales at each unit count that meet 6.00 mV, or the least sigma where none does.

| HBT units | Scales | VREF sigma (mV) | Largest term | hbt_array (um2) | Block estimate (um2) |
|---|---|---|---|---|---|
| 1 | mirror x2, pair x3 | 25.42 | hbt | 2521 | 38163 |
| 2 | mirror x2, pair x3 | 18.25 | hbt | 2925 | 38668 |
| 4 | mirror x2, pair x3 | 13.28 | hbt | 4717 | 40909 |
| 6 | mirror x2, pair x3 | 11.14 | hbt | 6337 | 42933 |
| 8 | mirror x2, pair x3 | 9.90 | hbt | 7465 | 44343 |
| 10 | mirror x2, pair x3 | 9.08 | hbt | 8875 | 46105 |
| 12 | mirror x2, pair x3 | 8.48 | hbt | 10215 | 47781 |
| 14 | mirror x2, pair x3 | 8.03 | hbt | 11838 | 49810 |
| 16 | mirror x2, pair x3 | 7.67 | hbt | 13392 | 51752 |
| 18 | mirror x2, pair x3 | 7.38 | hbt | 14310 | 52899 |
| 20 | mirror x2, pair x3 | 7.14 | hbt | 16111 | 55151 |
| 22 | mirror x2, pair x3 | 6.94 | hbt | 16994 | 56255 |
| 24 | mirror x2, pair x3 | 6.77 | hbt | 18019 | 57536 |
| 26 | mirror x2, pair x3 | 6.62 | hbt | 20033 | 60053 |
| 28 | mirror x2, pair x3 | 6.49 | hbt | 21023 | 61291 |
| 30 | mirror x2, pair x3 | 6.37 | hbt | 22154 | 62704 |

Chosen: 12 units with mirror x1, pair x2, 9.14 mV and 39328 um2 by the estimate. No candidate meets both targets, so the sigma target is given up and the area kept, because a trim can take out an offset later but not area. Inside 40000 um2 the least sigma is 9.14 mV.

### hbt_array at 12 units

The layout generator's plan of the array at the chosen count (`klayout -zz -r layout/hbt_array.py -rd plan_units=12`), with the dummy ring and the guard ring in the outline:

| Grid | Dummies | Width (um) | Height (um) | Area (um2) | Aspect | Q1 offset x, y (um) | Q2 offset x, y (um) | Q3 offset x, y (um) |
|---|---|---|---|---|---|---|---|---|
| 12 x 14 | 48 | 108.200 | 94.410 | 10215.16 | 1.1461 | 0.000, 0.000 | 0.000, 0.000 | 0.000, 0.000 |

### Budget against a mismatch run

The run `signoff sim signoff/bgr.toml op --schematic --corner tt` on the schematic of this core gave a VREF sigma of 8.60 mV over 40 samples, against 8.85 mV from the budget, a ratio of 1.03. A 40-sample sigma is itself uncertain by about 11 %.

## Zero-TC fit

R2, R3A and R3B are fitted on the core netlist whose resistors are series chains of the rppd unit, from temperature sweeps of -40 to 125 C in 5 C steps at the signoff corners. Each pass steps R2, R3A and R3B once, fits VREF at every point as linear in R2, R3A/R3B and 1/R3B, and takes the counts with the least worst box TC that keep VREF at tt_typ_typ_3v3_27 within the window of the target; the choice is then simulated.

| Pass | R2, R3A, R3B | Worst TC simulated (ppm/C) | Chosen | Worst TC predicted (ppm/C) | Worst TC of the choice, simulated (ppm/C) |
|---|---|---|---|---|---|
| 1 | 34, 29, 161 | 35.56 | 33, 34, 228 | 19.77 | 21.66 |
| 2 | 33, 34, 228 | 21.66 | 33, 22, 138 | 20.07 | 26.48 |

Fitted: 33, 34, 228 units.

| Corner | VREF at 27 C (V) | Least (V) | Most (V) | Box TC (ppm/C) |
|---|---|---|---|---|
| ss_bcs_bcs_3v0_125 | 1.1806 | 1.1770 | 1.1807 | 18.9 |
| ss_wcs_wcs_3v0_m40 | 1.1916 | 1.1883 | 1.1926 | 21.7 |
| ss_wcs_wcs_3v0_125 | 1.1916 | 1.1883 | 1.1926 | 21.7 |
| ff_bcs_bcs_3v6_m40 | 1.1806 | 1.1772 | 1.1808 | 18.6 |
| ff_bcs_bcs_3v6_125 | 1.1806 | 1.1772 | 1.1808 | 18.6 |
| tt_typ_typ_3v3_27 | 1.1849 | 1.1831 | 1.1849 | 9.0 |

### HBT and resistor corner pairs

At tt MOS, 3.3 V, with the fitted counts. A pair over 40.0 ppm/C stands as a study:crossings row on signoff/pending.

| HBT | RES | VREF at 27 C (V) | Box TC (ppm/C) | Over the limit |
|---|---|---|---|---|
| typ | typ | 1.1849 | 9.0 | no |
| typ | bcs | 1.1879 | 12.5 | no |
| typ | wcs | 1.1821 | 13.9 | no |
| bcs | typ | 1.1776 | 25.7 | no |
| bcs | bcs | 1.1807 | 18.6 | no |
| bcs | wcs | 1.1749 | 32.9 | no |
| wcs | typ | 1.1944 | 29.8 | no |
| wcs | bcs | 1.1974 | 38.5 | no |
| wcs | wcs | 1.1917 | 21.9 | no |

## Loop stability

The loop is broken at PB by a Tian probe at each signoff corner, for each square CC side of the specification. CC takes the least side whose worst phase margin is at least 50 degrees, the 45 degrees of the rule plus the guard. The hand UGF is gm of the input times gm of the mirror times R1 over 2 pi times the capacitance on PB.

| CC (um) | ss_bcs_bcs_3v0_125 | ss_wcs_wcs_3v0_m40 | ss_wcs_wcs_3v0_125 | ff_bcs_bcs_3v6_m40 | ff_bcs_bcs_3v6_125 | tt_typ_typ_3v3_27 | Worst |
|---|---|---|---|---|---|---|---|
| 14 | 6.44 | 6.83 | 6.19 | 3.83 | 3.36 | 4.34 | 3.36 |
| 18 | 16.72 | 18.25 | 17.29 | 14.15 | 13.35 | 15.07 | 13.35 |
| 22 | 26.52 | 28.97 | 27.73 | 24.17 | 23.14 | 25.33 | 23.14 |
| 26 | 35.48 | 38.32 | 37.01 | 33.24 | 32.10 | 34.61 | 32.10 |
| 30 | 43.28 | 46.35 | 45.00 | 41.28 | 40.05 | 42.64 | 40.05 |
| 36 | 52.86 | 55.84 | 54.65 | 51.16 | 49.97 | 52.49 | 49.97 |
| 40 | 57.98 | 60.80 | 59.68 | 56.44 | 55.38 | 57.75 | 55.38 |
| 44 | 62.28 | 64.91 | 63.87 | 60.86 | 59.88 | 62.07 | 59.88 |
| 50 | 67.39 | 69.69 | 68.82 | 66.20 | 65.36 | 67.29 | 65.36 |

Chosen: CC of 40 um, worst phase margin 55.38 degrees at ff_bcs_bcs_3v6_125. At tt_typ_typ_3v3_27 the UGF is 498.2 kHz against 519.0 kHz by hand.

## Margins of the sized core

Least VDS - VDSAT of every MOS device outside the start-up switches, from the op runs of this sizing run.

| Corner | Least margin (mV) | Device |
|---|---|---|
| ss_bcs_bcs_3v0_125 | 105.70 | M4 |
| ss_wcs_wcs_3v0_m40 | 131.94 | M4 |
| ss_wcs_wcs_3v0_125 | 137.41 | M4 |
| ff_bcs_bcs_3v6_m40 | 193.03 | M4 |
| ff_bcs_bcs_3v6_125 | 186.56 | M4 |
| tt_typ_typ_3v3_27 | 160.23 | M4 |

Over all 271 corners of the run the least is 105.70 mV, in M4 at ss_bcs_bcs_3v0_125.

