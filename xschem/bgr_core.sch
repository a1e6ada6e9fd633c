v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bgr_core, bandgap core: written by xschem/draw_bgr_core.tcl
W, L and ng come from design/sizes.tcl, which gangmargin size writes} -240 -1120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -240 -900 2 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -240 0 2 0 {name=p_VSS lab=VSS}
T {Mirror row, cascodes and the three branches} -160 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -800 0 0 {name=M1 l=5u w=9u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 -800 0 -830 {lab=VDD}
N 0 -830 0 -900 {lab=VDD}
N -40 -800 -40 -735 {lab=PB}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -660 0 0 {name=M1C l=3u w=26.1u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 -770 0 -690 {lab=N1}
C {devices/lab_wire.sym} 0 -700 0 0 {name=l1 sig_type=std_logic lab=N1}
N 0 -660 8 -660 {lab=VDD}
N 8 -660 8 -705 {lab=VDD}
N 8 -705 120 -705 {lab=VDD}
N 120 -705 120 -900 {lab=VDD}
N -40 -660 -40 -600 {lab=PC}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -800 0 0 {name=M2 l=5u w=9u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 -800 240 -830 {lab=VDD}
N 240 -830 240 -900 {lab=VDD}
N 200 -800 200 -735 {lab=PB}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -660 0 0 {name=M2C l=3u w=26.1u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
N 240 -770 240 -690 {lab=N2}
C {devices/lab_wire.sym} 240 -700 0 0 {name=l2 sig_type=std_logic lab=N2}
N 240 -660 248 -660 {lab=VDD}
N 248 -660 248 -705 {lab=VDD}
N 248 -705 360 -705 {lab=VDD}
N 360 -705 360 -900 {lab=VDD}
N 200 -660 200 -600 {lab=PC}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -800 0 0 {name=M3 l=5u w=9u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 -800 480 -830 {lab=VDD}
N 480 -830 480 -900 {lab=VDD}
N 440 -800 440 -735 {lab=PB}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -660 0 0 {name=M3C l=3u w=26.1u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 -770 480 -690 {lab=N3}
C {devices/lab_wire.sym} 480 -700 0 0 {name=l3 sig_type=std_logic lab=N3}
N 480 -660 488 -660 {lab=VDD}
N 488 -660 488 -705 {lab=VDD}
N 488 -705 600 -705 {lab=VDD}
N 600 -705 600 -900 {lab=VDD}
N 440 -660 440 -600 {lab=PC}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -800 0 0 {name=M12 l=5u w=9u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 -800 720 -830 {lab=VDD}
N 720 -830 720 -900 {lab=VDD}
N 680 -800 680 -735 {lab=PB}
N -160 -735 -40 -735 {lab=PB}
N -40 -735 200 -735 {lab=PB}
N 200 -735 440 -735 {lab=PB}
N 440 -735 680 -735 {lab=PB}
C {devices/lab_pin.sym} -160 -735 0 0 {name=l4 sig_type=std_logic lab=PB}
N -160 -600 -40 -600 {lab=PC}
N -40 -600 200 -600 {lab=PC}
N 200 -600 440 -600 {lab=PC}
C {devices/lab_pin.sym} -160 -600 0 0 {name=l5 sig_type=std_logic lab=PC}
N 720 -770 720 -700 {lab=NB}
N 720 -700 800 -700 {lab=NB}
C {devices/lab_pin.sym} 800 -700 2 0 {name=l6 sig_type=std_logic lab=NB}
N 0 -630 0 -560 {lab=A}
N 0 -560 0 -240 {lab=A}
N 0 -560 -80 -560 {lab=A}
C {devices/lab_pin.sym} -80 -560 0 0 {name=l7 sig_type=std_logic lab=A}
N 240 -630 240 -560 {lab=B}
N 240 -560 240 -520 {lab=B}
N 240 -560 320 -560 {lab=B}
C {devices/lab_pin.sym} 320 -560 2 0 {name=l8 sig_type=std_logic lab=B}
N 480 -630 480 -560 {lab=VREF}
N 480 -560 480 -520 {lab=VREF}
N 480 -560 600 -560 {lab=VREF}
C {devices/iopin.sym} 600 -560 0 0 {name=p_VREF lab=VREF}
C {res_array.sym} 360 -420 0 0 {name=x2}
C {hbt_array.sym} 240 -140 0 0 {name=x1}
N 120 -320 120 -240 {lab=E12}
C {devices/lab_wire.sym} 120 -280 0 0 {name=l9 sig_type=std_logic lab=E12}
N 240 -320 240 -240 {lab=D2}
C {devices/lab_wire.sym} 240 -280 0 0 {name=l10 sig_type=std_logic lab=D2}
N 480 -320 480 -240 {lab=C3}
C {devices/lab_wire.sym} 480 -280 0 0 {name=l11 sig_type=std_logic lab=C3}
N 560 -380 610 -380 {lab=B3}
N 610 -380 610 -160 {lab=B3}
N 610 -160 560 -160 {lab=B3}
C {devices/lab_wire.sym} 610 -270 0 0 {name=l12 sig_type=std_logic lab=B3}
N 560 -460 660 -460 {lab=VSS}
N 660 -460 660 0 {lab=VSS}
N 480 -40 480 0 {lab=VSS}
T {Amplifier, tail and bias, and CC} 860 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -800 0 0 {name=M14 l=10u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 960 -800 960 -830 {lab=VDD}
N 960 -830 960 -900 {lab=VDD}
N 920 -800 920 -740 {lab=PC}
N 920 -740 960 -740 {lab=PC}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -360 0 1 {name=M15 l=5u w=14.4u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
N 960 -360 960 -330 {lab=VSS}
N 960 -770 960 -600 {lab=PC}
N 960 -600 960 -390 {lab=PC}
N 960 -600 880 -600 {lab=PC}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l13 sig_type=std_logic lab=PC}
N 960 -330 960 0 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -120 0 0 {name=M13 l=5u w=28.8u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1200 -120 1200 -90 {lab=VSS}
N 1160 -120 1160 -190 {lab=NB}
N 1000 -360 1040 -360 {lab=NB}
N 1040 -360 1040 -190 {lab=NB}
N 1040 -190 1520 -190 {lab=NB}
N 1520 -190 1520 -120 {lab=NB}
N 1200 -150 1200 -190 {lab=NB}
N 1200 -190 1200 -260 {lab=NB}
N 1200 -260 1120 -260 {lab=NB}
C {devices/lab_pin.sym} 1120 -260 0 0 {name=l14 sig_type=std_logic lab=NB}
N 1200 -90 1200 0 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -800 0 0 {name=M7 l=5u w=9u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1440 -800 1440 -830 {lab=VDD}
N 1440 -830 1440 -900 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -800 0 0 {name=M8 l=5u w=9u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1680 -800 1680 -830 {lab=VDD}
N 1680 -830 1680 -900 {lab=VDD}
N 1400 -800 1400 -740 {lab=PL}
N 1400 -740 1440 -740 {lab=PL}
N 1640 -800 1640 -740 {lab=PL}
N 1640 -740 1440 -740 {lab=PL}
C {devices/lab_wire.sym} 1440 -700 0 0 {name=l15 sig_type=std_logic lab=PL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 -360 0 1 {name=M6 l=10u w=90.7u ng=19 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -360 0 0 {name=M5 l=10u w=90.7u ng=19 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1440 -770 1440 -390 {lab=PL}
N 1680 -770 1680 -390 {lab=PB}
N 1480 -360 1520 -360 {lab=B}
C {devices/lab_pin.sym} 1520 -360 2 0 {name=l16 sig_type=std_logic lab=B}
N 1640 -360 1600 -360 {lab=A}
C {devices/lab_pin.sym} 1600 -360 0 0 {name=l17 sig_type=std_logic lab=A}
N 1440 -360 1432 -360 {lab=VSS}
N 1432 -360 1432 -290 {lab=VSS}
N 1432 -290 1320 -290 {lab=VSS}
N 1320 -290 1320 0 {lab=VSS}
N 1680 -360 1688 -360 {lab=VSS}
N 1688 -360 1688 -290 {lab=VSS}
N 1688 -290 1800 -290 {lab=VSS}
N 1800 -290 1800 0 {lab=VSS}
N 1440 -330 1440 -250 {lab=TAIL}
N 1440 -250 1680 -250 {lab=TAIL}
N 1680 -250 1680 -330 {lab=TAIL}
C {devices/lab_wire.sym} 1620 -250 0 0 {name=l18 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -120 0 0 {name=M4 l=5u w=28.8u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1560 -120 1560 -90 {lab=VSS}
N 1560 -250 1560 -150 {lab=TAIL}
N 1560 -90 1560 0 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1900 -660 2 0 {name=CC model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
N 1900 -690 1900 -900 {lab=VDD}
N 1680 -600 1900 -600 {lab=PB}
N 1900 -600 1900 -630 {lab=PB}
N 1900 -600 1980 -600 {lab=PB}
C {devices/lab_pin.sym} 1980 -600 2 0 {name=l19 sig_type=std_logic lab=PB}
T {Start-up} 2340 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -800 0 0 {name=M11 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2480 -800 2480 -830 {lab=VDD}
N 2480 -830 2480 -900 {lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 -360 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2480 -360 2480 -330 {lab=VSS}
N 2480 -330 2480 0 {lab=VSS}
N 2440 -800 2400 -800 {lab=VREF}
N 2400 -800 2400 -360 {lab=VREF}
N 2400 -360 2440 -360 {lab=VREF}
N 2400 -580 2360 -580 {lab=VREF}
C {devices/lab_pin.sym} 2360 -580 0 0 {name=l20 sig_type=std_logic lab=VREF}
N 2480 -770 2480 -580 {lab=SU}
N 2480 -580 2480 -390 {lab=SU}
N 2480 -580 2680 -580 {lab=SU}
N 2680 -580 2680 -360 {lab=SU}
N 2680 -360 2700 -360 {lab=SU}
C {devices/lab_wire.sym} 2680 -480 0 0 {name=l21 sig_type=std_logic lab=SU}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 -360 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2740 -360 2740 -330 {lab=VSS}
N 2740 -330 2740 0 {lab=VSS}
N 2740 -390 2740 -460 {lab=PB}
N 2740 -460 2820 -460 {lab=PB}
C {devices/lab_pin.sym} 2820 -460 2 0 {name=l22 sig_type=std_logic lab=PB}
N -240 -900 0 -900 {lab=VDD}
N 0 -900 120 -900 {lab=VDD}
N 120 -900 240 -900 {lab=VDD}
N 240 -900 360 -900 {lab=VDD}
N 360 -900 480 -900 {lab=VDD}
N 480 -900 600 -900 {lab=VDD}
N 600 -900 720 -900 {lab=VDD}
N 720 -900 960 -900 {lab=VDD}
N 960 -900 1440 -900 {lab=VDD}
N 1440 -900 1680 -900 {lab=VDD}
N 1680 -900 1900 -900 {lab=VDD}
N 1900 -900 2480 -900 {lab=VDD}
N -240 0 480 0 {lab=VSS}
N 480 0 660 0 {lab=VSS}
N 660 0 960 0 {lab=VSS}
N 960 0 1200 0 {lab=VSS}
N 1200 0 1320 0 {lab=VSS}
N 1320 0 1560 0 {lab=VSS}
N 1560 0 1800 0 {lab=VSS}
N 1800 0 2480 0 {lab=VSS}
N 2480 0 2740 0 {lab=VSS}
