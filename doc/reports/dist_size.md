# Sizing of bias_dist

Written by gangmargin size from design/bias_dist.spec.tcl. Run: gangmargin size at f17cb31, 271 corners matching '*', 873 ngspice runs (271 device sweeps, 0 temperature sweeps, 60 loop-gain and closed-loop runs, 271 op runs of the sized bias_dist, 271 area-scaling runs), 6 at a time on 6 cores, 117.5 s of wall time.

## Device models at tt_typ_typ_3v3_27

| Model | L (um) | VT0 (V) | gamma (V^0.5) | phi (V) | n | Is per square (nA) | theta (1/V) | Saturation factor |
|---|---|---|---|---|---|---|---|---|
| sg13_hv_pmos | 10 | 0.6503 | 1.0077 | 1.043 | 1.501 | 89.44 | 0.231 | 0.882 |
| sg13_hv_pmos | 5 | 0.6500 | 1.0095 | 1.044 | 1.507 | 92.52 | 0.253 | 0.884 |
| sg13_hv_nmos | 4 | 0.5556 | 0.6331 | 0.923 | 1.342 | 196.81 | 0.000 | 0.896 |
| sg13_hv_nmos | 5 | 0.5514 | 0.6363 | 0.922 | 1.341 | 192.67 | 0.000 | 0.895 |
| sg13_hv_nmos | 2 | 0.5749 | 0.6128 | 0.913 | 1.338 | 214.21 | 0.000 | 0.898 |
| sg13_hv_nmos | 10 | 0.5428 | 0.6435 | 0.923 | 1.340 | 183.77 | 0.000 | 0.892 |

One rppd unit: 2742.0 ohm.

## Sizes

| Device | W (um) | L (um) | ng | Current at tt_typ_typ_3v3_27 (uA) |
|---|---|---|---|---|
| MPD | 18.4 | 10 | 4 | 4.95 |
| MPR | 18.4 | 10 | 4 | 4.95 |
| MPB | 7.4 | 10 | 2 | 1.98 |
| MF | 9.2 | 2 | 2 | 4.95 |
| ML1 | 4.5 | 5 | 1 | 2.475 |
| ML2 | 4.5 | 5 | 1 | 2.475 |
| MI1 | 10.1 | 4 | 3 | 2.475 |
| MI2 | 10.1 | 4 | 3 | 2.475 |
| MT | 85.6 | 5 | 18 | 4.95 |
| MRC | 66 | 2 | 14 | 4.95 |
| MR | 85.6 | 5 | 18 | 4.95 |
| MCB | 5.4 | 10 | 2 | 1.98 |
| MOC0 | 132 | 2 | 27 | 9.9 |
| MO0 | 171.3 | 5 | 35 | 9.9 |
| MOC1 | 132 | 2 | 27 | 9.9 |
| MO1 | 171.3 | 5 | 35 | 9.9 |
| MOC2 | 132 | 2 | 27 | 9.9 |
| MO2 | 171.3 | 5 | 35 | 9.9 |
| MOC3 | 132 | 2 | 27 | 9.9 |
| MO3 | 171.3 | 5 | 35 | 9.9 |
| MOC4 | 132 | 2 | 27 | 9.9 |
| MO4 | 171.3 | 5 | 35 | 9.9 |
| MOC5 | 132 | 2 | 27 | 9.9 |
| MO5 | 171.3 | 5 | 35 | 9.9 |
| MOC6 | 132 | 2 | 27 | 9.9 |
| MO6 | 171.3 | 5 | 35 | 9.9 |
| MOC7 | 132 | 2 | 27 | 9.9 |
| MO7 | 171.3 | 5 | 35 | 9.9 |
| MSP | 1 | 5 | 1 | 0.0 |
| MSN | 0.3 | 20 | 1 | 0.0 |
| MSK | 1 | 4 | 1 | 0.0 |
| CD | 12 | 12 | - | - |

The MOS gates take 10607 um2.

## Stacks at every corner

Spare is room less need; a saturated device needs its VDSAT and the margin. Errors are hand against simulated, for each branch's whole need and each node that a follower or a gate places. Stacks of drops alone, and stacks under a current-driven input, are left out of the least spares.

| Corner | Least spare, simulated (mV) | Stack | Least spare, hand (mV) | Largest need error (%) | Branch | Largest node error (%) | Node |
|---|---|---|---|---|---|---|---|
| tt_typ_typ_3v0_m40 | 30.4 | out0 NO0-VSS | 24.6 | 4.3 | amplifier_b | 1.7 | NR |
| tt_typ_typ_3v0_27 | 27.5 | out0 NO0-VSS | 17.3 | 2.5 | amplifier_b | 4.7 | NR |
| tt_typ_typ_3v0_125 | 29.1 | out0 NO0-VSS | 18.9 | 4.7 | reference | 5.0 | NR |
| tt_typ_typ_3v6_m40 | 30.5 | out0 NO0-VSS | 24.6 | 4.3 | amplifier_b | 1.8 | NR |
| tt_typ_typ_3v6_27 | 27.6 | out0 NO0-VSS | 17.3 | 2.4 | amplifier_b | 4.7 | NR |
| tt_typ_typ_3v6_125 | 29.2 | out0 NO0-VSS | 18.9 | 4.7 | reference | 5.0 | NR |
| tt_typ_bcs_3v0_m40 | 35.9 | out0 NO0-VSS | 30.9 | 4.4 | amplifier_b | 1.1 | TAIL |
| tt_typ_bcs_3v0_27 | 33.7 | out0 NO0-VSS | 23.2 | 2.5 | amplifier_b | 4.4 | NR |
| tt_typ_bcs_3v0_125 | 36.6 | out0 NO0-VSS | 24.9 | 5.0 | reference | 5.3 | NR |
| tt_typ_bcs_3v6_m40 | 36.0 | out0 NO0-VSS | 30.9 | 4.4 | amplifier_b | 1.1 | NR |
| tt_typ_bcs_3v6_27 | 33.8 | out0 NO0-VSS | 23.2 | 2.5 | amplifier_b | 4.5 | NR |
| tt_typ_bcs_3v6_125 | 36.7 | out0 NO0-VSS | 24.9 | 5.0 | reference | 5.3 | NR |
| tt_typ_wcs_3v0_m40 | 25.5 | out0 NO0-VSS | 19.3 | 4.2 | amplifier_b | 2.3 | NR |
| tt_typ_wcs_3v0_27 | 22.0 | out0 NO0-VSS | 12.3 | 2.4 | amplifier_b | 4.8 | NR |
| tt_typ_wcs_3v0_125 | 22.6 | out0 NO0-VSS | 13.8 | 4.5 | reference | 4.7 | NR |
| tt_typ_wcs_3v6_m40 | 25.6 | out0 NO0-VSS | 19.3 | 4.2 | amplifier_b | 2.3 | NR |
| tt_typ_wcs_3v6_27 | 22.1 | out0 NO0-VSS | 12.3 | 2.4 | amplifier_b | 4.9 | NR |
| tt_typ_wcs_3v6_125 | 22.7 | out0 NO0-VSS | 13.8 | 4.5 | reference | 4.7 | NR |
| tt_bcs_typ_3v0_m40 | 30.4 | out0 NO0-VSS | 24.6 | 4.3 | amplifier_b | 1.7 | NR |
| tt_bcs_typ_3v0_27 | 27.5 | out0 NO0-VSS | 17.3 | 2.5 | amplifier_b | 4.7 | NR |
| tt_bcs_typ_3v0_125 | 29.1 | out0 NO0-VSS | 18.9 | 4.7 | reference | 5.0 | NR |
| tt_bcs_typ_3v6_m40 | 30.5 | out0 NO0-VSS | 24.6 | 4.3 | amplifier_b | 1.8 | NR |
| tt_bcs_typ_3v6_27 | 27.6 | out0 NO0-VSS | 17.3 | 2.4 | amplifier_b | 4.7 | NR |
| tt_bcs_typ_3v6_125 | 29.2 | out0 NO0-VSS | 18.9 | 4.7 | reference | 5.0 | NR |
| tt_bcs_bcs_3v0_m40 | 35.9 | out0 NO0-VSS | 30.9 | 4.4 | amplifier_b | 1.1 | TAIL |
| tt_bcs_bcs_3v0_27 | 33.7 | out0 NO0-VSS | 23.2 | 2.5 | amplifier_b | 4.4 | NR |
| tt_bcs_bcs_3v0_125 | 36.6 | out0 NO0-VSS | 24.9 | 5.0 | reference | 5.3 | NR |
| tt_bcs_bcs_3v6_m40 | 36.0 | out0 NO0-VSS | 30.9 | 4.4 | amplifier_b | 1.1 | NR |
| tt_bcs_bcs_3v6_27 | 33.8 | out0 NO0-VSS | 23.2 | 2.5 | amplifier_b | 4.5 | NR |
| tt_bcs_bcs_3v6_125 | 36.7 | out0 NO0-VSS | 24.9 | 5.0 | reference | 5.3 | NR |
| tt_bcs_wcs_3v0_m40 | 25.5 | out0 NO0-VSS | 19.3 | 4.2 | amplifier_b | 2.3 | NR |
| tt_bcs_wcs_3v0_27 | 22.0 | out0 NO0-VSS | 12.3 | 2.4 | amplifier_b | 4.8 | NR |
| tt_bcs_wcs_3v0_125 | 22.6 | out0 NO0-VSS | 13.8 | 4.5 | reference | 4.7 | NR |
| tt_bcs_wcs_3v6_m40 | 25.6 | out0 NO0-VSS | 19.3 | 4.2 | amplifier_b | 2.3 | NR |
| tt_bcs_wcs_3v6_27 | 22.1 | out0 NO0-VSS | 12.3 | 2.4 | amplifier_b | 4.9 | NR |
| tt_bcs_wcs_3v6_125 | 22.7 | out0 NO0-VSS | 13.8 | 4.5 | reference | 4.7 | NR |
| tt_wcs_typ_3v0_m40 | 30.4 | out0 NO0-VSS | 24.6 | 4.3 | amplifier_b | 1.7 | NR |
| tt_wcs_typ_3v0_27 | 27.5 | out0 NO0-VSS | 17.3 | 2.5 | amplifier_b | 4.7 | NR |
| tt_wcs_typ_3v0_125 | 29.1 | out0 NO0-VSS | 18.9 | 4.7 | reference | 5.0 | NR |
| tt_wcs_typ_3v6_m40 | 30.5 | out0 NO0-VSS | 24.6 | 4.3 | amplifier_b | 1.8 | NR |
| tt_wcs_typ_3v6_27 | 27.6 | out0 NO0-VSS | 17.3 | 2.4 | amplifier_b | 4.7 | NR |
| tt_wcs_typ_3v6_125 | 29.2 | out0 NO0-VSS | 18.9 | 4.7 | reference | 5.0 | NR |
| tt_wcs_bcs_3v0_m40 | 35.9 | out0 NO0-VSS | 30.9 | 4.4 | amplifier_b | 1.1 | TAIL |
| tt_wcs_bcs_3v0_27 | 33.7 | out0 NO0-VSS | 23.2 | 2.5 | amplifier_b | 4.4 | NR |
| tt_wcs_bcs_3v0_125 | 36.6 | out0 NO0-VSS | 24.9 | 5.0 | reference | 5.3 | NR |
| tt_wcs_bcs_3v6_m40 | 36.0 | out0 NO0-VSS | 30.9 | 4.4 | amplifier_b | 1.1 | NR |
| tt_wcs_bcs_3v6_27 | 33.8 | out0 NO0-VSS | 23.2 | 2.5 | amplifier_b | 4.5 | NR |
| tt_wcs_bcs_3v6_125 | 36.7 | out0 NO0-VSS | 24.9 | 5.0 | reference | 5.3 | NR |
| tt_wcs_wcs_3v0_m40 | 25.5 | out0 NO0-VSS | 19.3 | 4.2 | amplifier_b | 2.3 | NR |
| tt_wcs_wcs_3v0_27 | 22.0 | out0 NO0-VSS | 12.3 | 2.4 | amplifier_b | 4.8 | NR |
| tt_wcs_wcs_3v0_125 | 22.6 | out0 NO0-VSS | 13.8 | 4.5 | reference | 4.7 | NR |
| tt_wcs_wcs_3v6_m40 | 25.6 | out0 NO0-VSS | 19.3 | 4.2 | amplifier_b | 2.3 | NR |
| tt_wcs_wcs_3v6_27 | 22.1 | out0 NO0-VSS | 12.3 | 2.4 | amplifier_b | 4.9 | NR |
| tt_wcs_wcs_3v6_125 | 22.7 | out0 NO0-VSS | 13.8 | 4.5 | reference | 4.7 | NR |
| ss_typ_typ_3v0_m40 | 33.6 | out0 NO0-VSS | 27.6 | 4.5 | amplifier_b | 1.8 | NR |
| ss_typ_typ_3v0_27 | 30.8 | out0 NO0-VSS | 20.3 | 2.6 | amplifier_b | 4.7 | NR |
| ss_typ_typ_3v0_125 | 32.8 | out0 NO0-VSS | 22.1 | 4.5 | reference | 5.1 | NR |
| ss_typ_typ_3v6_m40 | 33.7 | out0 NO0-VSS | 27.6 | 4.4 | amplifier_b | 1.8 | NR |
| ss_typ_typ_3v6_27 | 30.9 | out0 NO0-VSS | 20.3 | 2.6 | amplifier_b | 4.8 | NR |
| ss_typ_typ_3v6_125 | 32.9 | out0 NO0-VSS | 22.1 | 4.5 | reference | 5.1 | NR |
| ss_typ_bcs_3v0_m40 | 39.2 | out0 NO0-VSS | 34.0 | 4.6 | amplifier_b | 1.3 | TAIL |
| ss_typ_bcs_3v0_27 | 37.2 | out0 NO0-VSS | 26.4 | 2.6 | amplifier_b | 4.5 | NR |
| ss_typ_bcs_3v0_125 | 40.4 | out0 NO0-VSS | 28.4 | 4.7 | reference | 5.3 | NR |
| ss_typ_bcs_3v6_m40 | 39.3 | out0 NO0-VSS | 34.0 | 4.5 | amplifier_b | 1.2 | NR |
| ss_typ_bcs_3v6_27 | 37.3 | out0 NO0-VSS | 26.4 | 2.6 | amplifier_b | 4.5 | NR |
| ss_typ_bcs_3v6_125 | 40.6 | out0 NO0-VSS | 28.4 | 4.8 | reference | 5.4 | NR |
| ss_typ_wcs_3v0_m40 | 28.6 | out0 NO0-VSS | 22.2 | 4.4 | amplifier_b | 2.3 | NR |
| ss_typ_wcs_3v0_27 | 25.2 | out0 NO0-VSS | 15.1 | 2.5 | amplifier_b | 4.9 | NR |
| ss_typ_wcs_3v0_125 | 26.1 | out0 NO0-VSS | 16.8 | 4.3 | reference | 4.8 | NR |
| ss_typ_wcs_3v6_m40 | 28.7 | out0 NO0-VSS | 22.2 | 4.3 | amplifier_b | 2.4 | NR |
| ss_typ_wcs_3v6_27 | 25.3 | out0 NO0-VSS | 15.1 | 2.5 | amplifier_b | 4.9 | NR |
| ss_typ_wcs_3v6_125 | 26.3 | out0 NO0-VSS | 16.8 | 4.3 | reference | 4.9 | NR |
| ss_bcs_typ_3v0_m40 | 33.6 | out0 NO0-VSS | 27.6 | 4.5 | amplifier_b | 1.8 | NR |
| ss_bcs_typ_3v0_27 | 30.8 | out0 NO0-VSS | 20.3 | 2.6 | amplifier_b | 4.7 | NR |
| ss_bcs_typ_3v0_125 | 32.8 | out0 NO0-VSS | 22.1 | 4.5 | reference | 5.1 | NR |
| ss_bcs_typ_3v6_m40 | 33.7 | out0 NO0-VSS | 27.6 | 4.4 | amplifier_b | 1.8 | NR |
| ss_bcs_typ_3v6_27 | 30.9 | out0 NO0-VSS | 20.3 | 2.6 | amplifier_b | 4.8 | NR |
| ss_bcs_typ_3v6_125 | 32.9 | out0 NO0-VSS | 22.1 | 4.5 | reference | 5.1 | NR |
| ss_bcs_bcs_3v0_m40 | 39.2 | out0 NO0-VSS | 34.0 | 4.6 | amplifier_b | 1.3 | TAIL |
| ss_bcs_bcs_3v0_27 | 37.2 | out0 NO0-VSS | 26.4 | 2.6 | amplifier_b | 4.5 | NR |
| ss_bcs_bcs_3v0_125 | 40.4 | out0 NO0-VSS | 28.4 | 4.7 | reference | 5.3 | NR |
| ss_bcs_bcs_3v6_m40 | 39.3 | out0 NO0-VSS | 34.0 | 4.5 | amplifier_b | 1.2 | NR |
| ss_bcs_bcs_3v6_27 | 37.3 | out0 NO0-VSS | 26.4 | 2.6 | amplifier_b | 4.5 | NR |
| ss_bcs_bcs_3v6_125 | 40.6 | out0 NO0-VSS | 28.4 | 4.8 | reference | 5.4 | NR |
| ss_bcs_wcs_3v0_m40 | 28.6 | out0 NO0-VSS | 22.2 | 4.4 | amplifier_b | 2.3 | NR |
| ss_bcs_wcs_3v0_27 | 25.2 | out0 NO0-VSS | 15.1 | 2.5 | amplifier_b | 4.9 | NR |
| ss_bcs_wcs_3v0_125 | 26.1 | out0 NO0-VSS | 16.8 | 4.3 | reference | 4.8 | NR |
| ss_bcs_wcs_3v6_m40 | 28.7 | out0 NO0-VSS | 22.2 | 4.3 | amplifier_b | 2.4 | NR |
| ss_bcs_wcs_3v6_27 | 25.3 | out0 NO0-VSS | 15.1 | 2.5 | amplifier_b | 4.9 | NR |
| ss_bcs_wcs_3v6_125 | 26.3 | out0 NO0-VSS | 16.8 | 4.3 | reference | 4.9 | NR |
| ss_wcs_typ_3v0_m40 | 33.6 | out0 NO0-VSS | 27.6 | 4.5 | amplifier_b | 1.8 | NR |
| ss_wcs_typ_3v0_27 | 30.8 | out0 NO0-VSS | 20.3 | 2.6 | amplifier_b | 4.7 | NR |
| ss_wcs_typ_3v0_125 | 32.8 | out0 NO0-VSS | 22.1 | 4.5 | reference | 5.1 | NR |
| ss_wcs_typ_3v6_m40 | 33.7 | out0 NO0-VSS | 27.6 | 4.4 | amplifier_b | 1.8 | NR |
| ss_wcs_typ_3v6_27 | 30.9 | out0 NO0-VSS | 20.3 | 2.6 | amplifier_b | 4.8 | NR |
| ss_wcs_typ_3v6_125 | 32.9 | out0 NO0-VSS | 22.1 | 4.5 | reference | 5.1 | NR |
| ss_wcs_bcs_3v0_m40 | 39.2 | out0 NO0-VSS | 34.0 | 4.6 | amplifier_b | 1.3 | TAIL |
| ss_wcs_bcs_3v0_27 | 37.2 | out0 NO0-VSS | 26.4 | 2.6 | amplifier_b | 4.5 | NR |
| ss_wcs_bcs_3v0_125 | 40.4 | out0 NO0-VSS | 28.4 | 4.7 | reference | 5.3 | NR |
| ss_wcs_bcs_3v6_m40 | 39.3 | out0 NO0-VSS | 34.0 | 4.5 | amplifier_b | 1.2 | NR |
| ss_wcs_bcs_3v6_27 | 37.3 | out0 NO0-VSS | 26.4 | 2.6 | amplifier_b | 4.5 | NR |
| ss_wcs_bcs_3v6_125 | 40.6 | out0 NO0-VSS | 28.4 | 4.8 | reference | 5.4 | NR |
| ss_wcs_wcs_3v0_m40 | 28.6 | out0 NO0-VSS | 22.2 | 4.4 | amplifier_b | 2.3 | NR |
| ss_wcs_wcs_3v0_27 | 25.2 | out0 NO0-VSS | 15.1 | 2.5 | amplifier_b | 4.9 | NR |
| ss_wcs_wcs_3v0_125 | 26.1 | out0 NO0-VSS | 16.8 | 4.3 | reference | 4.8 | NR |
| ss_wcs_wcs_3v6_m40 | 28.7 | out0 NO0-VSS | 22.2 | 4.3 | amplifier_b | 2.4 | NR |
| ss_wcs_wcs_3v6_27 | 25.3 | out0 NO0-VSS | 15.1 | 2.5 | amplifier_b | 4.9 | NR |
| ss_wcs_wcs_3v6_125 | 26.3 | out0 NO0-VSS | 16.8 | 4.3 | reference | 4.9 | NR |
| ff_typ_typ_3v0_m40 | 27.1 | out0 NO0-VSS | 21.5 | 4.1 | amplifier_b | 1.7 | NR |
| ff_typ_typ_3v0_27 | 24.0 | out0 NO0-VSS | 15.0 | 2.0 | amplifier_b | 4.5 | NR |
| ff_typ_typ_3v0_125 | 25.1 | reference NR-VSS | 15.9 | 5.2 | reference | 4.5 | NO0 |
| ff_typ_typ_3v6_m40 | 27.2 | out0 NO0-VSS | 21.5 | 4.1 | amplifier_b | 1.7 | NR |
| ff_typ_typ_3v6_27 | 24.1 | out0 NO0-VSS | 15.0 | 1.9 | amplifier_b | 4.6 | NR |
| ff_typ_typ_3v6_125 | 25.2 | reference NR-VSS | 15.9 | 5.2 | reference | 4.5 | NO0 |
| ff_typ_bcs_3v0_m40 | 32.5 | out0 NO0-VSS | 27.6 | 4.2 | amplifier_b | 1.0 | NR |
| ff_typ_bcs_3v0_27 | 30.1 | out0 NO0-VSS | 20.8 | 2.0 | amplifier_b | 4.3 | NR |
| ff_typ_bcs_3v0_125 | 28.6 | reference NG-NR | 21.7 | 5.5 | reference | 4.9 | NO0 |
| ff_typ_bcs_3v6_m40 | 32.6 | out0 NO0-VSS | 27.6 | 4.2 | amplifier_b | 1.1 | NR |
| ff_typ_bcs_3v6_27 | 30.2 | out0 NO0-VSS | 20.8 | 2.0 | amplifier_b | 4.3 | NR |
| ff_typ_bcs_3v6_125 | 28.6 | reference NG-NR | 21.7 | 5.5 | reference | 4.9 | NO0 |
| ff_typ_wcs_3v0_m40 | 22.4 | out0 NO0-VSS | 16.3 | 4.1 | amplifier_b | 2.2 | NR |
| ff_typ_wcs_3v0_27 | 18.7 | out0 NO0-VSS | 10.1 | 1.9 | amplifier_b | 4.6 | NR |
| ff_typ_wcs_3v0_125 | 18.8 | reference NR-VSS | 11.0 | 4.9 | reference | 4.0 | NO0 |
| ff_typ_wcs_3v6_m40 | 22.5 | out0 NO0-VSS | 16.3 | 4.0 | amplifier_b | 2.3 | NR |
| ff_typ_wcs_3v6_27 | 18.8 | out0 NO0-VSS | 10.1 | 1.9 | amplifier_b | 4.7 | NR |
| ff_typ_wcs_3v6_125 | 18.9 | reference NR-VSS | 11.0 | 4.9 | reference | 4.1 | NO0 |
| ff_bcs_typ_3v0_m40 | 27.1 | out0 NO0-VSS | 21.5 | 4.1 | amplifier_b | 1.7 | NR |
| ff_bcs_typ_3v0_27 | 24.0 | out0 NO0-VSS | 15.0 | 2.0 | amplifier_b | 4.5 | NR |
| ff_bcs_typ_3v0_125 | 25.1 | reference NR-VSS | 15.9 | 5.2 | reference | 4.5 | NO0 |
| ff_bcs_typ_3v6_m40 | 27.2 | out0 NO0-VSS | 21.5 | 4.1 | amplifier_b | 1.7 | NR |
| ff_bcs_typ_3v6_27 | 24.1 | out0 NO0-VSS | 15.0 | 1.9 | amplifier_b | 4.6 | NR |
| ff_bcs_typ_3v6_125 | 25.2 | reference NR-VSS | 15.9 | 5.2 | reference | 4.5 | NO0 |
| ff_bcs_bcs_3v0_m40 | 32.5 | out0 NO0-VSS | 27.6 | 4.2 | amplifier_b | 1.0 | NR |
| ff_bcs_bcs_3v0_27 | 30.1 | out0 NO0-VSS | 20.8 | 2.0 | amplifier_b | 4.3 | NR |
| ff_bcs_bcs_3v0_125 | 28.6 | reference NG-NR | 21.7 | 5.5 | reference | 4.9 | NO0 |
| ff_bcs_bcs_3v6_m40 | 32.6 | out0 NO0-VSS | 27.6 | 4.2 | amplifier_b | 1.1 | NR |
| ff_bcs_bcs_3v6_27 | 30.2 | out0 NO0-VSS | 20.8 | 2.0 | amplifier_b | 4.3 | NR |
| ff_bcs_bcs_3v6_125 | 28.6 | reference NG-NR | 21.7 | 5.5 | reference | 4.9 | NO0 |
| ff_bcs_wcs_3v0_m40 | 22.4 | out0 NO0-VSS | 16.3 | 4.1 | amplifier_b | 2.2 | NR |
| ff_bcs_wcs_3v0_27 | 18.7 | out0 NO0-VSS | 10.1 | 1.9 | amplifier_b | 4.6 | NR |
| ff_bcs_wcs_3v0_125 | 18.8 | reference NR-VSS | 11.0 | 4.9 | reference | 4.0 | NO0 |
| ff_bcs_wcs_3v6_m40 | 22.5 | out0 NO0-VSS | 16.3 | 4.0 | amplifier_b | 2.3 | NR |
| ff_bcs_wcs_3v6_27 | 18.8 | out0 NO0-VSS | 10.1 | 1.9 | amplifier_b | 4.7 | NR |
| ff_bcs_wcs_3v6_125 | 18.9 | reference NR-VSS | 11.0 | 4.9 | reference | 4.1 | NO0 |
| ff_wcs_typ_3v0_m40 | 27.1 | out0 NO0-VSS | 21.5 | 4.1 | amplifier_b | 1.7 | NR |
| ff_wcs_typ_3v0_27 | 24.0 | out0 NO0-VSS | 15.0 | 2.0 | amplifier_b | 4.5 | NR |
| ff_wcs_typ_3v0_125 | 25.1 | reference NR-VSS | 15.9 | 5.2 | reference | 4.5 | NO0 |
| ff_wcs_typ_3v6_m40 | 27.2 | out0 NO0-VSS | 21.5 | 4.1 | amplifier_b | 1.7 | NR |
| ff_wcs_typ_3v6_27 | 24.1 | out0 NO0-VSS | 15.0 | 1.9 | amplifier_b | 4.6 | NR |
| ff_wcs_typ_3v6_125 | 25.2 | reference NR-VSS | 15.9 | 5.2 | reference | 4.5 | NO0 |
| ff_wcs_bcs_3v0_m40 | 32.5 | out0 NO0-VSS | 27.6 | 4.2 | amplifier_b | 1.0 | NR |
| ff_wcs_bcs_3v0_27 | 30.1 | out0 NO0-VSS | 20.8 | 2.0 | amplifier_b | 4.3 | NR |
| ff_wcs_bcs_3v0_125 | 28.6 | reference NG-NR | 21.7 | 5.5 | reference | 4.9 | NO0 |
| ff_wcs_bcs_3v6_m40 | 32.6 | out0 NO0-VSS | 27.6 | 4.2 | amplifier_b | 1.1 | NR |
| ff_wcs_bcs_3v6_27 | 30.2 | out0 NO0-VSS | 20.8 | 2.0 | amplifier_b | 4.3 | NR |
| ff_wcs_bcs_3v6_125 | 28.6 | reference NG-NR | 21.7 | 5.5 | reference | 4.9 | NO0 |
| ff_wcs_wcs_3v0_m40 | 22.4 | out0 NO0-VSS | 16.3 | 4.1 | amplifier_b | 2.2 | NR |
| ff_wcs_wcs_3v0_27 | 18.7 | out0 NO0-VSS | 10.1 | 1.9 | amplifier_b | 4.6 | NR |
| ff_wcs_wcs_3v0_125 | 18.8 | reference NR-VSS | 11.0 | 4.9 | reference | 4.0 | NO0 |
| ff_wcs_wcs_3v6_m40 | 22.5 | out0 NO0-VSS | 16.3 | 4.0 | amplifier_b | 2.3 | NR |
| ff_wcs_wcs_3v6_27 | 18.8 | out0 NO0-VSS | 10.1 | 1.9 | amplifier_b | 4.7 | NR |
| ff_wcs_wcs_3v6_125 | 18.9 | reference NR-VSS | 11.0 | 4.9 | reference | 4.1 | NO0 |
| sf_typ_typ_3v0_m40 | 32.0 | out0 NO0-VSS | 26.1 | 4.4 | amplifier_b | 1.7 | NR |
| sf_typ_typ_3v0_27 | 29.2 | out0 NO0-VSS | 18.9 | 2.5 | amplifier_b | 4.7 | NR |
| sf_typ_typ_3v0_125 | 31.0 | out0 NO0-VSS | 20.4 | 5.0 | reference | 5.1 | NR |
| sf_typ_typ_3v6_m40 | 32.1 | out0 NO0-VSS | 26.1 | 4.3 | amplifier_b | 1.8 | NR |
| sf_typ_typ_3v6_27 | 29.3 | out0 NO0-VSS | 18.9 | 2.5 | amplifier_b | 4.7 | NR |
| sf_typ_typ_3v6_125 | 31.1 | out0 NO0-VSS | 20.4 | 5.0 | reference | 5.1 | NR |
| sf_typ_bcs_3v0_m40 | 37.6 | out0 NO0-VSS | 32.5 | 4.5 | amplifier_b | 1.2 | TAIL |
| sf_typ_bcs_3v0_27 | 35.5 | out0 NO0-VSS | 24.9 | 2.6 | amplifier_b | 4.4 | NR |
| sf_typ_bcs_3v0_125 | 38.5 | out0 NO0-VSS | 26.6 | 5.3 | reference | 5.3 | NR |
| sf_typ_bcs_3v6_m40 | 37.7 | out0 NO0-VSS | 32.5 | 4.5 | amplifier_b | 1.2 | NR |
| sf_typ_bcs_3v6_27 | 35.6 | out0 NO0-VSS | 24.9 | 2.5 | amplifier_b | 4.5 | NR |
| sf_typ_bcs_3v6_125 | 38.7 | out0 NO0-VSS | 26.6 | 5.3 | reference | 5.4 | NR |
| sf_typ_wcs_3v0_m40 | 27.1 | out0 NO0-VSS | 20.7 | 4.3 | amplifier_b | 2.3 | NR |
| sf_typ_wcs_3v0_27 | 23.6 | out0 NO0-VSS | 13.8 | 2.5 | amplifier_b | 4.8 | NR |
| sf_typ_wcs_3v0_125 | 24.4 | out0 NO0-VSS | 15.2 | 4.8 | reference | 4.8 | NR |
| sf_typ_wcs_3v6_m40 | 27.2 | out0 NO0-VSS | 20.7 | 4.2 | amplifier_b | 2.4 | NR |
| sf_typ_wcs_3v6_27 | 23.7 | out0 NO0-VSS | 13.8 | 2.4 | amplifier_b | 4.9 | NR |
| sf_typ_wcs_3v6_125 | 24.5 | out0 NO0-VSS | 15.2 | 4.8 | reference | 4.9 | NR |
| sf_bcs_typ_3v0_m40 | 32.0 | out0 NO0-VSS | 26.1 | 4.4 | amplifier_b | 1.7 | NR |
| sf_bcs_typ_3v0_27 | 29.2 | out0 NO0-VSS | 18.9 | 2.5 | amplifier_b | 4.7 | NR |
| sf_bcs_typ_3v0_125 | 31.0 | out0 NO0-VSS | 20.4 | 5.0 | reference | 5.1 | NR |
| sf_bcs_typ_3v6_m40 | 32.1 | out0 NO0-VSS | 26.1 | 4.3 | amplifier_b | 1.8 | NR |
| sf_bcs_typ_3v6_27 | 29.3 | out0 NO0-VSS | 18.9 | 2.5 | amplifier_b | 4.7 | NR |
| sf_bcs_typ_3v6_125 | 31.1 | out0 NO0-VSS | 20.4 | 5.0 | reference | 5.1 | NR |
| sf_bcs_bcs_3v0_m40 | 37.6 | out0 NO0-VSS | 32.5 | 4.5 | amplifier_b | 1.2 | TAIL |
| sf_bcs_bcs_3v0_27 | 35.5 | out0 NO0-VSS | 24.9 | 2.6 | amplifier_b | 4.4 | NR |
| sf_bcs_bcs_3v0_125 | 38.5 | out0 NO0-VSS | 26.6 | 5.3 | reference | 5.3 | NR |
| sf_bcs_bcs_3v6_m40 | 37.7 | out0 NO0-VSS | 32.5 | 4.5 | amplifier_b | 1.2 | NR |
| sf_bcs_bcs_3v6_27 | 35.6 | out0 NO0-VSS | 24.9 | 2.5 | amplifier_b | 4.5 | NR |
| sf_bcs_bcs_3v6_125 | 38.7 | out0 NO0-VSS | 26.6 | 5.3 | reference | 5.4 | NR |
| sf_bcs_wcs_3v0_m40 | 27.1 | out0 NO0-VSS | 20.7 | 4.3 | amplifier_b | 2.3 | NR |
| sf_bcs_wcs_3v0_27 | 23.6 | out0 NO0-VSS | 13.8 | 2.5 | amplifier_b | 4.8 | NR |
| sf_bcs_wcs_3v0_125 | 24.4 | out0 NO0-VSS | 15.2 | 4.8 | reference | 4.8 | NR |
| sf_bcs_wcs_3v6_m40 | 27.2 | out0 NO0-VSS | 20.7 | 4.2 | amplifier_b | 2.4 | NR |
| sf_bcs_wcs_3v6_27 | 23.7 | out0 NO0-VSS | 13.8 | 2.4 | amplifier_b | 4.9 | NR |
| sf_bcs_wcs_3v6_125 | 24.5 | out0 NO0-VSS | 15.2 | 4.8 | reference | 4.9 | NR |
| sf_wcs_typ_3v0_m40 | 32.0 | out0 NO0-VSS | 26.1 | 4.4 | amplifier_b | 1.7 | NR |
| sf_wcs_typ_3v0_27 | 29.2 | out0 NO0-VSS | 18.9 | 2.5 | amplifier_b | 4.7 | NR |
| sf_wcs_typ_3v0_125 | 31.0 | out0 NO0-VSS | 20.4 | 5.0 | reference | 5.1 | NR |
| sf_wcs_typ_3v6_m40 | 32.1 | out0 NO0-VSS | 26.1 | 4.3 | amplifier_b | 1.8 | NR |
| sf_wcs_typ_3v6_27 | 29.3 | out0 NO0-VSS | 18.9 | 2.5 | amplifier_b | 4.7 | NR |
| sf_wcs_typ_3v6_125 | 31.1 | out0 NO0-VSS | 20.4 | 5.0 | reference | 5.1 | NR |
| sf_wcs_bcs_3v0_m40 | 37.6 | out0 NO0-VSS | 32.5 | 4.5 | amplifier_b | 1.2 | TAIL |
| sf_wcs_bcs_3v0_27 | 35.5 | out0 NO0-VSS | 24.9 | 2.6 | amplifier_b | 4.4 | NR |
| sf_wcs_bcs_3v0_125 | 38.5 | out0 NO0-VSS | 26.6 | 5.3 | reference | 5.3 | NR |
| sf_wcs_bcs_3v6_m40 | 37.7 | out0 NO0-VSS | 32.5 | 4.5 | amplifier_b | 1.2 | NR |
| sf_wcs_bcs_3v6_27 | 35.6 | out0 NO0-VSS | 24.9 | 2.5 | amplifier_b | 4.5 | NR |
| sf_wcs_bcs_3v6_125 | 38.7 | out0 NO0-VSS | 26.6 | 5.3 | reference | 5.4 | NR |
| sf_wcs_wcs_3v0_m40 | 27.1 | out0 NO0-VSS | 20.7 | 4.3 | amplifier_b | 2.3 | NR |
| sf_wcs_wcs_3v0_27 | 23.6 | out0 NO0-VSS | 13.8 | 2.5 | amplifier_b | 4.8 | NR |
| sf_wcs_wcs_3v0_125 | 24.4 | out0 NO0-VSS | 15.2 | 4.8 | reference | 4.8 | NR |
| sf_wcs_wcs_3v6_m40 | 27.2 | out0 NO0-VSS | 20.7 | 4.2 | amplifier_b | 2.4 | NR |
| sf_wcs_wcs_3v6_27 | 23.7 | out0 NO0-VSS | 13.8 | 2.4 | amplifier_b | 4.9 | NR |
| sf_wcs_wcs_3v6_125 | 24.5 | out0 NO0-VSS | 15.2 | 4.8 | reference | 4.9 | NR |
| fs_typ_typ_3v0_m40 | 28.7 | out0 NO0-VSS | 23.1 | 4.2 | amplifier_b | 1.7 | NR |
| fs_typ_typ_3v0_27 | 25.7 | out0 NO0-VSS | 16.0 | 2.4 | amplifier_b | 4.5 | NR |
| fs_typ_typ_3v0_125 | 27.1 | out0 NO0-VSS | 17.4 | 4.6 | reference | 4.8 | NR |
| fs_typ_typ_3v6_m40 | 28.8 | out0 NO0-VSS | 23.1 | 4.2 | amplifier_b | 1.7 | NR |
| fs_typ_typ_3v6_27 | 25.8 | out0 NO0-VSS | 16.0 | 2.3 | amplifier_b | 4.6 | NR |
| fs_typ_typ_3v6_125 | 27.3 | out0 NO0-VSS | 17.4 | 4.6 | cascode_bias | 4.8 | NR |
| fs_typ_bcs_3v0_m40 | 34.2 | out0 NO0-VSS | 29.2 | 4.3 | amplifier_b | 1.1 | TAIL |
| fs_typ_bcs_3v0_27 | 31.9 | out0 NO0-VSS | 21.8 | 2.4 | amplifier_b | 4.3 | NR |
| fs_typ_bcs_3v0_125 | 34.5 | out0 NO0-VSS | 23.3 | 4.9 | reference | 5.1 | NR |
| fs_typ_bcs_3v6_m40 | 34.3 | out0 NO0-VSS | 29.2 | 4.3 | amplifier_b | 1.1 | NR |
| fs_typ_bcs_3v6_27 | 32.0 | out0 NO0-VSS | 21.8 | 2.4 | amplifier_b | 4.4 | NR |
| fs_typ_bcs_3v6_125 | 34.7 | out0 NO0-VSS | 23.3 | 4.9 | reference | 5.2 | NR |
| fs_typ_wcs_3v0_m40 | 23.9 | out0 NO0-VSS | 17.8 | 4.1 | amplifier_b | 2.2 | NR |
| fs_typ_wcs_3v0_27 | 20.3 | out0 NO0-VSS | 11.0 | 2.3 | amplifier_b | 4.7 | NR |
| fs_typ_wcs_3v0_125 | 20.7 | reference NR-VSS | 12.4 | 4.4 | reference | 4.4 | NO0 |
| fs_typ_wcs_3v6_m40 | 24.0 | out0 NO0-VSS | 17.8 | 4.1 | amplifier_b | 2.3 | NR |
| fs_typ_wcs_3v6_27 | 20.4 | out0 NO0-VSS | 11.0 | 2.3 | amplifier_b | 4.7 | NR |
| fs_typ_wcs_3v6_125 | 20.8 | reference NR-VSS | 12.4 | 4.4 | reference | 4.5 | NO0 |
| fs_bcs_typ_3v0_m40 | 28.7 | out0 NO0-VSS | 23.1 | 4.2 | amplifier_b | 1.7 | NR |
| fs_bcs_typ_3v0_27 | 25.7 | out0 NO0-VSS | 16.0 | 2.4 | amplifier_b | 4.5 | NR |
| fs_bcs_typ_3v0_125 | 27.1 | out0 NO0-VSS | 17.4 | 4.6 | reference | 4.8 | NR |
| fs_bcs_typ_3v6_m40 | 28.8 | out0 NO0-VSS | 23.1 | 4.2 | amplifier_b | 1.7 | NR |
| fs_bcs_typ_3v6_27 | 25.8 | out0 NO0-VSS | 16.0 | 2.3 | amplifier_b | 4.6 | NR |
| fs_bcs_typ_3v6_125 | 27.3 | out0 NO0-VSS | 17.4 | 4.6 | cascode_bias | 4.8 | NR |
| fs_bcs_bcs_3v0_m40 | 34.2 | out0 NO0-VSS | 29.2 | 4.3 | amplifier_b | 1.1 | TAIL |
| fs_bcs_bcs_3v0_27 | 31.9 | out0 NO0-VSS | 21.8 | 2.4 | amplifier_b | 4.3 | NR |
| fs_bcs_bcs_3v0_125 | 34.5 | out0 NO0-VSS | 23.3 | 4.9 | reference | 5.1 | NR |
| fs_bcs_bcs_3v6_m40 | 34.3 | out0 NO0-VSS | 29.2 | 4.3 | amplifier_b | 1.1 | NR |
| fs_bcs_bcs_3v6_27 | 32.0 | out0 NO0-VSS | 21.8 | 2.4 | amplifier_b | 4.4 | NR |
| fs_bcs_bcs_3v6_125 | 34.7 | out0 NO0-VSS | 23.3 | 4.9 | reference | 5.2 | NR |
| fs_bcs_wcs_3v0_m40 | 23.9 | out0 NO0-VSS | 17.8 | 4.1 | amplifier_b | 2.2 | NR |
| fs_bcs_wcs_3v0_27 | 20.3 | out0 NO0-VSS | 11.0 | 2.3 | amplifier_b | 4.7 | NR |
| fs_bcs_wcs_3v0_125 | 20.7 | reference NR-VSS | 12.4 | 4.4 | reference | 4.4 | NO0 |
| fs_bcs_wcs_3v6_m40 | 24.0 | out0 NO0-VSS | 17.8 | 4.1 | amplifier_b | 2.3 | NR |
| fs_bcs_wcs_3v6_27 | 20.4 | out0 NO0-VSS | 11.0 | 2.3 | amplifier_b | 4.7 | NR |
| fs_bcs_wcs_3v6_125 | 20.8 | reference NR-VSS | 12.4 | 4.4 | reference | 4.5 | NO0 |
| fs_wcs_typ_3v0_m40 | 28.7 | out0 NO0-VSS | 23.1 | 4.2 | amplifier_b | 1.7 | NR |
| fs_wcs_typ_3v0_27 | 25.7 | out0 NO0-VSS | 16.0 | 2.4 | amplifier_b | 4.5 | NR |
| fs_wcs_typ_3v0_125 | 27.1 | out0 NO0-VSS | 17.4 | 4.6 | reference | 4.8 | NR |
| fs_wcs_typ_3v6_m40 | 28.8 | out0 NO0-VSS | 23.1 | 4.2 | amplifier_b | 1.7 | NR |
| fs_wcs_typ_3v6_27 | 25.8 | out0 NO0-VSS | 16.0 | 2.3 | amplifier_b | 4.6 | NR |
| fs_wcs_typ_3v6_125 | 27.3 | out0 NO0-VSS | 17.4 | 4.6 | cascode_bias | 4.8 | NR |
| fs_wcs_bcs_3v0_m40 | 34.2 | out0 NO0-VSS | 29.2 | 4.3 | amplifier_b | 1.1 | TAIL |
| fs_wcs_bcs_3v0_27 | 31.9 | out0 NO0-VSS | 21.8 | 2.4 | amplifier_b | 4.3 | NR |
| fs_wcs_bcs_3v0_125 | 34.5 | out0 NO0-VSS | 23.3 | 4.9 | reference | 5.1 | NR |
| fs_wcs_bcs_3v6_m40 | 34.3 | out0 NO0-VSS | 29.2 | 4.3 | amplifier_b | 1.1 | NR |
| fs_wcs_bcs_3v6_27 | 32.0 | out0 NO0-VSS | 21.8 | 2.4 | amplifier_b | 4.4 | NR |
| fs_wcs_bcs_3v6_125 | 34.7 | out0 NO0-VSS | 23.3 | 4.9 | reference | 5.2 | NR |
| fs_wcs_wcs_3v0_m40 | 23.9 | out0 NO0-VSS | 17.8 | 4.1 | amplifier_b | 2.2 | NR |
| fs_wcs_wcs_3v0_27 | 20.3 | out0 NO0-VSS | 11.0 | 2.3 | amplifier_b | 4.7 | NR |
| fs_wcs_wcs_3v0_125 | 20.7 | reference NR-VSS | 12.4 | 4.4 | reference | 4.4 | NO0 |
| fs_wcs_wcs_3v6_m40 | 24.0 | out0 NO0-VSS | 17.8 | 4.1 | amplifier_b | 2.3 | NR |
| fs_wcs_wcs_3v6_27 | 20.4 | out0 NO0-VSS | 11.0 | 2.3 | amplifier_b | 4.7 | NR |
| fs_wcs_wcs_3v6_125 | 20.8 | reference NR-VSS | 12.4 | 4.4 | reference | 4.5 | NO0 |
| tt_typ_typ_3v3_27 | 27.5 | out0 NO0-VSS | 17.3 | 2.4 | amplifier_b | 4.7 | NR |

## Stacks at tt_typ_typ_3v3_27 in full

| Stack | Devices | Room, hand (V) | Room, simulated (V) | Need, hand (V) | Need, simulated (V) | Spare, hand (mV) | Spare, simulated (mV) |
|---|---|---|---|---|---|---|---|
| set VDD-PD | MPD | 1.0908 | 1.1034 | 1.0908 | 1.1034 | 0.0 | 0.0 |
| set PD-VS | MF | 1.0242 | 1.0116 | 0.2266 | 0.2220 | 797.6 | 789.6 |
| set VS-VSS | RSET | 1.1850 | 1.1850 | 1.1850 | 1.1850 | 0.0 | 0.0 |
| amplifier_a VDD-OD | ML1 | 1.0910 | 1.1063 | 1.0910 | 1.1063 | 0.0 | 0.0 |
| amplifier_a OD-TAIL | MI1 | 1.8386 | 1.8260 | 0.2256 | 0.2194 | 1613.0 | 1606.6 |
| amplifier_a TAIL-VSS | MT | 0.3703 | 0.3677 | 0.1807 | 0.1797 | 189.6 | 188.0 |
| amplifier_b VDD-OUT | ML2 | 1.0904 | 1.0907 | 0.3693 | 0.3581 | 721.1 | 732.6 |
| amplifier_b OUT-TAIL | MI2 | 1.8393 | 1.8416 | 0.2256 | 0.2194 | 1613.7 | 1622.1 |
| amplifier_b TAIL-VSS | MT | 0.3703 | 0.3677 | 0.1807 | 0.1797 | 189.6 | 188.0 |
| reference VDD-NG | MPR | 2.6875 | 2.6835 | 0.3702 | 0.3561 | 2317.3 | 2327.4 |
| reference NG-NR | MRC | 0.4144 | 0.4087 | 0.1651 | 0.1672 | 249.3 | 241.5 |
| reference NR-VSS | MR | 0.1981 | 0.2078 | 0.1807 | 0.1797 | 17.3 | 28.2 |
| cascode_bias VDD-VCN | MPB | 2.4478 | 2.4320 | 0.3696 | 0.3560 | 2078.2 | 2076.0 |
| cascode_bias VCN-VSS | MCB | 0.8522 | 0.8680 | 0.8522 | 0.8680 | 0.0 | 0.0 |
| out0 IOUT0-NO0 | MOC0 | 0.3019 | 0.2928 | 0.1651 | 0.1674 | 136.8 | 125.5 |
| out0 NO0-VSS | MO0 | 0.1981 | 0.2072 | 0.1807 | 0.1797 | 17.3 | 27.5 |
| out1 IOUT1-NO1 | MOC1 | 0.3019 | 0.2928 | 0.1651 | 0.1674 | 136.8 | 125.5 |
| out1 NO1-VSS | MO1 | 0.1981 | 0.2072 | 0.1807 | 0.1797 | 17.3 | 27.5 |
| out2 IOUT2-NO2 | MOC2 | 0.3019 | 0.2928 | 0.1651 | 0.1674 | 136.8 | 125.5 |
| out2 NO2-VSS | MO2 | 0.1981 | 0.2072 | 0.1807 | 0.1797 | 17.3 | 27.5 |
| out3 IOUT3-NO3 | MOC3 | 0.3019 | 0.2928 | 0.1651 | 0.1674 | 136.8 | 125.5 |
| out3 NO3-VSS | MO3 | 0.1981 | 0.2072 | 0.1807 | 0.1797 | 17.3 | 27.5 |
| out4 IOUT4-NO4 | MOC4 | 0.3019 | 0.2928 | 0.1651 | 0.1674 | 136.8 | 125.5 |
| out4 NO4-VSS | MO4 | 0.1981 | 0.2072 | 0.1807 | 0.1797 | 17.3 | 27.5 |
| out5 IOUT5-NO5 | MOC5 | 0.3019 | 0.2928 | 0.1651 | 0.1674 | 136.8 | 125.5 |
| out5 NO5-VSS | MO5 | 0.1981 | 0.2072 | 0.1807 | 0.1797 | 17.3 | 27.5 |
| out6 IOUT6-NO6 | MOC6 | 0.3019 | 0.2928 | 0.1651 | 0.1674 | 136.8 | 125.5 |
| out6 NO6-VSS | MO6 | 0.1981 | 0.2072 | 0.1807 | 0.1797 | 17.3 | 27.5 |
| out7 IOUT7-NO7 | MOC7 | 0.3019 | 0.2928 | 0.1651 | 0.1674 | 136.8 | 125.5 |
| out7 NO7-VSS | MO7 | 0.1981 | 0.2072 | 0.1807 | 0.1797 | 17.3 | 27.5 |

## Current density of the matched groups

Density is the simulated id over the drawn W/L. The spread is the largest over the least in the group, less one; the limit is 5.0 %.

| Group | Largest spread (%) | Corner | Densest | Least dense |
|---|---|---|---|---|
| source | 0.81 | ff_typ_wcs_3v6_m40 | MPB | MPD |
| load | 0.21 | ss_typ_bcs_3v0_m40 | ML1 | ML2 |
| pair | 0.21 | ss_typ_bcs_3v0_m40 | MI1 | MI2 |
| sink | 1.85 | ff_typ_wcs_3v6_m40 | MT | MR |

## Area scaling

Each matched device, diode-connected at its simulated current and source bias, against the same device at twice its W and L; the limit is 10.0 mV.

| Device | Largest VGS shift (mV) | Corner |
|---|---|---|
| MPD | 5.13 | tt_typ_bcs_3v6_m40 |
| MPR | 5.13 | tt_typ_bcs_3v6_m40 |
| MPB | 5.78 | tt_typ_bcs_3v0_m40 |
| ML1 | 7.94 | ff_typ_bcs_3v6_m40 |
| ML2 | 7.94 | ff_typ_bcs_3v6_m40 |
| MI1 | 8.29 | ff_typ_wcs_3v0_125 |
| MI2 | 8.29 | ff_typ_wcs_3v0_125 |
| MT | 9.59 | ff_typ_wcs_3v0_125 |
| MR | 9.59 | ff_typ_wcs_3v0_125 |
| MO0 | 9.58 | ff_typ_wcs_3v0_125 |
| MO1 | 9.58 | ff_typ_wcs_3v0_125 |
| MO2 | 9.58 | ff_typ_wcs_3v0_125 |
| MO3 | 9.58 | ff_typ_wcs_3v0_125 |
| MO4 | 9.58 | ff_typ_wcs_3v0_125 |
| MO5 | 9.58 | ff_typ_wcs_3v0_125 |
| MO6 | 9.58 | ff_typ_wcs_3v0_125 |
| MO7 | 9.58 | ff_typ_wcs_3v0_125 |

## Loop stability

The loop is broken at OUT by a Tian probe at each signoff corner, for each square CD side of the specification. CD takes the least side whose worst phase margin is at least 50 degrees, the 45 degrees of the rule plus the guard. The hand UGF is gm of the input whose drain is on OUT, times the gain of the follower whose gate is on OUT, over 2 pi times the capacitance on OUT.

| CD (um) | ss_bcs_bcs_3v0_125 | ss_wcs_wcs_3v0_m40 | ss_wcs_wcs_3v0_125 | ff_bcs_bcs_3v6_m40 | ff_bcs_bcs_3v6_125 | tt_typ_typ_3v3_27 | Worst |
|---|---|---|---|---|---|---|---|
| 8 | 47.25 | 47.34 | 49.60 | 43.28 | 45.96 | 46.51 | 43.28 |
| 10 | 52.31 | 53.33 | 55.08 | 48.87 | 50.99 | 51.98 | 48.87 |
| 12 | 57.09 | 58.80 | 60.17 | 54.06 | 55.74 | 57.07 | 54.06 |
| 14 | 61.51 | 63.65 | 64.73 | 58.80 | 60.15 | 61.72 | 58.80 |
| 16 | 65.48 | 67.82 | 68.67 | 63.05 | 64.14 | 65.83 | 63.05 |
| 18 | 68.94 | 71.30 | 71.98 | 66.78 | 67.66 | 69.36 | 66.78 |
| 22 | 74.40 | 76.52 | 76.97 | 72.70 | 73.30 | 74.84 | 72.70 |
| 26 | 78.23 | 80.01 | 80.33 | 76.91 | 77.34 | 78.65 | 76.91 |
| 30 | 80.94 | 82.40 | 82.63 | 79.89 | 80.19 | 81.28 | 79.89 |

Chosen: CD of 12 um, worst phase margin 54.06 degrees at ff_bcs_bcs_3v6_m40. At tt_typ_typ_3v3_27 the UGF is 10903.2 kHz against 12854.8 kHz by hand.

## Misses

None.
