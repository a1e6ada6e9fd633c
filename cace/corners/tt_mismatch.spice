* Signoff corner tt, mismatch models: mos tt, hbt typ, res typ, cap typ, 3.3 V, 27 C
* Written by gangmargin cace from signoff/bgr.limits.toml and design/corners.tcl
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerHBT.lib hbt_typ_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.temp 27
.param vdd=3.3
