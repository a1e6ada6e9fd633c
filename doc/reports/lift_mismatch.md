# Lift resistor mismatch in the bgr core

The bgr core runs three PTAT branches of about 5 uA from a PMOS mirror. Branch A feeds Q1 (one npn13G2 unit), branch B feeds R1 and Q2 (eight units), and the output branch feeds R2 and Q3 with its VBE multiplier (R3A, R3B). The amplifier holds its two inputs equal, and its inputs are lifted by about 0.35 V above VBE to give its tail enough headroom at the hot corner. This report compares two ways to make that lift:

| Variant | Lift | Amplifier inputs |
|---|---|---|
| separate | RCA in branch A and RCB in branch B, 70 kohm each | AH and BH, above the lift resistors |
| common | one RC of 35 kohm from the joined emitters of Q1 and Q2 (node e12) to ground, carrying both branch currents | A and B, directly |

The case against the separate variant says that a mirror mismatch d between the branch A and B currents moves VREF by about 2.8 V x d, that an RCA/RCB mismatch dR/R adds about 2.45 V x dR/R, and that the common variant cuts the mirror term to about 0.56 V x d with no lift mismatch left. The study below checks those three slopes.

## Study decks

Both decks are schematic-level ngspice decks with the PDK's npn13G2 and rppd models at typical corner (`hbt_typ`, `res_typ`) and 27 C. The amplifier and the mirror are ideal. A VCVS with a gain of 1e6 turns the input difference into a control voltage, and three B-sources make the branch currents I(1 + d/2), I(1 - d/2) and I from it, so the loop sets I itself. Because zero current also solves the loop, the decks start every core node near its 27 C value with `.nodeset`. The temperature runs step out from 27 C in 1 K steps for the same reason.

| File | Contents |
|---|---|
| `design/studies/lift/separate_lift.sp` | separate variant, d sweep, RCB steps, temperature sweeps |
| `design/studies/lift/common_lift.sp` | common variant, d sweep, temperature sweeps |
| `design/studies/lift/run_lift.sh` | runs both decks, checks the loops, prints the table |

Every resistor is rppd at w = 0.5 um with no bends. The two variants share R1, R2, R3A and R3B. RC is two RCA segments in parallel, so the lift is the same in both variants.

| Resistor | Length (um) | Target |
|---|---|---|
| R1 | 21 | 10.8 kohm |
| RCA, RCB | 137.6 | 70 kohm |
| RC | 137.6, two in parallel | 35 kohm |
| R2 | 148 | 75 kohm |
| R3A | 590.4 | 300 kohm |
| R3B | 3938 | 2 Mohm |

## Running the study

Run the script from any directory:

```
design/studies/lift/run_lift.sh
```

It sets `PDK_ROOT=/opt/pdk` and `PDK=ihp-sg13g2`, runs each deck with `ngspice -b` in its own folder under `build/studies/lift/` beside a copy of the PDK's `.spiceinit`, and writes `ngspice.out` and `figures.txt` there. It stops with an error if any run has fallen into the zero-current state or a temperature sweep has not reached its end. Every figure below comes from this command.

## Results

The mismatch slopes are central differences over d = -1 %, 0, +1 % and over RCB lengthened and shortened by 1 %. The 1 % length step changes RCB by 0.998 % (69316 ohm, 70015 ohm, 70714 ohm) because of the head resistance, and the slope is taken against the measured resistance.

| Figure | separate | common | case |
|---|---|---|---|
| VREF at d = 0 (V) | 1.1991 | 1.1991 | near 1.2 |
| VREF at d = -1 %, +1 % (V) | 1.1697, 1.2327 | 1.1950, 1.2032 | |
| VREF at RCB -1 %, +1 % (V) | 1.2281, 1.1735 | | |
| dVREF/dd (V) | 3.15 | 0.412 | 2.8 (separate), 0.56 (common) |
| dVREF/d(dR/R) (V) | -2.73 | none | 2.45 |
| ratio of dVREF/dd, separate to common | 7.6 | | 5.0 |
| dVREF/dd x 0.2 % (mV) | 6.3 | 0.82 | 5.7 (separate), 1.1 (common) |

Against the case, the simulated slopes are 1.12 times the hand number for the mirror term of the separate variant, 1.12 times for the lift mismatch term and 0.74 times for the mirror term of the common variant. Note that VREF is not linear in d in the separate variant (-29.4 mV at -1 %, +33.6 mV at +1 %), because a 1 % mismatch already moves I by about 7 %.

The slopes follow from the loop equation. With dI/I the change of the loop current, dVREF = (I R2 + (1 + R3A/R3B) VT) dI/I, which is about 0.41 V x dI/I here. In the separate variant dI/I = (1/ln 8 + 1/2 + RC/R1) d - (RC/R1) dR/R with RC/R1 = 6.5, and in the common variant dI/I = (1/ln 8 + 1/2) d. This gives 3.1 V, 2.7 V and 0.40 V, close to the simulated slopes. The case's 0.56 V for the common variant is 36 % high, which errs on the safe side.

The operating point is the same in both variants at every temperature, to within 0.1 mV. The input common mode is the amplifier input voltage (AH and BH in the separate variant, A and B in the common one).

| Temperature | I (uA) | Lift (V) | Input common mode (V) | VREF (V) |
|---|---|---|---|---|
| -40 C | 3.956 | 0.274 | 1.0593 | 1.1960 |
| 27 C | 5.106 | 0.357 | 1.0661 | 1.1991 |
| 125 C | 6.757 | 0.483 | 1.0731 | 1.2006 |

At 27 C the input common mode is VBE (0.709 V) plus the lift. Because the lift is PTAT, it grows by 0.21 V from -40 C to 125 C while VBE falls, and the common mode stays within 1.06 V to 1.07 V in both variants.

## Verdict

The case holds. The simulated slopes are 1.12, 1.12 and 0.74 times the three hand numbers, so no factor of 2 appears in either direction. Moving the lift to one common RC from the joined emitters to ground cuts the VREF sensitivity to mirror mismatch by a factor of 7.6 (from 3.15 V to 0.41 V per unit d), removes the lift mismatch term of -2.73 V per unit dR/R entirely, and leaves VREF, the loop current and the amplifier input common mode unchanged from -40 C to 125 C.

## Limits of the study

The decks are a study of the lift alone and are never part of the signed-off block. You should not read them as an estimate of sigma of VREF, because the following are not in them:

- amplifier offset and finite amplifier gain (an input offset adds to I R1 in the same way in both variants, so it favours neither)
- area and IS mismatch of Q1, Q2 and Q3
- the output mirror device M3 and its mismatch to the core branches, and any mirror output resistance or supply dependence
- mismatch of R1, R2, R3A and R3B, and the statistical models of the PDK
- process corners other than typical, so the input common mode at the `ss_hot_bcs` corner, where the amplifier tail is tightest, is still open
- the start-up circuit, since the decks start the loop from nodesets
- wiring resistance at node e12 in the common variant
