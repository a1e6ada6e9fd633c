* Signoff corner ss_hot_bcs, mismatch models: mos ss, hbt bcs, res bcs, cap bcs, 3.0 V, 125 C
* Written by gangmargin cace from signoff/bgr.limits.toml and design/corners.tcl
.lib cornerMOShv.lib mos_ss_mismatch
.lib cornerMOSlv.lib mos_ss_mismatch
.lib cornerHBT.lib hbt_bcs_mismatch
.lib cornerRES.lib res_bcs_mismatch
.lib cornerCAP.lib cap_bcs_mismatch
.temp 125
.param vdd=3.0
