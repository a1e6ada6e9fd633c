v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {hbt_array: written by gangmargin write-schematic from design/sizes.tcl (units = 1). Edit the sizes, not this file.} -200 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -160 0 0 {name=p_D1 lab=D1}
C {devices/iopin.sym} -60 -160 0 0 {name=p_D2 lab=D2}
C {devices/iopin.sym} 80 -160 0 0 {name=p_E12 lab=E12}
C {devices/iopin.sym} 220 -160 0 0 {name=p_C3 lab=C3}
C {devices/iopin.sym} 360 -160 0 0 {name=p_B3 lab=B3}
C {devices/iopin.sym} 500 -160 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/npn13G2.sym} -200 0 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l1 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -220 0 0 0 {name=l2 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -180 30 0 0 {name=l3 sig_type=std_logic lab=E12}
C {devices/lab_pin.sym} -180 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -200 240 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -180 210 0 0 {name=l5 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} -220 240 0 0 {name=l6 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} -180 270 0 0 {name=l7 sig_type=std_logic lab=E12}
C {devices/lab_pin.sym} -180 240 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -40 240 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -20 210 0 0 {name=l9 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} -60 240 0 0 {name=l10 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} -20 270 0 0 {name=l11 sig_type=std_logic lab=E12}
C {devices/lab_pin.sym} -20 240 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 120 240 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 140 210 0 0 {name=l13 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 100 240 0 0 {name=l14 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 140 270 0 0 {name=l15 sig_type=std_logic lab=E12}
C {devices/lab_pin.sym} 140 240 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 280 240 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 210 0 0 {name=l17 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 260 240 0 0 {name=l18 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 300 270 0 0 {name=l19 sig_type=std_logic lab=E12}
C {devices/lab_pin.sym} 300 240 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 440 240 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 460 210 0 0 {name=l21 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 420 240 0 0 {name=l22 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 460 270 0 0 {name=l23 sig_type=std_logic lab=E12}
C {devices/lab_pin.sym} 460 240 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 240 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 210 0 0 {name=l25 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 580 240 0 0 {name=l26 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 620 270 0 0 {name=l27 sig_type=std_logic lab=E12}
C {devices/lab_pin.sym} 620 240 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 760 240 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 780 210 0 0 {name=l29 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 740 240 0 0 {name=l30 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 780 270 0 0 {name=l31 sig_type=std_logic lab=E12}
C {devices/lab_pin.sym} 780 240 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 920 240 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 940 210 0 0 {name=l33 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 900 240 0 0 {name=l34 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 940 270 0 0 {name=l35 sig_type=std_logic lab=E12}
C {devices/lab_pin.sym} 940 240 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -200 480 0 0 {name=Q3_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -180 450 0 0 {name=l37 sig_type=std_logic lab=C3}
C {devices/lab_pin.sym} -220 480 0 0 {name=l38 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} -180 510 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 480 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -200 720 0 0 {name=QD_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -180 690 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 720 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 750 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 720 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -40 720 0 0 {name=QD_2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -20 690 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -60 720 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 750 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 720 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 120 720 0 0 {name=QD_3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 140 690 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 720 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 750 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 720 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 280 720 0 0 {name=QD_4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 690 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 720 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 750 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 720 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 440 720 0 0 {name=QD_5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 460 690 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 720 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 750 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 720 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 720 0 0 {name=QD_6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 690 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 720 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 750 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 720 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 760 720 0 0 {name=QD_7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 780 690 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 720 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 750 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 720 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 920 720 0 0 {name=QD_8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 940 690 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 720 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 750 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 720 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1080 720 0 0 {name=QD_9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1100 690 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 750 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 720 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1240 720 0 0 {name=QD_10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1260 690 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 750 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 720 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 720 0 0 {name=QD_11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 690 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 720 0 0 {name=QD_12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1580 690 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 720 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1720 720 0 0 {name=QD_13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1740 690 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 720 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1740 750 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1740 720 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1880 720 0 0 {name=QD_14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1900 690 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 720 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 750 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 720 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2040 720 0 0 {name=QD_15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2060 690 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 720 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 750 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 720 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 720 0 0 {name=QD_16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 690 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 720 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 750 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 720 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -200 880 0 0 {name=QD_17 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -180 850 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 880 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 910 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 880 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -40 880 0 0 {name=QD_18 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -20 850 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -60 880 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 910 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 880 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 120 880 0 0 {name=QD_19 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 140 850 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 880 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 910 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 880 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 280 880 0 0 {name=QD_20 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 850 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 880 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 910 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 880 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 440 880 0 0 {name=QD_21 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 460 850 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 880 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 910 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 880 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 880 0 0 {name=QD_22 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 850 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 880 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 910 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 880 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 760 880 0 0 {name=QD_23 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 780 850 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 880 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 910 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 880 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 920 880 0 0 {name=QD_24 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 940 850 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 880 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 910 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 880 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1080 880 0 0 {name=QD_25 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1100 850 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 910 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 880 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1240 880 0 0 {name=QD_26 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1260 850 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 910 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 880 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 880 0 0 {name=QD_27 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 850 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 880 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 910 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 880 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 880 0 0 {name=QD_28 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1580 850 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 880 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 910 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1720 880 0 0 {name=QD_29 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1740 850 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 880 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1740 910 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1740 880 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1880 880 0 0 {name=QD_30 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1900 850 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 880 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 910 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 880 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2040 880 0 0 {name=QD_31 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2060 850 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 880 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 910 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 880 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 880 0 0 {name=QD_32 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 850 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 880 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 910 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 880 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -200 1040 0 0 {name=QD_33 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -180 1010 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 1040 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 1070 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 1040 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -40 1040 0 0 {name=QD_34 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -20 1010 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -60 1040 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1070 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 120 1040 0 0 {name=QD_35 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 140 1010 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 1040 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 1070 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 1040 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 280 1040 0 0 {name=QD_36 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 300 1010 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 1040 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 1040 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 440 1040 0 0 {name=QD_37 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 460 1010 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1040 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 1070 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 1040 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 1040 0 0 {name=QD_38 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 760 1040 0 0 {name=QD_39 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 780 1010 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 1040 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 1070 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l196 sig_type=std_logic lab=VSS}
