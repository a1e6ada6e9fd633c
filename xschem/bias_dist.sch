v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bias_dist, bias distributor: written by xschem/draw_bias_dist.tcl
W, L and ng come from design/bias_dist.sizes.tcl, which gangmargin size writes} -320 -1020 0 0 0.4 0.4 {}
C {devices/iopin.sym} -320 -800 2 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -320 -300 2 0 {name=p_VSS lab=VSS}
C {devices/iopin.sym} -120 -560 2 0 {name=p_VREF lab=VREF}
T {VREF across RSET: OTA and follower} -200 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -700 0 1 {name=ML1 l=5u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -700 0 0 {name=ML2 l=5u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -560 0 0 {name=MI1 l=4u w=10.1u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -560 0 1 {name=MI2 l=4u w=10.1u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -420 0 0 {name=MT l=5u w=85.6u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
N 0 -700 0 -730 {lab=VDD}
N 280 -700 280 -730 {lab=VDD}
N 0 -420 0 -390 {lab=VSS}
N 0 -730 0 -800 {lab=VDD}
N 280 -730 280 -800 {lab=VDD}
N 0 -670 0 -630 {lab=OD}
N 0 -630 0 -590 {lab=OD}
N 40 -700 80 -700 {lab=OD}
N 80 -700 240 -700 {lab=OD}
N 80 -700 80 -630 {lab=OD}
N 80 -630 0 -630 {lab=OD}
N 280 -670 280 -630 {lab=OUT}
N 280 -630 280 -590 {lab=OUT}
N -120 -560 -40 -560 {lab=VREF}
N 0 -530 0 -480 {lab=TAIL}
N 0 -480 0 -450 {lab=TAIL}
N 0 -480 280 -480 {lab=TAIL}
N 280 -480 280 -530 {lab=TAIL}
N 0 -390 0 -300 {lab=VSS}
N -80 -420 -40 -420 {lab=NG}
C {devices/lab_pin.sym} -80 -420 0 0 {name=l1 sig_type=std_logic lab=NG}
C {devices/lab_wire.sym} 80 -630 0 0 {name=l2 sig_type=std_logic lab=OD}
C {devices/lab_wire.sym} 280 -480 0 0 {name=l3 sig_type=std_logic lab=TAIL}
N 0 -560 140 -560 {lab=VSS}
N 280 -560 140 -560 {lab=VSS}
N 140 -560 140 -300 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 -420 0 0 {name=CD model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
N 280 -630 460 -630 {lab=OUT}
N 460 -630 560 -630 {lab=OUT}
N 560 -630 560 -560 {lab=OUT}
N 560 -560 600 -560 {lab=OUT}
N 460 -630 460 -450 {lab=OUT}
N 460 -390 460 -300 {lab=VSS}
C {devices/lab_wire.sym} 460 -630 0 0 {name=l4 sig_type=std_logic lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -700 0 1 {name=MPD l=10u w=18.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -560 0 0 {name=MF l=2u w=9.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {rset_array.sym} 640 -420 0 0 {name=XRSET}
N 640 -700 640 -730 {lab=VDD}
N 640 -730 640 -800 {lab=VDD}
N 640 -670 640 -640 {lab=PD}
N 640 -640 640 -590 {lab=PD}
N 680 -700 700 -700 {lab=PD}
N 700 -700 720 -700 {lab=PD}
N 700 -700 700 -640 {lab=PD}
N 700 -640 640 -640 {lab=PD}
C {devices/lab_pin.sym} 720 -700 2 0 {name=l5 sig_type=std_logic lab=PD}
N 640 -530 640 -500 {lab=VS}
N 640 -500 640 -480 {lab=VS}
N 320 -560 340 -560 {lab=VS}
N 340 -560 340 -500 {lab=VS}
N 340 -500 640 -500 {lab=VS}
C {devices/lab_wire.sym} 640 -500 0 0 {name=l6 sig_type=std_logic lab=VS}
N 640 -360 640 -300 {lab=VSS}
N 640 -560 760 -560 {lab=VSS}
N 760 -560 760 -300 {lab=VSS}
T {PMOS mirror and wide-swing reference} 880 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -700 0 1 {name=MPR l=10u w=18.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -700 0 0 {name=MPB l=10u w=7.4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -560 0 1 {name=MRC l=2u w=66u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -420 0 0 {name=MR l=5u w=85.6u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -560 0 0 {name=MCB l=10u w=5.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1060 -700 1060 -730 {lab=VDD}
N 1060 -730 1060 -800 {lab=VDD}
N 1320 -700 1320 -730 {lab=VDD}
N 1320 -730 1320 -800 {lab=VDD}
N 1060 -420 1060 -390 {lab=VSS}
N 1320 -560 1320 -530 {lab=VSS}
N 1100 -700 1190 -700 {lab=PD}
N 1190 -700 1280 -700 {lab=PD}
N 1190 -700 1190 -660 {lab=PD}
C {devices/lab_pin.sym} 1190 -660 0 0 {name=l7 sig_type=std_logic lab=PD}
N 1060 -670 1060 -630 {lab=NG}
N 1060 -630 1060 -590 {lab=NG}
N 1060 -630 920 -630 {lab=NG}
N 920 -630 920 -420 {lab=NG}
N 920 -420 1020 -420 {lab=NG}
N 920 -630 880 -630 {lab=NG}
C {devices/lab_pin.sym} 880 -630 0 0 {name=l8 sig_type=std_logic lab=NG}
N 1060 -530 1060 -490 {lab=NR}
N 1060 -490 1060 -450 {lab=NR}
C {devices/lab_wire.sym} 1060 -490 0 0 {name=l9 sig_type=std_logic lab=NR}
N 1060 -390 1060 -300 {lab=VSS}
N 1060 -560 950 -560 {lab=VSS}
N 950 -560 950 -300 {lab=VSS}
N 1320 -670 1320 -640 {lab=VCN}
N 1320 -640 1320 -610 {lab=VCN}
N 1320 -610 1320 -590 {lab=VCN}
N 1100 -560 1260 -560 {lab=VCN}
N 1260 -560 1280 -560 {lab=VCN}
N 1260 -560 1260 -610 {lab=VCN}
N 1260 -610 1320 -610 {lab=VCN}
N 1320 -640 1420 -640 {lab=VCN}
C {devices/lab_pin.sym} 1420 -640 2 0 {name=l10 sig_type=std_logic lab=VCN}
N 1320 -530 1320 -300 {lab=VSS}
T {Start-up} 1540 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -700 0 0 {name=MSP l=5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -560 0 0 {name=MSN l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -700 0 0 {name=MSK l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1620 -700 1620 -730 {lab=VDD}
N 1620 -730 1620 -800 {lab=VDD}
N 1880 -700 1880 -730 {lab=VDD}
N 1880 -730 1880 -800 {lab=VDD}
N 1620 -560 1620 -530 {lab=VSS}
N 1580 -700 1540 -700 {lab=PD}
C {devices/lab_pin.sym} 1540 -700 0 0 {name=l11 sig_type=std_logic lab=PD}
N 1580 -560 1540 -560 {lab=VREF}
C {devices/lab_pin.sym} 1540 -560 0 0 {name=l12 sig_type=std_logic lab=VREF}
N 1620 -670 1620 -630 {lab=SU}
N 1620 -630 1620 -590 {lab=SU}
N 1620 -630 1820 -630 {lab=SU}
N 1820 -630 1820 -700 {lab=SU}
N 1820 -700 1840 -700 {lab=SU}
C {devices/lab_wire.sym} 1820 -630 0 0 {name=l13 sig_type=std_logic lab=SU}
N 1880 -670 1880 -630 {lab=NG}
C {devices/lab_pin.sym} 1880 -630 2 0 {name=l14 sig_type=std_logic lab=NG}
N 1620 -530 1620 -300 {lab=VSS}
N -320 -800 0 -800 {lab=VDD}
N 0 -800 280 -800 {lab=VDD}
N 280 -800 640 -800 {lab=VDD}
N 640 -800 1060 -800 {lab=VDD}
N 1060 -800 1320 -800 {lab=VDD}
N 1320 -800 1620 -800 {lab=VDD}
N 1620 -800 1880 -800 {lab=VDD}
N -320 -300 0 -300 {lab=VSS}
N 0 -300 140 -300 {lab=VSS}
N 140 -300 460 -300 {lab=VSS}
N 460 -300 640 -300 {lab=VSS}
N 640 -300 760 -300 {lab=VSS}
N 760 -300 950 -300 {lab=VSS}
N 950 -300 1060 -300 {lab=VSS}
N 1060 -300 1320 -300 {lab=VSS}
N 1320 -300 1620 -300 {lab=VSS}
T {Outputs, 10 uA each} -200 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 40 0 0 {name=MOC0 l=2u w=132u ng=27 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 180 0 0 {name=MO0 l=5u w=171.3u ng=35 m=1 model=sg13_hv_nmos spiceprefix=X}
N 140 180 140 210 {lab=VSS}
N 140 10 140 -40 {lab=IOUT0}
C {devices/iopin.sym} 140 -40 0 0 {name=p_IOUT0 lab=IOUT0}
N 140 70 140 110 {lab=NO0}
N 140 110 140 150 {lab=NO0}
C {devices/lab_wire.sym} 140 110 0 0 {name=l15 sig_type=std_logic lab=NO0}
N 140 210 140 280 {lab=VSS}
N 140 40 260 40 {lab=VSS}
N 260 40 260 280 {lab=VSS}
N 80 -80 80 40 {lab=VCN}
N 80 40 100 40 {lab=VCN}
N 60 -120 60 180 {lab=NG}
N 60 180 100 180 {lab=NG}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 40 0 0 {name=MOC1 l=2u w=132u ng=27 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 180 0 0 {name=MO1 l=5u w=171.3u ng=35 m=1 model=sg13_hv_nmos spiceprefix=X}
N 380 180 380 210 {lab=VSS}
N 380 10 380 -40 {lab=IOUT1}
C {devices/iopin.sym} 380 -40 0 0 {name=p_IOUT1 lab=IOUT1}
N 380 70 380 110 {lab=NO1}
N 380 110 380 150 {lab=NO1}
C {devices/lab_wire.sym} 380 110 0 0 {name=l16 sig_type=std_logic lab=NO1}
N 380 210 380 280 {lab=VSS}
N 380 40 500 40 {lab=VSS}
N 500 40 500 280 {lab=VSS}
N 320 -80 320 40 {lab=VCN}
N 320 40 340 40 {lab=VCN}
N 300 -120 300 180 {lab=NG}
N 300 180 340 180 {lab=NG}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 40 0 0 {name=MOC2 l=2u w=132u ng=27 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 180 0 0 {name=MO2 l=5u w=171.3u ng=35 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 180 620 210 {lab=VSS}
N 620 10 620 -40 {lab=IOUT2}
C {devices/iopin.sym} 620 -40 0 0 {name=p_IOUT2 lab=IOUT2}
N 620 70 620 110 {lab=NO2}
N 620 110 620 150 {lab=NO2}
C {devices/lab_wire.sym} 620 110 0 0 {name=l17 sig_type=std_logic lab=NO2}
N 620 210 620 280 {lab=VSS}
N 620 40 740 40 {lab=VSS}
N 740 40 740 280 {lab=VSS}
N 560 -80 560 40 {lab=VCN}
N 560 40 580 40 {lab=VCN}
N 540 -120 540 180 {lab=NG}
N 540 180 580 180 {lab=NG}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 40 0 0 {name=MOC3 l=2u w=132u ng=27 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 180 0 0 {name=MO3 l=5u w=171.3u ng=35 m=1 model=sg13_hv_nmos spiceprefix=X}
N 860 180 860 210 {lab=VSS}
N 860 10 860 -40 {lab=IOUT3}
C {devices/iopin.sym} 860 -40 0 0 {name=p_IOUT3 lab=IOUT3}
N 860 70 860 110 {lab=NO3}
N 860 110 860 150 {lab=NO3}
C {devices/lab_wire.sym} 860 110 0 0 {name=l18 sig_type=std_logic lab=NO3}
N 860 210 860 280 {lab=VSS}
N 860 40 980 40 {lab=VSS}
N 980 40 980 280 {lab=VSS}
N 800 -80 800 40 {lab=VCN}
N 800 40 820 40 {lab=VCN}
N 780 -120 780 180 {lab=NG}
N 780 180 820 180 {lab=NG}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 40 0 0 {name=MOC4 l=2u w=132u ng=27 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 180 0 0 {name=MO4 l=5u w=171.3u ng=35 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 180 1100 210 {lab=VSS}
N 1100 10 1100 -40 {lab=IOUT4}
C {devices/iopin.sym} 1100 -40 0 0 {name=p_IOUT4 lab=IOUT4}
N 1100 70 1100 110 {lab=NO4}
N 1100 110 1100 150 {lab=NO4}
C {devices/lab_wire.sym} 1100 110 0 0 {name=l19 sig_type=std_logic lab=NO4}
N 1100 210 1100 280 {lab=VSS}
N 1100 40 1220 40 {lab=VSS}
N 1220 40 1220 280 {lab=VSS}
N 1040 -80 1040 40 {lab=VCN}
N 1040 40 1060 40 {lab=VCN}
N 1020 -120 1020 180 {lab=NG}
N 1020 180 1060 180 {lab=NG}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 40 0 0 {name=MOC5 l=2u w=132u ng=27 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 180 0 0 {name=MO5 l=5u w=171.3u ng=35 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1340 180 1340 210 {lab=VSS}
N 1340 10 1340 -40 {lab=IOUT5}
C {devices/iopin.sym} 1340 -40 0 0 {name=p_IOUT5 lab=IOUT5}
N 1340 70 1340 110 {lab=NO5}
N 1340 110 1340 150 {lab=NO5}
C {devices/lab_wire.sym} 1340 110 0 0 {name=l20 sig_type=std_logic lab=NO5}
N 1340 210 1340 280 {lab=VSS}
N 1340 40 1460 40 {lab=VSS}
N 1460 40 1460 280 {lab=VSS}
N 1280 -80 1280 40 {lab=VCN}
N 1280 40 1300 40 {lab=VCN}
N 1260 -120 1260 180 {lab=NG}
N 1260 180 1300 180 {lab=NG}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 40 0 0 {name=MOC6 l=2u w=132u ng=27 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 180 0 0 {name=MO6 l=5u w=171.3u ng=35 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1580 180 1580 210 {lab=VSS}
N 1580 10 1580 -40 {lab=IOUT6}
C {devices/iopin.sym} 1580 -40 0 0 {name=p_IOUT6 lab=IOUT6}
N 1580 70 1580 110 {lab=NO6}
N 1580 110 1580 150 {lab=NO6}
C {devices/lab_wire.sym} 1580 110 0 0 {name=l21 sig_type=std_logic lab=NO6}
N 1580 210 1580 280 {lab=VSS}
N 1580 40 1700 40 {lab=VSS}
N 1700 40 1700 280 {lab=VSS}
N 1520 -80 1520 40 {lab=VCN}
N 1520 40 1540 40 {lab=VCN}
N 1500 -120 1500 180 {lab=NG}
N 1500 180 1540 180 {lab=NG}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 40 0 0 {name=MOC7 l=2u w=132u ng=27 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 180 0 0 {name=MO7 l=5u w=171.3u ng=35 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 180 1820 210 {lab=VSS}
N 1820 10 1820 -40 {lab=IOUT7}
C {devices/iopin.sym} 1820 -40 0 0 {name=p_IOUT7 lab=IOUT7}
N 1820 70 1820 110 {lab=NO7}
N 1820 110 1820 150 {lab=NO7}
C {devices/lab_wire.sym} 1820 110 0 0 {name=l22 sig_type=std_logic lab=NO7}
N 1820 210 1820 280 {lab=VSS}
N 1820 40 1940 40 {lab=VSS}
N 1940 40 1940 280 {lab=VSS}
N 1760 -80 1760 40 {lab=VCN}
N 1760 40 1780 40 {lab=VCN}
N 1740 -120 1740 180 {lab=NG}
N 1740 180 1780 180 {lab=NG}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l23 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l24 sig_type=std_logic lab=VCN}
N -20 -120 60 -120 {lab=NG}
N 60 -120 300 -120 {lab=NG}
N 300 -120 540 -120 {lab=NG}
N 540 -120 780 -120 {lab=NG}
N 780 -120 1020 -120 {lab=NG}
N 1020 -120 1260 -120 {lab=NG}
N 1260 -120 1500 -120 {lab=NG}
N 1500 -120 1740 -120 {lab=NG}
N -20 -80 80 -80 {lab=VCN}
N 80 -80 320 -80 {lab=VCN}
N 320 -80 560 -80 {lab=VCN}
N 560 -80 800 -80 {lab=VCN}
N 800 -80 1040 -80 {lab=VCN}
N 1040 -80 1280 -80 {lab=VCN}
N 1280 -80 1520 -80 {lab=VCN}
N 1520 -80 1760 -80 {lab=VCN}
N -320 280 140 280 {lab=VSS}
N 140 280 260 280 {lab=VSS}
N 260 280 380 280 {lab=VSS}
N 380 280 500 280 {lab=VSS}
N 500 280 620 280 {lab=VSS}
N 620 280 740 280 {lab=VSS}
N 740 280 860 280 {lab=VSS}
N 860 280 980 280 {lab=VSS}
N 980 280 1100 280 {lab=VSS}
N 1100 280 1220 280 {lab=VSS}
N 1220 280 1340 280 {lab=VSS}
N 1340 280 1460 280 {lab=VSS}
N 1460 280 1580 280 {lab=VSS}
N 1580 280 1700 280 {lab=VSS}
N 1700 280 1820 280 {lab=VSS}
N 1820 280 1940 280 {lab=VSS}
N -320 -300 -320 280 {lab=VSS}
