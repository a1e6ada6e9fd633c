v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bgr_top temperature coefficient: VREF from -40 to 125 C by the box method} -400 -300 0 0 0.4 0.4 {}
T {Written by gangmargin cace from design/bgr.benches.tcl, with the plain deck benches/tc.sp. CACE fills in each CACE placeholder before xschem netlists the testbench.} -400 -260 0 0 0.25 0.25 {}
C {bgr_top.sym} 0 0 0 0 {name=Xdut}
C {devices/lab_pin.sym} -100 -180 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -100 180 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} 100 -180 2 0 {name=l3 lab=vref}
C {devices/lab_pin.sym} 100 -100 2 0 {name=l4 lab=iout0}
C {devices/lab_pin.sym} 100 -60 2 0 {name=l5 lab=iout1}
C {devices/lab_pin.sym} 100 -20 2 0 {name=l6 lab=iout2}
C {devices/lab_pin.sym} 100 20 2 0 {name=l7 lab=iout3}
C {devices/lab_pin.sym} 100 60 2 0 {name=l8 lab=iout4}
C {devices/lab_pin.sym} 100 100 2 0 {name=l9 lab=iout5}
C {devices/lab_pin.sym} 100 140 2 0 {name=l10 lab=iout6}
C {devices/lab_pin.sym} 100 180 2 0 {name=l11 lab=iout7}
C {devices/vsource.sym} -400 0 0 0 {name=Vdd value="dc \{vdd\}"}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} -400 30 0 0 {name=l13 lab=0}
C {devices/vsource.sym} -600 0 0 0 {name=Vvdd12 value="dc \{vdd12\}"}
C {devices/lab_pin.sym} -600 -30 0 0 {name=l14 lab=vdd12}
C {devices/lab_pin.sym} -600 30 0 0 {name=l15 lab=0}
T {Consumer on each sink pin: sg13_lv_pmos from the rail vdd12, in series with a zero-volt source whose current is what the pin sinks} 300 -300 0 0 0.2 0.2 {}
C {devices/vsource.sym} 320 -80 0 0 {name=Viout0 value="dc 0"}
C {devices/lab_pin.sym} 320 -110 2 0 {name=l16 lab=iout0_consumer}
C {devices/lab_pin.sym} 320 -50 2 0 {name=l17 lab=iout0}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=Miout0 model=sg13_lv_pmos w=10u l=1u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 2 0 {name=l18 lab=iout0_consumer}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l19 lab=iout0_consumer}
C {devices/lab_pin.sym} 320 -230 2 0 {name=l20 lab=vdd12}
C {devices/lab_pin.sym} 320 -200 2 0 {name=l21 lab=vdd12}
C {devices/vsource.sym} 440 -80 0 0 {name=Viout1 value="dc 0"}
C {devices/lab_pin.sym} 440 -110 2 0 {name=l22 lab=iout1_consumer}
C {devices/lab_pin.sym} 440 -50 2 0 {name=l23 lab=iout1}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -200 0 0 {name=Miout1 model=sg13_lv_pmos w=10u l=1u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -170 2 0 {name=l24 lab=iout1_consumer}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l25 lab=iout1_consumer}
C {devices/lab_pin.sym} 440 -230 2 0 {name=l26 lab=vdd12}
C {devices/lab_pin.sym} 440 -200 2 0 {name=l27 lab=vdd12}
C {devices/vsource.sym} 560 -80 0 0 {name=Viout2 value="dc 0"}
C {devices/lab_pin.sym} 560 -110 2 0 {name=l28 lab=iout2_consumer}
C {devices/lab_pin.sym} 560 -50 2 0 {name=l29 lab=iout2}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -200 0 0 {name=Miout2 model=sg13_lv_pmos w=10u l=1u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -170 2 0 {name=l30 lab=iout2_consumer}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l31 lab=iout2_consumer}
C {devices/lab_pin.sym} 560 -230 2 0 {name=l32 lab=vdd12}
C {devices/lab_pin.sym} 560 -200 2 0 {name=l33 lab=vdd12}
C {devices/vsource.sym} 680 -80 0 0 {name=Viout3 value="dc 0"}
C {devices/lab_pin.sym} 680 -110 2 0 {name=l34 lab=iout3_consumer}
C {devices/lab_pin.sym} 680 -50 2 0 {name=l35 lab=iout3}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -200 0 0 {name=Miout3 model=sg13_lv_pmos w=10u l=1u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 -170 2 0 {name=l36 lab=iout3_consumer}
C {devices/lab_pin.sym} 640 -200 0 0 {name=l37 lab=iout3_consumer}
C {devices/lab_pin.sym} 680 -230 2 0 {name=l38 lab=vdd12}
C {devices/lab_pin.sym} 680 -200 2 0 {name=l39 lab=vdd12}
C {devices/vsource.sym} 800 -80 0 0 {name=Viout4 value="dc 0"}
C {devices/lab_pin.sym} 800 -110 2 0 {name=l40 lab=iout4_consumer}
C {devices/lab_pin.sym} 800 -50 2 0 {name=l41 lab=iout4}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -200 0 0 {name=Miout4 model=sg13_lv_pmos w=10u l=1u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -170 2 0 {name=l42 lab=iout4_consumer}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l43 lab=iout4_consumer}
C {devices/lab_pin.sym} 800 -230 2 0 {name=l44 lab=vdd12}
C {devices/lab_pin.sym} 800 -200 2 0 {name=l45 lab=vdd12}
C {devices/vsource.sym} 920 -80 0 0 {name=Viout5 value="dc 0"}
C {devices/lab_pin.sym} 920 -110 2 0 {name=l46 lab=iout5_consumer}
C {devices/lab_pin.sym} 920 -50 2 0 {name=l47 lab=iout5}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=Miout5 model=sg13_lv_pmos w=10u l=1u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -170 2 0 {name=l48 lab=iout5_consumer}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l49 lab=iout5_consumer}
C {devices/lab_pin.sym} 920 -230 2 0 {name=l50 lab=vdd12}
C {devices/lab_pin.sym} 920 -200 2 0 {name=l51 lab=vdd12}
C {devices/vsource.sym} 1040 -80 0 0 {name=Viout6 value="dc 0"}
C {devices/lab_pin.sym} 1040 -110 2 0 {name=l52 lab=iout6_consumer}
C {devices/lab_pin.sym} 1040 -50 2 0 {name=l53 lab=iout6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -200 0 0 {name=Miout6 model=sg13_lv_pmos w=10u l=1u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -170 2 0 {name=l54 lab=iout6_consumer}
C {devices/lab_pin.sym} 1000 -200 0 0 {name=l55 lab=iout6_consumer}
C {devices/lab_pin.sym} 1040 -230 2 0 {name=l56 lab=vdd12}
C {devices/lab_pin.sym} 1040 -200 2 0 {name=l57 lab=vdd12}
C {devices/vsource.sym} 1160 -80 0 0 {name=Viout7 value="dc 0"}
C {devices/lab_pin.sym} 1160 -110 2 0 {name=l58 lab=iout7_consumer}
C {devices/lab_pin.sym} 1160 -50 2 0 {name=l59 lab=iout7}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -200 0 0 {name=Miout7 model=sg13_lv_pmos w=10u l=1u ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -170 2 0 {name=l60 lab=iout7_consumer}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l61 lab=iout7_consumer}
C {devices/lab_pin.sym} 1160 -230 2 0 {name=l62 lab=vdd12}
C {devices/lab_pin.sym} 1160 -200 2 0 {name=l63 lab=vdd12}
C {devices/code_shown.sym} -400 150 0 0 {name=bench only_toplevel=false value="* Cell, corner and seed, which CACE fills in
.include CACE\{DUT_path\}
.include CACE\{templates\}/../corners/CACE\{corner\}_CACE\{models\}.spice
.option seed=CACE\{seed\}
.param vdd12=CACE\{vdd12\}

* Shunt the nodes and tighten reltol, as the op bench does
.option rshunt=1e13 reltol=1e-5

.control
set num_threads=1

* Sweep down from 25 C and up from 30 C, because a sweep that starts cold can stall in gmin stepping
dc temp 25 -40 -5
wrdata cold.txt v(vref)
dc temp 30 125 5
wrdata hot.txt v(vref)

* VREF at 27 C itself, which the 5 C grid steps over
dc temp 27 27 1
wrdata ref.txt v(vref)

* Leave CACE an empty data file, because its script reads the figures from the run folder
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
