* Signoff corner ss_hot, mismatch models: mos ss, hbt wcs, res wcs, cap wcs, 3.0 V, 125 C
* Written by gangmargin cace from signoff/bgr.limits.toml and design/corners.tcl
.lib cornerMOShv.lib mos_ss_mismatch
.lib cornerMOSlv.lib mos_ss_mismatch
.lib cornerHBT.lib hbt_wcs_mismatch
.lib cornerRES.lib res_wcs_mismatch
.lib cornerCAP.lib cap_wcs_mismatch
.temp 125
.param vdd=3.0
