* bgr_core temperature coefficient: VREF from -40 to 125 C by the box method
* Written by gangmargin cace from design/bgr.benches.tcl, with the CACE testbench cace/templates/tc.sch
Xdut vdd 0 vref bgr_core
Vdd vdd 0 dc {vdd}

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
.endc
.end
