v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bgr_core start-up: VDD ramps from 0 V in tramp, and VREF must settle within 1 % of its .op value} -400 -300 0 0 0.4 0.4 {}
T {Written by gangmargin cace from design/bgr.benches.tcl, with the plain deck benches/startup.sp. CACE fills in each CACE placeholder before xschem netlists the testbench.} -400 -260 0 0 0.25 0.25 {}
C {bgr_core.sym} 0 0 0 0 {name=Xdut}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -100 40 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} 100 0 2 0 {name=l3 lab=vref}
T {DC value for the .op, ramp for the transient, which starts from the PWL value at t = 0} -480 -90 0 0 0.2 0.2 {}
C {devices/vsource.sym} -400 0 0 0 {name=Vdd value="DC \{vdd\} PWL(0 0 \{tramp\} \{vdd\})"}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} -400 30 0 0 {name=l5 lab=0}
C {devices/code_shown.sym} -400 150 0 0 {name=bench only_toplevel=false value="* Cell, corner and seed, which CACE fills in
.include CACE\{DUT_path\}
.include CACE\{templates\}/../corners/CACE\{corner\}_CACE\{models\}.spice
.option seed=CACE\{seed\}
.param tramp=CACE\{tramp\}

.option rshunt=1e13 reltol=1e-5

* Run 100 us past the ramp, twice the specification's time. The step is held to 10 ns on a fast ramp,
* because a 50 ns step stopped with \\"Timestep too small\\" in the power-up study, and grows to 1 us on a slow one.
.csparam tramp=\{tramp\}
.csparam tstop=\{tramp + 100u\}
.csparam tmax=\{min(10n + tramp / 1000, 1u)\}

.control
set num_threads=1

* Final value from the .op of the same deck, with the ramp and stop time for the reader
op
let vref_op = v(vref)
echo \\"$&vref_op $&tramp $&tstop\\" > op.txt

* Power up from 0 V
tran $&tmax $&tstop 0 $&tmax
wrdata startup.txt v(vref)

* Leave CACE an empty data file, because its script reads the figures from the run folder
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
