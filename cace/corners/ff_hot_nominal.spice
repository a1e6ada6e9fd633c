* Signoff corner ff_hot, nominal models: mos ff, hbt bcs, res bcs, cap bcs, 3.6 V, 125 C
* Written by gangmargin cace from signoff/bgr.limits.toml and design/corners.tcl
.lib cornerMOShv.lib mos_ff
.lib cornerMOSlv.lib mos_ff
.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 125
.param vdd=3.6
