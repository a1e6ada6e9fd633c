v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bgr_top start-up: VDD ramps from 0 V in tramp, and VREF must settle within 1 % of its .op value} -400 -300 0 0 0.4 0.4 {}
T {Written by gangmargin cace from design/bgr.benches.tcl, with the plain deck benches/startup.sp. CACE fills in each CACE placeholder before xschem netlists the testbench.} -400 -260 0 0 0.25 0.25 {}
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
T {DC value for the .op, ramp for the transient, which starts from the PWL value at t = 0} -480 -90 0 0 0.2 0.2 {}
C {devices/vsource.sym} -400 0 0 0 {name=Vdd value="DC \{vdd\} PWL(0 0 \{tramp\} \{vdd\})"}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} -400 30 0 0 {name=l13 lab=0}
C {devices/vsource.sym} -600 0 0 0 {name=Vvdd12 value="dc \{vdd12\}"}
C {devices/lab_pin.sym} -600 -30 0 0 {name=l14 lab=vdd12}
C {devices/lab_pin.sym} -600 30 0 0 {name=l15 lab=0}
T {Consumer on each sink pin: sg13_lv_pmos from the rail vdd12, in series with a zero-volt source whose current is what the pin sinks} 300 -380 0 0 0.2 0.2 {}
C {devices/vsource.sym} 580 10 0 0 {name=Viout0 value="dc 0"}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=Miout0 model=sg13_lv_pmos w=10u l=1u ng=1 m=1 spiceprefix=X}
N 580 -200 580 -230 {lab=vdd12}
N 580 -230 580 -270 {lab=vdd12}
C {devices/lab_pin.sym} 580 -270 2 0 {name=l16 lab=vdd12}
N 580 -170 580 -140 {lab=iout0_consumer}
N 540 -200 520 -200 {lab=iout0_consumer}
N 520 -200 520 -140 {lab=iout0_consumer}
N 520 -140 580 -140 {lab=iout0_consumer}
N 580 -140 580 -20 {lab=iout0_consumer}
C {devices/lab_wire.sym} 580 -80 0 0 {name=l17 lab=iout0_consumer}
C {devices/lab_pin.sym} 580 40 2 0 {name=l18 lab=iout0}
C {devices/vsource.sym} 820 10 0 0 {name=Viout1 value="dc 0"}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=Miout1 model=sg13_lv_pmos w=10u l=1u ng=1 m=1 spiceprefix=X}
N 820 -200 820 -230 {lab=vdd12}
N 820 -230 820 -270 {lab=vdd12}
C {devices/lab_pin.sym} 820 -270 2 0 {name=l19 lab=vdd12}
N 820 -170 820 -140 {lab=iout1_consumer}
N 780 -200 760 -200 {lab=iout1_consumer}
N 760 -200 760 -140 {lab=iout1_consumer}
N 760 -140 820 -140 {lab=iout1_consumer}
N 820 -140 820 -20 {lab=iout1_consumer}
C {devices/lab_wire.sym} 820 -80 0 0 {name=l20 lab=iout1_consumer}
C {devices/lab_pin.sym} 820 40 2 0 {name=l21 lab=iout1}
C {devices/vsource.sym} 1060 10 0 0 {name=Viout2 value="dc 0"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -200 0 0 {name=Miout2 model=sg13_lv_pmos w=10u l=1u ng=1 m=1 spiceprefix=X}
N 1060 -200 1060 -230 {lab=vdd12}
N 1060 -230 1060 -270 {lab=vdd12}
C {devices/lab_pin.sym} 1060 -270 2 0 {name=l22 lab=vdd12}
N 1060 -170 1060 -140 {lab=iout2_consumer}
N 1020 -200 1000 -200 {lab=iout2_consumer}
N 1000 -200 1000 -140 {lab=iout2_consumer}
N 1000 -140 1060 -140 {lab=iout2_consumer}
N 1060 -140 1060 -20 {lab=iout2_consumer}
C {devices/lab_wire.sym} 1060 -80 0 0 {name=l23 lab=iout2_consumer}
C {devices/lab_pin.sym} 1060 40 2 0 {name=l24 lab=iout2}
C {devices/vsource.sym} 1300 10 0 0 {name=Viout3 value="dc 0"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -200 0 0 {name=Miout3 model=sg13_lv_pmos w=10u l=1u ng=1 m=1 spiceprefix=X}
N 1300 -200 1300 -230 {lab=vdd12}
N 1300 -230 1300 -270 {lab=vdd12}
C {devices/lab_pin.sym} 1300 -270 2 0 {name=l25 lab=vdd12}
N 1300 -170 1300 -140 {lab=iout3_consumer}
N 1260 -200 1240 -200 {lab=iout3_consumer}
N 1240 -200 1240 -140 {lab=iout3_consumer}
N 1240 -140 1300 -140 {lab=iout3_consumer}
N 1300 -140 1300 -20 {lab=iout3_consumer}
C {devices/lab_wire.sym} 1300 -80 0 0 {name=l26 lab=iout3_consumer}
C {devices/lab_pin.sym} 1300 40 2 0 {name=l27 lab=iout3}
C {devices/vsource.sym} 1540 10 0 0 {name=Viout4 value="dc 0"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -200 0 0 {name=Miout4 model=sg13_lv_pmos w=10u l=1u ng=1 m=1 spiceprefix=X}
N 1540 -200 1540 -230 {lab=vdd12}
N 1540 -230 1540 -270 {lab=vdd12}
C {devices/lab_pin.sym} 1540 -270 2 0 {name=l28 lab=vdd12}
N 1540 -170 1540 -140 {lab=iout4_consumer}
N 1500 -200 1480 -200 {lab=iout4_consumer}
N 1480 -200 1480 -140 {lab=iout4_consumer}
N 1480 -140 1540 -140 {lab=iout4_consumer}
N 1540 -140 1540 -20 {lab=iout4_consumer}
C {devices/lab_wire.sym} 1540 -80 0 0 {name=l29 lab=iout4_consumer}
C {devices/lab_pin.sym} 1540 40 2 0 {name=l30 lab=iout4}
C {devices/vsource.sym} 1780 10 0 0 {name=Viout5 value="dc 0"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -200 0 0 {name=Miout5 model=sg13_lv_pmos w=10u l=1u ng=1 m=1 spiceprefix=X}
N 1780 -200 1780 -230 {lab=vdd12}
N 1780 -230 1780 -270 {lab=vdd12}
C {devices/lab_pin.sym} 1780 -270 2 0 {name=l31 lab=vdd12}
N 1780 -170 1780 -140 {lab=iout5_consumer}
N 1740 -200 1720 -200 {lab=iout5_consumer}
N 1720 -200 1720 -140 {lab=iout5_consumer}
N 1720 -140 1780 -140 {lab=iout5_consumer}
N 1780 -140 1780 -20 {lab=iout5_consumer}
C {devices/lab_wire.sym} 1780 -80 0 0 {name=l32 lab=iout5_consumer}
C {devices/lab_pin.sym} 1780 40 2 0 {name=l33 lab=iout5}
C {devices/vsource.sym} 2020 10 0 0 {name=Viout6 value="dc 0"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=Miout6 model=sg13_lv_pmos w=10u l=1u ng=1 m=1 spiceprefix=X}
N 2020 -200 2020 -230 {lab=vdd12}
N 2020 -230 2020 -270 {lab=vdd12}
C {devices/lab_pin.sym} 2020 -270 2 0 {name=l34 lab=vdd12}
N 2020 -170 2020 -140 {lab=iout6_consumer}
N 1980 -200 1960 -200 {lab=iout6_consumer}
N 1960 -200 1960 -140 {lab=iout6_consumer}
N 1960 -140 2020 -140 {lab=iout6_consumer}
N 2020 -140 2020 -20 {lab=iout6_consumer}
C {devices/lab_wire.sym} 2020 -80 0 0 {name=l35 lab=iout6_consumer}
C {devices/lab_pin.sym} 2020 40 2 0 {name=l36 lab=iout6}
C {devices/vsource.sym} 2260 10 0 0 {name=Viout7 value="dc 0"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -200 0 0 {name=Miout7 model=sg13_lv_pmos w=10u l=1u ng=1 m=1 spiceprefix=X}
N 2260 -200 2260 -230 {lab=vdd12}
N 2260 -230 2260 -270 {lab=vdd12}
C {devices/lab_pin.sym} 2260 -270 2 0 {name=l37 lab=vdd12}
N 2260 -170 2260 -140 {lab=iout7_consumer}
N 2220 -200 2200 -200 {lab=iout7_consumer}
N 2200 -200 2200 -140 {lab=iout7_consumer}
N 2200 -140 2260 -140 {lab=iout7_consumer}
N 2260 -140 2260 -20 {lab=iout7_consumer}
C {devices/lab_wire.sym} 2260 -80 0 0 {name=l38 lab=iout7_consumer}
C {devices/lab_pin.sym} 2260 40 2 0 {name=l39 lab=iout7}
C {devices/code_shown.sym} -400 280 0 0 {name=bench only_toplevel=false value="* Cell, corner and seed, which CACE fills in
.include CACE\{DUT_path\}
.include CACE\{templates\}/../corners/CACE\{corner\}_CACE\{models\}.spice
.option seed=CACE\{seed\}
.param tramp=CACE\{tramp\}
.param vdd12=CACE\{vdd12\}

* Go straight to gmin stepping, because at ss_cold the plain Newton iteration of the transient's own
* operating point runs the HBT model into NaN, and the transient then stops before it starts
.option rshunt=1e13 reltol=1e-5 noopiter

* Run 100 us past the ramp, twice the specification's time. The step is held to 10 ns on a fast ramp,
* because a 50 ns step stopped with \\"Timestep too small\\" in the power-up study, and grows to 1 us on a slow one.
.csparam tramp=\{tramp\}
.csparam tstop=\{tramp + 100u\}
.csparam tmax=\{min(10n + tramp / 1000, 1u)\}

* Start from the tool's hand voltages of the nets, so that the operating point does not hang on
* the order of the devices in the netlist
.nodeset v(xdut.xcore.pl)=\{vdd-0.9593\}
.nodeset v(xdut.xcore.pc)=\{vdd-1.8475\}
.nodeset v(xdut.xcore.n1)=\{vdd-0.7057\}
.nodeset v(xdut.xcore.n2)=\{vdd-0.7057\}
.nodeset v(xdut.xcore.n3)=\{vdd-0.7057\}
.nodeset v(xdut.xcore.pb)=\{vdd-1.0939\}
.nodeset v(xdut.xdist.pd)=\{vdd-1.0908\}
.nodeset v(xdut.xdist.od)=\{vdd-1.0910\}

.control
set num_threads=1

* Final value from the .op of the same deck, with the ramp and stop time for the reader
op
let vref_op = v(vref)
echo \\"$&vref_op $&tramp $&tstop\\" > op.txt

* Power up from 0 V, with KLU in place of Sparse for the transient alone. Sparse refactors each step
* with the pivots of the op, whose fill-in in the drawn device order made the 1 us ramp at ss_hot take
* 349 s against 28 s. The op stays on Sparse, as in the reader's op decks, all 1626 of which converged in make shuffles.
option klu
tran $&tmax $&tstop 0 $&tmax
wrdata startup.txt v(vref)

* Fail where the netlist lacks a node of the nodeset
let nodeset_nodes = v(xdut.xcore.pl) + v(xdut.xcore.pc) + v(xdut.xcore.n1) + v(xdut.xcore.n2) + v(xdut.xcore.n3) + v(xdut.xcore.pb) + v(xdut.xdist.pd) + v(xdut.xdist.od)

* Leave CACE an empty data file, because its script reads the figures from the run folder
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
