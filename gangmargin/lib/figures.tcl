# Figures of the core benches

namespace eval ::gangmargin {
    # Start-up: the band about the .op value, and the least VREF of a started core
    variable startBand 0.01
    variable startFloor 1.0
}

# Box TC of the tc bench from the files its deck writes: the sweeps down and up, and the point at 27 C
proc ::gangmargin::tcBenchFigures {folder} {
    variable tcReference
    set sweep [joinTcSweeps $folder]
    lassign [readPoint [file join $folder ref.txt] 2] temp reference
    if {abs($temp - $tcReference) > 1e-6} {
        error "[file join $folder ref.txt]: the reference point is at $temp C, not $tcReference C"
    }
    return [boxTc [dict get $sweep temps] [dict get $sweep values] $reference]
}

# One line of numbers that a deck wrote, exactly count of them
proc ::gangmargin::readPoint {path count} {
    if {![file readable $path]} {
        error "$path: output missing"
    }
    set lines [lsearch -all -inline -not [split [readFile $path] \n] {}]
    if {[llength $lines] != 1} {
        error "$path: [llength $lines] lines, not one"
    }
    set line [lindex $lines 0]
    set values [lmap word $line {decimal $word}]
    if {[llength $values] != $count || "" in $values} {
        error "$path: '$line' is not $count numbers"
    }
    return $values
}

# Start-up time: from the end of the ramp until VREF enters the band about its .op value and stays in it,
# floored at 0, in s. A run that ends outside the band, or below the floor, has no figure.
proc ::gangmargin::startupTime {times values final tramp tstop} {
    variable startBand
    variable startFloor
    checkSeries transient $times $values 2
    if {![string is double -strict $final] || $final != $final} {
        error "the .op value is '$final', not a number"
    }
    foreach {name value} [list "ramp time" $tramp "stop time" $tstop] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "the $name is '$value', not a number above 0"
        }
    }

    # Refuse a reference or an end that is not the started core
    if {$final < $startFloor} {
        error "the .op gives VREF = [format %.4f $final] V, under $startFloor V, so it is not the started core"
    }
    set last [lindex $times end]
    if {abs($last - $tstop) > 1e-6 * $tstop} {
        error "the transient ends at [format %.4g $last] s, not at its stop time of [format %.4g $tstop] s"
    }
    set end [lindex $values end]
    if {$end < $startFloor} {
        error "VREF ends at [format %.4f $end] V, under $startFloor V, so the core did not start"
    }
    set band [expr {$startBand * $final}]
    if {abs($end - $final) > $band} {
        error "VREF ends at [format %.5f $end] V, more than [format %g [expr {100 * $startBand}]] % from the .op value of [format %.5f $final] V"
    }

    # Find the last point outside the band, and where VREF crosses into it after that point
    set settled [lindex $times 0]
    for {set k [expr {[llength $values] - 1}]} {$k >= 0} {incr k -1} {
        set value [lindex $values $k]
        if {abs($value - $final) > $band} {
            set edge [expr {$value > $final ? $final + $band : $final - $band}]
            set settled [crossing $times $values [expr {$k + 1}] $edge]
            break
        }
    }
    return [expr {max(0.0, $settled - $tramp)}]
}

# Start-up time of the startup bench from the files its deck writes
proc ::gangmargin::startupBenchTime {folder} {
    lassign [readPoint [file join $folder op.txt] 3] final tramp tstop
    lassign [readColumns [file join $folder startup.txt]] times values
    return [startupTime $times $values $final $tramp $tstop]
}

# Amplitude of the sine of a given frequency in a waveform, from a whole number of periods that end at the
# last point. The mean is taken out first, so that a large DC value does not leak into the result.
proc ::gangmargin::sineAmplitude {times values frequency periods} {
    checkSeries waveform $times $values 3
    set end [lindex $times end]
    set start [expr {$end - $periods / double($frequency)}]
    if {$start < [lindex $times 0]} {
        error "the waveform spans [format %.4g [expr {$end - [lindex $times 0]}]] s, less than $periods periods"
    }

    # Cut the window at its start, with the value there interpolated
    set first [lsearch -bisect -real $times $start]
    set windowTimes [list $start]
    set windowValues [list [interpolate $times $values $start]]
    foreach time [lrange $times $first+1 end] value [lrange $values $first+1 end] {
        if {$time > $start} {
            lappend windowTimes $time
            lappend windowValues $value
        }
    }

    # Integrate by the trapezoid rule: the mean first, then both quadratures
    set span [expr {$end - $start}]
    set mean 0.0
    for {set k 1} {$k < [llength $windowTimes]} {incr k} {
        set step [expr {[lindex $windowTimes $k] - [lindex $windowTimes $k-1]}]
        set mean [expr {$mean + 0.5 * $step * ([lindex $windowValues $k] + [lindex $windowValues $k-1])}]
    }
    set mean [expr {$mean / $span}]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set sine 0.0
    set cosine 0.0
    for {set k 1} {$k < [llength $windowTimes]} {incr k} {
        set t0 [lindex $windowTimes $k-1]
        set t1 [lindex $windowTimes $k]
        set v0 [expr {[lindex $windowValues $k-1] - $mean}]
        set v1 [expr {[lindex $windowValues $k] - $mean}]
        set step [expr {$t1 - $t0}]
        set sine [expr {$sine + 0.5 * $step * ($v0 * sin($omega * $t0) + $v1 * sin($omega * $t1))}]
        set cosine [expr {$cosine + 0.5 * $step * ($v0 * cos($omega * $t0) + $v1 * cos($omega * $t1))}]
    }
    return [expr {2.0 / $span * hypot($sine, $cosine)}]
}

# Figure for a row with a maximum, rounded up so that rounding can never bring a miss under its limit
proc ::gangmargin::ceilingFigure {value {digits 2}} {
    set scale [expr {10.0 ** $digits}]
    return [format %.${digits}f [expr {ceil($value * $scale) / $scale}]]
}
