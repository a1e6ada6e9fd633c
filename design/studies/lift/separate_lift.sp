bgr lift study, separate RCA and RCB

* load typical models
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ

* set rppd lengths at w=0.5u
.param lr1=21u lr2=148u lr3a=590.4u lr3b=3938u
.param lrca=137.6u lrcb=137.6u

* set supply and mirror mismatch d
VDD vdd 0 3.3
VD dm 0 0

* Model the amplifier and the mirror as ideal controlled sources, which suits this study only.
* Each mirror current is 1 uA per volt of ctl, so the loop sets I itself.
EAMP ctl 0 ah bh 1e6
BA vdd ah I = 1u*V(ctl)*(1 + V(dm)/2)
BB vdd bh I = 1u*V(ctl)*(1 - V(dm)/2)
BO vdd vref I = 1u*V(ctl)

* build branch A
XRCA ah a 0 rppd w=0.5u l={lrca} b=0
XQ1 a a 0 0 npn13G2 Nx=1

* build branch B
XRCB bh b 0 rppd w=0.5u l={lrcb} b=0
XR1 b d2 0 rppd w=0.5u l={lr1} b=0
XQ2_1 d2 d2 0 0 npn13G2 Nx=1
XQ2_2 d2 d2 0 0 npn13G2 Nx=1
XQ2_3 d2 d2 0 0 npn13G2 Nx=1
XQ2_4 d2 d2 0 0 npn13G2 Nx=1
XQ2_5 d2 d2 0 0 npn13G2 Nx=1
XQ2_6 d2 d2 0 0 npn13G2 Nx=1
XQ2_7 d2 d2 0 0 npn13G2 Nx=1
XQ2_8 d2 d2 0 0 npn13G2 Nx=1

* build the output branch with its VBE multiplier
XR2 vref c3 0 rppd w=0.5u l={lr2} b=0
XQ3 c3 b3 0 0 npn13G2 Nx=1
XR3A c3 b3 0 rppd w=0.5u l={lr3a} b=0
XR3B b3 0 0 rppd w=0.5u l={lr3b} b=0

* Set every core node near its 27 C value, because zero current also solves the loop.
.nodeset v(ctl)=5 v(ah)=1.05 v(bh)=1.05 v(a)=0.7 v(b)=0.7 v(d2)=0.65
.nodeset v(vref)=1.2 v(c3)=0.8 v(b3)=0.7

.control
set num_threads=1

* solve at d = 0
op
let cm = (v(ah) + v(bh))/2
let lift = v(ah) - v(a)
let rcb = (v(bh) - v(b))/(1e-6*v(ctl))
set vref0 = "$&v(vref)"
set rcb0 = "$&rcb"
echo "separate vref_d0 $vref0"
echo "separate iref_ua $&v(ctl)"
echo "separate cm_27 $&cm"
echo "separate lift_27 $&lift"

* sweep d over -1 %, 0 and +1 %
dc vd -0.01 0.01 0.01
let vrefd = v(vref)
let low = vrefd[0]
let mid = vrefd[1]
let high = vrefd[2]
let slope = (high - low)/0.02
echo "separate vref_d $&low $&mid $&high"
echo "separate dvref_dd $&slope"

* lengthen RCB by 1 %
alterparam lrcb=138.976u
reset
op
let rcb = (v(bh) - v(b))/(1e-6*v(ctl))
set vrefp = "$&v(vref)"
set rcbp = "$&rcb"

* shorten RCB by 1 %
alterparam lrcb=136.224u
reset
op
let rcb = (v(bh) - v(b))/(1e-6*v(ctl))
set vrefm = "$&v(vref)"
set rcbm = "$&rcb"

* take the slope against the measured RCB change
let drr = ($rcbp - $rcbm)/$rcb0
let slope = ($vrefp - $vrefm)/drr
echo "separate rcb_ohm $rcbm $rcb0 $rcbp"
echo "separate vref_rcb $vrefm $vref0 $vrefp"
echo "separate dvref_drr $&slope"

* restore RCB
alterparam lrcb=137.6u
reset

* Sweep out from 27 C in 1 K steps, because the nodesets only hold near 27 C.
dc temp 27 -40 -1
let last = length(v(vref)) - 1
let cm = (v(ah)[last] + v(bh)[last])/2
let vrefend = v(vref)[last]
let irefend = v(ctl)[last]
let liftend = v(ah)[last] - v(a)[last]
let tscale = "temp-sweep"
let tend = tscale[last]
echo "separate temp_end_m40 $&tend"
echo "separate cm_m40 $&cm"
echo "separate lift_m40 $&liftend"
echo "separate vref_m40 $&vrefend"
echo "separate iref_m40_ua $&irefend"

dc temp 27 125 1
let last = length(v(vref)) - 1
let cm = (v(ah)[last] + v(bh)[last])/2
let vrefend = v(vref)[last]
let irefend = v(ctl)[last]
let liftend = v(ah)[last] - v(a)[last]
let tscale = "temp-sweep"
let tend = tscale[last]
echo "separate temp_end_125 $&tend"
echo "separate cm_125 $&cm"
echo "separate lift_125 $&liftend"
echo "separate vref_125 $&vrefend"
echo "separate iref_125_ua $&irefend"
.endc

.end
