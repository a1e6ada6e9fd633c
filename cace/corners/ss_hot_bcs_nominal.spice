* Signoff corner ss_hot_bcs, nominal models: mos ss, hbt bcs, res bcs, cap bcs, 3.0 V, 125 C
* Written by gangmargin cace from signoff/bgr.limits.toml and design/corners.tcl
.lib cornerMOShv.lib mos_ss
.lib cornerMOSlv.lib mos_ss
.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 125
.param vdd=3.0
