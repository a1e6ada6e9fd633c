# Device order of bgr_top

Written by gangmargin order at e3aea74 with changes from the netlist `build/netlist/bgr_top.spice` and the topology `design/bgr_top.topology.tcl`, at 271 corners in the netlist's own order and in the shuffles of seeds 1, 2, 3, 4, 5, 557.5 s of wall time. A shuffle holds when its op converges in the started window and every started net and the margin of every MOS device lies within 0.1 mV of the own order's.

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
| ss_wcs_wcs_3v6_125 | 22.94 |
| sf_typ_wcs_3v0_125 | 18.84 |
| tt_bcs_wcs_3v6_27 | 12.52 |
| ff_typ_typ_3v0_27 | 7.54 |
| sf_wcs_typ_3v6_125 | 7.28 |
| fs_bcs_typ_3v0_m40 | 7.16 |
| ff_wcs_bcs_3v0_125 | 6.26 |
| tt_wcs_wcs_3v6_m40 | 6.22 |
| ff_typ_bcs_3v6_27 | 6.07 |
| ff_wcs_wcs_3v6_125 | 5.25 |
| fs_wcs_typ_3v6_125 | 4.60 |
| tt_bcs_wcs_3v6_m40 | 4.58 |

## Failures

None.
