v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bgr_core: drawn by hand. W, L and ng come from design/sizes.tcl, which gangmargin size writes from design/bgr.spec.tcl.} -400 -900 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -800 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 -760 0 0 {name=p_VSS lab=VSS}
C {devices/iopin.sym} -400 -720 0 0 {name=p_VREF lab=VREF}
T {Mirror row, cascodes and cascode bias} -100 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=M1 l=5u w=9u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 2 0 {name=l1 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 -630 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -600 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -600 0 0 {name=M2 l=5u w=9u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -570 2 0 {name=l5 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l6 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 260 -630 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -600 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -600 0 0 {name=M3 l=5u w=9u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -570 2 0 {name=l9 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 460 -600 0 0 {name=l10 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 500 -630 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -600 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -600 0 0 {name=M12 l=5u w=9u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -570 2 0 {name=l13 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l14 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 740 -630 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 -600 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -460 0 0 {name=M1C l=3u w=26.1u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 2 0 {name=l17 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l18 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 20 -490 2 0 {name=l19 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 20 -460 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -460 0 0 {name=M2C l=3u w=26.1u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -430 2 0 {name=l21 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 -460 0 0 {name=l22 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 260 -490 2 0 {name=l23 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 260 -460 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -460 0 0 {name=M3C l=3u w=26.1u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -430 2 0 {name=l25 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 460 -460 0 0 {name=l26 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 500 -490 2 0 {name=l27 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 500 -460 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -600 0 0 {name=M14 l=10u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -570 2 0 {name=l29 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 940 -600 0 0 {name=l30 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 980 -630 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -600 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -460 0 0 {name=M15 l=5u w=14.4u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -490 2 0 {name=l33 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 940 -460 0 0 {name=l34 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 980 -430 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -460 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {Amplifier, tail and compensation} -100 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M7 l=5u w=9u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 2 0 {name=l37 sig_type=std_logic lab=PL}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l38 sig_type=std_logic lab=PL}
C {devices/lab_pin.sym} 20 -230 2 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -200 0 0 {name=M8 l=5u w=9u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -170 2 0 {name=l41 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l42 sig_type=std_logic lab=PL}
C {devices/lab_pin.sym} 260 -230 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -200 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -60 0 0 {name=M6 l=10u w=90.7u ng=19 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 2 0 {name=l45 sig_type=std_logic lab=PL}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l46 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l47 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 -60 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -60 0 0 {name=M5 l=10u w=90.7u ng=19 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -90 2 0 {name=l49 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l50 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 260 -30 2 0 {name=l51 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 260 -60 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 80 0 0 {name=M4 l=5u w=28.8u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 50 2 0 {name=l53 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 100 80 0 0 {name=l54 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 140 110 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 80 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 80 0 0 {name=M13 l=5u w=28.8u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 50 2 0 {name=l57 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 460 80 0 0 {name=l58 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 500 110 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 80 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 -200 0 0 {name=CC model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 2 0 {name=l61 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 720 -170 2 0 {name=l62 sig_type=std_logic lab=VDD}
T {Bipolar and resistor arrays, start-up} -100 200 0 0 0.4 0.4 {}
C {hbt_array.sym} 0 360 0 0 {name=x1}
C {devices/lab_pin.sym} -100 300 0 0 {name=l63 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -100 340 0 0 {name=l64 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} -100 380 0 0 {name=l65 sig_type=std_logic lab=E12}
C {devices/lab_pin.sym} 100 300 2 0 {name=l66 sig_type=std_logic lab=C3}
C {devices/lab_pin.sym} 100 340 2 0 {name=l67 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 100 420 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {res_array.sym} 400 360 0 0 {name=x2}
C {devices/lab_pin.sym} 300 300 0 0 {name=l69 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 300 340 0 0 {name=l70 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 300 380 0 0 {name=l71 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 300 420 0 0 {name=l72 sig_type=std_logic lab=C3}
C {devices/lab_pin.sym} 500 300 2 0 {name=l73 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 500 340 2 0 {name=l74 sig_type=std_logic lab=E12}
C {devices/lab_pin.sym} 500 420 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 300 0 0 {name=M11 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 330 2 0 {name=l76 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 700 300 0 0 {name=l77 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 740 270 2 0 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 300 2 0 {name=l79 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 440 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 410 2 0 {name=l80 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 700 440 0 0 {name=l81 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 740 470 2 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 440 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 360 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 330 2 0 {name=l84 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 940 360 0 0 {name=l85 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 980 390 2 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 360 2 0 {name=l87 sig_type=std_logic lab=VSS}
