* bgr_core operating point: VREF and the current from VDD
* Written by gangmargin cace from design/bgr.benches.tcl, with the CACE testbench cace/templates/op.sch
Xdut vdd 0 vref bgr_core
Vdd vdd 0 dc {vdd}

* Shunt the nodes and tighten reltol, as the margin bench does, so that VREF is the converged value
.option rshunt=1e13 reltol=1e-5

.control
set num_threads=1
op
let idd_ua = -i(vdd) * 1e6
echo "vref = $&v(vref)"
echo "idd_ua = $&idd_ua"
.endc
.end
