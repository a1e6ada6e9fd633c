# Sizing of bgr_core

Written by gangmargin size from design/bgr.spec.tcl. Run: gangmargin size at f17cb31, 271 corners matching '*', 919 ngspice runs (271 device sweeps, 1 resistor mismatch run, 45 temperature sweeps, 60 loop-gain and closed-loop runs, 271 op runs of the sized bgr_core, 271 area-scaling runs), 6 at a time on 6 cores, 304.1 s of wall time.

## Device models at tt_typ_typ_3v3_27

| Model | L (um) | VT0 (V) | gamma (V^0.5) | phi (V) | n | Is per square (nA) | theta (1/V) | Saturation factor |
|---|---|---|---|---|---|---|---|---|
| sg13_hv_pmos | 5 | 0.6500 | 1.0095 | 1.044 | 1.507 | 92.52 | 0.253 | 0.884 |
| sg13_hv_pmos | 10 | 0.6503 | 1.0077 | 1.043 | 1.501 | 89.44 | 0.231 | 0.882 |
| sg13_hv_pmos | 3 | 0.6489 | 1.0114 | 1.046 | 1.513 | 95.93 | 0.279 | 0.885 |
| sg13_hv_nmos | 5 | 0.5514 | 0.6363 | 0.922 | 1.341 | 192.67 | 0.000 | 0.895 |
| sg13_hv_nmos | 10 | 0.5428 | 0.6435 | 0.923 | 1.340 | 183.77 | 0.000 | 0.892 |
| sg13_hv_nmos | 15 | 0.5396 | 0.6462 | 0.925 | 1.338 | 179.88 | 0.000 | 0.891 |

One npn13G2 unit: nf 1.0257, IS 1.281e-17 A. One rppd unit: 2742.0 ohm.

## Lift and bias search

R1 takes 4 units for the branch current. RC takes the least unit count whose least hand spare over every stack and corner is at least the guard of 50 mV; the searched devices take the inversion level with the best least spares at that count.

| RC units | Searched | Least hand spare (mV) | Stack | Corner |
|---|---|---|---|---|
| 8 | M14 IC 100 | -114.9 | amplifier_a TAIL-VSS | ss_bcs_bcs_3v0_125 |
| 8 | M14 IC 150 | -114.9 | amplifier_a TAIL-VSS | ss_bcs_bcs_3v0_125 |
| 8 | M14 IC 200 | -114.9 | amplifier_a TAIL-VSS | ss_bcs_bcs_3v0_125 |
| 8 | M14 IC 300 | -261.0 | cascode_bias PC-VSS | ss_wcs_bcs_3v0_125 |
| 8 | M14 IC 400 | -678.9 | cascode_bias PC-VSS | ss_wcs_bcs_3v0_125 |
| 8 | M14 IC 600 | -1380.1 | cascode_bias PC-VSS | ss_wcs_bcs_3v0_125 |
| 10 | M14 IC 100 | -59.6 | amplifier_a TAIL-VSS | ss_bcs_bcs_3v0_125 |
| 10 | M14 IC 150 | -59.6 | amplifier_a TAIL-VSS | ss_bcs_bcs_3v0_125 |
| 10 | M14 IC 200 | -59.6 | amplifier_a TAIL-VSS | ss_bcs_bcs_3v0_125 |
| 10 | M14 IC 300 | -261.0 | cascode_bias PC-VSS | ss_wcs_bcs_3v0_125 |
| 10 | M14 IC 400 | -678.9 | cascode_bias PC-VSS | ss_wcs_bcs_3v0_125 |
| 10 | M14 IC 600 | -1380.1 | cascode_bias PC-VSS | ss_wcs_bcs_3v0_125 |
| 12 | M14 IC 100 | -3.8 | amplifier_a TAIL-VSS | ss_bcs_bcs_3v0_125 |
| 12 | M14 IC 150 | -3.8 | amplifier_a TAIL-VSS | ss_bcs_bcs_3v0_125 |
| 12 | M14 IC 200 | -3.8 | amplifier_a TAIL-VSS | ss_bcs_bcs_3v0_125 |
| 12 | M14 IC 300 | -261.0 | cascode_bias PC-VSS | ss_wcs_bcs_3v0_125 |
| 12 | M14 IC 400 | -678.9 | cascode_bias PC-VSS | ss_wcs_bcs_3v0_125 |
| 12 | M14 IC 600 | -1380.1 | cascode_bias PC-VSS | ss_wcs_bcs_3v0_125 |
| 14 | M14 IC 100 | 26.7 | a VDD-N1 | ff_bcs_wcs_3v0_m40 |
| 14 | M14 IC 150 | 51.2 | amplifier_a TAIL-VSS | ss_bcs_bcs_3v0_27 |
| 14 | M14 IC 200 | 51.2 | amplifier_a TAIL-VSS | ss_bcs_bcs_3v0_27 |
| 14 | M14 IC 300 | -261.0 | cascode_bias PC-VSS | ss_wcs_bcs_3v0_125 |
| 14 | M14 IC 400 | -678.9 | cascode_bias PC-VSS | ss_wcs_bcs_3v0_125 |
| 14 | M14 IC 600 | -1380.1 | cascode_bias PC-VSS | ss_wcs_bcs_3v0_125 |

Chosen: 14 units, M14 IC 200, least hand spare 51.2 mV.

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
| M5 | 90.7 | 10 | 19 | 2.5 |
| M6 | 90.7 | 10 | 19 | 2.5 |
| M7 | 9 | 5 | 2 | 2.5 |
| M8 | 9 | 5 | 2 | 2.5 |
| M9 | 1 | 1 | 1 | 0.0 |
| M10 | 2 | 1 | 1 | 0.0 |
| M11 | 0.3 | 10 | 1 | 0.0 |
| CC | 40 | 40 | - | - |

The output at tt_typ_typ_3v3_27 is 1.1849 V in the operating point of the sized core, against a target of 1.2 V; the output resistors are first-cut ratios until the zero-TC fit. The MOS gates take 2699 um2 and CC 1600 um2, against the 40000 um2 area target of the block, which the layout judges.

## Stacks at every corner

Spare is room less need; a saturated device needs its VDSAT and the margin. Errors are hand against simulated, for each branch's whole need and each node that a follower or a gate places. Stacks of drops alone, and stacks under a current-driven input, are left out of the least spares.

| Corner | Least spare, simulated (mV) | Stack | Least spare, hand (mV) | Largest need error (%) | Branch | Largest node error (%) | Node |
|---|---|---|---|---|---|---|---|
| tt_typ_typ_3v0_m40 | 111.0 | amplifier_a TAIL-VSS | 103.0 | 4.9 | amplifier_a | 0.8 | N3 |
| tt_typ_typ_3v0_27 | 110.1 | amplifier_a TAIL-VSS | 103.5 | 3.5 | amplifier_a | 1.1 | N3 |
| tt_typ_typ_3v0_125 | 110.2 | amplifier_a TAIL-VSS | 109.9 | 3.5 | cascode_bias | 2.8 | N3 |
| tt_typ_typ_3v6_m40 | 111.2 | amplifier_a TAIL-VSS | 103.0 | 4.9 | amplifier_a | 0.5 | N3 |
| tt_typ_typ_3v6_27 | 110.3 | amplifier_a TAIL-VSS | 103.5 | 3.4 | amplifier_a | 0.7 | N3 |
| tt_typ_typ_3v6_125 | 110.4 | amplifier_a TAIL-VSS | 109.9 | 3.4 | tail_bias | 2.0 | N3 |
| tt_typ_bcs_3v0_m40 | 104.8 | amplifier_a TAIL-VSS | 96.2 | 5.1 | amplifier_a | 1.0 | N3 |
| tt_typ_bcs_3v0_27 | 103.0 | amplifier_a TAIL-VSS | 95.7 | 3.6 | amplifier_a | 1.4 | N3 |
| tt_typ_bcs_3v0_125 | 101.1 | amplifier_a TAIL-VSS | 100.4 | 4.2 | cascode_bias | 3.7 | N3 |
| tt_typ_bcs_3v6_m40 | 105.1 | amplifier_a TAIL-VSS | 96.2 | 5.1 | amplifier_a | 0.6 | N3 |
| tt_typ_bcs_3v6_27 | 103.2 | amplifier_a TAIL-VSS | 95.7 | 3.6 | amplifier_a | 0.9 | N3 |
| tt_typ_bcs_3v6_125 | 101.3 | amplifier_a TAIL-VSS | 100.4 | 3.8 | cascode_bias | 2.6 | N3 |
| tt_typ_wcs_3v0_m40 | 116.2 | amplifier_a TAIL-VSS | 108.8 | 4.7 | amplifier_a | 0.7 | N3 |
| tt_typ_wcs_3v0_27 | 116.2 | amplifier_a TAIL-VSS | 110.3 | 3.3 | amplifier_a | 0.9 | N3 |
| tt_typ_wcs_3v0_125 | 118.0 | amplifier_a TAIL-VSS | 118.1 | 3.1 | tail_bias | 2.2 | N3 |
| tt_typ_wcs_3v6_m40 | 116.4 | amplifier_a TAIL-VSS | 108.8 | 4.7 | amplifier_a | 0.4 | N3 |
| tt_typ_wcs_3v6_27 | 116.4 | amplifier_a TAIL-VSS | 110.3 | 3.3 | amplifier_a | 0.6 | N3 |
| tt_typ_wcs_3v6_125 | 118.2 | amplifier_a TAIL-VSS | 118.1 | 3.1 | tail_bias | 1.5 | N3 |
| tt_bcs_typ_3v0_m40 | 107.3 | amplifier_a TAIL-VSS | 99.1 | 4.9 | amplifier_a | 0.8 | N3 |
| tt_bcs_typ_3v0_27 | 105.4 | amplifier_a TAIL-VSS | 98.6 | 3.4 | amplifier_a | 1.1 | N3 |
| tt_bcs_typ_3v0_125 | 103.9 | amplifier_a TAIL-VSS | 103.5 | 3.5 | cascode_bias | 2.8 | N3 |
| tt_bcs_typ_3v6_m40 | 107.5 | amplifier_a TAIL-VSS | 99.1 | 4.9 | amplifier_a | 0.5 | N3 |
| tt_bcs_typ_3v6_27 | 105.5 | amplifier_a TAIL-VSS | 98.6 | 3.4 | amplifier_a | 0.7 | N3 |
| tt_bcs_typ_3v6_125 | 104.1 | amplifier_a TAIL-VSS | 103.5 | 3.4 | tail_bias | 2.0 | N3 |
| tt_bcs_bcs_3v0_m40 | 101.2 | amplifier_a TAIL-VSS | 92.4 | 5.1 | amplifier_a | 0.9 | N3 |
| tt_bcs_bcs_3v0_27 | 98.2 | amplifier_a TAIL-VSS | 90.9 | 3.6 | amplifier_a | 1.4 | N3 |
| tt_bcs_bcs_3v0_125 | 94.8 | amplifier_a TAIL-VSS | 94.0 | 4.2 | cascode_bias | 3.7 | N3 |
| tt_bcs_bcs_3v6_m40 | 101.4 | amplifier_a TAIL-VSS | 92.4 | 5.1 | amplifier_a | 0.6 | N3 |
| tt_bcs_bcs_3v6_27 | 98.4 | amplifier_a TAIL-VSS | 90.9 | 3.6 | amplifier_a | 0.9 | N3 |
| tt_bcs_bcs_3v6_125 | 95.0 | amplifier_a TAIL-VSS | 94.0 | 3.8 | cascode_bias | 2.6 | N3 |
| tt_bcs_wcs_3v0_m40 | 112.5 | amplifier_a TAIL-VSS | 105.0 | 4.7 | amplifier_a | 0.7 | N3 |
| tt_bcs_wcs_3v0_27 | 111.5 | amplifier_a TAIL-VSS | 105.4 | 3.3 | amplifier_a | 0.9 | N3 |
| tt_bcs_wcs_3v0_125 | 111.7 | amplifier_a TAIL-VSS | 111.7 | 3.1 | tail_bias | 2.2 | N3 |
| tt_bcs_wcs_3v6_m40 | 112.7 | amplifier_a TAIL-VSS | 105.0 | 4.7 | amplifier_a | 0.4 | N3 |
| tt_bcs_wcs_3v6_27 | 111.7 | amplifier_a TAIL-VSS | 105.4 | 3.3 | amplifier_a | 0.6 | N3 |
| tt_bcs_wcs_3v6_125 | 111.9 | amplifier_a TAIL-VSS | 111.7 | 3.1 | tail_bias | 1.5 | N3 |
| tt_wcs_typ_3v0_m40 | 115.7 | amplifier_a TAIL-VSS | 107.9 | 4.9 | amplifier_a | 0.8 | N3 |
| tt_wcs_typ_3v0_27 | 116.3 | amplifier_a TAIL-VSS | 109.8 | 3.5 | amplifier_a | 1.1 | N3 |
| tt_wcs_typ_3v0_125 | 118.4 | amplifier_a TAIL-VSS | 118.2 | 3.5 | cascode_bias | 2.8 | N3 |
| tt_wcs_typ_3v6_m40 | 116.0 | amplifier_a TAIL-VSS | 107.9 | 4.9 | amplifier_a | 0.5 | N3 |
| tt_wcs_typ_3v6_27 | 116.5 | amplifier_a TAIL-VSS | 109.8 | 3.5 | amplifier_a | 0.7 | N3 |
| tt_wcs_typ_3v6_125 | 118.6 | amplifier_a TAIL-VSS | 118.2 | 3.4 | tail_bias | 2.0 | N3 |
| tt_wcs_bcs_3v0_m40 | 109.6 | amplifier_a TAIL-VSS | 101.1 | 5.1 | amplifier_a | 1.0 | N3 |
| tt_wcs_bcs_3v0_27 | 109.1 | amplifier_a TAIL-VSS | 102.0 | 3.6 | amplifier_a | 1.4 | N3 |
| tt_wcs_bcs_3v0_125 | 109.3 | amplifier_a TAIL-VSS | 108.7 | 4.2 | cascode_bias | 3.7 | N3 |
| tt_wcs_bcs_3v6_m40 | 109.8 | amplifier_a TAIL-VSS | 101.1 | 5.1 | amplifier_a | 0.6 | N3 |
| tt_wcs_bcs_3v6_27 | 109.4 | amplifier_a TAIL-VSS | 102.0 | 3.6 | amplifier_a | 0.9 | N3 |
| tt_wcs_bcs_3v6_125 | 109.5 | amplifier_a TAIL-VSS | 108.7 | 3.8 | cascode_bias | 2.6 | N3 |
| tt_wcs_wcs_3v0_m40 | 121.0 | amplifier_a TAIL-VSS | 113.7 | 4.7 | amplifier_a | 0.7 | N3 |
| tt_wcs_wcs_3v0_27 | 122.4 | amplifier_a TAIL-VSS | 116.6 | 3.3 | amplifier_a | 0.9 | N3 |
| tt_wcs_wcs_3v0_125 | 126.2 | amplifier_a TAIL-VSS | 126.5 | 3.1 | tail_bias | 2.2 | N3 |
| tt_wcs_wcs_3v6_m40 | 121.2 | amplifier_a TAIL-VSS | 113.7 | 4.7 | amplifier_a | 0.4 | N3 |
| tt_wcs_wcs_3v6_27 | 122.6 | amplifier_a TAIL-VSS | 116.6 | 3.3 | amplifier_a | 0.6 | N3 |
| tt_wcs_wcs_3v6_125 | 126.4 | amplifier_a TAIL-VSS | 126.5 | 3.1 | tail_bias | 1.5 | N3 |
| ss_typ_typ_3v0_m40 | 71.8 | amplifier_a TAIL-VSS | 63.4 | 5.1 | amplifier_a | 0.9 | N3 |
| ss_typ_typ_3v0_27 | 71.1 | amplifier_a TAIL-VSS | 64.0 | 3.6 | amplifier_a | 1.3 | N3 |
| ss_typ_typ_3v0_125 | 71.3 | amplifier_a TAIL-VSS | 68.5 | 3.7 | cascode_bias | 3.1 | N3 |
| ss_typ_typ_3v6_m40 | 72.0 | amplifier_a TAIL-VSS | 63.4 | 5.1 | amplifier_a | 0.6 | N3 |
| ss_typ_typ_3v6_27 | 71.3 | amplifier_a TAIL-VSS | 64.0 | 3.6 | amplifier_a | 0.8 | N3 |
| ss_typ_typ_3v6_125 | 71.5 | amplifier_a TAIL-VSS | 68.5 | 3.4 | cascode_bias | 2.1 | N3 |
| ss_typ_bcs_3v0_m40 | 65.6 | amplifier_a TAIL-VSS | 56.5 | 5.3 | amplifier_a | 1.0 | N3 |
| ss_typ_bcs_3v0_27 | 63.8 | amplifier_a TAIL-VSS | 56.1 | 3.8 | amplifier_a | 1.5 | N3 |
| ss_typ_bcs_3v0_125 | 61.9 | amplifier_a TAIL-VSS | 58.6 | 4.5 | cascode_bias | 4.0 | N3 |
| ss_typ_bcs_3v6_m40 | 65.8 | amplifier_a TAIL-VSS | 56.5 | 5.3 | amplifier_a | 0.7 | N3 |
| ss_typ_bcs_3v6_27 | 64.0 | amplifier_a TAIL-VSS | 56.1 | 3.7 | amplifier_a | 1.0 | N3 |
| ss_typ_bcs_3v6_125 | 62.1 | amplifier_a TAIL-VSS | 58.6 | 4.0 | cascode_bias | 2.8 | N3 |
| ss_typ_wcs_3v0_m40 | 77.2 | amplifier_a TAIL-VSS | 69.3 | 4.9 | amplifier_a | 0.7 | N3 |
| ss_typ_wcs_3v0_27 | 77.4 | amplifier_a TAIL-VSS | 70.9 | 3.5 | amplifier_a | 1.0 | N3 |
| ss_typ_wcs_3v0_125 | 79.3 | amplifier_a TAIL-VSS | 77.0 | 3.1 | cascode_bias | 2.4 | N3 |
| ss_typ_wcs_3v6_m40 | 77.4 | amplifier_a TAIL-VSS | 69.3 | 4.9 | amplifier_a | 0.5 | N3 |
| ss_typ_wcs_3v6_27 | 77.6 | amplifier_a TAIL-VSS | 70.9 | 3.5 | amplifier_a | 0.7 | N3 |
| ss_typ_wcs_3v6_125 | 79.5 | amplifier_a TAIL-VSS | 77.0 | 2.8 | cascode_bias | 1.6 | N3 |
| ss_bcs_typ_3v0_m40 | 68.2 | amplifier_a TAIL-VSS | 59.6 | 5.1 | amplifier_a | 0.9 | N3 |
| ss_bcs_typ_3v0_27 | 66.4 | amplifier_a TAIL-VSS | 59.2 | 3.6 | amplifier_a | 1.2 | N3 |
| ss_bcs_typ_3v0_125 | 65.0 | amplifier_a TAIL-VSS | 62.1 | 3.7 | cascode_bias | 3.1 | N3 |
| ss_bcs_typ_3v6_m40 | 68.4 | amplifier_a TAIL-VSS | 59.6 | 5.0 | amplifier_a | 0.6 | N3 |
| ss_bcs_typ_3v6_27 | 66.6 | amplifier_a TAIL-VSS | 59.2 | 3.6 | amplifier_a | 0.8 | N3 |
| ss_bcs_typ_3v6_125 | 65.2 | amplifier_a TAIL-VSS | 62.1 | 3.3 | cascode_bias | 2.1 | N3 |
| ss_bcs_bcs_3v0_m40 | 61.9 | amplifier_a TAIL-VSS | 52.7 | 5.3 | amplifier_a | 1.0 | N3 |
| ss_bcs_bcs_3v0_27 | 59.1 | amplifier_a TAIL-VSS | 51.2 | 3.8 | amplifier_a | 1.5 | N3 |
| ss_bcs_bcs_3v0_125 | 55.7 | amplifier_a TAIL-VSS | 52.3 | 4.4 | cascode_bias | 4.0 | N3 |
| ss_bcs_bcs_3v6_m40 | 62.1 | amplifier_a TAIL-VSS | 52.7 | 5.2 | amplifier_a | 0.7 | N3 |
| ss_bcs_bcs_3v6_27 | 59.3 | amplifier_a TAIL-VSS | 51.2 | 3.7 | amplifier_a | 1.0 | N3 |
| ss_bcs_bcs_3v6_125 | 55.9 | amplifier_a TAIL-VSS | 52.3 | 4.0 | cascode_bias | 2.8 | N3 |
| ss_bcs_wcs_3v0_m40 | 73.6 | amplifier_a TAIL-VSS | 65.6 | 4.9 | amplifier_a | 0.7 | N3 |
| ss_bcs_wcs_3v0_27 | 72.7 | amplifier_a TAIL-VSS | 66.1 | 3.5 | amplifier_a | 1.0 | N3 |
| ss_bcs_wcs_3v0_125 | 73.1 | amplifier_a TAIL-VSS | 70.6 | 3.1 | cascode_bias | 2.4 | N3 |
| ss_bcs_wcs_3v6_m40 | 73.8 | amplifier_a TAIL-VSS | 65.6 | 4.9 | amplifier_a | 0.5 | N3 |
| ss_bcs_wcs_3v6_27 | 72.9 | amplifier_a TAIL-VSS | 66.1 | 3.5 | amplifier_a | 0.6 | N3 |
| ss_bcs_wcs_3v6_125 | 73.2 | amplifier_a TAIL-VSS | 70.6 | 2.8 | cascode_bias | 1.6 | N3 |
| ss_wcs_typ_3v0_m40 | 76.6 | amplifier_a TAIL-VSS | 68.3 | 5.1 | amplifier_a | 0.9 | N3 |
| ss_wcs_typ_3v0_27 | 77.2 | amplifier_a TAIL-VSS | 70.3 | 3.6 | amplifier_a | 1.3 | N3 |
| ss_wcs_typ_3v0_125 | 79.4 | amplifier_a TAIL-VSS | 76.7 | 3.8 | cascode_bias | 3.1 | N3 |
| ss_wcs_typ_3v6_m40 | 76.8 | amplifier_a TAIL-VSS | 68.3 | 5.1 | amplifier_a | 0.6 | N3 |
| ss_wcs_typ_3v6_27 | 77.4 | amplifier_a TAIL-VSS | 70.3 | 3.6 | amplifier_a | 0.8 | N3 |
| ss_wcs_typ_3v6_125 | 79.6 | amplifier_a TAIL-VSS | 76.7 | 3.4 | cascode_bias | 2.1 | N3 |
| ss_wcs_bcs_3v0_m40 | 70.3 | amplifier_a TAIL-VSS | 61.3 | 5.3 | amplifier_a | 1.0 | N3 |
| ss_wcs_bcs_3v0_27 | 69.9 | amplifier_a TAIL-VSS | 62.3 | 3.8 | amplifier_a | 1.5 | N3 |
| ss_wcs_bcs_3v0_125 | 70.0 | amplifier_a TAIL-VSS | 66.9 | 4.5 | cascode_bias | 4.0 | N3 |
| ss_wcs_bcs_3v6_m40 | 70.5 | amplifier_a TAIL-VSS | 61.3 | 5.3 | amplifier_a | 0.7 | N3 |
| ss_wcs_bcs_3v6_27 | 70.1 | amplifier_a TAIL-VSS | 62.3 | 3.8 | amplifier_a | 1.0 | N3 |
| ss_wcs_bcs_3v6_125 | 70.3 | amplifier_a TAIL-VSS | 66.9 | 4.1 | cascode_bias | 2.8 | N3 |
| ss_wcs_wcs_3v0_m40 | 81.9 | amplifier_a TAIL-VSS | 74.2 | 4.9 | amplifier_a | 0.8 | N3 |
| ss_wcs_wcs_3v0_27 | 83.5 | amplifier_a TAIL-VSS | 77.2 | 3.5 | amplifier_a | 1.0 | N3 |
| ss_wcs_wcs_3v0_125 | 87.4 | amplifier_a TAIL-VSS | 85.2 | 3.2 | cascode_bias | 2.4 | N3 |
| ss_wcs_wcs_3v6_m40 | 82.1 | amplifier_a TAIL-VSS | 74.2 | 4.9 | amplifier_a | 0.5 | N3 |
| ss_wcs_wcs_3v6_27 | 83.7 | amplifier_a TAIL-VSS | 77.2 | 3.5 | amplifier_a | 0.7 | N3 |
| ss_wcs_wcs_3v6_125 | 87.6 | amplifier_a TAIL-VSS | 85.2 | 2.8 | cascode_bias | 1.6 | N3 |
| ff_typ_typ_3v0_m40 | 152.5 | amplifier_a TAIL-VSS | 144.9 | 4.7 | amplifier_a | 0.7 | N3 |
| ff_typ_typ_3v0_27 | 151.5 | amplifier_a TAIL-VSS | 147.4 | 3.0 | amplifier_a | 1.0 | N3 |
| ff_typ_typ_3v0_125 | 151.6 | amplifier_a TAIL-VSS | 156.0 | 4.2 | tail_bias | 2.6 | N3 |
| ff_typ_typ_3v6_m40 | 152.7 | amplifier_a TAIL-VSS | 144.9 | 4.7 | amplifier_a | 0.4 | N3 |
| ff_typ_typ_3v6_27 | 151.7 | amplifier_a TAIL-VSS | 147.4 | 3.0 | amplifier_a | 0.7 | N3 |
| ff_typ_typ_3v6_125 | 151.8 | amplifier_a TAIL-VSS | 156.0 | 4.2 | tail_bias | 1.8 | N3 |
| ff_typ_bcs_3v0_m40 | 146.5 | amplifier_a TAIL-VSS | 138.3 | 4.9 | amplifier_a | 0.9 | N3 |
| ff_typ_bcs_3v0_27 | 144.6 | amplifier_a TAIL-VSS | 139.9 | 3.1 | amplifier_a | 1.3 | N3 |
| ff_typ_bcs_3v0_125 | 142.7 | amplifier_a TAIL-VSS | 147.0 | 4.5 | tail_bias | 3.4 | N3 |
| ff_typ_bcs_3v6_m40 | 146.7 | amplifier_a TAIL-VSS | 138.3 | 4.9 | amplifier_a | 0.6 | N3 |
| ff_typ_bcs_3v6_27 | 144.8 | amplifier_a TAIL-VSS | 139.9 | 3.1 | amplifier_a | 0.8 | N3 |
| ff_typ_bcs_3v6_125 | 142.9 | amplifier_a TAIL-VSS | 147.0 | 4.5 | tail_bias | 2.4 | N3 |
| ff_typ_wcs_3v0_m40 | 157.6 | amplifier_a TAIL-VSS | 150.7 | 4.5 | amplifier_a | 0.6 | N3 |
| ff_typ_wcs_3v0_27 | 157.5 | amplifier_a TAIL-VSS | 153.8 | 2.9 | amplifier_a | 0.8 | N3 |
| ff_typ_wcs_3v0_125 | 159.3 | amplifier_a TAIL-VSS | 163.9 | 3.9 | tail_bias | 1.9 | N3 |
| ff_typ_wcs_3v6_m40 | 157.8 | amplifier_a TAIL-VSS | 150.7 | 4.5 | amplifier_a | 0.4 | N3 |
| ff_typ_wcs_3v6_27 | 157.7 | amplifier_a TAIL-VSS | 153.8 | 2.9 | amplifier_a | 0.5 | N3 |
| ff_typ_wcs_3v6_125 | 159.4 | amplifier_a TAIL-VSS | 163.9 | 3.9 | tail_bias | 1.3 | N3 |
| ff_bcs_typ_3v0_m40 | 148.8 | amplifier_a TAIL-VSS | 141.1 | 4.7 | amplifier_a | 0.7 | N3 |
| ff_bcs_typ_3v0_27 | 146.7 | amplifier_a TAIL-VSS | 142.5 | 3.0 | amplifier_a | 1.0 | N3 |
| ff_bcs_typ_3v0_125 | 145.3 | amplifier_a TAIL-VSS | 149.5 | 4.2 | tail_bias | 2.6 | N3 |
| ff_bcs_typ_3v6_m40 | 149.0 | amplifier_a TAIL-VSS | 141.1 | 4.7 | amplifier_a | 0.4 | N3 |
| ff_bcs_typ_3v6_27 | 146.9 | amplifier_a TAIL-VSS | 142.5 | 3.0 | amplifier_a | 0.6 | N3 |
| ff_bcs_typ_3v6_125 | 145.4 | amplifier_a TAIL-VSS | 149.5 | 4.2 | tail_bias | 1.8 | N3 |
| ff_bcs_bcs_3v0_m40 | 142.8 | amplifier_a TAIL-VSS | 134.4 | 4.9 | amplifier_a | 0.9 | N3 |
| ff_bcs_bcs_3v0_27 | 139.8 | amplifier_a TAIL-VSS | 135.0 | 3.1 | amplifier_a | 1.3 | N3 |
| ff_bcs_bcs_3v0_125 | 136.4 | amplifier_a TAIL-VSS | 140.5 | 4.5 | tail_bias | 3.4 | N3 |
| ff_bcs_bcs_3v6_m40 | 143.0 | amplifier_a TAIL-VSS | 134.4 | 4.9 | amplifier_a | 0.5 | N3 |
| ff_bcs_bcs_3v6_27 | 140.0 | amplifier_a TAIL-VSS | 135.0 | 3.1 | amplifier_a | 0.8 | N3 |
| ff_bcs_bcs_3v6_125 | 136.6 | amplifier_a TAIL-VSS | 140.5 | 4.5 | tail_bias | 2.4 | N3 |
| ff_bcs_wcs_3v0_m40 | 153.9 | amplifier_a TAIL-VSS | 146.8 | 4.5 | amplifier_a | 0.6 | N3 |
| ff_bcs_wcs_3v0_27 | 152.7 | amplifier_a TAIL-VSS | 148.9 | 2.9 | amplifier_a | 0.8 | N3 |
| ff_bcs_wcs_3v0_125 | 152.9 | amplifier_a TAIL-VSS | 157.4 | 3.9 | tail_bias | 1.9 | N3 |
| ff_bcs_wcs_3v6_m40 | 154.1 | amplifier_a TAIL-VSS | 146.8 | 4.5 | amplifier_a | 0.3 | N3 |
| ff_bcs_wcs_3v6_27 | 152.9 | amplifier_a TAIL-VSS | 148.9 | 2.9 | amplifier_a | 0.5 | N3 |
| ff_bcs_wcs_3v6_125 | 153.0 | amplifier_a TAIL-VSS | 157.4 | 3.9 | tail_bias | 1.3 | N3 |
| ff_wcs_typ_3v0_m40 | 157.3 | amplifier_a TAIL-VSS | 149.9 | 4.8 | amplifier_a | 0.7 | N3 |
| ff_wcs_typ_3v0_27 | 157.8 | amplifier_a TAIL-VSS | 153.8 | 3.0 | amplifier_a | 1.0 | N3 |
| ff_wcs_typ_3v0_125 | 159.9 | amplifier_a TAIL-VSS | 164.5 | 4.2 | tail_bias | 2.6 | N3 |
| ff_wcs_typ_3v6_m40 | 157.6 | amplifier_a TAIL-VSS | 149.9 | 4.7 | amplifier_a | 0.4 | N3 |
| ff_wcs_typ_3v6_27 | 158.0 | amplifier_a TAIL-VSS | 153.8 | 3.0 | amplifier_a | 0.7 | N3 |
| ff_wcs_typ_3v6_125 | 160.1 | amplifier_a TAIL-VSS | 164.5 | 4.2 | tail_bias | 1.8 | N3 |
| ff_wcs_bcs_3v0_m40 | 151.4 | amplifier_a TAIL-VSS | 143.3 | 5.0 | amplifier_a | 0.9 | N3 |
| ff_wcs_bcs_3v0_27 | 150.8 | amplifier_a TAIL-VSS | 146.3 | 3.1 | amplifier_a | 1.3 | N3 |
| ff_wcs_bcs_3v0_125 | 151.0 | amplifier_a TAIL-VSS | 155.4 | 4.5 | tail_bias | 3.4 | N3 |
| ff_wcs_bcs_3v6_m40 | 151.6 | amplifier_a TAIL-VSS | 143.3 | 5.0 | amplifier_a | 0.6 | N3 |
| ff_wcs_bcs_3v6_27 | 151.0 | amplifier_a TAIL-VSS | 146.3 | 3.1 | amplifier_a | 0.8 | N3 |
| ff_wcs_bcs_3v6_125 | 151.2 | amplifier_a TAIL-VSS | 155.4 | 4.5 | tail_bias | 2.4 | N3 |
| ff_wcs_wcs_3v0_m40 | 162.5 | amplifier_a TAIL-VSS | 155.6 | 4.6 | amplifier_a | 0.6 | N3 |
| ff_wcs_wcs_3v0_27 | 163.8 | amplifier_a TAIL-VSS | 160.2 | 2.9 | amplifier_a | 0.8 | N3 |
| ff_wcs_wcs_3v0_125 | 167.5 | amplifier_a TAIL-VSS | 172.4 | 3.9 | tail_bias | 1.9 | N3 |
| ff_wcs_wcs_3v6_m40 | 162.7 | amplifier_a TAIL-VSS | 155.6 | 4.6 | amplifier_a | 0.4 | N3 |
| ff_wcs_wcs_3v6_27 | 164.0 | amplifier_a TAIL-VSS | 160.2 | 2.9 | amplifier_a | 0.5 | N3 |
| ff_wcs_wcs_3v6_125 | 167.7 | amplifier_a TAIL-VSS | 172.4 | 3.9 | tail_bias | 1.3 | N3 |
| sf_typ_typ_3v0_m40 | 91.4 | amplifier_a TAIL-VSS | 83.1 | 5.0 | amplifier_a | 0.8 | N3 |
| sf_typ_typ_3v0_27 | 90.6 | amplifier_a TAIL-VSS | 83.8 | 3.5 | amplifier_a | 1.1 | N3 |
| sf_typ_typ_3v0_125 | 90.7 | amplifier_a TAIL-VSS | 89.1 | 3.6 | tail_bias | 2.7 | N3 |
| sf_typ_typ_3v6_m40 | 91.6 | amplifier_a TAIL-VSS | 83.1 | 5.0 | amplifier_a | 0.5 | N3 |
| sf_typ_typ_3v6_27 | 90.8 | amplifier_a TAIL-VSS | 83.8 | 3.5 | amplifier_a | 0.7 | N3 |
| sf_typ_typ_3v6_125 | 90.9 | amplifier_a TAIL-VSS | 89.1 | 3.6 | tail_bias | 1.9 | N3 |
| sf_typ_bcs_3v0_m40 | 85.2 | amplifier_a TAIL-VSS | 76.3 | 5.2 | amplifier_a | 0.9 | N3 |
| sf_typ_bcs_3v0_27 | 83.4 | amplifier_a TAIL-VSS | 75.9 | 3.7 | amplifier_a | 1.4 | N3 |
| sf_typ_bcs_3v0_125 | 81.5 | amplifier_a TAIL-VSS | 79.4 | 4.2 | cascode_bias | 3.6 | N3 |
| sf_typ_bcs_3v6_m40 | 85.4 | amplifier_a TAIL-VSS | 76.3 | 5.2 | amplifier_a | 0.6 | N3 |
| sf_typ_bcs_3v6_27 | 83.5 | amplifier_a TAIL-VSS | 75.9 | 3.7 | amplifier_a | 0.9 | N3 |
| sf_typ_bcs_3v6_125 | 81.7 | amplifier_a TAIL-VSS | 79.4 | 3.9 | tail_bias | 2.5 | N3 |
| sf_typ_wcs_3v0_m40 | 96.7 | amplifier_a TAIL-VSS | 89.1 | 4.8 | amplifier_a | 0.7 | N3 |
| sf_typ_wcs_3v0_27 | 96.8 | amplifier_a TAIL-VSS | 90.6 | 3.4 | amplifier_a | 0.9 | N3 |
| sf_typ_wcs_3v0_125 | 98.7 | amplifier_a TAIL-VSS | 97.5 | 3.3 | tail_bias | 2.1 | N3 |
| sf_typ_wcs_3v6_m40 | 96.9 | amplifier_a TAIL-VSS | 89.1 | 4.8 | amplifier_a | 0.4 | N3 |
| sf_typ_wcs_3v6_27 | 97.0 | amplifier_a TAIL-VSS | 90.6 | 3.4 | amplifier_a | 0.6 | N3 |
| sf_typ_wcs_3v6_125 | 98.8 | amplifier_a TAIL-VSS | 97.5 | 3.3 | tail_bias | 1.4 | N3 |
| sf_bcs_typ_3v0_m40 | 87.7 | amplifier_a TAIL-VSS | 79.3 | 5.0 | amplifier_a | 0.8 | N3 |
| sf_bcs_typ_3v0_27 | 85.9 | amplifier_a TAIL-VSS | 78.9 | 3.5 | amplifier_a | 1.1 | N3 |
| sf_bcs_typ_3v0_125 | 84.5 | amplifier_a TAIL-VSS | 82.7 | 3.6 | tail_bias | 2.7 | N3 |
| sf_bcs_typ_3v6_m40 | 87.9 | amplifier_a TAIL-VSS | 79.3 | 5.0 | amplifier_a | 0.5 | N3 |
| sf_bcs_typ_3v6_27 | 86.0 | amplifier_a TAIL-VSS | 78.9 | 3.5 | amplifier_a | 0.7 | N3 |
| sf_bcs_typ_3v6_125 | 84.6 | amplifier_a TAIL-VSS | 82.7 | 3.6 | tail_bias | 1.9 | N3 |
| sf_bcs_bcs_3v0_m40 | 81.5 | amplifier_a TAIL-VSS | 72.5 | 5.2 | amplifier_a | 0.9 | N3 |
| sf_bcs_bcs_3v0_27 | 78.6 | amplifier_a TAIL-VSS | 71.0 | 3.7 | amplifier_a | 1.4 | N3 |
| sf_bcs_bcs_3v0_125 | 75.2 | amplifier_a TAIL-VSS | 73.1 | 4.2 | cascode_bias | 3.6 | N3 |
| sf_bcs_bcs_3v6_m40 | 81.7 | amplifier_a TAIL-VSS | 72.5 | 5.2 | amplifier_a | 0.6 | N3 |
| sf_bcs_bcs_3v6_27 | 78.8 | amplifier_a TAIL-VSS | 71.0 | 3.6 | amplifier_a | 0.9 | N3 |
| sf_bcs_bcs_3v6_125 | 75.4 | amplifier_a TAIL-VSS | 73.1 | 3.9 | tail_bias | 2.5 | N3 |
| sf_bcs_wcs_3v0_m40 | 93.0 | amplifier_a TAIL-VSS | 85.2 | 4.8 | amplifier_a | 0.7 | N3 |
| sf_bcs_wcs_3v0_27 | 92.1 | amplifier_a TAIL-VSS | 85.7 | 3.4 | amplifier_a | 0.9 | N3 |
| sf_bcs_wcs_3v0_125 | 92.4 | amplifier_a TAIL-VSS | 91.1 | 3.3 | tail_bias | 2.1 | N3 |
| sf_bcs_wcs_3v6_m40 | 93.2 | amplifier_a TAIL-VSS | 85.2 | 4.8 | amplifier_a | 0.4 | N3 |
| sf_bcs_wcs_3v6_27 | 92.2 | amplifier_a TAIL-VSS | 85.7 | 3.4 | amplifier_a | 0.6 | N3 |
| sf_bcs_wcs_3v6_125 | 92.5 | amplifier_a TAIL-VSS | 91.1 | 3.4 | tail_bias | 1.4 | N3 |
| sf_wcs_typ_3v0_m40 | 96.1 | amplifier_a TAIL-VSS | 88.0 | 5.0 | amplifier_a | 0.8 | N3 |
| sf_wcs_typ_3v0_27 | 96.7 | amplifier_a TAIL-VSS | 90.1 | 3.5 | amplifier_a | 1.1 | N3 |
| sf_wcs_typ_3v0_125 | 98.9 | amplifier_a TAIL-VSS | 97.4 | 3.6 | tail_bias | 2.8 | N3 |
| sf_wcs_typ_3v6_m40 | 96.3 | amplifier_a TAIL-VSS | 88.0 | 5.0 | amplifier_a | 0.5 | N3 |
| sf_wcs_typ_3v6_27 | 96.9 | amplifier_a TAIL-VSS | 90.1 | 3.5 | amplifier_a | 0.7 | N3 |
| sf_wcs_typ_3v6_125 | 99.1 | amplifier_a TAIL-VSS | 97.4 | 3.6 | tail_bias | 1.9 | N3 |
| sf_wcs_bcs_3v0_m40 | 90.0 | amplifier_a TAIL-VSS | 81.2 | 5.2 | amplifier_a | 0.9 | N3 |
| sf_wcs_bcs_3v0_27 | 89.5 | amplifier_a TAIL-VSS | 82.2 | 3.7 | amplifier_a | 1.4 | N3 |
| sf_wcs_bcs_3v0_125 | 89.7 | amplifier_a TAIL-VSS | 87.7 | 4.2 | cascode_bias | 3.6 | N3 |
| sf_wcs_bcs_3v6_m40 | 90.2 | amplifier_a TAIL-VSS | 81.2 | 5.2 | amplifier_a | 0.6 | N3 |
| sf_wcs_bcs_3v6_27 | 89.7 | amplifier_a TAIL-VSS | 82.2 | 3.7 | amplifier_a | 0.9 | N3 |
| sf_wcs_bcs_3v6_125 | 89.8 | amplifier_a TAIL-VSS | 87.7 | 3.9 | tail_bias | 2.5 | N3 |
| sf_wcs_wcs_3v0_m40 | 101.5 | amplifier_a TAIL-VSS | 94.0 | 4.8 | amplifier_a | 0.7 | N3 |
| sf_wcs_wcs_3v0_27 | 103.0 | amplifier_a TAIL-VSS | 96.9 | 3.4 | amplifier_a | 0.9 | N3 |
| sf_wcs_wcs_3v0_125 | 106.8 | amplifier_a TAIL-VSS | 105.8 | 3.3 | tail_bias | 2.1 | N3 |
| sf_wcs_wcs_3v6_m40 | 101.6 | amplifier_a TAIL-VSS | 94.0 | 4.8 | amplifier_a | 0.4 | N3 |
| sf_wcs_wcs_3v6_27 | 103.1 | amplifier_a TAIL-VSS | 96.9 | 3.4 | amplifier_a | 0.6 | N3 |
| sf_wcs_wcs_3v6_125 | 107.0 | amplifier_a TAIL-VSS | 105.8 | 3.3 | tail_bias | 1.4 | N3 |
| fs_typ_typ_3v0_m40 | 131.7 | amplifier_a TAIL-VSS | 123.9 | 4.8 | amplifier_a | 0.8 | N3 |
| fs_typ_typ_3v0_27 | 130.7 | amplifier_a TAIL-VSS | 124.5 | 3.4 | amplifier_a | 1.2 | N3 |
| fs_typ_typ_3v0_125 | 130.8 | amplifier_a TAIL-VSS | 132.7 | 3.5 | cascode_bias | 2.9 | N3 |
| fs_typ_typ_3v6_m40 | 131.9 | amplifier_a TAIL-VSS | 123.9 | 4.8 | amplifier_a | 0.5 | N3 |
| fs_typ_typ_3v6_27 | 131.0 | amplifier_a TAIL-VSS | 124.5 | 3.4 | amplifier_a | 0.7 | N3 |
| fs_typ_typ_3v6_125 | 131.1 | amplifier_a TAIL-VSS | 132.7 | 3.1 | tail_bias | 2.0 | N3 |
| fs_typ_bcs_3v0_m40 | 125.6 | amplifier_a TAIL-VSS | 117.2 | 5.0 | amplifier_a | 1.0 | N3 |
| fs_typ_bcs_3v0_27 | 123.7 | amplifier_a TAIL-VSS | 116.8 | 3.5 | amplifier_a | 1.4 | N3 |
| fs_typ_bcs_3v0_125 | 121.8 | amplifier_a TAIL-VSS | 123.4 | 4.2 | cascode_bias | 3.8 | N3 |
| fs_typ_bcs_3v6_m40 | 125.8 | amplifier_a TAIL-VSS | 117.2 | 5.0 | amplifier_a | 0.6 | N3 |
| fs_typ_bcs_3v6_27 | 123.9 | amplifier_a TAIL-VSS | 116.8 | 3.5 | amplifier_a | 0.9 | N3 |
| fs_typ_bcs_3v6_125 | 122.1 | amplifier_a TAIL-VSS | 123.4 | 3.8 | cascode_bias | 2.6 | N3 |
| fs_typ_wcs_3v0_m40 | 136.9 | amplifier_a TAIL-VSS | 129.7 | 4.6 | amplifier_a | 0.7 | N3 |
| fs_typ_wcs_3v0_27 | 136.8 | amplifier_a TAIL-VSS | 131.2 | 3.3 | amplifier_a | 1.0 | N3 |
| fs_typ_wcs_3v0_125 | 138.6 | amplifier_a TAIL-VSS | 140.8 | 2.9 | tail_bias | 2.2 | N3 |
| fs_typ_wcs_3v6_m40 | 137.1 | amplifier_a TAIL-VSS | 129.7 | 4.6 | amplifier_a | 0.4 | N3 |
| fs_typ_wcs_3v6_27 | 137.0 | amplifier_a TAIL-VSS | 131.2 | 3.2 | amplifier_a | 0.6 | N3 |
| fs_typ_wcs_3v6_125 | 138.8 | amplifier_a TAIL-VSS | 140.8 | 2.9 | tail_bias | 1.5 | N3 |
| fs_bcs_typ_3v0_m40 | 128.0 | amplifier_a TAIL-VSS | 120.1 | 4.8 | amplifier_a | 0.8 | N3 |
| fs_bcs_typ_3v0_27 | 126.0 | amplifier_a TAIL-VSS | 119.6 | 3.4 | amplifier_a | 1.2 | N3 |
| fs_bcs_typ_3v0_125 | 124.5 | amplifier_a TAIL-VSS | 126.3 | 3.4 | cascode_bias | 2.9 | N3 |
| fs_bcs_typ_3v6_m40 | 128.2 | amplifier_a TAIL-VSS | 120.1 | 4.8 | amplifier_a | 0.5 | N3 |
| fs_bcs_typ_3v6_27 | 126.2 | amplifier_a TAIL-VSS | 119.6 | 3.4 | amplifier_a | 0.7 | N3 |
| fs_bcs_typ_3v6_125 | 124.7 | amplifier_a TAIL-VSS | 126.3 | 3.1 | tail_bias | 2.0 | N3 |
| fs_bcs_bcs_3v0_m40 | 121.9 | amplifier_a TAIL-VSS | 113.4 | 5.0 | amplifier_a | 1.0 | N3 |
| fs_bcs_bcs_3v0_27 | 118.9 | amplifier_a TAIL-VSS | 111.9 | 3.5 | amplifier_a | 1.4 | N3 |
| fs_bcs_bcs_3v0_125 | 115.5 | amplifier_a TAIL-VSS | 117.0 | 4.2 | cascode_bias | 3.8 | N3 |
| fs_bcs_bcs_3v6_m40 | 122.1 | amplifier_a TAIL-VSS | 113.4 | 5.0 | amplifier_a | 0.6 | N3 |
| fs_bcs_bcs_3v6_27 | 119.1 | amplifier_a TAIL-VSS | 111.9 | 3.5 | amplifier_a | 0.9 | N3 |
| fs_bcs_bcs_3v6_125 | 115.7 | amplifier_a TAIL-VSS | 117.0 | 3.7 | cascode_bias | 2.6 | N3 |
| fs_bcs_wcs_3v0_m40 | 133.2 | amplifier_a TAIL-VSS | 125.9 | 4.6 | amplifier_a | 0.7 | N3 |
| fs_bcs_wcs_3v0_27 | 132.0 | amplifier_a TAIL-VSS | 126.2 | 3.2 | amplifier_a | 0.9 | N3 |
| fs_bcs_wcs_3v0_125 | 132.2 | amplifier_a TAIL-VSS | 134.3 | 2.9 | tail_bias | 2.2 | N3 |
| fs_bcs_wcs_3v6_m40 | 133.4 | amplifier_a TAIL-VSS | 125.9 | 4.6 | amplifier_a | 0.4 | N3 |
| fs_bcs_wcs_3v6_27 | 132.2 | amplifier_a TAIL-VSS | 126.2 | 3.2 | amplifier_a | 0.6 | N3 |
| fs_bcs_wcs_3v6_125 | 132.4 | amplifier_a TAIL-VSS | 134.3 | 2.9 | tail_bias | 1.5 | N3 |
| fs_wcs_typ_3v0_m40 | 136.5 | amplifier_a TAIL-VSS | 128.9 | 4.8 | amplifier_a | 0.8 | N3 |
| fs_wcs_typ_3v0_27 | 137.0 | amplifier_a TAIL-VSS | 130.8 | 3.4 | amplifier_a | 1.2 | N3 |
| fs_wcs_typ_3v0_125 | 139.1 | amplifier_a TAIL-VSS | 141.1 | 3.5 | cascode_bias | 2.9 | N3 |
| fs_wcs_typ_3v6_m40 | 136.7 | amplifier_a TAIL-VSS | 128.9 | 4.8 | amplifier_a | 0.5 | N3 |
| fs_wcs_typ_3v6_27 | 137.2 | amplifier_a TAIL-VSS | 130.8 | 3.4 | amplifier_a | 0.8 | N3 |
| fs_wcs_typ_3v6_125 | 139.3 | amplifier_a TAIL-VSS | 141.1 | 3.1 | tail_bias | 2.0 | N3 |
| fs_wcs_bcs_3v0_m40 | 130.4 | amplifier_a TAIL-VSS | 122.2 | 5.0 | amplifier_a | 1.0 | N3 |
| fs_wcs_bcs_3v0_27 | 129.9 | amplifier_a TAIL-VSS | 123.1 | 3.5 | amplifier_a | 1.4 | N3 |
| fs_wcs_bcs_3v0_125 | 130.1 | amplifier_a TAIL-VSS | 131.8 | 4.2 | cascode_bias | 3.8 | N3 |
| fs_wcs_bcs_3v6_m40 | 130.7 | amplifier_a TAIL-VSS | 122.2 | 5.0 | amplifier_a | 0.6 | N3 |
| fs_wcs_bcs_3v6_27 | 130.1 | amplifier_a TAIL-VSS | 123.1 | 3.5 | amplifier_a | 0.9 | N3 |
| fs_wcs_bcs_3v6_125 | 130.3 | amplifier_a TAIL-VSS | 131.8 | 3.8 | cascode_bias | 2.6 | N3 |
| fs_wcs_wcs_3v0_m40 | 141.7 | amplifier_a TAIL-VSS | 134.7 | 4.7 | amplifier_a | 0.7 | N3 |
| fs_wcs_wcs_3v0_27 | 143.0 | amplifier_a TAIL-VSS | 137.5 | 3.3 | amplifier_a | 1.0 | N3 |
| fs_wcs_wcs_3v0_125 | 146.8 | amplifier_a TAIL-VSS | 149.2 | 2.9 | cascode_bias | 2.2 | N3 |
| fs_wcs_wcs_3v6_m40 | 141.9 | amplifier_a TAIL-VSS | 134.7 | 4.6 | amplifier_a | 0.4 | N3 |
| fs_wcs_wcs_3v6_27 | 143.2 | amplifier_a TAIL-VSS | 137.5 | 3.2 | amplifier_a | 0.6 | N3 |
| fs_wcs_wcs_3v6_125 | 147.0 | amplifier_a TAIL-VSS | 149.2 | 2.9 | tail_bias | 1.5 | N3 |
| tt_typ_typ_3v3_27 | 110.2 | amplifier_a TAIL-VSS | 103.5 | 3.5 | amplifier_a | 0.9 | N3 |

## Stacks at tt_typ_typ_3v3_27 in full

| Stack | Devices | Room, hand (V) | Room, simulated (V) | Need, hand (V) | Need, simulated (V) | Spare, hand (mV) | Spare, simulated (mV) |
|---|---|---|---|---|---|---|---|
| a VDD-N1 | M1 | 0.7057 | 0.6821 | 0.3708 | 0.3577 | 334.8 | 324.3 |
| a N1-A | M1C | 1.5659 | 1.5912 | 0.2334 | 0.2336 | 1332.5 | 1357.5 |
| a A-VSS | Q1, RC | 1.0285 | 1.0268 | 1.0285 | 1.0268 | 0.0 | 0.0 |
| b VDD-N2 | M2 | 0.7057 | 0.6821 | 0.3708 | 0.3577 | 334.8 | 324.3 |
| b N2-B | M2C | 1.5659 | 1.5913 | 0.2334 | 0.2336 | 1332.5 | 1357.7 |
| b B-VSS | R1, Q2, RC | 1.0285 | 1.0267 | 1.0285 | 1.0267 | 0.0 | 0.0 |
| output VDD-N3 | M3 | 0.7057 | 0.6820 | 0.3708 | 0.3577 | 334.8 | 324.3 |
| output N3-VSS | M3C, R2, Q3 | 2.5943 | 2.6180 | 1.4197 | 1.4185 | 1174.6 | 1199.5 |
| multiplier VDD-N3 | M3 | 0.7057 | 0.6820 | 0.3708 | 0.3577 | 334.8 | 324.3 |
| multiplier N3-VSS | M3C, R2, R3A, R3B | 2.5943 | 2.6180 | 1.4197 | 1.4185 | 1174.6 | 1199.5 |
| tail_bias VDD-NB | M12 | 2.6096 | 2.6035 | 0.3708 | 0.3577 | 2238.8 | 2245.8 |
| tail_bias NB-VSS | M13 | 0.6904 | 0.6965 | 0.6904 | 0.6965 | 0.0 | 0.0 |
| amplifier_a VDD-PB | M8 | 1.0939 | 1.1056 | 0.2977 | 0.2836 | 796.2 | 822.0 |
| amplifier_a PB-TAIL | M5 | 1.8819 | 1.8714 | 0.1805 | 0.1791 | 1701.5 | 1692.3 |
| amplifier_a TAIL-VSS | M4 | 0.3242 | 0.3230 | 0.2206 | 0.2128 | 103.5 | 110.2 |
| amplifier_b VDD-PL | M7 | 0.9593 | 0.9664 | 0.9593 | 0.9664 | 0.0 | -0.0 |
| amplifier_b PL-TAIL | M6 | 2.0166 | 2.0106 | 0.1805 | 0.1791 | 1836.1 | 1831.5 |
| amplifier_b TAIL-VSS | M4 | 0.3242 | 0.3230 | 0.2206 | 0.2128 | 103.5 | 110.2 |
| cascode_bias VDD-PC | M14 | 1.8475 | 1.8172 | 1.8475 | 1.8172 | 0.0 | 0.0 |
| cascode_bias PC-VSS | M15 | 1.4525 | 1.4828 | 0.2206 | 0.2131 | 1231.9 | 1269.7 |

## Current density of the matched groups

Density is the simulated id over the drawn W/L. The spread is the largest over the least in the group, less one; the limit is 5.0 %.

| Group | Largest spread (%) | Corner | Densest | Least dense |
|---|---|---|---|---|
| mirror | 0.61 | ff_bcs_wcs_3v6_m40 | M12 | M3 |
| load | 0.07 | ff_bcs_bcs_3v0_125 | M8 | M7 |
| cascode | 0.00 | ss_wcs_bcs_3v0_125 | M1C | M3C |
| pair | 0.10 | sf_bcs_wcs_3v6_125 | M5 | M6 |
| tail | 2.76 | ss_bcs_bcs_3v0_m40 | M13 | M4 |

## Area scaling

Each matched device, diode-connected at its simulated current and source bias, against the same device at twice its W and L; the limit is 10.0 mV.

| Device | Largest VGS shift (mV) | Corner |
|---|---|---|
| M1 | 8.36 | ff_wcs_bcs_3v6_125 |
| M2 | 8.36 | ff_wcs_bcs_3v6_125 |
| M3 | 8.36 | ff_wcs_bcs_3v6_125 |
| M12 | 8.38 | ff_typ_bcs_3v6_125 |
| M7 | 6.10 | ff_wcs_bcs_3v6_125 |
| M8 | 6.10 | ff_wcs_bcs_3v6_125 |
| M1C | 6.27 | ff_typ_bcs_3v0_m40 |
| M2C | 6.27 | ff_typ_bcs_3v0_m40 |
| M3C | 6.27 | ff_typ_bcs_3v0_m40 |
| M5 | 4.80 | ff_bcs_bcs_3v0_125 |
| M6 | 4.80 | ff_bcs_bcs_3v0_125 |
| M13 | 9.16 | ff_bcs_wcs_3v0_125 |
| M4 | 9.16 | ff_bcs_wcs_3v0_125 |

## Misses

None.
