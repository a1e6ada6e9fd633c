bgr lift study, common RC

* load typical models
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ

* set rppd lengths at w=0.5u
.param lr1=21u lrc=137.6u lr2=148u lr3a=590.4u lr3b=3938u

* set supply and mirror mismatch d
VDD vdd 0 3.3
VD dm 0 0

* Model the amplifier and the mirror as ideal controlled sources, which suits this study only.
* Each mirror current is 1 uA per volt of ctl, so the loop sets I itself.
EAMP ctl 0 a b 1e6
BA vdd a I = 1u*V(ctl)*(1 + V(dm)/2)
BB vdd b I = 1u*V(ctl)*(1 - V(dm)/2)
BO vdd vref I = 1u*V(ctl)

* Make RC from two RCA segments in parallel, so the lift equals that of the separate variant.
XRC1 e12 0 0 rppd w=0.5u l={lrc} b=0
XRC2 e12 0 0 rppd w=0.5u l={lrc} b=0

* build branch A
XQ1 a a e12 0 npn13G2 Nx=1

* build branch B
XR1 b d2 0 rppd w=0.5u l={lr1} b=0
XQ2_1 d2 d2 e12 0 npn13G2 Nx=1
XQ2_2 d2 d2 e12 0 npn13G2 Nx=1
XQ2_3 d2 d2 e12 0 npn13G2 Nx=1
XQ2_4 d2 d2 e12 0 npn13G2 Nx=1
XQ2_5 d2 d2 e12 0 npn13G2 Nx=1
XQ2_6 d2 d2 e12 0 npn13G2 Nx=1
XQ2_7 d2 d2 e12 0 npn13G2 Nx=1
XQ2_8 d2 d2 e12 0 npn13G2 Nx=1

* build the output branch with its VBE multiplier
XR2 vref c3 0 rppd w=0.5u l={lr2} b=0
XQ3 c3 b3 0 0 npn13G2 Nx=1
XR3A c3 b3 0 rppd w=0.5u l={lr3a} b=0
XR3B b3 0 0 rppd w=0.5u l={lr3b} b=0

* Set every core node near its 27 C value, because zero current also solves the loop.
.nodeset v(ctl)=5 v(a)=1.05 v(b)=1.05 v(d2)=1.0 v(e12)=0.35
.nodeset v(vref)=1.2 v(c3)=0.8 v(b3)=0.7

.control
set num_threads=1

* solve at d = 0
op
let cm = (v(a) + v(b))/2
echo "common vref_d0 $&v(vref)"
echo "common iref_ua $&v(ctl)"
echo "common cm_27 $&cm"
echo "common lift_27 $&v(e12)"

* sweep d over -1 %, 0 and +1 %
dc vd -0.01 0.01 0.01
let vrefd = v(vref)
let low = vrefd[0]
let mid = vrefd[1]
let high = vrefd[2]
let slope = (high - low)/0.02
echo "common vref_d $&low $&mid $&high"
echo "common dvref_dd $&slope"

* Sweep out from 27 C in 1 K steps, because the nodesets only hold near 27 C.
dc temp 27 -40 -1
let last = length(v(vref)) - 1
let cm = (v(a)[last] + v(b)[last])/2
let vrefend = v(vref)[last]
let irefend = v(ctl)[last]
let liftend = v(e12)[last]
let tscale = "temp-sweep"
let tend = tscale[last]
echo "common temp_end_m40 $&tend"
echo "common cm_m40 $&cm"
echo "common lift_m40 $&liftend"
echo "common vref_m40 $&vrefend"
echo "common iref_m40_ua $&irefend"

dc temp 27 125 1
let last = length(v(vref)) - 1
let cm = (v(a)[last] + v(b)[last])/2
let vrefend = v(vref)[last]
let irefend = v(ctl)[last]
let liftend = v(e12)[last]
let tscale = "temp-sweep"
let tend = tscale[last]
echo "common temp_end_125 $&tend"
echo "common cm_125 $&cm"
echo "common lift_125 $&liftend"
echo "common vref_125 $&vrefend"
echo "common iref_125_ua $&irefend"
.endc

.end
