# hbt_array characterisation

The bipolar array holds Q1, Q2 and Q3 of the bandgap core at n : 8n : n units of npn13G2 (Nx = 1 each), with n = 1 in this layout. The bench `benches/hbt.sp` forces 5 uA into the diode nodes D1 and D2 with the emitters E12 on ground, and 5 uA into Q3 with its collector and base tied, and prints the PTAT voltage dVBE = V(D1) - V(D2), its ratio to VT ln 8, and VBE of Q3.

Every figure below was produced by `signoff sim signoff/bgr.toml hbt` on the netlist that Magic extracted from the hbt_array layout. The mismatch rows come from the same command with `--corner tt --samples 40` and `--samples 300`.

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
| sigma of dVBE | 2.07 mV | 2.84 mV | 2.76 mV |
| sigma of VBE of Q3 | 2.54 mV | 2.69 mV | 2.60 mV |

The hand figures take a 10 % sigma of the saturation current per unit, so sigma of VBE is VT x 0.1 = 2.6 mV for one unit, and sigma of dVBE is 2.6 mV x sqrt(1 + 1/8). The 300-sample run agrees within 4 %. A 40-sample sigma is itself uncertain by about 11 %, so the 40-sample figure sits low by about two of its own standard errors.

The core multiplies dVBE by about R2/R1 = 7 at VREF, so the array alone gives about 20 mV of VREF sigma at n = 1, against the 6 mV stretch row. The unit count n must be chosen by the sizer, and sigma falls as 1/sqrt(n).
