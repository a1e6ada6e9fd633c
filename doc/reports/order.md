# Device order of bgr_top

Written by gangmargin order at 6c16cfc with changes from the netlist `build/netlist/bgr_top.spice` and the topology `design/bgr_top.topology.tcl`, at 271 corners in the netlist's own order and in the shuffles of seeds 1, 2, 3, 407.3 s of wall time. A shuffle holds when its op converges in the started window and every started net and every MOS vds lies within 1 mV of the own order's.

| Order | Corners | Failed | Second attempts | Largest difference (mV) | Where |
|---|---|---|---|---|---|
| drawn | 271 | 0 | none | none |  |
| seed1 | 271 | 0 | none | 0.0020 | vds of xdist.xmi1 at the 1.32 V rail, tt_bcs_typ_3v6_m40 |
| seed2 | 271 | 0 | none | 0.0010 | vds of xcore.xm6 at the 1.08 V rail, tt_typ_typ_3v6_m40 |
| seed3 | 271 | 0 | none | 0.0010 | vds of xcore.xm5 at the 1.08 V rail, tt_typ_typ_3v0_27 |

## Slowest corners in the own order

| Corner | Wall time (s) |
|---|---|
| tt_typ_wcs_3v0_m40 | 17.35 |
| sf_wcs_wcs_3v6_125 | 16.01 |
| tt_wcs_bcs_3v0_m40 | 13.79 |
| ss_typ_wcs_3v0_m40 | 11.56 |
| ff_wcs_bcs_3v0_m40 | 11.54 |
| tt_typ_typ_3v6_125 | 10.16 |
| tt_bcs_wcs_3v0_m40 | 9.26 |
| ff_bcs_typ_3v0_125 | 8.33 |
| tt_bcs_typ_3v6_m40 | 7.86 |
| ff_typ_bcs_3v6_m40 | 6.89 |
| tt_wcs_wcs_3v0_m40 | 6.44 |
| sf_typ_wcs_3v0_m40 | 6.26 |

## Failures

None.
