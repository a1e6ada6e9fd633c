# Margins of the sized bgr core

The core is the schematic `xschem/bgr_core.sch`, whose sizes `gangmargin size` writes from `design/bgr.spec.tcl` (report `doc/reports/size.md`), with the arrays `hbt_array` (n = 1) and `res_array` (units of 0.5 x 20.7 um rppd: R1 1, R2 7, RC 3, R3A 28, R3B 188). Its devices and nets are listed in `design/bgr.topology.tcl`.

| Group | Devices | Size (W/L in um, fingers) |
|---|---|---|
| Mirror | M1, M2, M3, M12 | 9/5, 2 |
| Cascodes | M1C, M2C, M3C | 26.1/3, 6 |
| Cascode bias | M14 (diode), M15 | 1.4/10, 1 and 14.4/5, 3 |
| Tail and its bias | M4, M13 | 28.8/5, 6 |
| Input pair | M5, M6 | 43.3/5, 9 |
| Loads | M7, M8 | 9/5, 2 |
| Start-up | M9, M10, M11 | 1/1, 2/1 and 0.3/10 |
| Compensation | CC | cap_cmim 26 x 26 um |

Two devices differ from the plan, and rows 18 and 19 of the design review give the reasons. M12 feeds the diode M13 without a cascode, because a cascoded tail bias and the cascode bias hold each other off in a second zero-current state. M7 and M8 run at half the current density of M1, because at equal density the core has a stable latched state near VREF = 3.3 V at the fast corners.

## How the margins are read

`make margins` runs `gangmargin margins`, which writes one op deck per corner of `design/corners.tcl` (271 points), runs ngspice on each in its own folder under `build/runs/margins`, and reads PSP's `vds` and `vdss` of every MOS device. The margin is |vds| - vdss. The start-up switches M9 to M11 are exempt, and a device that matches no topology device is not. Each run must land inside the started window of VREF (1.0 to 1.4 V), or the command fails.

## Results

The sweep below is from `make margins` in a CI run on a clean clone of commit 0d35e31, on 8 cores: 271 ngspice runs, 8 at a time, 22.5 s of wall time. Every run converged, and VREF lay between 1.1843 and 1.2204 V over the whole set.

| Device | Role | Least margin (mV) | Corner |
|---|---|---|---|
| M4 | tail | 107.5 | ss_bcs_bcs_3v0_125 |
| M1, M2, M3 | mirror | 269.2 to 269.3 | ff_bcs_wcs_3v0_m40 |
| M13 | tail | 382.3 | ff_bcs_wcs_3v0_125 |
| M15 | bias | 447.8 | ss_wcs_bcs_3v0_125 |
| M3C | cascode | 502.7 | ss_wcs_bcs_3v0_125 |
| M7 | load | 586.3 | ff_bcs_wcs_3v0_125 |
| M1C, M2C | cascode | 672.8, 673.1 | ss_wcs_bcs_3v0_125 |
| M8 | load | 766.2 | ff_bcs_wcs_3v6_125 |
| M14 | bias | 980.5 | ff_bcs_wcs_3v0_m40 |
| M5, M6 | input | 1201.6, 1406.6 | fs_wcs_bcs_3v0_125 |
| M12 | mirror | 1848.2 | ss_wcs_bcs_3v0_125 |

The worst margin is 107.45 mV, in the tail M4 at ss, hbt_bcs, res_bcs, 3.0 V and 125 C, which is the signoff corner ss_hot_bcs, with |vds| 0.3277 V against vdss 0.2202 V. This is the corner that the plan expected to bind. The sizer chose three units of RC (32.0 kohm at tt), the least count that leaves the tail its hand guard, so the tail now binds hot. The first-cut core, with four units of RC and a 1/10 um diode M14, bound at M15 (153.87 mV) instead.

At the six signoff corners, `signoff sim signoff/bgr.toml margin --schematic` gives the following least margins.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_hot_bcs |
|---|---|---|---|---|---|---|
| Least margin (mV) | 161.77 | 133.01 | 140.00 | 193.83 | 188.80 | 107.45 |

Every figure is above the 50 mV limit. The margin row stays on `signoff/pending` until bgr_core is laid out.

## Hand check

At tt the run prints vds = 0.32580 V and vdss = 0.16403 V for M4, so its margin is 325.80 - 164.03 = 161.77 mV. The reader reports 161.77 mV. Test `core-hand-margin` of `tests/oppoint.test` holds this comparison within 0.5 mV, which catches a factor of 2 or a swapped sign.
