v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bgr_core operating point: VREF and the current from VDD} -400 -300 0 0 0.4 0.4 {}
T {Written by gangmargin cace from design/bgr.benches.tcl, with the plain deck benches/op.sp. CACE fills in each CACE placeholder before xschem netlists the testbench.} -400 -260 0 0 0.25 0.25 {}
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

* Shunt the nodes and tighten reltol, as the margin bench does, so that VREF is the converged value
.option rshunt=1e13 reltol=1e-5

.control
set num_threads=1
op
let idd_ua = -i(vdd) * 1e6

* Hand the figures to CACE, in SI units
let cace_idd_ua = idd_ua * 1e-6
echo \\"$&v(vref) $&cace_idd_ua\\" > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
