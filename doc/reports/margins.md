# Margins of the first-cut bgr core

The first-cut core is the schematic `xschem/bgr_core.sch`, hand-sized from the first-cut budget of the plan, with the arrays `hbt_array` (n = 1) and `res_array` (units of 0.5 x 20.7 um rppd: R1 1, R2 7, RC 4, R3A 28, R3B 188). Its devices and nets are listed in `design/bgr.topology.tcl`.

| Group | Devices | Size (W/L in um, fingers) |
|---|---|---|
| Mirror | M1, M2, M3, M12 | 10/5, 2 |
| Cascodes | M1C, M2C, M3C | 10/1, 2 |
| Cascode bias | M14 (diode), M15 | 1/10, 1 and 5/2, 1 |
| Tail and its bias | M4, M13 | 10/2, 2 |
| Input pair | M5, M6 | 20/2, 4 |
| Loads | M7, M8 | 10/5, 2 |
| Start-up | M9, M10, M11 | 1/1, 2/1 and 0.3/10 |
| Compensation | CC | cap_cmim 26 x 26 um |

Two devices differ from the plan, and rows 18 and 19 of the design review give the reasons. M12 feeds the diode M13 without a cascode, because a cascoded tail bias and the cascode bias hold each other off in a second zero-current state. M7 and M8 run at half the current density of M1, because at equal density the core has a stable latched state near VREF = 3.3 V at the fast corners.

## How the margins are read

`make margins` runs `gangmargin margins`, which writes one op deck per corner of `design/corners.tcl` (271 points), runs ngspice on each in its own folder under `build/runs/margins`, and reads PSP's `vds` and `vdss` of every MOS device. The margin is |vds| - vdss. The start-up switches M9 to M11 are exempt, and a device that matches no topology device is not. Each run must land inside the started window of VREF (1.0 to 1.4 V), or the command fails.

## Results

The sweep below is from `make margins` in a CI run on a clean clone of commit 45526a1, on 8 cores: 271 ngspice runs, 8 at a time, 31.6 s of wall time. Every run converged, and VREF lay between 1.1813 and 1.2175 V over the whole set.

| Device | Role | Least margin (mV) | Corner |
|---|---|---|---|
| M15 | bias | 153.9 | ss_wcs_bcs_3v0_125 |
| M4 | tail | 176.5 | ss_bcs_bcs_3v0_m40 |
| M3C | cascode | 276.7 | ss_wcs_bcs_3v0_125 |
| M1C, M2C | cascode | 298.9, 299.7 | ss_wcs_bcs_3v0_125 |
| M13 | tail | 412.9 | ff_bcs_wcs_3v0_125 |
| M1, M2, M3 | mirror | 416.5 to 416.6 | sf_bcs_wcs_3v0_m40 |
| M7 | load | 574.3 | ff_bcs_wcs_3v0_125 |
| M8 | load | 745.6 | ff_bcs_wcs_3v6_125 |
| M14 | bias | 1038.7 | ff_bcs_wcs_3v0_m40 |
| M5, M6 | input | 1134.6, 1329.7 | fs_wcs_bcs_3v0_125 |
| M12 | mirror | 1834.8 | ss_wcs_bcs_3v0_125 |

The worst margin is 153.87 mV, in the cascode-bias sink M15 at ss, hbt_wcs, res_bcs, 3.0 V and 125 C, where the long diode M14 needs about 2.6 V of VSG for its current and leaves the cascode gate PC, which is the drain of M15, at 0.378 V. The tail M4 keeps at least 176.5 mV. With four units of RC (42.6 kohm) the lift grows faster than the tail's vdss, so M4 binds cold rather than hot in this core.

At the six signoff corners, `signoff sim signoff/bgr.toml margin --schematic` gives the following least margins.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_hot_bcs |
|---|---|---|---|---|---|---|
| Least margin (mV) | 243.43 | 196.86 | 245.58 | 259.33 | 296.79 | 155.20 |

Every figure is above the 50 mV limit. The margin row stays on `signoff/pending` until bgr_core is laid out.

## Hand check

At tt the run prints vds = 0.40927 V and vdss = 0.16583 V for M4, so its margin is 409.27 - 165.83 = 243.44 mV. The reader reports 243.43 mV. Test `core-hand-margin` of `tests/oppoint.test` holds this comparison within 0.5 mV, which catches a factor of 2 or a swapped sign.
