* Signoff corner ss_cold, nominal models: mos ss, hbt wcs, res wcs, cap wcs, 3.0 V, -40 C
* Written by gangmargin cace from signoff/bgr.limits.toml and design/corners.tcl
.lib cornerMOShv.lib mos_ss
.lib cornerMOSlv.lib mos_ss
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -40
.param vdd=3.0
