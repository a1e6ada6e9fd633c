# res_array layout

The resistor array holds the five resistors of the core as chains of one rppd unit, 1 um wide and 10.4 um long: R1 with 4 units, RC 14, R2 33, R3A 34 and R3B 228, 313 in all. `layout/res_array.py` draws them from the netlist of the committed schematic. The figures below come from `make build/gds/res_array.gds` (the place file `build/gds/res_array.place.txt`), from `signoff run signoff/bgr.toml` and from the tests `res_layout-*` in `tests/res_layout.test`, each in the CI run at ffa031c.

## Pattern

The units stand in 7 rows of 45, with a dummy at both ends of every row, at a pitch of 1.82 um across and 15.32 to 17.18 um between rows. The top row is printed first, and each letter is one unit.

| Letter | Resistor | Units |
|---|---|---|
| 1 | R1 | 4 |
| C | RC | 14 |
| 2 | R2 | 33 |
| A | R3A | 34 |
| B | R3B | 228 |
| D | dummy, both heads on VSS | 16 |

```
row 6  DAABBBBBBBBBBBB22BAABBBBCCBBBBBBB22AABBBBBBBBDD
row 5  DBBBB22BBBBBBBBCCAABBBBB22BBBBBBBB11AABBBBBB22D
row 4  DBBBAAB22BBBBBBBBBBBBAABBBB22BBBBBBBCCBAABBBBBD
row 3  DBBCBBBBBBBB22ABBBBBBBB2BBBBBBBBA22BBBBBBBBCBBD
row 2  DBBBBBAABCCBBBBBBB22BBBBAABBBBBBBBBBBB22BAABBBD
row 1  D22BBBBBBAA11BBBBBBBB22BBBBBAACCBBBBBBBB22BBBBD
row 0  DDBBBBBBBBAA22BBBBBBBCCBBBBAAB22BBBBBBBBBBBBAAD
```

Read along the rows back and forth (row 0 left to right, row 1 right to left, and so on), the pattern is the same from both ends, so row 6 is row 0 turned through the centre. The centre unit of row 3 is R2's odd unit. The grid has 315 places for the 313 units, and the two spare places, at the start of row 0 and the end of row 6, are dummies beside the row-end dummies.

## Centroids

Each offset is the centroid of a resistor's unit centres from the centre unit, and each spread is the rms distance of its units from that centre.

| Resistor | Offset x (um) | Offset y (um) | Spread x (um) | Spread y (um) |
|---|---|---|---|---|
| R1 | 0.000 | 0.000 | 20.950 | 32.500 |
| RC | 0.000 | 0.000 | 20.441 | 32.769 |
| R2 | 0.000 | 0.000 | 22.934 | 32.236 |
| R3A | 0.000 | 0.000 | 24.262 | 34.673 |
| R3B | 0.000 | 0.000 | 23.676 | 32.377 |

The pairs that set VREF, R2 with R1, R3A with R3B and RC with R1, therefore share one centroid, and their spreads differ by less than 2 um across and 2.3 um up. A linear gradient of sheet resistance across the array leaves every ratio unchanged. The three-row case of test `res_layout-hand` holds the offsets and spreads of the place file to a calculation by hand.

## Area and wiring

The outline is 87.72 x 118.66 um, 10409 um2 (item res_array.area_um2), against the 9,000 um2 of the plan's floorplan. The eight channels, from below row 0 to above row 6, hold 3, 7, 5, 8, 8, 5, 7 and 3 Metal2 tracks. Each channel is as high as the fuller of itself and its mirror through the centre, so that the rows stay symmetric. Magic extracts 984.4 fF of wiring capacitance and 617 wire resistors (item res_array.wiring_fF, with `parasitics = "rc"`).

signoff's drc, lvs and pex pass on the cell. LVS matches 313 devices and 7 ports, because netgen drops the 16 dummies whose heads are both on VSS. The rule `rules/res_units.py` finds 329 units, 16 of them dummies, and matches every resistor's count and unit size with `design/sizes.tcl`.

## R1 by hand

The kit's rppd model takes 260 ohm/sq at tt and an effective width of the drawn width plus 12 nm (6 nm in the subcircuit and 6 nm of the model's xw). One unit is therefore 10.4 / 1.012 = 10.277 squares, or 2671.9 ohm, plus two heads of 35e-6 ohm m / 1 um = 35 ohm each, 2741.9 ohm in all. An extracted netlist sets postsim=1, which takes 4.5 ohm off each head because the extractor adds the contacts itself, so an extracted unit is 2732.9 ohm.

| R1 at tt, 27 C | By hand | Simulated |
|---|---|---|
| Schematic, 4 units | 10967.8 ohm | 10967.8 ohm |
| Extracted, 4 units alone | 10931.7 ohm | |
| Extracted, with wiring | | 11086.5 ohm |

The extracted R1 lies 154.8 ohm (1.42 %) above its four units. Magic's typical style gives 9 ohm for each Via1 and Via2 cut and 88 mohm/sq for Metal2 and Metal3. R1's path crosses eight vias (72 ohm). Its Metal3 trunks are 84.3 um (B), 35.2 um (D2) and 49.1 um (the joint between its two segments) at 0.6 um, and the joint's Metal2 track is 43.8 um at 0.31 um, which gives 37.1 ohm. The Metal1 stubs and straps add about 6 ohm. That is 115 ohm by hand, and the 40 ohm that is left is 5.0 ohm for each of the eight heads, which is what Magic's 15 ohm per poly contact cut would give for three cuts in the PCell's 0.86 um contact bar.

## Resistors after extraction

Test `res_layout-wiring` measures every resistor of the schematic and of the extracted array at tt from one end to the other.

| Resistor | Units | Schematic (ohm) | Extracted (ohm) | Change | Wiring per unit (ohm) |
|---|---|---|---|---|---|
| R1 | 4 | 10967.8 | 11086.5 | +1.08 % | 38.7 |
| RC | 14 | 38387.2 | 38761.3 | +0.97 % | 35.7 |
| R2 | 33 | 90484.1 | 91070.9 | +0.65 % | 26.8 |
| R3A | 34 | 93226.0 | 93873.4 | +0.69 % | 28.0 |
| R3B | 228 | 625161.8 | 626450.7 | +0.21 % | 14.7 |

The wiring adds most to the short resistors, because every resistor pays for its two port trunks and for one joint between segments whatever its length, and R3B's long runs need few joints. R2/R1 falls by 0.43 % and R3A/R3B rises by 0.48 %. With the plan's estimate of about 7.5 ppm/C of box TC for each percent of R2, that is about 3 ppm/C, and VREF moves by about -1.7 mV through R2/R1. These shifts are judged by the vref and tc rows once bgr_core is laid out, and the fit on the schematic does not see them.
