# Device order of bgr_top

Written by gangmargin order at c330812 from the netlist `build/netlist/bgr_top.spice` and the topology `design/bgr_top.topology.tcl`, at 271 corners in the netlist's own order and in the shuffles of seeds 1, 2, 3, 4, 5, 575.2 s of wall time. A shuffle holds when its op converges in the started window and every started net and the margin of every MOS device lies within 0.1 mV of the own order's.

| Order | Corners | Failed | Second attempts | Largest difference (mV) | Where |
|---|---|---|---|---|---|
| drawn | 271 | 0 | none | none |  |
| seed1 | 271 | 0 | none | 0.0032 | margin of xdist.xml2 at the 1.32 V rail, sf_wcs_typ_3v0_m40 |
| seed2 | 271 | 0 | none | 0.0020 | margin of xcore.xm11 at the 1.08 V rail, fs_typ_wcs_3v6_125 |
| seed3 | 271 | 0 | none | 0.0020 | margin of xcore.xm11 at the 1.08 V rail, fs_typ_wcs_3v6_125 |
| seed4 | 271 | 0 | none | 0.0020 | margin of xcore.xm11 at the 1.08 V rail, fs_typ_wcs_3v6_125 |
| seed5 | 271 | 0 | none | 0.0020 | margin of xcore.xm11 at the 1.08 V rail, fs_typ_wcs_3v6_125 |

## Slowest corners in the own order

| Corner | Wall time (s) |
|---|---|
| ss_wcs_wcs_3v6_125 | 24.95 |
| sf_typ_wcs_3v0_125 | 17.88 |
| tt_bcs_wcs_3v6_27 | 11.36 |
| ff_typ_typ_3v0_27 | 7.69 |
| fs_bcs_typ_3v0_m40 | 7.06 |
| sf_wcs_typ_3v6_125 | 7.02 |
| ff_wcs_bcs_3v0_125 | 6.57 |
| ff_typ_bcs_3v6_27 | 6.10 |
| ff_wcs_wcs_3v6_125 | 5.51 |
| tt_wcs_wcs_3v6_m40 | 5.42 |
| ss_bcs_bcs_3v6_m40 | 5.03 |
| ss_bcs_typ_3v6_125 | 5.01 |

## Failures

None.
