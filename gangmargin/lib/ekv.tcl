# Device models for the hand formulas

namespace eval ::gangmargin {
    # Drain and body bias of the gate sweeps, in volts
    variable sweepDrain 1.0
    variable sweepBody {0.3 1.0}
    variable sweepStep 0.005
    variable sweepTop 3.0

    # Inversion range of the least-squares fit
    variable fitLow 0.3
    variable fitHigh 500.0

    # Width of the swept device; the model is kept per square
    variable sweepWidth 10e-6
}

# Thermal voltage at a temperature in C
proc ::gangmargin::thermalVoltage {temperature} {
    return [expr {1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}]
}

# Pinch-off voltage above the source for an inversion coefficient, in units of UT
proc ::gangmargin::inversionVoltage {ic} {
    if {$ic <= 0} {
        error "inversion coefficient must be above 0, not $ic"
    }
    return [expr {2.0 * log(exp(sqrt($ic)) - 1.0)}]
}

proc ::gangmargin::inversion {model current ratio} {
    return [expr {$current / ([dict get $model ispec] * $ratio)}]
}

# Gate-source voltage in saturation, from the bulk-referred EKV interpolation with mobility reduction
proc ::gangmargin::handVgs {model current ratio vsb ut} {
    return [expr {[dict get $model vt0] + [bodyShift $model $vsb] + [gateDrive $model $current $ratio $ut]}]
}

# Gate voltage above threshold that carries the current with the source on the bulk
proc ::gangmargin::gateDrive {model current ratio ut} {
    set ic [effectiveInversion [inversion $model $current $ratio] $ut [dict get $model theta]]
    return [expr {[dict get $model n] * $ut * [inversionVoltage $ic]}]
}

# Saturation voltage of the EKV interpolation, 2 UT sqrt(IC + 1/4) + 3 UT, scaled by the class's
# saturation factor, which matches it to PSP's vdss at IC = 1
proc ::gangmargin::handVdsat {model current ratio ut} {
    set ic [inversion $model $current $ratio]
    return [expr {[dict get $model kappa] * [ekvSaturation $ic $ut]}]
}

proc ::gangmargin::ekvSaturation {ic ut} {
    return [expr {2.0 * $ut * sqrt($ic + 0.25) + 3.0 * $ut}]
}

# Base-emitter voltage of one HBT unit carrying current
proc ::gangmargin::handVbe {hbt current ut} {
    return [expr {[dict get $hbt nf] * $ut * log($current / [dict get $hbt is])}]
}

proc ::gangmargin::sweepSign {model} {
    switch -- $model {
        sg13_hv_nmos {return 1}
        sg13_hv_pmos {return -1}
    }
    error "no sweep for MOS model '$model'"
}

# Text of the sweep deck of one corner
#   classes: model and length pairs; hbtCurrent: current of the HBT extraction; unit: rppd width and length.
#   An empty current or unit leaves out the HBT or the resistor.
proc ::gangmargin::sweepDeck {header classes hbtCurrent unit title} {
    variable sweepDrain
    variable sweepBody
    variable sweepStep
    variable sweepTop
    variable sweepWidth
    set lines [list "* $title" $header ""]
    set saved {}

    # Place one MOS device of each class
    set index 0
    foreach class $classes {
        lassign $class model length
        set sign [sweepSign $model]
        incr index
        lappend lines "vd$index d$index 0 [expr {$sign * $sweepDrain}]"
        lappend lines "vg$index g$index 0 0"
        lappend lines "vb$index b$index 0 0"
        lappend lines "xm$index d$index g$index 0 b$index $model w=$sweepWidth l=$length ng=1 m=1"
        lappend saved "@n.xm$index.n$model\[vdss\]"
    }

    # Place one HBT unit, diode-connected, and one resistor unit
    if {$hbtCurrent ne ""} {
        lappend lines "iq 0 cq $hbtCurrent"
        lappend lines "xq cq cq 0 0 npn13G2 Nx=1"
    }
    set prints {}
    if {[llength $unit]} {
        lassign $unit width length
        lappend lines "vr r 0 1"
        lappend lines "xr r 0 0 rppd w=$width l=$length m=1 b=0"
        set prints [list "print i(vr)"]
    }

    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "save all [join $saved]" "op" "echo gangmargin-values" {*}$prints "echo gangmargin-end"
    set index 0
    foreach class $classes {
        lassign $class model
        set sign [sweepSign $model]
        incr index
        set top [expr {$sign * $sweepTop}]
        set step [expr {$sign * $sweepStep}]
        lappend lines "dc vg$index 0 $top $step" "wrdata sweep${index}_0.txt i(vd$index) [lindex $saved $index-1]"
        set body 0
        foreach bias $sweepBody {
            incr body
            lappend lines "alter vb$index dc=[expr {-$sign * $bias}]"
            lappend lines "dc vg$index 0 $top $step" "wrdata sweep${index}_b$body.txt i(vd$index)"
        }
    }
    if {$hbtCurrent ne ""} {
        set step [expr {$hbtCurrent / 8.0}]
        lappend lines "dc iq $step [expr {2.0 * $hbtCurrent}] $step" "wrdata hbt.txt v(cq)"
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# Read a wrdata file of a sweep and its values; every line must hold that many numbers
proc ::gangmargin::readColumns {path {count 2}} {
    if {![file readable $path]} {
        error "$path: sweep output missing"
    }
    set text [readFile $path]
    for {set index 0} {$index < $count} {incr index} {
        set column($index) {}
    }
    set number 0
    set points 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set values [lmap word $line {decimal $word}]
        if {[llength $values] != $count || "" in $values} {
            error "$path: line $number is not $count numbers: $line"
        }
        set index 0
        foreach value $values {
            lappend column($index) $value
            incr index
        }
        incr points
    }
    if {$points < 3} {
        error "$path: sweep holds $points points, too few to extract from"
    }
    set columns {}
    for {set index 0} {$index < $count} {incr index} {
        lappend columns $column($index)
    }
    return $columns
}

# Refuse a sweep or waveform whose two lists differ in length, hold too few points or anything but numbers,
# or whose scale falls
proc ::gangmargin::checkSeries {what xs ys least} {
    if {[llength $xs] != [llength $ys]} {
        error "the $what has [llength $xs] points of its scale and [llength $ys] values"
    }
    if {[llength $xs] < $least} {
        error "the $what holds [llength $xs] points"
    }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value] || $value != $value} {
            error "the $what holds '$value', which is not a number"
        }
    }
    for {set k 1} {$k < [llength $xs]} {incr k} {
        if {[lindex $xs $k] < [lindex $xs $k-1]} {
            error "the $what's scale falls from [lindex $xs $k-1] to [lindex $xs $k]"
        }
    }
}

# Interpolate x where a list crosses a level, from index k-1 to k
proc ::gangmargin::crossing {xs ys k level} {
    set y0 [lindex $ys $k-1]
    set y1 [lindex $ys $k]
    set fraction [expr {($level - $y0) / ($y1 - $y0)}]
    return [expr {[lindex $xs $k-1] + $fraction * ([lindex $xs $k] - [lindex $xs $k-1])}]
}

# Extract threshold, body factor, slope factor, specific current per square and mobility reduction
#   gates, currents: sweep with the source on the bulk; bodySweeps: gate and current lists with the
#   source biases above the bulk, one for each of the two biases
#   saturations: PSP's vdss at each point of the plain sweep
proc ::gangmargin::extractMos {gates currents saturations bodySweeps ratio ut biases} {
    set gates [lmap value $gates {expr {abs($value)}}]
    set currents [lmap value $currents {expr {abs($value)}}]
    set count [llength $gates]
    if {[llength $currents] != $count} {
        error "gate and current lists differ in length"
    }
    if {[llength $bodySweeps] != 2 || [llength $biases] != 2} {
        error "the body effect needs sweeps at two source biases"
    }

    # Find gm/ID in weak inversion, above the leakage floor
    set floor [expr {max(1e-12, 1000.0 * [lindex $currents 0])}]
    set slopes {}
    set steepest 0.0
    for {set k 1} {$k < $count - 1} {incr k} {
        set low [lindex $currents $k-1]
        set high [lindex $currents $k+1]
        if {$low <= 0 || $high <= 0} {
            lappend slopes 0.0
            continue
        }
        set slope [expr {(log($high) - log($low)) / ([lindex $gates $k+1] - [lindex $gates $k-1])}]
        lappend slopes $slope
        if {[lindex $currents $k] > $floor && $slope > $steepest} {
            set steepest $slope
            set peak $k
        }
    }
    if {$steepest <= 0} {
        error "no weak-inversion slope above the leakage floor"
    }
    set n [expr {1.0 / ($ut * $steepest)}]

    # Find the specific current where gm n UT / ID falls to its value at IC = 1, which for the
    # interpolation IC = ln^2(1 + exp(v / 2)) is (1 - exp(-sqrt(IC))) / sqrt(IC)
    set level [expr {1.0 - exp(-1.0)}]
    set found 0
    for {set k [expr {$peak + 1}]} {$k < $count - 1} {incr k} {
        if {[lindex $slopes $k-1] * $n * $ut < $level} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "the sweep ends before moderate inversion (IC = 1)"
    }
    set ratios [lmap slope $slopes {expr {$slope * $n * $ut}}]
    set gate [crossing [lrange $gates 1 end-1] $ratios [expr {$k - 1}] $level]
    set logs [lmap value $currents {expr {log(max($value, 1e-30))}}]
    set ispec [expr {exp([interpolate $gates $logs $gate]) / $ratio}]
    set current [expr {$ispec * $ratio}]
    set vt0 [expr {$gate - $n * $ut * [inversionVoltage 1.0]}]
    set kappa [expr {[interpolate $gates [lmap value $saturations {expr {abs($value)}}] $gate] / [ekvSaturation 1.0 $ut]}]

    # Fit the mobility reduction that strong inversion shows
    set theta [fitMobility $gates $currents $ratio $ut $n $vt0 $ispec]

    # Find the same current with the source above the bulk, at both biases
    set shifts {}
    foreach sweep $bodySweeps {
        lassign $sweep bodyGates bodyCurrents
        if {[llength $bodyGates] != [llength $bodyCurrents]} {
            error "gate and current lists differ in length"
        }
        set bodyGates [lmap value $bodyGates {expr {abs($value)}}]
        set bodyLogs [lmap value $bodyCurrents {expr {log(max(abs($value), 1e-30))}}]
        lappend shifts [expr {[inverse $bodyGates $bodyLogs [expr {log($current)}]] - $gate}]
    }
    lassign [fitBody $biases $shifts] gamma phi
    return [dict create vt0 $vt0 gamma $gamma phi $phi n $n ispec $ispec theta $theta kappa $kappa]
}

# Body factor and surface potential from the threshold shifts at two source biases:
# shift = gamma (sqrt(phi + vsb) - sqrt(phi))
proc ::gangmargin::fitBody {biases shifts} {
    lassign $biases low high
    lassign $shifts lowShift highShift
    if {!($low > 0 && $high > $low && $lowShift > 0 && $highShift > $lowShift)} {
        error "threshold shifts [format %.4f $lowShift] and [format %.4f $highShift] V at [join $biases { and }] V show no body effect"
    }

    # Solve the shift ratio for phi by bisection; the ratio falls as phi shrinks
    set target [expr {$highShift / $lowShift}]
    set lower 0.01
    set upper 20.0
    if {[bodyRatio $lower $low $high] > $target || [bodyRatio $upper $low $high] < $target} {
        error "threshold shifts [format %.4f $lowShift] and [format %.4f $highShift] V do not follow the square-root body law"
    }
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {($lower + $upper) / 2.0}]
        if {[bodyRatio $middle $low $high] < $target} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    set phi [expr {($lower + $upper) / 2.0}]
    set gamma [expr {$lowShift / (sqrt($phi + $low) - sqrt($phi))}]
    return [list $gamma $phi]
}

proc ::gangmargin::bodyRatio {phi low high} {
    return [expr {(sqrt($phi + $high) - sqrt($phi)) / (sqrt($phi + $low) - sqrt($phi))}]
}

# Threshold rise with the source above the bulk
proc ::gangmargin::bodyShift {model vsb} {
    set phi [dict get $model phi]
    return [expr {[dict get $model gamma] * (sqrt($phi + $vsb) - sqrt($phi))}]
}

# Mobility reduction over IC from fitLow to fitHigh, with n, VT0 and Is held. Each point's VGS
# gives the channel's own inversion level IC', and IC' = IC (1 + theta UT v(IC')) is fitted for
# theta by least squares of the relative current error, which has a closed form.
proc ::gangmargin::fitMobility {gates currents ratio ut n vt0 ispec} {
    variable fitLow
    variable fitHigh
    set products 0.0
    set squares 0.0
    set points 0
    foreach gate $gates current $currents {
        set ic [expr {$current / ($ispec * $ratio)}]
        if {$ic < $fitLow || $ic > $fitHigh} {
            continue
        }
        set v [expr {($gate - $vt0) / ($n * $ut)}]
        set channel [expr {log(1.0 + exp($v / 2.0)) ** 2}]
        set slope [expr {$ic * $ut * max(0.0, $v) / $channel}]
        set excess [expr {($channel - $ic) / $channel}]
        set products [expr {$products + $slope * $excess}]
        set squares [expr {$squares + $slope * $slope}]
        incr points
    }
    if {$points < 20} {
        error "the sweep holds $points points between IC $fitLow and $fitHigh, too few to fit"
    }
    return [expr {max(0.0, $products / $squares)}]
}

# Inversion coefficient that mobility reduction leaves the channel to carry: IC (1 + theta (VP - VS)),
# with no reduction below pinch-off
proc ::gangmargin::effectiveInversion {ic ut theta} {
    set effective $ic
    for {set step 0} {$step < 30} {incr step} {
        set next [expr {$ic * (1.0 + $theta * $ut * max(0.0, [inversionVoltage $effective]))}]
        if {abs($next - $effective) <= 1e-7 * $next} {
            return $next
        }
        set effective $next
    }
    return $effective
}

# Linear interpolation of ys at x, where xs rise
proc ::gangmargin::interpolate {xs ys x} {
    for {set k 1} {$k < [llength $xs]} {incr k} {
        if {[lindex $xs $k] >= $x} {
            set x0 [lindex $xs $k-1]
            set x1 [lindex $xs $k]
            return [expr {[lindex $ys $k-1] + ($x - $x0) / ($x1 - $x0) * ([lindex $ys $k] - [lindex $ys $k-1])}]
        }
    }
    error "$x is outside the sweep"
}

# x where ys first rise through y
proc ::gangmargin::inverse {xs ys y} {
    for {set k 1} {$k < [llength $xs]} {incr k} {
        if {[lindex $ys $k-1] < $y && [lindex $ys $k] >= $y} {
            return [crossing $xs $ys $k $y]
        }
    }
    error "the sweep never reaches the current asked for"
}

# Ideality and saturation current of one HBT unit from VBE at I/8 and I
proc ::gangmargin::extractHbt {currents voltages current ut} {
    set low [interpolate $currents $voltages [expr {$current / 8.0}]]
    set high [interpolate $currents $voltages $current]
    if {$high <= $low} {
        error "VBE does not rise with current"
    }
    set nf [expr {($high - $low) / ($ut * log(8.0))}]
    set is [expr {$current / exp($high / ($nf * $ut))}]
    return [dict create nf $nf is $is]
}

# Key of a sweep class
proc ::gangmargin::classKey {model length} {
    return [list $model [format %.4e $length]]
}

# Run the sweep deck of every corner and extract its models
#   corners: corner dicts; classes: model and length pairs; unit: rppd width and length
proc ::gangmargin::measureModels {corners classes hbtCurrent unit outDir jobs} {
    variable sweepWidth
    variable sweepBody
    set decks {}
    foreach corner $corners {
        lappend decks [dict get $corner name] [sweepDeck [cornerHeader $corner] $classes $hbtCurrent $unit \
            "gangmargin size: device sweeps at [dict get $corner name]"]
    }
    set ran [runCornerDecks $decks $outDir $jobs "device sweeps"]

    set models {}
    foreach corner $corners {
        set name [dict get $corner name]
        set run [dict get $ran runs $name]
        set folder [dict get $run folder]
        if {[catch {
            set values [cornerValues $run]
            set ut [thermalVoltage [dict get $corner temp]]
            set model [dict create ut $ut temp [dict get $corner temp] vdd [dict get $corner vdd]]
            if {[llength $unit]} {
                if {![dict exists $values i(vr)]} {
                    error "no value for i(vr)"
                }
                dict set model unit_ohms [expr {-1.0 / [dict get $values i(vr)]}]
            }
            set index 0
            foreach class $classes {
                incr index
                lassign $class device length
                lassign [readColumns [file join $folder sweep${index}_0.txt] 3] gates currents saturations
                set bodySweeps {}
                for {set body 1} {$body <= [llength $sweepBody]} {incr body} {
                    lappend bodySweeps [readColumns [file join $folder sweep${index}_b$body.txt]]
                }
                if {[catch {
                    dict set model mos [classKey $device $length] \
                        [extractMos $gates $currents $saturations $bodySweeps [expr {$sweepWidth / $length}] $ut $sweepBody]
                } message]} {
                    error "$device, l = $length: $message"
                }
            }
            if {$hbtCurrent ne ""} {
                lassign [readColumns [file join $folder hbt.txt]] currents voltages
                dict set model hbt [extractHbt $currents $voltages $hbtCurrent $ut]
            }
        } message]} {
            error "$name: device sweeps: $message (log in $folder)"
        }
        if {[dict exists $model unit_ohms] && [dict get $model unit_ohms] <= 0} {
            error "$name: the resistor unit reads [dict get $model unit_ohms] ohm (log in $folder)"
        }
        dict set models $name $model
    }
    return [dict create models $models seconds [dict get $ran seconds] runs [llength $corners]]
}
