* Signoff corner ff_hot, mismatch models: mos ff, hbt bcs, res bcs, cap bcs, 3.6 V, 125 C
* Written by gangmargin cace from signoff/bgr.limits.toml and design/corners.tcl
.lib cornerMOShv.lib mos_ff_mismatch
.lib cornerMOSlv.lib mos_ff_mismatch
.lib cornerHBT.lib hbt_bcs_mismatch
.lib cornerRES.lib res_bcs_mismatch
.lib cornerCAP.lib cap_bcs_mismatch
.temp 125
.param vdd=3.6
