* bgr_top supply rejection from a transient with a 20 mV sine at 10 kHz on VDD
* benches.test adds the consumers of design/bgr.benches.tcl after Xdut
Xdut vdd 0 vref iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 bgr_top
Vdd vdd 0 dc {vdd} sin({vdd} 20m 10k 0 0 0)

.option rshunt=1e13 reltol=1e-5

.control
set num_threads=1

* Write 12 digits, because the sine on VREF is only about 10 uV
set numdgt=12
tran 100n 500u 0 100n
wrdata sine.txt v(vref) v(vdd)
.endc
.end
