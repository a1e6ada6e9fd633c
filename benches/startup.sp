* bgr_top start-up: VDD ramps from 0 V in tramp, and VREF must settle within 1 % of its .op value
* Written by gangmargin cace from design/bgr.benches.tcl, with the CACE testbench cace/templates/startup.sch
Xdut vdd 0 vref iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 bgr_top

* DC value for the .op, ramp for the transient, which starts from the PWL value at t = 0
Vdd vdd 0 DC {vdd} PWL(0 0 {tramp} {vdd})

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

* Go straight to gmin stepping, because at ss_cold the plain Newton iteration of the transient's own
* operating point runs the HBT model into NaN, and the transient then stops before it starts
.option rshunt=1e13 reltol=1e-5 noopiter

* Run 100 us past the ramp, twice the specification's time. The step is held to 10 ns on a fast ramp,
* because a 50 ns step stopped with "Timestep too small" in the power-up study, and grows to 1 us on a slow one.
.csparam tramp={tramp}
.csparam tstop={tramp + 100u}
.csparam tmax={min(10n + tramp / 1000, 1u)}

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

* Final value from the .op of the same deck, with the ramp and stop time for the reader
op
let vref_op = v(vref)
echo "$&vref_op $&tramp $&tstop" > op.txt

* Power up from 0 V, with KLU in place of Sparse for the transient alone. Sparse refactors each step
* with the pivots of the op, whose fill-in in the drawn device order made the 1 us ramp at ss_hot take
* 349 s against 28 s. The op stays on Sparse, as in the reader's op decks, all 1626 of which converged in make shuffles.
option klu
tran $&tmax $&tstop 0 $&tmax
wrdata startup.txt v(vref)

* Fail where the netlist lacks a node of the nodeset
let nodeset_nodes = v(xdut.xcore.pl) + v(xdut.xcore.pc) + v(xdut.xcore.n1) + v(xdut.xcore.n2) + v(xdut.xcore.n3) + v(xdut.xcore.pb) + v(xdut.xdist.pd) + v(xdut.xdist.od)
.endc
.end
