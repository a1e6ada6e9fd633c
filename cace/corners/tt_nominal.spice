* Signoff corner tt, nominal models: mos tt, hbt typ, res typ, cap typ, 3.3 V, 27 C
* Written by gangmargin cace from signoff/bgr.limits.toml and design/corners.tcl
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
