# Margins of the sized bgr core

The core is the schematic `xschem/bgr_core.sch`, whose sizes `gangmargin size` writes to `design/sizes.tcl` from `design/bgr.spec.tcl` (reports `doc/reports/size.md` and `doc/reports/sizing.md`). It uses the arrays `hbt_array` (n = 12) and `res_array`, whose rppd unit is 1 x 10.4 um. The resistors take R1 4 units, RC 14, R2 33, R3A 34 and R3B 228. Its devices and nets are listed in `design/bgr.topology.tcl`.

| Group | Devices | Size (W/L in um, fingers) |
|---|---|---|
| Mirror | M1, M2, M3, M12 | 9/5, 2 |
| Cascodes | M1C, M2C, M3C | 26.1/3, 6 |
| Cascode bias | M14 (diode), M15 | 1.4/10, 1 and 14.4/5, 3 |
| Tail and its bias | M4, M13 | 28.8/5, 6 |
| Input pair | M5, M6 | 90.7/10, 19 |
| Loads | M7, M8 | 9/5, 2 |
| Start-up | M9, M10, M11 | 1/1, 2/1 and 0.3/10 |
| Compensation | CC | cap_cmim 40 x 40 um |

Two devices differ from the plan, and rows 18 and 19 of the design review give the reasons. M12 feeds the diode M13 without a cascode, because a cascoded tail bias and the cascode bias hold each other off in a second zero-current state. M7 and M8 run at half the current density of M1, because at equal density the core has a stable latched state near VREF = 3.3 V at the fast corners.

## How the margins are read

`make margins` runs `gangmargin margins`, which writes one op deck per corner of `design/corners.tcl` (271 points), runs ngspice on each in its own folder under `build/runs/margins`, and reads PSP's `vds` and `vdss` of every MOS device. The margin is |vds| - vdss. The start-up switches M9 to M11 are exempt, and a device that matches no topology device is not. Each run must land inside the started window of VREF (1.0 to 1.4 V), or the command fails.

## Results

Every figure below comes from one run of `make margins` on a clean working tree of commit 6fc4cc5, on 8 cores. It made 271 ngspice runs, 8 at a time, which took 144.8 s, and the whole command took 2 min 29 s of wall time. Every run converged, and VREF lay between 1.1693 and 1.2004 V over the whole set. No device fell below the 50 mV limit, and every device matched a topology device.

| Device | Role | Least margin (mV) | Corner |
|---|---|---|---|
| M4 | tail | 105.7 | ss_bcs_bcs_3v0_125 |
| M1, M2, M3 | mirror | 264.9 to 265.0 | ff_bcs_wcs_3v0_m40 |
| M13 | tail | 380.6 | ff_bcs_wcs_3v0_125 |
| M15 | bias | 475.8 | ss_wcs_bcs_3v0_125 |
| M3C | cascode | 540.8 | ss_wcs_bcs_3v0_125 |
| M7 | load | 583.4 | ff_bcs_wcs_3v0_125 |
| M1C, M2C | cascode | 707.5, 707.7 | ss_wcs_bcs_3v0_125 |
| M8 | load | 761.1 | ff_wcs_wcs_3v6_125 |
| M14 | bias | 975.9 | ff_bcs_wcs_3v0_m40 |
| M5, M6 | input | 1217.0, 1419.1 | fs_wcs_bcs_3v0_125 |
| M12 | mirror | 1857.6 | ss_wcs_bcs_3v0_125 |

The worst margin is in the tail M4 at ss, hbt_bcs, res_bcs, 3.0 V and 125 C, which is the signoff corner ss_hot_bcs. There M4 has |vds| 0.3242 V against vdss 0.2185 V. The command prints `min_margin_mv = 105.69`, because it rounds the margin down to 0.01 mV, and the vds and vdss in `margins.csv` give 105.697 mV. This is the corner that the plan expected to bind, and M4 is the least device at every one of the 271 corners. The sizer chose 14 units of RC (38.39 kohm at tt), the least count that leaves every stack its hand guard (`doc/reports/size.md`), so the tail binds hot. Its hand model gives the tail 102.3 mV at this corner (`doc/reports/sizing.md`, repair of the amplifier tail), 3.4 mV under the simulation.

The same run gives the following least margins at the six signoff corners, all of them in M4. They are worked out from the printed vds and vdss in `build/runs/margins/margins.csv` and rounded to 0.01 mV. The signoff bench (`signoff sim signoff/bgr.toml margin --schematic`) was not run again for this report.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_hot_bcs |
|---|---|---|---|---|---|---|
| Tool corner | tt_typ_typ_3v3_27 | ss_wcs_wcs_3v0_m40 | ss_wcs_wcs_3v0_125 | ff_bcs_bcs_3v6_m40 | ff_bcs_bcs_3v6_125 | ss_bcs_bcs_3v0_125 |
| Least margin (mV) | 160.23 | 131.94 | 137.41 | 193.03 | 186.56 | 105.70 |

Every figure is above the 50 mV limit. The margin row stays on `signoff/pending` until bgr_core is laid out.

## Hand check

At tt the run prints vds = 0.32302 V and vdss = 0.16279 V for M4 (`build/runs/margins/tt_typ_typ_3v3_27/ngspice.out`, lines `xm4.nsg13_hv_nmos[vds]` and `[vdss]`), so its margin is 323.02 - 162.79 = 160.23 mV. The reader writes 160.2 mV for M4 at that corner in `margins.csv`, which keeps one decimal. Test `core-hand-margin` of `tests/oppoint.test` runs the tt op and holds vds and vdss within 1 mV of these values and the reader's margin within 0.5 mV of 160.23 mV, which catches a factor of 2 or a swapped sign.
