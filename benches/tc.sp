* bgr_top temperature coefficient: VREF from -40 to 125 C by the box method
* Written by gangmargin cace from design/bgr.benches.tcl, with the CACE testbench cace/templates/tc.sch
Xdut vdd 0 vref iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 bgr_top
Vdd vdd 0 dc {vdd}

* Consumer on each sink pin: sg13_lv_pmos from the rail vdd12, in series with a zero-volt source whose current is what the pin sinks
Vvdd12 vdd12 0 dc {vdd12}
Viout0 iout0_consumer iout0 dc 0
XMiout0 iout0_consumer iout0_consumer vdd12 vdd12 sg13_lv_pmos w=10u l=1u ng=1 m=1
Viout1 iout1_consumer iout1 dc 0
XMiout1 iout1_consumer iout1_consumer vdd12 vdd12 sg13_lv_pmos w=10u l=1u ng=1 m=1
Viout2 iout2_consumer iout2 dc 0
XMiout2 iout2_consumer iout2_consumer vdd12 vdd12 sg13_lv_pmos w=10u l=1u ng=1 m=1
Viout3 iout3_consumer iout3 dc 0
XMiout3 iout3_consumer iout3_consumer vdd12 vdd12 sg13_lv_pmos w=10u l=1u ng=1 m=1
Viout4 iout4_consumer iout4 dc 0
XMiout4 iout4_consumer iout4_consumer vdd12 vdd12 sg13_lv_pmos w=10u l=1u ng=1 m=1
Viout5 iout5_consumer iout5 dc 0
XMiout5 iout5_consumer iout5_consumer vdd12 vdd12 sg13_lv_pmos w=10u l=1u ng=1 m=1
Viout6 iout6_consumer iout6 dc 0
XMiout6 iout6_consumer iout6_consumer vdd12 vdd12 sg13_lv_pmos w=10u l=1u ng=1 m=1
Viout7 iout7_consumer iout7 dc 0
XMiout7 iout7_consumer iout7_consumer vdd12 vdd12 sg13_lv_pmos w=10u l=1u ng=1 m=1

* Hold vdd12 at 1.2 V where no row sets it. signoff writes its own .param lines again after
* the deck, so that a row's at = {vdd12 = ...} overrides this one.
.param vdd12=1.2

* Shunt the nodes and tighten reltol, as the op bench does
.option rshunt=1e13 reltol=1e-5

* Start from the tool's hand voltages of the nets, so that the operating point does not hang on
* the order of the devices in the netlist
.nodeset v(xdut.xcore.pl)={vdd-0.9593}
.nodeset v(xdut.xcore.pc)={vdd-1.8475}
.nodeset v(xdut.xcore.n1)={vdd-0.7057}
.nodeset v(xdut.xcore.n2)={vdd-0.7057}
.nodeset v(xdut.xcore.n3)={vdd-0.7057}
.nodeset v(xdut.xcore.pb)={vdd-1.0939}
.nodeset v(xdut.xdist.pd)={vdd-1.0908}
.nodeset v(xdut.xdist.od)={vdd-1.0910}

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

* Fail where the netlist lacks a node of the nodeset
let nodeset_nodes = v(xdut.xcore.pl) + v(xdut.xcore.pc) + v(xdut.xcore.n1) + v(xdut.xcore.n2) + v(xdut.xcore.n3) + v(xdut.xcore.pb) + v(xdut.xdist.pd) + v(xdut.xdist.od)
.endc
.end
