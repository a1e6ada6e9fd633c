v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {cascode_mirror: written by tests/cases/cascode_mirror/schematic.py. W, L and ng come from the sizes that gangmargin size writes.} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p_VSS lab=VSS}
C {devices/iopin.sym} -400 -520 0 0 {name=p_IREF lab=IREF}
C {devices/iopin.sym} -400 -480 0 0 {name=p_OUT lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=5u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=M2 l=5u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 2 0 {name=l5 sig_type=std_logic lab=NO}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 260 30 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MC1 l=5u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 2 0 {name=l9 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -170 2 0 {name=l11 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -200 0 0 {name=MC2 l=5u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -230 2 0 {name=l13 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 260 -170 2 0 {name=l15 sig_type=std_logic lab=NO}
C {devices/lab_pin.sym} 260 -200 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -400 0 0 {name=MP l=2u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -370 2 0 {name=l17 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l18 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 260 -430 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -400 2 0 {name=l20 sig_type=std_logic lab=VDD}
