v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {rset_array: written by gangmargin write-schematic from design/bias_dist.sizes.tcl (RSET 87 units of w = 1e-6, l = 10.4e-6). Edit the sizes, not this file.} -200 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -160 0 0 {name=p_VS lab=VS}
C {devices/iopin.sym} -60 -160 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=RSET_1 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l1 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} -200 30 0 0 {name=l2 sig_type=std_logic lab=RSET_1}
C {sg13g2_pr/rppd.sym} -80 0 0 0 {name=RSET_2 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l3 sig_type=std_logic lab=RSET_1}
C {devices/lab_pin.sym} -80 30 0 0 {name=l4 sig_type=std_logic lab=RSET_2}
C {sg13g2_pr/rppd.sym} 40 0 0 0 {name=RSET_3 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 40 -30 0 0 {name=l5 sig_type=std_logic lab=RSET_2}
C {devices/lab_pin.sym} 40 30 0 0 {name=l6 sig_type=std_logic lab=RSET_3}
C {sg13g2_pr/rppd.sym} 160 0 0 0 {name=RSET_4 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l7 sig_type=std_logic lab=RSET_3}
C {devices/lab_pin.sym} 160 30 0 0 {name=l8 sig_type=std_logic lab=RSET_4}
C {sg13g2_pr/rppd.sym} 280 0 0 0 {name=RSET_5 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l9 sig_type=std_logic lab=RSET_4}
C {devices/lab_pin.sym} 280 30 0 0 {name=l10 sig_type=std_logic lab=RSET_5}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RSET_6 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l11 sig_type=std_logic lab=RSET_5}
C {devices/lab_pin.sym} 400 30 0 0 {name=l12 sig_type=std_logic lab=RSET_6}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RSET_7 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l13 sig_type=std_logic lab=RSET_6}
C {devices/lab_pin.sym} 520 30 0 0 {name=l14 sig_type=std_logic lab=RSET_7}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=RSET_8 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l15 sig_type=std_logic lab=RSET_7}
C {devices/lab_pin.sym} 640 30 0 0 {name=l16 sig_type=std_logic lab=RSET_8}
C {sg13g2_pr/rppd.sym} 760 0 0 0 {name=RSET_9 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 760 -30 0 0 {name=l17 sig_type=std_logic lab=RSET_8}
C {devices/lab_pin.sym} 760 30 0 0 {name=l18 sig_type=std_logic lab=RSET_9}
C {sg13g2_pr/rppd.sym} 880 0 0 0 {name=RSET_10 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 880 -30 0 0 {name=l19 sig_type=std_logic lab=RSET_9}
C {devices/lab_pin.sym} 880 30 0 0 {name=l20 sig_type=std_logic lab=RSET_10}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RSET_11 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l21 sig_type=std_logic lab=RSET_10}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l22 sig_type=std_logic lab=RSET_11}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=RSET_12 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l23 sig_type=std_logic lab=RSET_11}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l24 sig_type=std_logic lab=RSET_12}
C {sg13g2_pr/rppd.sym} 1240 0 0 0 {name=RSET_13 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1240 -30 0 0 {name=l25 sig_type=std_logic lab=RSET_12}
C {devices/lab_pin.sym} 1240 30 0 0 {name=l26 sig_type=std_logic lab=RSET_13}
C {sg13g2_pr/rppd.sym} 1360 0 0 0 {name=RSET_14 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 -30 0 0 {name=l27 sig_type=std_logic lab=RSET_13}
C {devices/lab_pin.sym} 1360 30 0 0 {name=l28 sig_type=std_logic lab=RSET_14}
C {sg13g2_pr/rppd.sym} 1480 0 0 0 {name=RSET_15 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l29 sig_type=std_logic lab=RSET_14}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l30 sig_type=std_logic lab=RSET_15}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RSET_16 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l31 sig_type=std_logic lab=RSET_15}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l32 sig_type=std_logic lab=RSET_16}
C {sg13g2_pr/rppd.sym} 1720 0 0 0 {name=RSET_17 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l33 sig_type=std_logic lab=RSET_16}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l34 sig_type=std_logic lab=RSET_17}
C {sg13g2_pr/rppd.sym} 1840 0 0 0 {name=RSET_18 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l35 sig_type=std_logic lab=RSET_17}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l36 sig_type=std_logic lab=RSET_18}
C {sg13g2_pr/rppd.sym} 1960 0 0 0 {name=RSET_19 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1960 -30 0 0 {name=l37 sig_type=std_logic lab=RSET_18}
C {devices/lab_pin.sym} 1960 30 0 0 {name=l38 sig_type=std_logic lab=RSET_19}
C {sg13g2_pr/rppd.sym} 2080 0 0 0 {name=RSET_20 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 -30 0 0 {name=l39 sig_type=std_logic lab=RSET_19}
C {devices/lab_pin.sym} 2080 30 0 0 {name=l40 sig_type=std_logic lab=RSET_20}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=RSET_21 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l41 sig_type=std_logic lab=RSET_20}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l42 sig_type=std_logic lab=RSET_21}
C {sg13g2_pr/rppd.sym} 2320 0 0 0 {name=RSET_22 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l43 sig_type=std_logic lab=RSET_21}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l44 sig_type=std_logic lab=RSET_22}
C {sg13g2_pr/rppd.sym} 2440 0 0 0 {name=RSET_23 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2440 -30 0 0 {name=l45 sig_type=std_logic lab=RSET_22}
C {devices/lab_pin.sym} 2440 30 0 0 {name=l46 sig_type=std_logic lab=RSET_23}
C {sg13g2_pr/rppd.sym} 2560 0 0 0 {name=RSET_24 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2560 -30 0 0 {name=l47 sig_type=std_logic lab=RSET_23}
C {devices/lab_pin.sym} 2560 30 0 0 {name=l48 sig_type=std_logic lab=RSET_24}
C {sg13g2_pr/rppd.sym} -200 140 0 0 {name=RSET_25 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 110 0 0 {name=l49 sig_type=std_logic lab=RSET_24}
C {devices/lab_pin.sym} -200 170 0 0 {name=l50 sig_type=std_logic lab=RSET_25}
C {sg13g2_pr/rppd.sym} -80 140 0 0 {name=RSET_26 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -80 110 0 0 {name=l51 sig_type=std_logic lab=RSET_25}
C {devices/lab_pin.sym} -80 170 0 0 {name=l52 sig_type=std_logic lab=RSET_26}
C {sg13g2_pr/rppd.sym} 40 140 0 0 {name=RSET_27 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 40 110 0 0 {name=l53 sig_type=std_logic lab=RSET_26}
C {devices/lab_pin.sym} 40 170 0 0 {name=l54 sig_type=std_logic lab=RSET_27}
C {sg13g2_pr/rppd.sym} 160 140 0 0 {name=RSET_28 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 160 110 0 0 {name=l55 sig_type=std_logic lab=RSET_27}
C {devices/lab_pin.sym} 160 170 0 0 {name=l56 sig_type=std_logic lab=RSET_28}
C {sg13g2_pr/rppd.sym} 280 140 0 0 {name=RSET_29 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 280 110 0 0 {name=l57 sig_type=std_logic lab=RSET_28}
C {devices/lab_pin.sym} 280 170 0 0 {name=l58 sig_type=std_logic lab=RSET_29}
C {sg13g2_pr/rppd.sym} 400 140 0 0 {name=RSET_30 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 110 0 0 {name=l59 sig_type=std_logic lab=RSET_29}
C {devices/lab_pin.sym} 400 170 0 0 {name=l60 sig_type=std_logic lab=RSET_30}
C {sg13g2_pr/rppd.sym} 520 140 0 0 {name=RSET_31 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 110 0 0 {name=l61 sig_type=std_logic lab=RSET_30}
C {devices/lab_pin.sym} 520 170 0 0 {name=l62 sig_type=std_logic lab=RSET_31}
C {sg13g2_pr/rppd.sym} 640 140 0 0 {name=RSET_32 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 110 0 0 {name=l63 sig_type=std_logic lab=RSET_31}
C {devices/lab_pin.sym} 640 170 0 0 {name=l64 sig_type=std_logic lab=RSET_32}
C {sg13g2_pr/rppd.sym} 760 140 0 0 {name=RSET_33 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 760 110 0 0 {name=l65 sig_type=std_logic lab=RSET_32}
C {devices/lab_pin.sym} 760 170 0 0 {name=l66 sig_type=std_logic lab=RSET_33}
C {sg13g2_pr/rppd.sym} 880 140 0 0 {name=RSET_34 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 880 110 0 0 {name=l67 sig_type=std_logic lab=RSET_33}
C {devices/lab_pin.sym} 880 170 0 0 {name=l68 sig_type=std_logic lab=RSET_34}
C {sg13g2_pr/rppd.sym} 1000 140 0 0 {name=RSET_35 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 110 0 0 {name=l69 sig_type=std_logic lab=RSET_34}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l70 sig_type=std_logic lab=RSET_35}
C {sg13g2_pr/rppd.sym} 1120 140 0 0 {name=RSET_36 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1120 110 0 0 {name=l71 sig_type=std_logic lab=RSET_35}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l72 sig_type=std_logic lab=RSET_36}
C {sg13g2_pr/rppd.sym} 1240 140 0 0 {name=RSET_37 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1240 110 0 0 {name=l73 sig_type=std_logic lab=RSET_36}
C {devices/lab_pin.sym} 1240 170 0 0 {name=l74 sig_type=std_logic lab=RSET_37}
C {sg13g2_pr/rppd.sym} 1360 140 0 0 {name=RSET_38 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 110 0 0 {name=l75 sig_type=std_logic lab=RSET_37}
C {devices/lab_pin.sym} 1360 170 0 0 {name=l76 sig_type=std_logic lab=RSET_38}
C {sg13g2_pr/rppd.sym} 1480 140 0 0 {name=RSET_39 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1480 110 0 0 {name=l77 sig_type=std_logic lab=RSET_38}
C {devices/lab_pin.sym} 1480 170 0 0 {name=l78 sig_type=std_logic lab=RSET_39}
C {sg13g2_pr/rppd.sym} 1600 140 0 0 {name=RSET_40 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 110 0 0 {name=l79 sig_type=std_logic lab=RSET_39}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l80 sig_type=std_logic lab=RSET_40}
C {sg13g2_pr/rppd.sym} 1720 140 0 0 {name=RSET_41 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1720 110 0 0 {name=l81 sig_type=std_logic lab=RSET_40}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l82 sig_type=std_logic lab=RSET_41}
C {sg13g2_pr/rppd.sym} 1840 140 0 0 {name=RSET_42 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1840 110 0 0 {name=l83 sig_type=std_logic lab=RSET_41}
C {devices/lab_pin.sym} 1840 170 0 0 {name=l84 sig_type=std_logic lab=RSET_42}
C {sg13g2_pr/rppd.sym} 1960 140 0 0 {name=RSET_43 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1960 110 0 0 {name=l85 sig_type=std_logic lab=RSET_42}
C {devices/lab_pin.sym} 1960 170 0 0 {name=l86 sig_type=std_logic lab=RSET_43}
C {sg13g2_pr/rppd.sym} 2080 140 0 0 {name=RSET_44 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 110 0 0 {name=l87 sig_type=std_logic lab=RSET_43}
C {devices/lab_pin.sym} 2080 170 0 0 {name=l88 sig_type=std_logic lab=RSET_44}
C {sg13g2_pr/rppd.sym} 2200 140 0 0 {name=RSET_45 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 110 0 0 {name=l89 sig_type=std_logic lab=RSET_44}
C {devices/lab_pin.sym} 2200 170 0 0 {name=l90 sig_type=std_logic lab=RSET_45}
C {sg13g2_pr/rppd.sym} 2320 140 0 0 {name=RSET_46 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2320 110 0 0 {name=l91 sig_type=std_logic lab=RSET_45}
C {devices/lab_pin.sym} 2320 170 0 0 {name=l92 sig_type=std_logic lab=RSET_46}
C {sg13g2_pr/rppd.sym} 2440 140 0 0 {name=RSET_47 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2440 110 0 0 {name=l93 sig_type=std_logic lab=RSET_46}
C {devices/lab_pin.sym} 2440 170 0 0 {name=l94 sig_type=std_logic lab=RSET_47}
C {sg13g2_pr/rppd.sym} 2560 140 0 0 {name=RSET_48 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2560 110 0 0 {name=l95 sig_type=std_logic lab=RSET_47}
C {devices/lab_pin.sym} 2560 170 0 0 {name=l96 sig_type=std_logic lab=RSET_48}
C {sg13g2_pr/rppd.sym} -200 280 0 0 {name=RSET_49 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 250 0 0 {name=l97 sig_type=std_logic lab=RSET_48}
C {devices/lab_pin.sym} -200 310 0 0 {name=l98 sig_type=std_logic lab=RSET_49}
C {sg13g2_pr/rppd.sym} -80 280 0 0 {name=RSET_50 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -80 250 0 0 {name=l99 sig_type=std_logic lab=RSET_49}
C {devices/lab_pin.sym} -80 310 0 0 {name=l100 sig_type=std_logic lab=RSET_50}
C {sg13g2_pr/rppd.sym} 40 280 0 0 {name=RSET_51 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 40 250 0 0 {name=l101 sig_type=std_logic lab=RSET_50}
C {devices/lab_pin.sym} 40 310 0 0 {name=l102 sig_type=std_logic lab=RSET_51}
C {sg13g2_pr/rppd.sym} 160 280 0 0 {name=RSET_52 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 160 250 0 0 {name=l103 sig_type=std_logic lab=RSET_51}
C {devices/lab_pin.sym} 160 310 0 0 {name=l104 sig_type=std_logic lab=RSET_52}
C {sg13g2_pr/rppd.sym} 280 280 0 0 {name=RSET_53 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 280 250 0 0 {name=l105 sig_type=std_logic lab=RSET_52}
C {devices/lab_pin.sym} 280 310 0 0 {name=l106 sig_type=std_logic lab=RSET_53}
C {sg13g2_pr/rppd.sym} 400 280 0 0 {name=RSET_54 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 250 0 0 {name=l107 sig_type=std_logic lab=RSET_53}
C {devices/lab_pin.sym} 400 310 0 0 {name=l108 sig_type=std_logic lab=RSET_54}
C {sg13g2_pr/rppd.sym} 520 280 0 0 {name=RSET_55 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 250 0 0 {name=l109 sig_type=std_logic lab=RSET_54}
C {devices/lab_pin.sym} 520 310 0 0 {name=l110 sig_type=std_logic lab=RSET_55}
C {sg13g2_pr/rppd.sym} 640 280 0 0 {name=RSET_56 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 250 0 0 {name=l111 sig_type=std_logic lab=RSET_55}
C {devices/lab_pin.sym} 640 310 0 0 {name=l112 sig_type=std_logic lab=RSET_56}
C {sg13g2_pr/rppd.sym} 760 280 0 0 {name=RSET_57 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 760 250 0 0 {name=l113 sig_type=std_logic lab=RSET_56}
C {devices/lab_pin.sym} 760 310 0 0 {name=l114 sig_type=std_logic lab=RSET_57}
C {sg13g2_pr/rppd.sym} 880 280 0 0 {name=RSET_58 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 880 250 0 0 {name=l115 sig_type=std_logic lab=RSET_57}
C {devices/lab_pin.sym} 880 310 0 0 {name=l116 sig_type=std_logic lab=RSET_58}
C {sg13g2_pr/rppd.sym} 1000 280 0 0 {name=RSET_59 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l117 sig_type=std_logic lab=RSET_58}
C {devices/lab_pin.sym} 1000 310 0 0 {name=l118 sig_type=std_logic lab=RSET_59}
C {sg13g2_pr/rppd.sym} 1120 280 0 0 {name=RSET_60 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1120 250 0 0 {name=l119 sig_type=std_logic lab=RSET_59}
C {devices/lab_pin.sym} 1120 310 0 0 {name=l120 sig_type=std_logic lab=RSET_60}
C {sg13g2_pr/rppd.sym} 1240 280 0 0 {name=RSET_61 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1240 250 0 0 {name=l121 sig_type=std_logic lab=RSET_60}
C {devices/lab_pin.sym} 1240 310 0 0 {name=l122 sig_type=std_logic lab=RSET_61}
C {sg13g2_pr/rppd.sym} 1360 280 0 0 {name=RSET_62 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 250 0 0 {name=l123 sig_type=std_logic lab=RSET_61}
C {devices/lab_pin.sym} 1360 310 0 0 {name=l124 sig_type=std_logic lab=RSET_62}
C {sg13g2_pr/rppd.sym} 1480 280 0 0 {name=RSET_63 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l125 sig_type=std_logic lab=RSET_62}
C {devices/lab_pin.sym} 1480 310 0 0 {name=l126 sig_type=std_logic lab=RSET_63}
C {sg13g2_pr/rppd.sym} 1600 280 0 0 {name=RSET_64 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 250 0 0 {name=l127 sig_type=std_logic lab=RSET_63}
C {devices/lab_pin.sym} 1600 310 0 0 {name=l128 sig_type=std_logic lab=RSET_64}
C {sg13g2_pr/rppd.sym} 1720 280 0 0 {name=RSET_65 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1720 250 0 0 {name=l129 sig_type=std_logic lab=RSET_64}
C {devices/lab_pin.sym} 1720 310 0 0 {name=l130 sig_type=std_logic lab=RSET_65}
C {sg13g2_pr/rppd.sym} 1840 280 0 0 {name=RSET_66 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1840 250 0 0 {name=l131 sig_type=std_logic lab=RSET_65}
C {devices/lab_pin.sym} 1840 310 0 0 {name=l132 sig_type=std_logic lab=RSET_66}
C {sg13g2_pr/rppd.sym} 1960 280 0 0 {name=RSET_67 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1960 250 0 0 {name=l133 sig_type=std_logic lab=RSET_66}
C {devices/lab_pin.sym} 1960 310 0 0 {name=l134 sig_type=std_logic lab=RSET_67}
C {sg13g2_pr/rppd.sym} 2080 280 0 0 {name=RSET_68 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l135 sig_type=std_logic lab=RSET_67}
C {devices/lab_pin.sym} 2080 310 0 0 {name=l136 sig_type=std_logic lab=RSET_68}
C {sg13g2_pr/rppd.sym} 2200 280 0 0 {name=RSET_69 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 250 0 0 {name=l137 sig_type=std_logic lab=RSET_68}
C {devices/lab_pin.sym} 2200 310 0 0 {name=l138 sig_type=std_logic lab=RSET_69}
C {sg13g2_pr/rppd.sym} 2320 280 0 0 {name=RSET_70 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2320 250 0 0 {name=l139 sig_type=std_logic lab=RSET_69}
C {devices/lab_pin.sym} 2320 310 0 0 {name=l140 sig_type=std_logic lab=RSET_70}
C {sg13g2_pr/rppd.sym} 2440 280 0 0 {name=RSET_71 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2440 250 0 0 {name=l141 sig_type=std_logic lab=RSET_70}
C {devices/lab_pin.sym} 2440 310 0 0 {name=l142 sig_type=std_logic lab=RSET_71}
C {sg13g2_pr/rppd.sym} 2560 280 0 0 {name=RSET_72 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2560 250 0 0 {name=l143 sig_type=std_logic lab=RSET_71}
C {devices/lab_pin.sym} 2560 310 0 0 {name=l144 sig_type=std_logic lab=RSET_72}
C {sg13g2_pr/rppd.sym} -200 420 0 0 {name=RSET_73 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 390 0 0 {name=l145 sig_type=std_logic lab=RSET_72}
C {devices/lab_pin.sym} -200 450 0 0 {name=l146 sig_type=std_logic lab=RSET_73}
C {sg13g2_pr/rppd.sym} -80 420 0 0 {name=RSET_74 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -80 390 0 0 {name=l147 sig_type=std_logic lab=RSET_73}
C {devices/lab_pin.sym} -80 450 0 0 {name=l148 sig_type=std_logic lab=RSET_74}
C {sg13g2_pr/rppd.sym} 40 420 0 0 {name=RSET_75 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 40 390 0 0 {name=l149 sig_type=std_logic lab=RSET_74}
C {devices/lab_pin.sym} 40 450 0 0 {name=l150 sig_type=std_logic lab=RSET_75}
C {sg13g2_pr/rppd.sym} 160 420 0 0 {name=RSET_76 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 160 390 0 0 {name=l151 sig_type=std_logic lab=RSET_75}
C {devices/lab_pin.sym} 160 450 0 0 {name=l152 sig_type=std_logic lab=RSET_76}
C {sg13g2_pr/rppd.sym} 280 420 0 0 {name=RSET_77 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 280 390 0 0 {name=l153 sig_type=std_logic lab=RSET_76}
C {devices/lab_pin.sym} 280 450 0 0 {name=l154 sig_type=std_logic lab=RSET_77}
C {sg13g2_pr/rppd.sym} 400 420 0 0 {name=RSET_78 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 390 0 0 {name=l155 sig_type=std_logic lab=RSET_77}
C {devices/lab_pin.sym} 400 450 0 0 {name=l156 sig_type=std_logic lab=RSET_78}
C {sg13g2_pr/rppd.sym} 520 420 0 0 {name=RSET_79 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 390 0 0 {name=l157 sig_type=std_logic lab=RSET_78}
C {devices/lab_pin.sym} 520 450 0 0 {name=l158 sig_type=std_logic lab=RSET_79}
C {sg13g2_pr/rppd.sym} 640 420 0 0 {name=RSET_80 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 390 0 0 {name=l159 sig_type=std_logic lab=RSET_79}
C {devices/lab_pin.sym} 640 450 0 0 {name=l160 sig_type=std_logic lab=RSET_80}
C {sg13g2_pr/rppd.sym} 760 420 0 0 {name=RSET_81 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 760 390 0 0 {name=l161 sig_type=std_logic lab=RSET_80}
C {devices/lab_pin.sym} 760 450 0 0 {name=l162 sig_type=std_logic lab=RSET_81}
C {sg13g2_pr/rppd.sym} 880 420 0 0 {name=RSET_82 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 880 390 0 0 {name=l163 sig_type=std_logic lab=RSET_81}
C {devices/lab_pin.sym} 880 450 0 0 {name=l164 sig_type=std_logic lab=RSET_82}
C {sg13g2_pr/rppd.sym} 1000 420 0 0 {name=RSET_83 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 390 0 0 {name=l165 sig_type=std_logic lab=RSET_82}
C {devices/lab_pin.sym} 1000 450 0 0 {name=l166 sig_type=std_logic lab=RSET_83}
C {sg13g2_pr/rppd.sym} 1120 420 0 0 {name=RSET_84 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1120 390 0 0 {name=l167 sig_type=std_logic lab=RSET_83}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l168 sig_type=std_logic lab=RSET_84}
C {sg13g2_pr/rppd.sym} 1240 420 0 0 {name=RSET_85 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1240 390 0 0 {name=l169 sig_type=std_logic lab=RSET_84}
C {devices/lab_pin.sym} 1240 450 0 0 {name=l170 sig_type=std_logic lab=RSET_85}
C {sg13g2_pr/rppd.sym} 1360 420 0 0 {name=RSET_86 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1360 390 0 0 {name=l171 sig_type=std_logic lab=RSET_85}
C {devices/lab_pin.sym} 1360 450 0 0 {name=l172 sig_type=std_logic lab=RSET_86}
C {sg13g2_pr/rppd.sym} 1480 420 0 0 {name=RSET_87 w=1e-6 l=10.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1480 390 0 0 {name=l173 sig_type=std_logic lab=RSET_86}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l174 sig_type=std_logic lab=VSS}
