v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bgr_core supply rejection: VREF's response to 1 V of AC in series with VDD} -400 -300 0 0 0.4 0.4 {}
T {Written by gangmargin cace from design/bgr.benches.tcl, with the plain deck benches/psrr.sp. CACE fills in each CACE placeholder before xschem netlists the testbench.} -400 -260 0 0 0.25 0.25 {}
C {bgr_core.sym} 0 0 0 0 {name=Xdut}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -100 40 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} 100 0 2 0 {name=l3 lab=vref}
C {devices/vsource.sym} -400 0 0 0 {name=Vdd value="dc \{vdd\} ac 1"}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} -400 30 0 0 {name=l5 lab=0}
C {devices/code_shown.sym} -400 150 0 0 {name=bench only_toplevel=false value="* Cell, corner and seed, which CACE fills in
.include CACE\{DUT_path\}
.include CACE\{templates\}/../corners/CACE\{corner\}_CACE\{models\}.spice
.option seed=CACE\{seed\}

.option rshunt=1e13 reltol=1e-5

.control
set num_threads=1
ac dec 20 10 100Meg

* VREF over the AC source, in dB
let psrr_db = vdb(vref)
meas ac psrr_10k_db find psrr_db at=10k
meas ac psrr_1m_db find psrr_db at=1Meg

* Hand the figures to CACE, in SI units
echo \\"$&psrr_10k_db $&psrr_1m_db\\" > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
