# Zero-TC fit of the output resistors

namespace eval ::gangmargin {
    # Temperature sweep of the box method, in C
    variable tcLow -40.0
    variable tcHigh 125.0
    variable tcStep 5.0
    variable tcReference 27.0

    # Refits around the last choice before the fit gives up
    variable tcPasses 3
}

# Box TC of a sweep: the spread of VREF over the range against VREF at 27 C times the span, in ppm/C
#   reference: VREF simulated at 27 C, or interpolated from the sweep where none is given
proc ::gangmargin::boxTc {temps values {reference ""}} {
    variable tcLow
    variable tcHigh
    variable tcStep
    checkSeries sweep $temps $values 2

    # Check the range and the step, so that a run that stopped early can't pass
    if {abs([lindex $temps 0] - $tcLow) > 1e-6 || abs([lindex $temps end] - $tcHigh) > 1e-6} {
        error "the sweep runs from [lindex $temps 0] to [lindex $temps end] C, not $tcLow to $tcHigh C"
    }
    for {set k 1} {$k < [llength $temps]} {incr k} {
        set step [expr {[lindex $temps $k] - [lindex $temps $k-1]}]
        if {$step <= 0 || $step > $tcStep + 1e-6} {
            error "the sweep steps from [lindex $temps $k-1] to [lindex $temps $k] C, not up by at most $tcStep C"
        }
    }
    foreach value $values {
        if {$value <= 0} {
            error "the sweep holds VREF = $value V, so the core is not on its operating state"
        }
    }
    if {$reference ne "" && (![string is double -strict $reference] || !($reference > 0))} {
        error "VREF at 27 C is '$reference', not a voltage above 0 V"
    }

    return [boxSpread $temps $values $reference]
}

# Box TC figures of a sweep already checked, which the fit's predictions use unchecked
proc ::gangmargin::boxSpread {temps values {reference ""}} {
    variable tcReference
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    if {$reference eq ""} {
        set reference [interpolate $temps $values $tcReference]
    }
    set tc [expr {1e6 * ($high - $low) / ($reference * ([lindex $temps end] - [lindex $temps 0]))}]
    return [dict create tc_ppm $tc vref27 $reference min $low max $high]
}

# Read the temperature and VREF columns that wrdata wrote
proc ::gangmargin::readTcSweep {path} {
    lassign [readColumns $path] temps values
    return [dict create temps $temps values $values]
}

# Join the sweep down from the middle and the sweep up from above it into one rising sweep
proc ::gangmargin::joinTcSweeps {folder} {
    set cold [readTcSweep [file join $folder cold.txt]]
    set hot [readTcSweep [file join $folder hot.txt]]
    return [dict create temps [concat [lreverse [dict get $cold temps]] [dict get $hot temps]] \
        values [concat [lreverse [dict get $cold values]] [dict get $hot values]]]
}

# Text of the resistor array's subcircuit for a set of unit counts, in xschem's netlist form
proc ::gangmargin::resArraySpice {topology unit counts ports} {
    set array [dict get $topology arrays resistor]
    set resistorEnds [resistorEnds $topology]
    set body [arrayPort $array [portNet $topology ground]]
    set width [microns [dict get $unit w]]
    set length [microns [dict get $unit l]]
    set lines [list ".subckt [dict get $array cell] [join $ports]"]
    dict for {resistor count} $counts {
        if {![dict exists $resistorEnds $resistor]} {
            error "unknown resistor '$resistor', expected one of [dict keys $resistorEnds]"
        }
        if {![string is entier -strict $count] || $count < 1} {
            error "resistor $resistor: unit count must be a whole number of 1 or more, not '$count'"
        }
        lassign [dict get $resistorEnds $resistor] first last
        set previous $first
        for {set index 1} {$index <= $count} {incr index} {
            set next [expr {$index == $count ? $last : "${resistor}_$index"}]
            lappend lines "X${resistor}_$index $previous $next $body rppd w=$width l=$length m=1 b=0"
            set previous $next
        }
    }
    lappend lines ".ends"
    return [join $lines \n]
}

# Cell netlist with its resistor array drawn again for other unit counts
proc ::gangmargin::withResistors {topology netlistText unit counts} {
    set cell [dict get $topology arrays resistor cell]
    set lines [split $netlistText \n]
    if {[catch {cellSpan $lines $cell} span]} {
        error "the netlist holds no $cell subcircuit"
    }
    lassign $span first last
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines $first]] 2 end]
    set replacement [resArraySpice $topology $unit $counts $ports]
    return [join [lreplace $lines $first $last $replacement] \n]
}

# Deck that sweeps the core from -40 to 125 C at one corner's process and supply
proc ::gangmargin::tcDeck {header topology netlist netlistPath title} {
    variable tcLow
    variable tcHigh
    variable tcStep
    variable tcReference
    set output [benchNode [portNet $topology output] [dict get $topology ports]]
    set lines [deckPreamble $title $header $netlistPath]
    lappend lines {*}[benchLines $topology $netlist]

    # Sweep down from 25 C and up from 30 C, because the first solution comes easiest near room
    # temperature and a sweep that starts cold can stall in gmin stepping
    set middle [expr {$tcLow + $tcStep * floor(($tcReference - $tcLow) / $tcStep)}]
    lappend lines "" ".control" "set num_threads=1"
    lappend lines "dc temp $middle $tcLow -$tcStep" "wrdata cold.txt v($output)"
    lappend lines "dc temp [expr {$middle + $tcStep}] $tcHigh $tcStep" "wrdata hot.txt v($output)"
    lappend lines "echo gangmargin-values" "echo gangmargin-end" ".endc" ".end" ""
    return [join $lines \n]
}

# Corners that differ in something other than temperature, keyed by their first name
proc ::gangmargin::sweepCorners {corners} {
    set unique {}
    set names {}
    foreach corner $corners {
        set key [lmap axis {mos lvmos hbt res cap vdd} {dict get $corner $axis}]
        if {![dict exists $unique $key]} {
            dict set unique $key $corner
        }
        dict lappend names $key [dict get $corner name]
    }
    set sweeps {}
    dict for {key corner} $unique {
        lappend sweeps [dict create corner $corner names [dict get $names $key]]
    }
    return $sweeps
}

# Simulate the temperature sweeps of some sets of unit counts, all in one batch of runs
#   returns one dict for each set: curves (corner name to its box TC figures) and runs
proc ::gangmargin::simulateTc {topology netlistText unit countSets corners outDir jobs} {
    file mkdir $outDir
    set sweeps [sweepCorners $corners]
    set decks {}
    set tags {}
    foreach counts $countSets {
        set tag [join [lmap {name count} $counts {string cat $name $count}] _]
        lappend tags $tag
        set netlistPath [file normalize [file join $outDir $tag.spice]]
        set text [withResistors $topology $netlistText $unit $counts]
        writeFile $netlistPath $text
        set netlist [parseSpice $text $netlistPath]
        foreach sweep $sweeps {
            set corner [dict get $sweep corner]
            lappend decks $tag/[dict get $corner name] [tcDeck [cornerHeader $corner] $topology $netlist $netlistPath \
                "gangmargin size: temperature sweep of $tag at [dict get $corner name]"]
        }
    }
    set ran [runCornerDecks $decks $outDir $jobs "temperature sweeps"]

    set results {}
    foreach tag $tags {
        set curves {}
        foreach sweep $sweeps {
            set name [dict get $sweep corner name]
            set run [dict get $ran runs $tag/$name]
            if {[catch {
                cornerValues $run
                set sweepData [joinTcSweeps [dict get $run folder]]
                set figures [boxTc [dict get $sweepData temps] [dict get $sweepData values]]
            } message]} {
                error "$name, $tag: temperature sweep: $message (log in [dict get $run folder])"
            }
            dict set figures temps [dict get $sweepData temps]
            dict set figures values [dict get $sweepData values]
            foreach alias [dict get $sweep names] {
                dict set curves $alias $figures
            }
        }
        lappend results [dict create curves $curves runs [llength $sweeps]]
    }
    return $results
}

# Temperature sweeps of the fit, with the count sets last as fitTc passes them
proc ::gangmargin::fitSimulate {topology netlistText unit corners outDir jobs countSets} {
    return [simulateTc $topology $netlistText $unit $countSets $corners $outDir $jobs]
}

# The nine HBT and resistor corner pairs at the process, supply and temperature of a corner, with
# the MIM capacitor following the resistor as in the tool's set
proc ::gangmargin::crossingCorners {corner} {
    set corners {}
    foreach hbt {typ bcs wcs} {
        foreach res {typ bcs wcs} {
            lappend corners [dict replace $corner hbt $hbt res $res cap $res \
                name [cornerName [dict get $corner mos] $hbt $res [dict get $corner vdd] [dict get $corner temp]]]
        }
    }
    return $corners
}

# Knobs of the linear model: the output resistor's units, the multiplier ratio upper/lower and the
# divider conductance 1/lower
proc ::gangmargin::fitKnobs {counts names} {
    set divider [dict get $counts [dict get $names lower]]
    return [list [dict get $counts [dict get $names output]] [expr {double([dict get $counts [dict get $names upper]]) / $divider}] [expr {1.0 / $divider}]]
}

# Sensitivity of every VREF point to the three knobs, from the base and three single-count steps
proc ::gangmargin::fitModel {base steps reference names} {
    set knobs [fitKnobs [dict get $base counts] $names]
    set rows {}
    set differences {}
    foreach step $steps {
        set delta [lmap a [fitKnobs [dict get $step counts] $names] b $knobs {expr {$a - $b}}]
        lappend rows $delta
        set change {}
        dict for {corner figures} [dict get $step curves] {
            dict set change $corner [lmap a [dict get $figures values] b [dict get $base curves $corner values] {expr {$a - $b}}]
        }
        lappend differences $change
    }

    # Solve the 3 x 3 system for each point, once for corners that differ only in temperature
    set inverse [invert3 $rows]
    set slopes {}
    set unique {}
    set seen {}
    dict for {corner figures} [dict get $base curves] {
        if {[dict get $figures values] in $seen && $corner ne $reference} {
            continue
        }
        lappend seen [dict get $figures values]
        dict set unique $corner $figures
        set columns {}
        for {set point 0} {$point < [llength [dict get $figures values]]} {incr point} {
            set right [lmap change $differences {lindex [dict get $change $corner] $point}]
            lappend columns [lmap row $inverse {expr {[lindex $row 0] * [lindex $right 0] + [lindex $row 1] * [lindex $right 1] + [lindex $row 2] * [lindex $right 2]}}]
        }
        dict set slopes $corner $columns
    }
    return [dict create knobs $knobs base $unique slopes $slopes names $names]
}

proc ::gangmargin::invert3 {rows} {
    lassign $rows r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    set det [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
    if {abs($det) < 1e-30} {
        error "the fit's steps do not span the three knobs"
    }
    return [list \
        [list [expr {($e * $i - $f * $h) / $det}] [expr {($c * $h - $b * $i) / $det}] [expr {($b * $f - $c * $e) / $det}]] \
        [list [expr {($f * $g - $d * $i) / $det}] [expr {($a * $i - $c * $g) / $det}] [expr {($c * $d - $a * $f) / $det}]] \
        [list [expr {($d * $h - $e * $g) / $det}] [expr {($b * $g - $a * $h) / $det}] [expr {($a * $e - $b * $d) / $det}]]]
}

# Predicted box TC at every corner and VREF at the reference corner for a set of counts
proc ::gangmargin::predictTc {model counts reference} {
    set delta [lmap a [fitKnobs $counts [dict get $model names]] b [dict get $model knobs] {expr {$a - $b}}]
    lassign $delta d0 d1 d2
    set worst -1.0
    set worstCorner ""
    set tcs {}
    dict for {corner figures} [dict get $model base] {
        set values {}
        foreach value [dict get $figures values] slope [dict get $model slopes $corner] {
            lappend values [expr {$value + [lindex $slope 0] * $d0 + [lindex $slope 1] * $d1 + [lindex $slope 2] * $d2}]
        }
        set spread [boxSpread [dict get $figures temps] $values]
        set tc [dict get $spread tc_ppm]
        dict set tcs $corner $tc
        if {$tc > $worst} {
            set worst $tc
            set worstCorner $corner
        }
        if {$corner eq $reference} {
            set vref [dict get $spread vref27]
        }
    }
    return [dict create worst $worst corner $worstCorner tcs $tcs vref $vref]
}

# Best counts on the model: least worst TC with VREF at the reference corner inside the window
#   search: the output resistor's span in units, and the least and most units of the multiplier's lower resistor
proc ::gangmargin::bestCounts {model counts reference target window search} {
    set best {}
    set names [dict get $model names]
    set output [dict get $names output]
    set upper [dict get $names upper]
    set lower [dict get $names lower]
    set base2 [dict get $counts $output]
    set ratio [expr {double([dict get $counts $upper]) / [dict get $counts $lower]}]
    for {set r2 [expr {max(1, $base2 - [dict get $search r2_span])}]} {$r2 <= $base2 + [dict get $search r2_span]} {incr r2} {
        for {set r3b [dict get $search r3b_low]} {$r3b <= [dict get $search r3b_high]} {incr r3b} {
            set low [expr {max(1, int(floor(0.7 * $ratio * $r3b)))}]
            set high [expr {int(ceil(1.4 * $ratio * $r3b))}]
            for {set r3a $low} {$r3a <= $high} {incr r3a} {
                set candidate [dict replace $counts $output $r2 $upper $r3a $lower $r3b]
                set predicted [predictTc $model $candidate $reference]
                if {abs([dict get $predicted vref] - $target) > $window} {
                    continue
                }
                set key [list [dict get $predicted worst] [expr {abs([dict get $predicted vref] - $target)}] [expr {$r2 + $r3a + $r3b}]]
                if {![llength $best] || [rankBelow $key [dict get $best key]]} {
                    set best [dict create counts $candidate predicted $predicted key $key]
                }
            }
        }
    }
    if {![llength $best]} {
        error "no unit counts put VREF within $window V of $target V at $reference"
    }
    return $best
}

# True when key a ranks before key b, comparing the worst TC to 0.01 ppm/C first
proc ::gangmargin::rankBelow {a b} {
    lassign $a tcA offA unitsA
    lassign $b tcB offB unitsB
    if {abs($tcA - $tcB) > 0.01} {
        return [expr {$tcA < $tcB}]
    }
    if {abs($offA - $offB) > 1e-6} {
        return [expr {$offA < $offB}]
    }
    return [expr {$unitsA < $unitsB}]
}

# Worst simulated box TC over the corners
proc ::gangmargin::worstTc {curves} {
    set worst -1.0
    set corner ""
    dict for {name figures} $curves {
        if {[dict get $figures tc_ppm] > $worst} {
            set worst [dict get $figures tc_ppm]
            set corner $name
        }
    }
    return [list $worst $corner]
}

# Fit the output and multiplier resistors: linearise around the counts, choose on the model, simulate the choice, and
# linearise again around it, until the model finds nothing better than the simulated counts
#   simulate: command prefix called with a list of counts dicts, returning a list of {curves ... runs N}
#   settings: reference corner, VREF target and window, output resistor span, least and most units of the
#   multiplier's lower resistor, and the names of fitNames
proc ::gangmargin::fitTc {simulate counts settings} {
    variable tcPasses
    set reference [dict get $settings reference]
    set search [dict create r2_span [dict get $settings r2_span] \
        r3b_low [dict get $settings r3b_low] r3b_high [dict get $settings r3b_high]]
    set names [dict get $settings names]
    set passes {}
    set runs 0
    set base [lindex [{*}$simulate [list $counts]] 0]
    incr runs [dict get $base runs]
    for {set pass 1} {$pass <= $tcPasses} {incr pass} {
        set worst [worstTc [dict get $base curves]]

        # Step each knob once
        set stepSets {}
        set divider [dict get $counts [dict get $names lower]]
        foreach change [list [dict create [dict get $names output] 1] [dict create [dict get $names upper] 1] \
                [dict create [dict get $names lower] [expr {max(1, $divider / 10)}]]] {
            set stepCounts $counts
            dict for {name amount} $change {
                dict incr stepCounts $name $amount
            }
            lappend stepSets $stepCounts
        }
        set steps {}
        foreach stepCounts $stepSets stepped [{*}$simulate $stepSets] {
            incr runs [dict get $stepped runs]
            lappend steps [dict create counts $stepCounts curves [dict get $stepped curves]]
        }

        # Choose on the model, and stop when it promises under half a ppm/C more
        set model [fitModel [dict create counts $counts curves [dict get $base curves]] $steps $reference $names]
        set best [bestCounts $model $counts $reference [dict get $settings target] [dict get $settings window] $search]
        set entry [dict create counts $counts worst $worst chosen [dict get $best counts] predicted [dict get $best predicted]]
        set inWindow [expr {abs([dict get $base curves $reference vref27] - [dict get $settings target]) <= [dict get $settings window]}]
        if {[dict get $best counts] eq $counts || ($inWindow && [dict get $best predicted worst] > [lindex $worst 0] - 0.5)} {
            lappend passes $entry
            return [dict create counts $counts curves [dict get $base curves] passes $passes runs $runs settled 1]
        }
        set candidate [lindex [{*}$simulate [list [dict get $best counts]]] 0]
        incr runs [dict get $candidate runs]
        dict set entry simulated [worstTc [dict get $candidate curves]]
        lappend passes $entry

        # Keep the better of the two simulated sets
        set candidateWorst [lindex [worstTc [dict get $candidate curves]] 0]
        set candidateInWindow [expr {abs([dict get $candidate curves $reference vref27] - [dict get $settings target]) <= [dict get $settings window]}]
        if {$candidateInWindow && ($candidateWorst < [lindex $worst 0] || !$inWindow)} {
            set counts [dict get $best counts]
            set base $candidate
        } else {
            return [dict create counts $counts curves [dict get $base curves] passes $passes runs $runs settled 1]
        }
    }
    return [dict create counts $counts curves [dict get $base curves] passes $passes runs $runs settled 0]
}

# Misses of a fit against the TC limit and the VREF window at the reference corner
proc ::gangmargin::tcMisses {fit settings} {
    set misses {}
    dict for {corner figures} [dict get $fit curves] {
        if {[dict get $figures tc_ppm] > [dict get $settings limit]} {
            lappend misses [format "box TC %.1f ppm/C at %s, over the %g ppm/C limit" \
                [dict get $figures tc_ppm] $corner [dict get $settings limit]]
        }
    }
    set reference [dict get $fit curves [dict get $settings reference] vref27]
    lassign [dict get $settings vref_range] low high
    if {$reference < $low || $reference > $high} {
        lappend misses [format "VREF %.4f V at %s and 27 C, outside %g to %g V" $reference [dict get $settings reference] $low $high]
    }
    return $misses
}
