* bgr_core supply rejection: VREF's response to 1 V of AC in series with VDD
* Written by gangmargin cace from design/bgr.benches.tcl, with the CACE testbench cace/templates/psrr.sch
Xdut vdd 0 vref bgr_core
Vdd vdd 0 dc {vdd} ac 1

.option rshunt=1e13 reltol=1e-5

.control
set num_threads=1
ac dec 20 10 100Meg

* VREF over the AC source, in dB
let psrr_db = vdb(vref)
meas ac psrr_10k_db find psrr_db at=10k
meas ac psrr_1m_db find psrr_db at=1Meg
.endc
.end
