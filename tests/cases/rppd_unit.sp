* One rppd unit of RSET, with the voltage that each of its units carries in the chain
XRunit unit 0 0 rppd w={unit_w} l={unit_l} m=1 b=0
Vunit unit 0 dc {unit_v}

.option reltol=1e-5

.control
set num_threads=1
set numdgt=12
op
let unit_ohm = v(unit) / -i(vunit)
print unit_ohm
.endc
.end
