# Sizing of bgr_core

Written by gangmargin size from design/bgr.spec.tcl. Run: gangmargin size at 0d35e31, 271 corners matching '*', 813 ngspice runs (271 device sweeps, 271 op runs of the sized core, 271 area-scaling runs), 8 at a time, 84.0 s of wall time.

## Device models at tt_typ_typ_3v3_27

| Model | L (um) | VT0 (V) | gamma (V^0.5) | phi (V) | n | Is per square (nA) | theta (1/V) | Saturation factor |
|---|---|---|---|---|---|---|---|---|
| sg13_hv_pmos | 5 | 0.6500 | 1.0095 | 1.044 | 1.507 | 92.52 | 0.253 | 0.884 |
| sg13_hv_pmos | 3 | 0.6489 | 1.0114 | 1.046 | 1.513 | 95.93 | 0.279 | 0.885 |
| sg13_hv_nmos | 5 | 0.5514 | 0.6363 | 0.922 | 1.341 | 192.67 | 0.000 | 0.895 |
| sg13_hv_pmos | 10 | 0.6503 | 1.0077 | 1.043 | 1.501 | 89.44 | 0.231 | 0.882 |

One npn13G2 unit: nf 1.0257, IS 1.281e-17 A. One rppd unit: 10651.8 ohm.

## Lift and bias search

R1 takes 1 units for the branch current. RC takes the least unit count whose least hand spare over every stack and corner is at least the guard of 50 mV; the searched devices take the inversion level with the best least spares at that count.

| RC units | Searched | Least hand spare (mV) | Stack | Corner |
|---|---|---|---|---|
| 2 | M14 IC 100 | -59.2 | amplifier_a TAIL-VSS | ss_bcs_bcs_3v0_125 |
| 2 | M14 IC 150 | -59.2 | amplifier_a TAIL-VSS | ss_bcs_bcs_3v0_125 |
| 2 | M14 IC 200 | -59.2 | amplifier_a TAIL-VSS | ss_bcs_bcs_3v0_125 |
| 2 | M14 IC 300 | -307.3 | cascode_bias VDD-VSS | ss_wcs_bcs_3v0_125 |
| 2 | M14 IC 400 | -734.4 | cascode_bias VDD-VSS | ss_wcs_bcs_3v0_125 |
| 2 | M14 IC 600 | -1451.7 | cascode_bias VDD-VSS | ss_wcs_bcs_3v0_125 |
| 3 | M14 IC 100 | 28.7 | a VDD-N1 | ff_bcs_wcs_3v0_m40 |
| 3 | M14 IC 150 | 51.3 | amplifier_a TAIL-VSS | ss_bcs_bcs_3v0_27 |
| 3 | M14 IC 200 | 51.3 | amplifier_a TAIL-VSS | ss_bcs_bcs_3v0_27 |
| 3 | M14 IC 300 | -307.3 | cascode_bias VDD-VSS | ss_wcs_bcs_3v0_125 |
| 3 | M14 IC 400 | -734.4 | cascode_bias VDD-VSS | ss_wcs_bcs_3v0_125 |
| 3 | M14 IC 600 | -1451.7 | cascode_bias VDD-VSS | ss_wcs_bcs_3v0_125 |

Chosen: 3 units, M14 IC 200, least hand spare 51.3 mV.

## Sizes

| Device | W (um) | L (um) | ng | Current at tt_typ_typ_3v3_27 (uA) |
|---|---|---|---|---|
| M1 | 9 | 5 | 2 | 5.0 |
| M2 | 9 | 5 | 2 | 5.0 |
| M3 | 9 | 5 | 2 | 5.0 |
| M12 | 9 | 5 | 2 | 5.0 |
| M1C | 26.1 | 3 | 6 | 5.0 |
| M2C | 26.1 | 3 | 6 | 5.0 |
| M3C | 26.1 | 3 | 6 | 5.0 |
| M14 | 1.4 | 10 | 1 | 2.5 |
| M15 | 14.4 | 5 | 3 | 2.5 |
| M13 | 28.8 | 5 | 6 | 5.0 |
| M4 | 28.8 | 5 | 6 | 5.0 |
| M5 | 43.3 | 5 | 9 | 2.5 |
| M6 | 43.3 | 5 | 9 | 2.5 |
| M7 | 9 | 5 | 2 | 2.5 |
| M8 | 9 | 5 | 2 | 2.5 |
| M9 | 1 | 1 | 1 | 0.0 |
| M10 | 2 | 1 | 1 | 0.0 |
| M11 | 0.3 | 10 | 1 | 0.0 |
| CC | 26 | 26 | - | - |

The output at tt_typ_typ_3v3_27 is 1.1990 V in the operating point of the sized core, against a target of 1.2 V; the output resistors are first-cut ratios until the zero-TC fit. The MOS gates take 1318 um2 and CC 676 um2, against the 40000 um2 area target of the block, which the layout judges.

## Stacks at every corner

Spare is room less need; a saturated device needs its VDSAT and the margin. Errors are hand against simulated, for each branch's whole need and each node that a follower fixes.

| Corner | Least spare, simulated (mV) | Stack | Least spare, hand (mV) | Largest need error (%) | Branch | Largest node error (%) | Node |
|---|---|---|---|---|---|---|---|
| tt_typ_typ_3v0_m40 | 111.8 | amplifier_a TAIL-VSS | 102.7 | 5.0 | amplifier_a | 0.8 | N3 |
| tt_typ_typ_3v0_27 | 111.5 | amplifier_a TAIL-VSS | 103.8 | 3.5 | amplifier_a | 1.2 | N3 |
| tt_typ_typ_3v0_125 | 112.5 | amplifier_a TAIL-VSS | 110.8 | 3.7 | cascode_bias | 3.1 | N3 |
| tt_typ_typ_3v6_m40 | 112.3 | amplifier_a TAIL-VSS | 102.7 | 5.0 | amplifier_a | 0.5 | N3 |
| tt_typ_typ_3v6_27 | 112.0 | amplifier_a TAIL-VSS | 103.8 | 3.5 | amplifier_a | 0.8 | N3 |
| tt_typ_typ_3v6_125 | 113.0 | amplifier_a TAIL-VSS | 110.8 | 3.5 | tail_bias | 2.1 | N3 |
| tt_typ_bcs_3v0_m40 | 105.5 | amplifier_a TAIL-VSS | 95.7 | 5.2 | amplifier_a | 1.0 | N3 |
| tt_typ_bcs_3v0_27 | 104.1 | amplifier_a TAIL-VSS | 95.8 | 3.6 | amplifier_a | 1.5 | N3 |
| tt_typ_bcs_3v0_125 | 103.1 | amplifier_a TAIL-VSS | 101.1 | 4.4 | cascode_bias | 4.0 | N3 |
| tt_typ_bcs_3v6_m40 | 106.0 | amplifier_a TAIL-VSS | 95.7 | 5.2 | amplifier_a | 0.6 | N3 |
| tt_typ_bcs_3v6_27 | 104.7 | amplifier_a TAIL-VSS | 95.8 | 3.6 | amplifier_a | 1.0 | N3 |
| tt_typ_bcs_3v6_125 | 103.7 | amplifier_a TAIL-VSS | 101.1 | 4.0 | cascode_bias | 2.8 | N3 |
| tt_typ_wcs_3v0_m40 | 117.1 | amplifier_a TAIL-VSS | 108.7 | 4.8 | amplifier_a | 0.7 | N3 |
| tt_typ_wcs_3v0_27 | 117.8 | amplifier_a TAIL-VSS | 110.7 | 3.4 | amplifier_a | 1.0 | N3 |
| tt_typ_wcs_3v0_125 | 120.5 | amplifier_a TAIL-VSS | 119.3 | 3.2 | tail_bias | 2.4 | N3 |
| tt_typ_wcs_3v6_m40 | 117.7 | amplifier_a TAIL-VSS | 108.7 | 4.8 | amplifier_a | 0.4 | N3 |
| tt_typ_wcs_3v6_27 | 118.3 | amplifier_a TAIL-VSS | 110.7 | 3.4 | amplifier_a | 0.6 | N3 |
| tt_typ_wcs_3v6_125 | 121.0 | amplifier_a TAIL-VSS | 119.3 | 3.2 | tail_bias | 1.6 | N3 |
| tt_bcs_typ_3v0_m40 | 107.9 | amplifier_a TAIL-VSS | 98.8 | 5.0 | amplifier_a | 0.8 | N3 |
| tt_bcs_typ_3v0_27 | 106.6 | amplifier_a TAIL-VSS | 98.9 | 3.5 | amplifier_a | 1.2 | N3 |
| tt_bcs_typ_3v0_125 | 106.0 | amplifier_a TAIL-VSS | 104.4 | 3.7 | cascode_bias | 3.1 | N3 |
| tt_bcs_typ_3v6_m40 | 108.5 | amplifier_a TAIL-VSS | 98.8 | 5.0 | amplifier_a | 0.5 | N3 |
| tt_bcs_typ_3v6_27 | 107.1 | amplifier_a TAIL-VSS | 98.9 | 3.5 | amplifier_a | 0.8 | N3 |
| tt_bcs_typ_3v6_125 | 106.5 | amplifier_a TAIL-VSS | 104.4 | 3.4 | tail_bias | 2.1 | N3 |
| tt_bcs_bcs_3v0_m40 | 101.7 | amplifier_a TAIL-VSS | 91.9 | 5.2 | amplifier_a | 1.0 | N3 |
| tt_bcs_bcs_3v0_27 | 99.2 | amplifier_a TAIL-VSS | 90.9 | 3.6 | amplifier_a | 1.5 | N3 |
| tt_bcs_bcs_3v0_125 | 96.6 | amplifier_a TAIL-VSS | 94.6 | 4.4 | cascode_bias | 4.0 | N3 |
| tt_bcs_bcs_3v6_m40 | 102.2 | amplifier_a TAIL-VSS | 91.9 | 5.2 | amplifier_a | 0.6 | N3 |
| tt_bcs_bcs_3v6_27 | 99.8 | amplifier_a TAIL-VSS | 90.9 | 3.6 | amplifier_a | 1.0 | N3 |
| tt_bcs_bcs_3v6_125 | 97.2 | amplifier_a TAIL-VSS | 94.6 | 4.0 | cascode_bias | 2.8 | N3 |
| tt_bcs_wcs_3v0_m40 | 113.4 | amplifier_a TAIL-VSS | 104.8 | 4.8 | amplifier_a | 0.7 | N3 |
| tt_bcs_wcs_3v0_27 | 112.9 | amplifier_a TAIL-VSS | 105.8 | 3.4 | amplifier_a | 1.0 | N3 |
| tt_bcs_wcs_3v0_125 | 114.0 | amplifier_a TAIL-VSS | 112.8 | 3.2 | tail_bias | 2.4 | N3 |
| tt_bcs_wcs_3v6_m40 | 113.9 | amplifier_a TAIL-VSS | 104.8 | 4.8 | amplifier_a | 0.4 | N3 |
| tt_bcs_wcs_3v6_27 | 113.4 | amplifier_a TAIL-VSS | 105.8 | 3.4 | amplifier_a | 0.6 | N3 |
| tt_bcs_wcs_3v6_125 | 114.6 | amplifier_a TAIL-VSS | 112.8 | 3.2 | tail_bias | 1.6 | N3 |
| tt_wcs_typ_3v0_m40 | 116.7 | amplifier_a TAIL-VSS | 107.6 | 5.0 | amplifier_a | 0.8 | N3 |
| tt_wcs_typ_3v0_27 | 117.8 | amplifier_a TAIL-VSS | 110.1 | 3.5 | amplifier_a | 1.2 | N3 |
| tt_wcs_typ_3v0_125 | 120.9 | amplifier_a TAIL-VSS | 119.2 | 3.7 | cascode_bias | 3.1 | N3 |
| tt_wcs_typ_3v6_m40 | 117.2 | amplifier_a TAIL-VSS | 107.6 | 5.0 | amplifier_a | 0.5 | N3 |
| tt_wcs_typ_3v6_27 | 118.3 | amplifier_a TAIL-VSS | 110.1 | 3.5 | amplifier_a | 0.8 | N3 |
| tt_wcs_typ_3v6_125 | 121.4 | amplifier_a TAIL-VSS | 119.2 | 3.5 | tail_bias | 2.1 | N3 |
| tt_wcs_bcs_3v0_m40 | 110.4 | amplifier_a TAIL-VSS | 100.6 | 5.2 | amplifier_a | 1.0 | N3 |
| tt_wcs_bcs_3v0_27 | 110.5 | amplifier_a TAIL-VSS | 102.1 | 3.6 | amplifier_a | 1.5 | N3 |
| tt_wcs_bcs_3v0_125 | 111.5 | amplifier_a TAIL-VSS | 109.4 | 4.4 | cascode_bias | 4.0 | N3 |
| tt_wcs_bcs_3v6_m40 | 111.0 | amplifier_a TAIL-VSS | 100.6 | 5.2 | amplifier_a | 0.6 | N3 |
| tt_wcs_bcs_3v6_27 | 111.0 | amplifier_a TAIL-VSS | 102.1 | 3.6 | amplifier_a | 1.0 | N3 |
| tt_wcs_bcs_3v6_125 | 112.1 | amplifier_a TAIL-VSS | 109.4 | 4.0 | cascode_bias | 2.8 | N3 |
| tt_wcs_wcs_3v0_m40 | 122.1 | amplifier_a TAIL-VSS | 113.6 | 4.8 | amplifier_a | 0.7 | N3 |
| tt_wcs_wcs_3v0_27 | 124.1 | amplifier_a TAIL-VSS | 117.1 | 3.4 | amplifier_a | 1.0 | N3 |
| tt_wcs_wcs_3v0_125 | 128.9 | amplifier_a TAIL-VSS | 127.7 | 3.2 | tail_bias | 2.4 | N3 |
| tt_wcs_wcs_3v6_m40 | 122.6 | amplifier_a TAIL-VSS | 113.6 | 4.8 | amplifier_a | 0.4 | N3 |
| tt_wcs_wcs_3v6_27 | 124.6 | amplifier_a TAIL-VSS | 117.1 | 3.4 | amplifier_a | 0.6 | N3 |
| tt_wcs_wcs_3v6_125 | 129.4 | amplifier_a TAIL-VSS | 127.7 | 3.2 | tail_bias | 1.6 | N3 |
| ss_typ_typ_3v0_m40 | 72.6 | amplifier_a TAIL-VSS | 63.2 | 5.1 | amplifier_a | 0.9 | N3 |
| ss_typ_typ_3v0_27 | 72.5 | amplifier_a TAIL-VSS | 64.3 | 3.7 | amplifier_a | 1.3 | N3 |
| ss_typ_typ_3v0_125 | 73.5 | amplifier_a TAIL-VSS | 69.4 | 3.9 | cascode_bias | 3.3 | N3 |
| ss_typ_typ_3v6_m40 | 73.2 | amplifier_a TAIL-VSS | 63.2 | 5.1 | amplifier_a | 0.6 | N3 |
| ss_typ_typ_3v6_27 | 73.0 | amplifier_a TAIL-VSS | 64.3 | 3.7 | amplifier_a | 0.9 | N3 |
| ss_typ_typ_3v6_125 | 74.0 | amplifier_a TAIL-VSS | 69.4 | 3.5 | cascode_bias | 2.3 | N3 |
| ss_typ_bcs_3v0_m40 | 66.2 | amplifier_a TAIL-VSS | 56.0 | 5.3 | amplifier_a | 1.1 | N3 |
| ss_typ_bcs_3v0_27 | 65.0 | amplifier_a TAIL-VSS | 56.1 | 3.8 | amplifier_a | 1.6 | N3 |
| ss_typ_bcs_3v0_125 | 63.9 | amplifier_a TAIL-VSS | 59.3 | 4.7 | cascode_bias | 4.3 | N3 |
| ss_typ_bcs_3v6_m40 | 66.8 | amplifier_a TAIL-VSS | 56.0 | 5.3 | amplifier_a | 0.7 | N3 |
| ss_typ_bcs_3v6_27 | 65.5 | amplifier_a TAIL-VSS | 56.1 | 3.8 | amplifier_a | 1.1 | N3 |
| ss_typ_bcs_3v6_125 | 64.5 | amplifier_a TAIL-VSS | 59.3 | 4.2 | cascode_bias | 3.0 | N3 |
| ss_typ_wcs_3v0_m40 | 78.2 | amplifier_a TAIL-VSS | 69.3 | 5.0 | amplifier_a | 0.8 | N3 |
| ss_typ_wcs_3v0_27 | 78.9 | amplifier_a TAIL-VSS | 71.4 | 3.5 | amplifier_a | 1.1 | N3 |
| ss_typ_wcs_3v0_125 | 81.7 | amplifier_a TAIL-VSS | 78.2 | 3.3 | cascode_bias | 2.6 | N3 |
| ss_typ_wcs_3v6_m40 | 78.7 | amplifier_a TAIL-VSS | 69.3 | 5.0 | amplifier_a | 0.5 | N3 |
| ss_typ_wcs_3v6_27 | 79.4 | amplifier_a TAIL-VSS | 71.4 | 3.5 | amplifier_a | 0.7 | N3 |
| ss_typ_wcs_3v6_125 | 82.3 | amplifier_a TAIL-VSS | 78.2 | 2.9 | cascode_bias | 1.8 | N3 |
| ss_bcs_typ_3v0_m40 | 68.9 | amplifier_a TAIL-VSS | 59.4 | 5.1 | amplifier_a | 0.9 | N3 |
| ss_bcs_typ_3v0_27 | 67.6 | amplifier_a TAIL-VSS | 59.5 | 3.7 | amplifier_a | 1.3 | N3 |
| ss_bcs_typ_3v0_125 | 67.1 | amplifier_a TAIL-VSS | 63.1 | 3.9 | cascode_bias | 3.3 | N3 |
| ss_bcs_typ_3v6_m40 | 69.4 | amplifier_a TAIL-VSS | 59.4 | 5.1 | amplifier_a | 0.6 | N3 |
| ss_bcs_typ_3v6_27 | 68.2 | amplifier_a TAIL-VSS | 59.5 | 3.7 | amplifier_a | 0.9 | N3 |
| ss_bcs_typ_3v6_125 | 67.6 | amplifier_a TAIL-VSS | 63.1 | 3.5 | cascode_bias | 2.3 | N3 |
| ss_bcs_bcs_3v0_m40 | 62.4 | amplifier_a TAIL-VSS | 52.3 | 5.3 | amplifier_a | 1.1 | N3 |
| ss_bcs_bcs_3v0_27 | 60.1 | amplifier_a TAIL-VSS | 51.3 | 3.8 | amplifier_a | 1.6 | N3 |
| ss_bcs_bcs_3v0_125 | 57.5 | amplifier_a TAIL-VSS | 53.0 | 4.7 | cascode_bias | 4.3 | N3 |
| ss_bcs_bcs_3v6_m40 | 63.0 | amplifier_a TAIL-VSS | 52.3 | 5.3 | amplifier_a | 0.7 | N3 |
| ss_bcs_bcs_3v6_27 | 60.6 | amplifier_a TAIL-VSS | 51.3 | 3.8 | amplifier_a | 1.1 | N3 |
| ss_bcs_bcs_3v6_125 | 58.0 | amplifier_a TAIL-VSS | 53.0 | 4.2 | cascode_bias | 3.0 | N3 |
| ss_bcs_wcs_3v0_m40 | 74.4 | amplifier_a TAIL-VSS | 65.5 | 5.0 | amplifier_a | 0.8 | N3 |
| ss_bcs_wcs_3v0_27 | 74.1 | amplifier_a TAIL-VSS | 66.5 | 3.5 | amplifier_a | 1.1 | N3 |
| ss_bcs_wcs_3v0_125 | 75.3 | amplifier_a TAIL-VSS | 71.8 | 3.3 | cascode_bias | 2.6 | N3 |
| ss_bcs_wcs_3v6_m40 | 74.9 | amplifier_a TAIL-VSS | 65.5 | 4.9 | amplifier_a | 0.5 | N3 |
| ss_bcs_wcs_3v6_27 | 74.6 | amplifier_a TAIL-VSS | 66.5 | 3.5 | amplifier_a | 0.7 | N3 |
| ss_bcs_wcs_3v6_125 | 75.9 | amplifier_a TAIL-VSS | 71.8 | 2.9 | cascode_bias | 1.8 | N3 |
| ss_wcs_typ_3v0_m40 | 77.5 | amplifier_a TAIL-VSS | 68.1 | 5.1 | amplifier_a | 0.9 | N3 |
| ss_wcs_typ_3v0_27 | 78.7 | amplifier_a TAIL-VSS | 70.6 | 3.7 | amplifier_a | 1.3 | N3 |
| ss_wcs_typ_3v0_125 | 81.8 | amplifier_a TAIL-VSS | 77.7 | 3.9 | cascode_bias | 3.3 | N3 |
| ss_wcs_typ_3v6_m40 | 78.0 | amplifier_a TAIL-VSS | 68.1 | 5.1 | amplifier_a | 0.6 | N3 |
| ss_wcs_typ_3v6_27 | 79.3 | amplifier_a TAIL-VSS | 70.6 | 3.6 | amplifier_a | 0.9 | N3 |
| ss_wcs_typ_3v6_125 | 82.3 | amplifier_a TAIL-VSS | 77.7 | 3.5 | cascode_bias | 2.3 | N3 |
| ss_wcs_bcs_3v0_m40 | 71.1 | amplifier_a TAIL-VSS | 60.9 | 5.3 | amplifier_a | 1.1 | N3 |
| ss_wcs_bcs_3v0_27 | 71.2 | amplifier_a TAIL-VSS | 62.4 | 3.8 | amplifier_a | 1.6 | N3 |
| ss_wcs_bcs_3v0_125 | 72.2 | amplifier_a TAIL-VSS | 67.6 | 4.7 | cascode_bias | 4.3 | N3 |
| ss_wcs_bcs_3v6_m40 | 71.6 | amplifier_a TAIL-VSS | 60.9 | 5.3 | amplifier_a | 0.7 | N3 |
| ss_wcs_bcs_3v6_27 | 71.8 | amplifier_a TAIL-VSS | 62.4 | 3.8 | amplifier_a | 1.1 | N3 |
| ss_wcs_bcs_3v6_125 | 72.8 | amplifier_a TAIL-VSS | 67.6 | 4.2 | cascode_bias | 3.0 | N3 |
| ss_wcs_wcs_3v0_m40 | 83.0 | amplifier_a TAIL-VSS | 74.2 | 5.0 | amplifier_a | 0.8 | N3 |
| ss_wcs_wcs_3v0_27 | 85.2 | amplifier_a TAIL-VSS | 77.7 | 3.5 | amplifier_a | 1.1 | N3 |
| ss_wcs_wcs_3v0_125 | 90.0 | amplifier_a TAIL-VSS | 86.4 | 3.3 | cascode_bias | 2.6 | N3 |
| ss_wcs_wcs_3v6_m40 | 83.5 | amplifier_a TAIL-VSS | 74.2 | 4.9 | amplifier_a | 0.5 | N3 |
| ss_wcs_wcs_3v6_27 | 85.7 | amplifier_a TAIL-VSS | 77.7 | 3.5 | amplifier_a | 0.7 | N3 |
| ss_wcs_wcs_3v6_125 | 90.5 | amplifier_a TAIL-VSS | 86.4 | 2.9 | cascode_bias | 1.8 | N3 |
| ff_typ_typ_3v0_m40 | 153.3 | amplifier_a TAIL-VSS | 144.6 | 4.8 | amplifier_a | 0.8 | N3 |
| ff_typ_typ_3v0_27 | 152.9 | amplifier_a TAIL-VSS | 147.7 | 3.0 | amplifier_a | 1.1 | N3 |
| ff_typ_typ_3v0_125 | 153.9 | amplifier_a TAIL-VSS | 156.8 | 4.3 | tail_bias | 2.8 | N3 |
| ff_typ_typ_3v6_m40 | 153.8 | amplifier_a TAIL-VSS | 144.6 | 4.8 | amplifier_a | 0.5 | N3 |
| ff_typ_typ_3v6_27 | 153.4 | amplifier_a TAIL-VSS | 147.7 | 2.9 | amplifier_a | 0.7 | N3 |
| ff_typ_typ_3v6_125 | 154.5 | amplifier_a TAIL-VSS | 156.8 | 4.3 | tail_bias | 1.9 | N3 |
| ff_typ_bcs_3v0_m40 | 147.1 | amplifier_a TAIL-VSS | 137.7 | 5.0 | amplifier_a | 0.9 | N3 |
| ff_typ_bcs_3v0_27 | 145.8 | amplifier_a TAIL-VSS | 140.0 | 3.1 | amplifier_a | 1.4 | N3 |
| ff_typ_bcs_3v0_125 | 144.8 | amplifier_a TAIL-VSS | 147.6 | 4.6 | tail_bias | 3.7 | N3 |
| ff_typ_bcs_3v6_m40 | 147.7 | amplifier_a TAIL-VSS | 137.7 | 5.0 | amplifier_a | 0.6 | N3 |
| ff_typ_bcs_3v6_27 | 146.3 | amplifier_a TAIL-VSS | 140.0 | 3.1 | amplifier_a | 0.9 | N3 |
| ff_typ_bcs_3v6_125 | 145.4 | amplifier_a TAIL-VSS | 147.6 | 4.6 | tail_bias | 2.6 | N3 |
| ff_typ_wcs_3v0_m40 | 158.5 | amplifier_a TAIL-VSS | 150.5 | 4.6 | amplifier_a | 0.6 | N3 |
| ff_typ_wcs_3v0_27 | 159.0 | amplifier_a TAIL-VSS | 154.3 | 2.8 | amplifier_a | 0.9 | N3 |
| ff_typ_wcs_3v0_125 | 161.8 | amplifier_a TAIL-VSS | 164.9 | 4.0 | tail_bias | 2.1 | N3 |
| ff_typ_wcs_3v6_m40 | 159.1 | amplifier_a TAIL-VSS | 150.5 | 4.6 | amplifier_a | 0.4 | N3 |
| ff_typ_wcs_3v6_27 | 159.5 | amplifier_a TAIL-VSS | 154.3 | 2.8 | amplifier_a | 0.5 | N3 |
| ff_typ_wcs_3v6_125 | 162.3 | amplifier_a TAIL-VSS | 164.9 | 4.0 | tail_bias | 1.4 | N3 |
| ff_bcs_typ_3v0_m40 | 149.4 | amplifier_a TAIL-VSS | 140.7 | 4.8 | amplifier_a | 0.8 | N3 |
| ff_bcs_typ_3v0_27 | 148.0 | amplifier_a TAIL-VSS | 142.7 | 3.0 | amplifier_a | 1.1 | N3 |
| ff_bcs_typ_3v0_125 | 147.4 | amplifier_a TAIL-VSS | 150.3 | 4.3 | tail_bias | 2.8 | N3 |
| ff_bcs_typ_3v6_m40 | 150.0 | amplifier_a TAIL-VSS | 140.7 | 4.8 | amplifier_a | 0.5 | N3 |
| ff_bcs_typ_3v6_27 | 148.5 | amplifier_a TAIL-VSS | 142.7 | 3.0 | amplifier_a | 0.7 | N3 |
| ff_bcs_typ_3v6_125 | 147.9 | amplifier_a TAIL-VSS | 150.3 | 4.3 | tail_bias | 1.9 | N3 |
| ff_bcs_bcs_3v0_m40 | 143.3 | amplifier_a TAIL-VSS | 133.9 | 5.0 | amplifier_a | 0.9 | N3 |
| ff_bcs_bcs_3v0_27 | 140.8 | amplifier_a TAIL-VSS | 135.0 | 3.1 | amplifier_a | 1.4 | N3 |
| ff_bcs_bcs_3v0_125 | 138.2 | amplifier_a TAIL-VSS | 141.0 | 4.6 | tail_bias | 3.7 | N3 |
| ff_bcs_bcs_3v6_m40 | 143.8 | amplifier_a TAIL-VSS | 133.9 | 5.0 | amplifier_a | 0.6 | N3 |
| ff_bcs_bcs_3v6_27 | 141.3 | amplifier_a TAIL-VSS | 135.0 | 3.1 | amplifier_a | 0.9 | N3 |
| ff_bcs_bcs_3v6_125 | 138.8 | amplifier_a TAIL-VSS | 141.0 | 4.6 | tail_bias | 2.6 | N3 |
| ff_bcs_wcs_3v0_m40 | 154.7 | amplifier_a TAIL-VSS | 146.6 | 4.6 | amplifier_a | 0.6 | N3 |
| ff_bcs_wcs_3v0_27 | 154.1 | amplifier_a TAIL-VSS | 149.4 | 2.9 | amplifier_a | 0.9 | N3 |
| ff_bcs_wcs_3v0_125 | 155.2 | amplifier_a TAIL-VSS | 158.3 | 4.0 | tail_bias | 2.1 | N3 |
| ff_bcs_wcs_3v6_m40 | 155.2 | amplifier_a TAIL-VSS | 146.6 | 4.6 | amplifier_a | 0.4 | N3 |
| ff_bcs_wcs_3v6_27 | 154.6 | amplifier_a TAIL-VSS | 149.4 | 2.8 | amplifier_a | 0.5 | N3 |
| ff_bcs_wcs_3v6_125 | 155.7 | amplifier_a TAIL-VSS | 158.3 | 4.0 | tail_bias | 1.4 | N3 |
| ff_wcs_typ_3v0_m40 | 158.2 | amplifier_a TAIL-VSS | 149.6 | 4.8 | amplifier_a | 0.8 | N3 |
| ff_wcs_typ_3v0_27 | 159.3 | amplifier_a TAIL-VSS | 154.1 | 2.9 | amplifier_a | 1.1 | N3 |
| ff_wcs_typ_3v0_125 | 162.4 | amplifier_a TAIL-VSS | 165.3 | 4.3 | tail_bias | 2.8 | N3 |
| ff_wcs_typ_3v6_m40 | 158.8 | amplifier_a TAIL-VSS | 149.6 | 4.8 | amplifier_a | 0.5 | N3 |
| ff_wcs_typ_3v6_27 | 159.8 | amplifier_a TAIL-VSS | 154.1 | 2.9 | amplifier_a | 0.7 | N3 |
| ff_wcs_typ_3v6_125 | 163.0 | amplifier_a TAIL-VSS | 165.3 | 4.3 | tail_bias | 1.9 | N3 |
| ff_wcs_bcs_3v0_m40 | 152.1 | amplifier_a TAIL-VSS | 142.7 | 5.0 | amplifier_a | 0.9 | N3 |
| ff_wcs_bcs_3v0_27 | 152.2 | amplifier_a TAIL-VSS | 146.4 | 3.1 | amplifier_a | 1.4 | N3 |
| ff_wcs_bcs_3v0_125 | 153.3 | amplifier_a TAIL-VSS | 156.0 | 4.6 | tail_bias | 3.7 | N3 |
| ff_wcs_bcs_3v6_m40 | 152.7 | amplifier_a TAIL-VSS | 142.7 | 5.0 | amplifier_a | 0.6 | N3 |
| ff_wcs_bcs_3v6_27 | 152.7 | amplifier_a TAIL-VSS | 146.4 | 3.0 | amplifier_a | 0.9 | N3 |
| ff_wcs_bcs_3v6_125 | 153.9 | amplifier_a TAIL-VSS | 156.0 | 4.6 | tail_bias | 2.6 | N3 |
| ff_wcs_wcs_3v0_m40 | 163.5 | amplifier_a TAIL-VSS | 155.5 | 4.6 | amplifier_a | 0.6 | N3 |
| ff_wcs_wcs_3v0_27 | 165.4 | amplifier_a TAIL-VSS | 160.7 | 2.8 | amplifier_a | 0.9 | N3 |
| ff_wcs_wcs_3v0_125 | 170.2 | amplifier_a TAIL-VSS | 173.3 | 4.0 | tail_bias | 2.1 | N3 |
| ff_wcs_wcs_3v6_m40 | 164.0 | amplifier_a TAIL-VSS | 155.5 | 4.6 | amplifier_a | 0.4 | N3 |
| ff_wcs_wcs_3v6_27 | 165.9 | amplifier_a TAIL-VSS | 160.7 | 2.8 | amplifier_a | 0.5 | N3 |
| ff_wcs_wcs_3v6_125 | 170.8 | amplifier_a TAIL-VSS | 173.3 | 4.0 | tail_bias | 1.4 | N3 |
| sf_typ_typ_3v0_m40 | 92.2 | amplifier_a TAIL-VSS | 82.9 | 5.1 | amplifier_a | 0.8 | N3 |
| sf_typ_typ_3v0_27 | 92.0 | amplifier_a TAIL-VSS | 84.1 | 3.6 | amplifier_a | 1.2 | N3 |
| sf_typ_typ_3v0_125 | 93.0 | amplifier_a TAIL-VSS | 90.1 | 3.7 | cascode_bias | 3.0 | N3 |
| sf_typ_typ_3v6_m40 | 92.7 | amplifier_a TAIL-VSS | 82.9 | 5.0 | amplifier_a | 0.5 | N3 |
| sf_typ_typ_3v6_27 | 92.5 | amplifier_a TAIL-VSS | 84.1 | 3.6 | amplifier_a | 0.8 | N3 |
| sf_typ_typ_3v6_125 | 93.5 | amplifier_a TAIL-VSS | 90.1 | 3.7 | tail_bias | 2.0 | N3 |
| sf_typ_bcs_3v0_m40 | 85.9 | amplifier_a TAIL-VSS | 75.8 | 5.3 | amplifier_a | 1.0 | N3 |
| sf_typ_bcs_3v0_27 | 84.6 | amplifier_a TAIL-VSS | 76.0 | 3.7 | amplifier_a | 1.4 | N3 |
| sf_typ_bcs_3v0_125 | 83.5 | amplifier_a TAIL-VSS | 80.1 | 4.4 | cascode_bias | 3.9 | N3 |
| sf_typ_bcs_3v6_m40 | 86.4 | amplifier_a TAIL-VSS | 75.8 | 5.2 | amplifier_a | 0.6 | N3 |
| sf_typ_bcs_3v6_27 | 85.1 | amplifier_a TAIL-VSS | 76.0 | 3.7 | amplifier_a | 1.0 | N3 |
| sf_typ_bcs_3v6_125 | 84.1 | amplifier_a TAIL-VSS | 80.1 | 4.0 | cascode_bias | 2.7 | N3 |
| sf_typ_wcs_3v0_m40 | 97.7 | amplifier_a TAIL-VSS | 89.0 | 4.9 | amplifier_a | 0.7 | N3 |
| sf_typ_wcs_3v0_27 | 98.4 | amplifier_a TAIL-VSS | 91.1 | 3.4 | amplifier_a | 1.0 | N3 |
| sf_typ_wcs_3v0_125 | 101.2 | amplifier_a TAIL-VSS | 98.7 | 3.4 | tail_bias | 2.3 | N3 |
| sf_typ_wcs_3v6_m40 | 98.2 | amplifier_a TAIL-VSS | 89.0 | 4.9 | amplifier_a | 0.4 | N3 |
| sf_typ_wcs_3v6_27 | 98.9 | amplifier_a TAIL-VSS | 91.1 | 3.4 | amplifier_a | 0.6 | N3 |
| sf_typ_wcs_3v6_125 | 101.6 | amplifier_a TAIL-VSS | 98.7 | 3.4 | tail_bias | 1.5 | N3 |
| sf_bcs_typ_3v0_m40 | 88.4 | amplifier_a TAIL-VSS | 79.1 | 5.1 | amplifier_a | 0.8 | N3 |
| sf_bcs_typ_3v0_27 | 87.1 | amplifier_a TAIL-VSS | 79.2 | 3.6 | amplifier_a | 1.2 | N3 |
| sf_bcs_typ_3v0_125 | 86.6 | amplifier_a TAIL-VSS | 83.7 | 3.7 | cascode_bias | 3.0 | N3 |
| sf_bcs_typ_3v6_m40 | 89.0 | amplifier_a TAIL-VSS | 79.1 | 5.0 | amplifier_a | 0.5 | N3 |
| sf_bcs_typ_3v6_27 | 87.6 | amplifier_a TAIL-VSS | 79.2 | 3.6 | amplifier_a | 0.8 | N3 |
| sf_bcs_typ_3v6_125 | 87.1 | amplifier_a TAIL-VSS | 83.7 | 3.7 | tail_bias | 2.0 | N3 |
| sf_bcs_bcs_3v0_m40 | 82.1 | amplifier_a TAIL-VSS | 72.0 | 5.3 | amplifier_a | 1.0 | N3 |
| sf_bcs_bcs_3v0_27 | 79.7 | amplifier_a TAIL-VSS | 71.1 | 3.7 | amplifier_a | 1.4 | N3 |
| sf_bcs_bcs_3v0_125 | 77.1 | amplifier_a TAIL-VSS | 73.7 | 4.4 | cascode_bias | 3.9 | N3 |
| sf_bcs_bcs_3v6_m40 | 82.6 | amplifier_a TAIL-VSS | 72.0 | 5.3 | amplifier_a | 0.6 | N3 |
| sf_bcs_bcs_3v6_27 | 80.2 | amplifier_a TAIL-VSS | 71.1 | 3.7 | amplifier_a | 1.0 | N3 |
| sf_bcs_bcs_3v6_125 | 77.6 | amplifier_a TAIL-VSS | 73.7 | 4.0 | cascode_bias | 2.7 | N3 |
| sf_bcs_wcs_3v0_m40 | 93.9 | amplifier_a TAIL-VSS | 85.1 | 4.9 | amplifier_a | 0.7 | N3 |
| sf_bcs_wcs_3v0_27 | 93.5 | amplifier_a TAIL-VSS | 86.2 | 3.4 | amplifier_a | 1.0 | N3 |
| sf_bcs_wcs_3v0_125 | 94.7 | amplifier_a TAIL-VSS | 92.2 | 3.4 | tail_bias | 2.3 | N3 |
| sf_bcs_wcs_3v6_m40 | 94.4 | amplifier_a TAIL-VSS | 85.1 | 4.9 | amplifier_a | 0.4 | N3 |
| sf_bcs_wcs_3v6_27 | 94.0 | amplifier_a TAIL-VSS | 86.2 | 3.4 | amplifier_a | 0.6 | N3 |
| sf_bcs_wcs_3v6_125 | 95.2 | amplifier_a TAIL-VSS | 92.2 | 3.4 | tail_bias | 1.5 | N3 |
| sf_wcs_typ_3v0_m40 | 97.1 | amplifier_a TAIL-VSS | 87.8 | 5.0 | amplifier_a | 0.8 | N3 |
| sf_wcs_typ_3v0_27 | 98.3 | amplifier_a TAIL-VSS | 90.4 | 3.6 | amplifier_a | 1.2 | N3 |
| sf_wcs_typ_3v0_125 | 101.4 | amplifier_a TAIL-VSS | 98.4 | 3.7 | cascode_bias | 3.0 | N3 |
| sf_wcs_typ_3v6_m40 | 97.6 | amplifier_a TAIL-VSS | 87.8 | 5.0 | amplifier_a | 0.5 | N3 |
| sf_wcs_typ_3v6_27 | 98.8 | amplifier_a TAIL-VSS | 90.4 | 3.5 | amplifier_a | 0.8 | N3 |
| sf_wcs_typ_3v6_125 | 101.9 | amplifier_a TAIL-VSS | 98.4 | 3.7 | tail_bias | 2.0 | N3 |
| sf_wcs_bcs_3v0_m40 | 90.8 | amplifier_a TAIL-VSS | 80.8 | 5.2 | amplifier_a | 1.0 | N3 |
| sf_wcs_bcs_3v0_27 | 90.9 | amplifier_a TAIL-VSS | 82.3 | 3.7 | amplifier_a | 1.4 | N3 |
| sf_wcs_bcs_3v0_125 | 91.9 | amplifier_a TAIL-VSS | 88.5 | 4.4 | cascode_bias | 3.9 | N3 |
| sf_wcs_bcs_3v6_m40 | 91.3 | amplifier_a TAIL-VSS | 80.8 | 5.2 | amplifier_a | 0.6 | N3 |
| sf_wcs_bcs_3v6_27 | 91.4 | amplifier_a TAIL-VSS | 82.3 | 3.7 | amplifier_a | 1.0 | N3 |
| sf_wcs_bcs_3v6_125 | 92.4 | amplifier_a TAIL-VSS | 88.5 | 4.0 | cascode_bias | 2.7 | N3 |
| sf_wcs_wcs_3v0_m40 | 102.6 | amplifier_a TAIL-VSS | 93.9 | 4.9 | amplifier_a | 0.7 | N3 |
| sf_wcs_wcs_3v0_27 | 104.7 | amplifier_a TAIL-VSS | 97.4 | 3.4 | amplifier_a | 1.0 | N3 |
| sf_wcs_wcs_3v0_125 | 109.5 | amplifier_a TAIL-VSS | 107.0 | 3.4 | tail_bias | 2.3 | N3 |
| sf_wcs_wcs_3v6_m40 | 103.1 | amplifier_a TAIL-VSS | 93.9 | 4.9 | amplifier_a | 0.4 | N3 |
| sf_wcs_wcs_3v6_27 | 105.2 | amplifier_a TAIL-VSS | 97.4 | 3.4 | amplifier_a | 0.6 | N3 |
| sf_wcs_wcs_3v6_125 | 110.0 | amplifier_a TAIL-VSS | 107.0 | 3.4 | tail_bias | 1.5 | N3 |
| fs_typ_typ_3v0_m40 | 132.4 | amplifier_a TAIL-VSS | 123.6 | 4.9 | amplifier_a | 0.9 | N3 |
| fs_typ_typ_3v0_27 | 132.1 | amplifier_a TAIL-VSS | 124.7 | 3.4 | amplifier_a | 1.2 | N3 |
| fs_typ_typ_3v0_125 | 133.1 | amplifier_a TAIL-VSS | 133.6 | 3.6 | cascode_bias | 3.1 | N3 |
| fs_typ_typ_3v6_m40 | 133.0 | amplifier_a TAIL-VSS | 123.6 | 4.9 | amplifier_a | 0.5 | N3 |
| fs_typ_typ_3v6_27 | 132.6 | amplifier_a TAIL-VSS | 124.7 | 3.4 | amplifier_a | 0.8 | N3 |
| fs_typ_typ_3v6_125 | 133.7 | amplifier_a TAIL-VSS | 133.6 | 3.2 | cascode_bias | 2.1 | N3 |
| fs_typ_bcs_3v0_m40 | 126.2 | amplifier_a TAIL-VSS | 116.7 | 5.1 | amplifier_a | 1.0 | N3 |
| fs_typ_bcs_3v0_27 | 124.8 | amplifier_a TAIL-VSS | 116.8 | 3.6 | amplifier_a | 1.5 | N3 |
| fs_typ_bcs_3v0_125 | 123.8 | amplifier_a TAIL-VSS | 124.1 | 4.4 | cascode_bias | 4.1 | N3 |
| fs_typ_bcs_3v6_m40 | 126.8 | amplifier_a TAIL-VSS | 116.7 | 5.1 | amplifier_a | 0.7 | N3 |
| fs_typ_bcs_3v6_27 | 125.4 | amplifier_a TAIL-VSS | 116.8 | 3.6 | amplifier_a | 1.0 | N3 |
| fs_typ_bcs_3v6_125 | 124.4 | amplifier_a TAIL-VSS | 124.1 | 3.9 | cascode_bias | 2.8 | N3 |
| fs_typ_wcs_3v0_m40 | 137.7 | amplifier_a TAIL-VSS | 129.5 | 4.7 | amplifier_a | 0.7 | N3 |
| fs_typ_wcs_3v0_27 | 138.3 | amplifier_a TAIL-VSS | 131.6 | 3.3 | amplifier_a | 1.0 | N3 |
| fs_typ_wcs_3v0_125 | 141.0 | amplifier_a TAIL-VSS | 141.9 | 3.0 | cascode_bias | 2.4 | N3 |
| fs_typ_wcs_3v6_m40 | 138.3 | amplifier_a TAIL-VSS | 129.5 | 4.7 | amplifier_a | 0.4 | N3 |
| fs_typ_wcs_3v6_27 | 138.8 | amplifier_a TAIL-VSS | 131.6 | 3.3 | amplifier_a | 0.6 | N3 |
| fs_typ_wcs_3v6_125 | 141.6 | amplifier_a TAIL-VSS | 141.9 | 3.0 | tail_bias | 1.6 | N3 |
| fs_bcs_typ_3v0_m40 | 128.6 | amplifier_a TAIL-VSS | 119.7 | 4.9 | amplifier_a | 0.8 | N3 |
| fs_bcs_typ_3v0_27 | 127.1 | amplifier_a TAIL-VSS | 119.8 | 3.4 | amplifier_a | 1.2 | N3 |
| fs_bcs_typ_3v0_125 | 126.6 | amplifier_a TAIL-VSS | 127.1 | 3.6 | cascode_bias | 3.1 | N3 |
| fs_bcs_typ_3v6_m40 | 129.1 | amplifier_a TAIL-VSS | 119.7 | 4.9 | amplifier_a | 0.5 | N3 |
| fs_bcs_typ_3v6_27 | 127.7 | amplifier_a TAIL-VSS | 119.8 | 3.4 | amplifier_a | 0.8 | N3 |
| fs_bcs_typ_3v6_125 | 127.1 | amplifier_a TAIL-VSS | 127.1 | 3.2 | cascode_bias | 2.1 | N3 |
| fs_bcs_bcs_3v0_m40 | 122.3 | amplifier_a TAIL-VSS | 112.8 | 5.1 | amplifier_a | 1.0 | N3 |
| fs_bcs_bcs_3v0_27 | 119.9 | amplifier_a TAIL-VSS | 111.9 | 3.6 | amplifier_a | 1.5 | N3 |
| fs_bcs_bcs_3v0_125 | 117.3 | amplifier_a TAIL-VSS | 117.6 | 4.4 | cascode_bias | 4.1 | N3 |
| fs_bcs_bcs_3v6_m40 | 122.9 | amplifier_a TAIL-VSS | 112.8 | 5.1 | amplifier_a | 0.7 | N3 |
| fs_bcs_bcs_3v6_27 | 120.5 | amplifier_a TAIL-VSS | 111.9 | 3.6 | amplifier_a | 1.0 | N3 |
| fs_bcs_bcs_3v6_125 | 117.9 | amplifier_a TAIL-VSS | 117.6 | 3.9 | cascode_bias | 2.8 | N3 |
| fs_bcs_wcs_3v0_m40 | 133.9 | amplifier_a TAIL-VSS | 125.7 | 4.7 | amplifier_a | 0.7 | N3 |
| fs_bcs_wcs_3v0_27 | 133.4 | amplifier_a TAIL-VSS | 126.7 | 3.3 | amplifier_a | 1.0 | N3 |
| fs_bcs_wcs_3v0_125 | 134.5 | amplifier_a TAIL-VSS | 135.4 | 3.0 | cascode_bias | 2.4 | N3 |
| fs_bcs_wcs_3v6_m40 | 134.5 | amplifier_a TAIL-VSS | 125.7 | 4.7 | amplifier_a | 0.4 | N3 |
| fs_bcs_wcs_3v6_27 | 133.9 | amplifier_a TAIL-VSS | 126.7 | 3.3 | amplifier_a | 0.6 | N3 |
| fs_bcs_wcs_3v6_125 | 135.1 | amplifier_a TAIL-VSS | 135.4 | 3.0 | tail_bias | 1.6 | N3 |
| fs_wcs_typ_3v0_m40 | 137.3 | amplifier_a TAIL-VSS | 128.6 | 4.9 | amplifier_a | 0.9 | N3 |
| fs_wcs_typ_3v0_27 | 138.4 | amplifier_a TAIL-VSS | 131.1 | 3.4 | amplifier_a | 1.2 | N3 |
| fs_wcs_typ_3v0_125 | 141.5 | amplifier_a TAIL-VSS | 142.1 | 3.6 | cascode_bias | 3.1 | N3 |
| fs_wcs_typ_3v6_m40 | 137.9 | amplifier_a TAIL-VSS | 128.6 | 4.9 | amplifier_a | 0.5 | N3 |
| fs_wcs_typ_3v6_27 | 139.0 | amplifier_a TAIL-VSS | 131.1 | 3.4 | amplifier_a | 0.8 | N3 |
| fs_wcs_typ_3v6_125 | 142.1 | amplifier_a TAIL-VSS | 142.1 | 3.2 | cascode_bias | 2.1 | N3 |
| fs_wcs_bcs_3v0_m40 | 131.1 | amplifier_a TAIL-VSS | 121.7 | 5.1 | amplifier_a | 1.0 | N3 |
| fs_wcs_bcs_3v0_27 | 131.2 | amplifier_a TAIL-VSS | 123.2 | 3.6 | amplifier_a | 1.5 | N3 |
| fs_wcs_bcs_3v0_125 | 132.3 | amplifier_a TAIL-VSS | 132.5 | 4.4 | cascode_bias | 4.1 | N3 |
| fs_wcs_bcs_3v6_m40 | 131.7 | amplifier_a TAIL-VSS | 121.7 | 5.1 | amplifier_a | 0.7 | N3 |
| fs_wcs_bcs_3v6_27 | 131.8 | amplifier_a TAIL-VSS | 123.2 | 3.5 | amplifier_a | 1.0 | N3 |
| fs_wcs_bcs_3v6_125 | 132.9 | amplifier_a TAIL-VSS | 132.5 | 3.9 | cascode_bias | 2.8 | N3 |
| fs_wcs_wcs_3v0_m40 | 142.7 | amplifier_a TAIL-VSS | 134.5 | 4.7 | amplifier_a | 0.7 | N3 |
| fs_wcs_wcs_3v0_27 | 144.6 | amplifier_a TAIL-VSS | 138.0 | 3.3 | amplifier_a | 1.0 | N3 |
| fs_wcs_wcs_3v0_125 | 149.4 | amplifier_a TAIL-VSS | 150.3 | 3.0 | cascode_bias | 2.4 | N3 |
| fs_wcs_wcs_3v6_m40 | 143.2 | amplifier_a TAIL-VSS | 134.5 | 4.7 | amplifier_a | 0.4 | N3 |
| fs_wcs_wcs_3v6_27 | 145.2 | amplifier_a TAIL-VSS | 138.0 | 3.3 | amplifier_a | 0.6 | N3 |
| fs_wcs_wcs_3v6_125 | 150.0 | amplifier_a TAIL-VSS | 150.3 | 3.0 | tail_bias | 1.6 | N3 |
| tt_typ_typ_3v3_27 | 111.8 | amplifier_a TAIL-VSS | 103.8 | 3.5 | amplifier_a | 1.0 | N3 |

## Stacks at tt_typ_typ_3v3_27 in full

| Stack | Devices | Room, hand (V) | Room, simulated (V) | Need, hand (V) | Need, simulated (V) | Spare, hand (mV) | Spare, simulated (mV) |
|---|---|---|---|---|---|---|---|
| a VDD-N1 | M1 | 0.7172 | 0.6923 | 0.3745 | 0.3615 | 342.7 | 330.8 |
| a N1-VSS | M1C, Q1, RC | 2.5828 | 2.6077 | 1.2750 | 1.2740 | 1307.8 | 1333.6 |
| b VDD-N2 | M2 | 0.7172 | 0.6923 | 0.3745 | 0.3615 | 342.7 | 330.8 |
| b N2-VSS | M2C, R1, Q2, RC | 2.5828 | 2.6077 | 1.2750 | 1.2739 | 1307.8 | 1333.7 |
| output VDD-N3 | M3 | 0.7172 | 0.6923 | 0.3745 | 0.3615 | 342.7 | 330.7 |
| output N3-VSS | M3C, R2, Q3 | 2.5828 | 2.6077 | 1.4336 | 1.4339 | 1149.2 | 1173.8 |
| multiplier VDD-N3 | M3 | 0.7172 | 0.6923 | 0.3745 | 0.3615 | 342.7 | 330.7 |
| multiplier N3-VSS | M3C, R2, R3A, R3B | 2.5828 | 2.6077 | 1.4336 | 1.4345 | 1149.2 | 1173.2 |
| tail_bias VDD-VSS | M12, M13 | 3.3000 | 3.3000 | 1.0674 | 1.0607 | 2232.6 | 2239.3 |
| amplifier_a VDD-TAIL | M8, M5 | 2.9742 | 2.9742 | 0.4818 | 0.4660 | 2492.3 | 2508.2 |
| amplifier_a TAIL-VSS | M4 | 0.3258 | 0.3258 | 0.2220 | 0.2140 | 103.8 | 111.8 |
| amplifier_b VDD-TAIL | M7, M6 | 2.9742 | 2.9742 | 1.1456 | 1.1513 | 1828.5 | 1822.9 |
| amplifier_b TAIL-VSS | M4 | 0.3258 | 0.3258 | 0.2220 | 0.2140 | 103.8 | 111.8 |
| cascode_bias VDD-VSS | M14, M15 | 3.3000 | 3.3000 | 2.0887 | 2.0492 | 1211.3 | 1250.8 |

## Current density of the matched groups

Density is the simulated id over the drawn W/L. The spread is the largest over the least in the group, less one; the limit is 5.0 %.

| Group | Largest spread (%) | Corner | Densest | Least dense |
|---|---|---|---|---|
| mirror | 0.61 | ff_bcs_wcs_3v6_m40 | M12 | M3 |
| load | 0.07 | ff_bcs_bcs_3v0_125 | M8 | M7 |
| cascode | 0.00 | tt_typ_wcs_3v0_m40 | M1C | M3C |
| pair | 0.09 | sf_bcs_wcs_3v6_125 | M5 | M6 |
| tail | 2.74 | ss_bcs_bcs_3v0_m40 | M13 | M4 |

## Area scaling

Each matched device, diode-connected at its simulated current and source bias, against the same device at twice its W and L; the limit is 10.0 mV.

| Device | Largest VGS shift (mV) | Corner |
|---|---|---|
| M1 | 8.48 | ff_wcs_bcs_3v0_125 |
| M2 | 8.48 | ff_wcs_bcs_3v0_125 |
| M3 | 8.48 | ff_wcs_bcs_3v0_125 |
| M12 | 8.49 | ff_bcs_bcs_3v0_125 |
| M7 | 6.18 | ff_wcs_bcs_3v6_125 |
| M8 | 6.18 | ff_wcs_bcs_3v6_125 |
| M1C | 6.31 | ff_bcs_bcs_3v0_m40 |
| M2C | 6.31 | ff_bcs_bcs_3v0_m40 |
| M3C | 6.31 | ff_typ_bcs_3v0_m40 |
| M5 | 7.70 | ff_bcs_wcs_3v0_125 |
| M6 | 7.70 | ff_bcs_wcs_3v0_125 |
| M13 | 9.15 | ff_bcs_wcs_3v0_125 |
| M4 | 9.15 | ff_bcs_wcs_3v0_125 |

## Misses

None.
