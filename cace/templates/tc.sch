v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bgr_core temperature coefficient: VREF from -40 to 125 C by the box method} -400 -300 0 0 0.4 0.4 {}
T {Written by gangmargin cace from design/bgr.benches.tcl, with the plain deck benches/tc.sp. CACE fills in each CACE placeholder before xschem netlists the testbench.} -400 -260 0 0 0.25 0.25 {}
C {bgr_core.sym} 0 0 0 0 {name=Xdut}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -100 40 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} 100 0 2 0 {name=l3 lab=vref}
C {devices/vsource.sym} -400 0 0 0 {name=Vdd value="dc \{vdd\}"}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} -400 30 0 0 {name=l5 lab=0}
C {devices/code_shown.sym} -400 150 0 0 {name=bench only_toplevel=false value="* Cell, corner and seed, which CACE fills in
.include CACE\{DUT_path\}
.include CACE\{templates\}/../corners/CACE\{corner\}_CACE\{models\}.spice
.option seed=CACE\{seed\}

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
