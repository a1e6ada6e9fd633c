* switch_pair in the form Magic writes with rc parasitics, one device per finger
.subckt switch_pair G D S D2 VSS
X0 S__label1xt2 G__label0xt0 D__label2xt0 VSS__label4xt1 sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X1 D2__label3xt0 G__label0xt0 S__label1xt0 VSS__label4xt2 sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X2 D G S VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X3 D3 G S__label1xt1 VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
Rw0 D2 D2__label3xt0 7.22301
Rw1 D D__label2xt0 47.098
Rw2 S S__label1xt0 0.92175
Cw0 D D2 2.06e-17
Cw1 D VSS 5.04057e-15
.ends switch_pair
