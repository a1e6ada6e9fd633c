# Loop stability

namespace eval ::gangmargin {
    # Suffix of the far net that takes the gates on the net where the loop breaks
    variable farSuffix _far

    # AC sweep of the loop-gain runs: points per decade, first and last frequency in Hz
    variable loopSweep {20 1 1e9}

    # Phase margin that CC must keep at every corner, before the guard, in degrees
    variable leastMargin 45

    # Largest difference of the watched net between the broken and the closed loop, in V. The two decks differ
    # by a zero-volt source alone, and the closed deck prints the net to 1 uV, so the limit leaves room for two
    # ops converged apart at reltol 1e-5 and nothing more.
    variable loopNetLimit 20e-6

    # Current step into the loop net: size in A, delay, edge, stop time and maximum time step in s
    variable stepBench {current 100e-9 delay 2e-6 edge 10e-9 stop 40e-6 step 10e-9}

    # Settling band, as a fraction of the shift of the watched net that the step leaves
    variable settleBand 0.01

    # Least shift of the watched net that the step must leave for its figures to mean anything, in V
    variable leastShift 1e-4
}

# Complex arithmetic on {real imaginary} pairs
proc ::gangmargin::complexAdd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc ::gangmargin::complexSub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc ::gangmargin::complexMul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::gangmargin::complexDiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br * $br + $bi * $bi}]
    if {$scale == 0} {
        error "division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]]
}

# Tian's return ratio from the four responses of the two injections
#   v1, i1: voltage at the driven net and current through the probe source, with the voltage injected
#   v2, i2: the same with the current injected
# T = -1 / (1 - 1 / D), with D = 2 (i1 v2 - v1 i2) + v1 + i2, written here as D / (1 - D). The sign holds
# only with the probe of probeCards, whose source runs from the driven net to the far net and whose current
# goes into the driven net; test tian-ideal pins it on an ideal loop.
proc ::gangmargin::tianGain {v1 i1 v2 i2} {
    set cross [complexSub [complexMul $i1 $v2] [complexMul $v1 $i2]]
    set sum [complexAdd [complexMul {2.0 0.0} $cross] [complexAdd $v1 $i2]]
    return [complexDiv $sum [complexSub {1.0 0.0} $sum]]
}

# Take out the wraps of a phase curve in degrees, starting within +-180
proc ::gangmargin::unwrapPhase {phases} {
    set first [lindex $phases 0]
    set first [expr {$first - 360.0 * ceil(($first - 180.0) / 360.0)}]
    set result [list $first]
    set previous $first
    foreach phase [lrange $phases 1 end] {
        set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        lappend result $phase
        set previous $phase
    }
    return $result
}

# Magnitude in dB and unwrapped phase in degrees of a list of complex gains
proc ::gangmargin::loopCurve {gains} {
    set magnitudes {}
    set phases {}
    foreach gain $gains {
        lassign $gain real imaginary
        set size [expr {hypot($real, $imaginary)}]
        if {$size == 0} {
            error "the loop gain is zero at one frequency, so it has no phase"
        }
        lappend magnitudes [expr {20.0 * log10($size)}]
        lappend phases [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
    }
    return [list $magnitudes [unwrapPhase $phases]]
}

# Unity-gain frequency and phase margin of a loop gain T
#
# T is Tian's return ratio, which is positive for a negative feedback loop, so that the closed loop
# goes as 1 / (1 + T). The margin is 180 degrees plus the phase of T where |T| = 1. By hand, a one-pole
# loop T0 / (1 + j f / f1) crosses near T0 f1 at -90 degrees and keeps 90 degrees. With T0 = 1000,
# f1 = 100 Hz and a second pole at f2 = 100 kHz, |T| = 1 where (f / f2)^2 = (sqrt(5) - 1) / 2, at 78.6 kHz,
# and the phase there is -(90 - 0.07) - 38.17, which leaves 51.90 degrees.
#
# The phase is unwrapped first: a step of more than 180 degrees between two points is taken as a wrap
# and undone, and the curve is shifted by whole turns so that its first point lies within +-180 degrees.
# A loop whose phase at the first point lies within 45 degrees of 180 is positive feedback there and is
# refused. Where the gain crosses 0 dB more than once, the crossing with the least margin is given.
proc ::gangmargin::phaseMargin {frequencies magnitudes phases} {
    set count [llength $frequencies]
    if {[llength $magnitudes] != $count || [llength $phases] != $count} {
        error "loop gain: [llength $frequencies] frequencies, [llength $magnitudes] magnitudes and [llength $phases] phases"
    }
    if {$count < 3} {
        error "loop gain: $count points, too few to read a crossing"
    }

    # Check every value and the frequency order
    foreach name {frequencies magnitudes phases} {
        set index 0
        foreach value [set $name] {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
                error "loop gain: point [expr {$index + 1}] of the $name is '$value', not a finite number"
            }
            incr index
        }
    }
    set previous 0.0
    set index 0
    foreach frequency $frequencies {
        incr index
        if {$frequency <= $previous} {
            error "loop gain: frequency $frequency Hz at point $index does not rise above the one before ($previous Hz)"
        }
        set previous $frequency
    }

    # Check the low-frequency end
    set phases [unwrapPhase $phases]
    set low [lindex $magnitudes 0]
    if {$low <= 0} {
        error "loop gain: [format %.2f $low] dB at [lindex $frequencies 0] Hz, the lowest frequency, is not above 0 dB"
    }
    if {abs([lindex $phases 0]) > 135} {
        error "loop gain: phase [format %.1f [lindex $phases 0]] deg at [lindex $frequencies 0] Hz, so the loop is positive feedback there"
    }

    # Interpolate each crossing in log frequency
    set crossings {}
    for {set k 1} {$k < $count} {incr k} {
        set m0 [lindex $magnitudes $k-1]
        set m1 [lindex $magnitudes $k]
        if {($m0 > 0) == ($m1 > 0)} {
            continue
        }
        set fraction [expr {$m0 / ($m0 - $m1)}]
        set f0 [expr {log([lindex $frequencies $k-1])}]
        set f1 [expr {log([lindex $frequencies $k])}]
        set frequency [expr {exp($f0 + $fraction * ($f1 - $f0))}]
        set phase [expr {[lindex $phases $k-1] + $fraction * ([lindex $phases $k] - [lindex $phases $k-1])}]
        lappend crossings [dict create ugf $frequency phase $phase pm [expr {180.0 + $phase}]]
    }
    if {![llength $crossings]} {
        set least [tcl::mathfunc::min {*}$magnitudes]
        error "loop gain: never crosses 0 dB between [lindex $frequencies 0] and [lindex $frequencies end] Hz (least [format %.2f $least] dB)"
    }

    set worst [lindex $crossings 0]
    foreach crossing $crossings {
        if {[dict get $crossing pm] < [dict get $worst pm]} {
            set worst $crossing
        }
    }
    dict set worst low_db $low
    dict set worst crossings [llength $crossings]
    return $worst
}

# Write a loop-gain curve as frequency, magnitude and phase columns
proc ::gangmargin::writeLoopGain {path title frequencies magnitudes phases} {
    set lines [list "# $title" "# frequency (Hz), |T| (dB), phase of T (deg)"]
    foreach frequency $frequencies magnitude $magnitudes phase $phases {
        lappend lines [format "%.6e %.6f %.4f" $frequency $magnitude $phase]
    }
    writeFile $path "[join $lines \n]\n"
}

# Read a loop-gain curve; lines that begin with # are comments, and every other line holds three numbers
proc ::gangmargin::readLoopGain {path} {
    if {![file readable $path]} {
        error "$path: loop-gain file not found or not readable"
    }
    set columns {{} {} {}}
    set number 0
    foreach line [split [readFile $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set values [lmap word [regexp -all -inline {\S+} $line] {decimal $word}]
        if {[llength $values] != 3 || "" in $values} {
            error "$path:$number: not a frequency, a magnitude and a phase: $line"
        }
        foreach index {0 1 2} {
            lset columns $index [concat [lindex $columns $index] [lindex $values $index]]
        }
    }
    return $columns
}

# The MIM capacitor card from a net to the supply or the ground at the top of the cell
proc ::gangmargin::compensationCard {netlist topology net} {
    set cell [dict get $topology cell]
    set supply [portNet $topology supply]
    set ground [portNet $topology ground]
    set cards {}
    foreach element [dict get $netlist subckts [string tolower $cell] instances] {
        if {[dict get $element kind] ne "call" || [modelKind [dict get $element model]] ne "capacitor"} {
            continue
        }
        set nodes [lsort [lmap node [dict get $element nodes] {string tolower [baseNet $node]}]]
        foreach rail [list $supply $ground] {
            if {$nodes eq [lsort [list [string tolower $net] [string tolower $rail]]]} {
                lappend cards $element
            }
        }
    }
    if {[llength $cards] != 1} {
        error "$cell: [llength $cards] MIM capacitors from $net to $supply or $ground, where the compensation needs one"
    }
    set card [lindex $cards 0]
    foreach key {w l} {
        if {![dict exists $card params $key] || [spiceNumber [dict get $card params $key]] eq ""} {
            error "$cell: capacitor [dict get $card name] has no readable $key"
        }
    }
    return $card
}

# Width and length of the compensation capacitor, in um
proc ::gangmargin::compensationSize {netlist topology net} {
    set card [compensationCard $netlist $topology $net]
    return [list [expr {[spiceNumber [dict get $card params w]] * 1e6}] [expr {[spiceNumber [dict get $card params l]] * 1e6}]]
}

# Draw the compensation capacitor square, side um on a side
proc ::gangmargin::resizeCompensation {text topology net side} {
    if {![string is double -strict $side] || !($side > 0)} {
        error "capacitor side '$side' is not a length above 0 um"
    }
    set cell [dict get $topology cell]
    set card [compensationCard [parseSpice $text "$cell netlist"] $topology $net]
    set name [dict get $card name]
    set lines [split $text \n]
    lassign [cellSpan $lines $cell] first last
    set length "[format %g $side]u"
    for {set index $first} {$index < $last} {incr index} {
        set line [lindex $lines $index]
        if {![string equal -nocase [lindex [regexp -all -inline {\S+} $line] 0] $name]} {
            continue
        }
        set widths [regsub -nocase {(\s)w\s*=\s*\S+} $line "\\1w=$length" line]
        set lengths [regsub -nocase {(\s)l\s*=\s*\S+} $line "\\1l=$length" line]
        if {$widths != 1 || $lengths != 1} {
            error "$cell: w and l of $name are not both on its first line"
        }
        lset lines $index $line
        return [join $lines \n]
    }
    error "$cell: no line of $name"
}

# Probe cards at a break: the zero-volt source from the driven net to the far net, and the current into the driven net
proc ::gangmargin::probeCards {net far} {
    return [list "Vloop $net $far DC 0 AC 0" "Iloop 0 $net DC 0 AC 0"]
}

# Parse a netlist that must hold the topology's cell; returns the cell, the parsed netlist and the cell's key
proc ::gangmargin::cellNetlist {text topology} {
    set cell [dict get $topology cell]
    set netlist [parseSpice $text "$cell netlist"]
    set key [string tolower $cell]
    if {![dict exists $netlist subckts $key]} {
        error "netlist has no subcircuit $cell"
    }
    return [list $cell $netlist $key]
}

# Break the loop at a net of the cell: move every MOS gate on it to a far net, and put the Tian probe between
# the two. Drains, capacitors and everything else on the net stay where they are.
#
# At PB the gates are those of the mirror M1, M2, M3 and M12. The start-up M9 keeps its drain on PB, because
# its gate follows VREF through M10 and M11, so its path runs through the break and belongs in T. CC could sit
# on either side, as a capacitor to the supply carries no loop signal, and Tian's T is the same either way.
proc ::gangmargin::breakLoop {text topology net} {
    variable farSuffix
    lassign [cellNetlist $text $topology] cell netlist key

    # Refuse a net in extraction pieces, where no single wire carries the loop
    set far $net$farSuffix
    set found 0
    foreach element [dict get $netlist subckts $key instances] {
        foreach node [dict get $element nodes] {
            if {[string equal -nocase $node $net]} {
                set found 1
            } elseif {[string equal -nocase [baseNet $node] $net]} {
                return -code error -errorcode {GANGMARGIN PIECES} \
                    "$cell: net $net comes in extraction pieces ($node), so no single wire carries the loop"
            }
            if {[string equal -nocase $node $far]} {
                error "$cell: already has a net $far"
            }
        }
    }
    if {!$found} {
        error "$cell: no element is on net $net"
    }

    # List the topology devices gated by the net
    set gated {}
    dict for {name device} [dict get $topology devices] {
        if {[modelKind [dict get $device model]] eq "mos" && [string equal -nocase [dict get $device g] $net]} {
            lappend gated $name
        }
    }
    if {![llength $gated]} {
        error "no device of the topology has its gate on $net"
    }

    # Find their instances, and refuse any other gate on the net
    set moving {}
    foreach device [matchDevices [flatten $netlist $cell] $topology] {
        if {[dict get $device kind] ne "mos" || ![string equal -nocase [baseNet [dict get $device nets g]] $net]} {
            continue
        }
        set path [join [dict get $device path] .]
        set match [dict get $device match]
        if {$match ni $gated} {
            error "$cell: $path has its gate on $net but is none of [join $gated {, }]"
        }
        if {[llength [dict get $device path]] != 1} {
            error "$cell: $path lies inside a subcircuit, so its gate cannot be moved at the top of $cell"
        }
        dict set moving [string tolower [dict get $device name]] $match
    }
    set missing {}
    foreach name $gated {
        if {$name ni [dict values $moving]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "$cell: no instance of [join $missing {, }], whose gate the topology puts on $net"
    }

    # Move each gate
    set lines [split $text \n]
    lassign [cellSpan $lines $cell] first last
    set moved {}
    for {set index $first} {$index < $last} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        set name [string tolower [lindex $words 0]]
        if {![dict exists $moving $name]} {
            continue
        }
        if {![string equal -nocase [lindex $words 2] $net]} {
            error "$cell: the gate of [lindex $words 0] is not on the first line of its card"
        }
        lset words 2 $far
        lset lines $index [join $words]
        lappend moved [dict get $moving $name]
    }

    # Add the probe before the cell's .ends
    set probe [concat [list "* Tian probe: the gates on $net sit on $far"] [probeCards $net $far]]
    set lines [linsert $lines $last {*}$probe]
    return [dict create text [join $lines \n] moved [lsort -dictionary $moved] far $far]
}

# Add the current step into a net of the cell, as a source before the cell's .ends
proc ::gangmargin::injectStep {text topology net} {
    variable stepBench
    lassign [cellNetlist $text $topology] cell netlist key
    set found 0
    foreach element [dict get $netlist subckts $key instances] {
        foreach node [dict get $element nodes] {
            if {[string equal -nocase $node $net]} {
                set found 1
            }
        }
    }
    if {!$found} {
        error "$cell: no element is on net $net, so the step has nowhere to go"
    }
    dict with stepBench {}
    set lines [split $text \n]
    lassign [cellSpan $lines $cell] first last
    set source "Istep 0 $net PULSE(0 $current $delay $edge $edge 1 2)"
    set lines [linsert $lines $last "* Current step into $net" $source]
    return [join $lines \n]
}

# Devices and resistor of the hand estimate of the unity-gain frequency. In a bandgap they are the first input of
# the amplifier, the mirror device of the branch that holds the pair's first HBT, and the one that feeds the PTAT
# resistor. Any other loop is taken as an amplifier closed through a follower, so the estimate needs the input
# whose drain is on the loop net and the follower whose gate is.
proc ::gangmargin::handDevices {topology} {
    if {![isBandgap $topology]} {
        set net [loopNet $topology]
        set inputs [lmap name [roleMembers $topology input] {
            expr {[dict get $topology devices $name d] eq $net ? $name : [continue]}
        }]
        if {[llength $inputs] != 1} {
            error "[dict get $topology cell]: [llength $inputs] inputs with the drain on $net, where the hand estimate needs one"
        }
        set followers [lmap {name device} [dict get $topology devices] {
            expr {[modelKind [dict get $device model]] eq "mos" && [dict get $device g] eq $net ? $name : [continue]}
        }]
        if {[llength $followers] != 1 || ![isFollower $topology [lindex $followers 0]]} {
            error "[dict get $topology cell]: the gates on $net are [join $followers {, }], where the hand estimate needs one follower"
        }
        return [dict create input [lindex $inputs 0] follower [lindex $followers 0]]
    }
    set group [dict get $topology bandgap group_input]
    set ptat [bandgapRole $topology ptat]
    return [dict create input [lindex [groupMembers $topology $group] 0] \
        mirror [branchHead $topology [lindex [bandgapRole $topology pair] 0]] \
        branch [branchHead $topology $ptat] resistor $ptat]
}

# Hand estimate of the unity-gain frequency in Hz
#
# In a bandgap, a rise of v at the loop net takes gm_mirror v from the two branches alike. The joined emitters
# move both inputs together, and only the PTAT resistor R1 sets them apart, so the pair sees gm_mirror R1 v of
# difference. The mirror-loaded pair turns that into gm_input gm_mirror R1 v of current into the loop net, whose
# capacitance is the compensation capacitor and the gates on the net. |T| = 1 where that current equals
# 2 pi f C v. Through a follower, gm_mirror R1 becomes the follower's gain gm / (gm + gmb + gds + 1/R), with R
# the load from its source to ground, which body effect keeps well under 1.
proc ::gangmargin::handUnityGain {gmInput gmMirror resistance capacitance} {
    return [expr {$gmInput * $gmMirror * $resistance / (2.0 * acos(-1) * $capacitance)}]
}

# Op vectors of the hand estimate, by the role each plays in it
proc ::gangmargin::handVectors {topology netlist net} {
    set handDevices [handDevices $topology]
    set cell [dict get $topology cell]
    set ports [dict get $topology ports]
    set card [compensationCard $netlist $topology $net]

    # Take each quantity from every instance of its device
    if {[isBandgap $topology]} {
        set vectors [dict create input {} mirror {} current {} gates {}]
    } else {
        set vectors [dict create input {} gates {} follower_gm {} follower_gmb {} follower_gds {} follower_current {}]
    }
    foreach device [matchDevices [flatten $netlist $cell] $topology] {
        set match [dict get $device match]
        if {$match eq ""} {
            continue
        }
        if {$match eq [dict get $handDevices input]} {
            dict lappend vectors input [opVector $device gm]
        }
        if {[dict exists $handDevices mirror] && $match eq [dict get $handDevices mirror]} {
            dict lappend vectors mirror [opVector $device gm]
        }
        if {[dict exists $handDevices branch] && $match eq [dict get $handDevices branch]} {
            dict lappend vectors current [opVector $device ids]
        }
        if {[dict exists $handDevices follower] && $match eq [dict get $handDevices follower]} {
            foreach quantity {gm gmb gds} {
                dict lappend vectors follower_$quantity [opVector $device $quantity]
            }
            dict lappend vectors follower_current [opVector $device ids]
        }
        if {[dict get $device kind] eq "mos" && [string equal -nocase [dict get $topology devices $match g] $net]} {
            dict lappend vectors gates [opVector $device cgg]
        }
    }
    dict for {role list} $vectors {
        if {![llength $list]} {
            error "$cell: no device for the $role of the hand estimate"
        }
    }
    if {[dict exists $handDevices resistor]} {
        lassign [dict get $topology devices [dict get $handDevices resistor] ends] top bottom
        dict set vectors top [list "v([benchNode $top $ports])"]
        dict set vectors bottom [list "v([benchNode $bottom $ports])"]
    }
    if {[dict exists $handDevices follower]} {
        dict set vectors follower_source [list "v([benchNode [dict get $topology devices [dict get $handDevices follower] s] $ports])"]
    }
    dict set vectors cc [list "@c.xdut.[string tolower [dict get $card name]].c1\[capacitance\]"]
    return $vectors
}

# Hand estimate from the printed values of a run
proc ::gangmargin::handFromValues {vectors values} {
    set sums {}
    dict for {role list} $vectors {
        set sum 0.0
        foreach vector $list {
            set vector [string tolower $vector]
            if {![dict exists $values $vector]} {
                error "no value for $vector"
            }
            set sum [expr {$sum + [dict get $values $vector]}]
        }
        dict set sums $role $sum
    }
    dict with sums {}
    set gmInput [expr {abs($input)}]
    if {![dict exists $sums mirror]} {
        set load [expr {abs($follower_current) / abs($follower_source)}]
        set gain [expr {abs($follower_gm) / (abs($follower_gm) + abs($follower_gmb) + abs($follower_gds) + $load)}]
        return [dict create gm_input $gmInput follower_gain $gain cc $cc cgg $gates \
            ugf [handUnityGain $gmInput $gain 1.0 [expr {$cc + $gates}]]]
    }
    set resistance [expr {abs($top - $bottom) / abs($current)}]
    set gmMirror [expr {abs($mirror)}]
    return [dict create gm_input $gmInput gm_mirror $gmMirror r1 $resistance cc $cc cgg $gates \
        ugf [handUnityGain $gmInput $gmMirror $resistance [expr {$cc + $gates}]]]
}

# Control lines of the loop-gain run: op values, then the voltage and the current injection
#   prefix: instance path of the probe, such as xdut.; node: the injection node
proc ::gangmargin::loopControl {prefix node prints} {
    variable loopSweep
    lassign $loopSweep points start stop
    # Name the probe sources as ngspice does, with the letter first inside an instance
    set source vloop
    set current iloop
    if {$prefix ne ""} {
        set source v.${prefix}vloop
        set current i.${prefix}iloop
    }
    set lines [list ".control" "set num_threads=1" "set wr_singlescale" "set numdgt=12" "op" "echo gangmargin-values"]
    if {[llength $prints]} {
        lappend lines "print line [join $prints]"
    }
    lappend lines "echo gangmargin-end"

    # Inject the voltage, then the current
    lappend lines "alter @$source\[acmag\] = 1" "ac dec $points $start $stop" "wrdata voltage.txt v($node) i($source)"
    lappend lines "alter @$source\[acmag\] = 0" "alter @$current\[acmag\] = 1"
    lappend lines "ac dec $points $start $stop" "wrdata current.txt v($node) i($source)"
    lappend lines ".endc" ".end" ""
    return $lines
}

# Loop gain of a run folder from the two injections
proc ::gangmargin::readTian {folder} {
    lassign [readColumns [file join $folder voltage.txt] 5] frequencies vr vi ir ii
    lassign [readColumns [file join $folder current.txt] 5] second vr2 vi2 ir2 ii2
    if {[llength $second] != [llength $frequencies]} {
        error "$folder: the two injections hold [llength $frequencies] and [llength $second] points"
    }
    set gains {}
    foreach f $frequencies g $second a $vr b $vi c $ir d $ii e $vr2 h $vi2 p $ir2 q $ii2 {
        if {abs($f - $g) > 1e-9 * $f} {
            error "$folder: the two injections run at different frequencies ($f and $g Hz)"
        }
        lappend gains [tianGain [list $a $b] [list $c $d] [list $e $h] [list $p $q]]
    }
    return [list $frequencies $gains]
}

# Label of a CC candidate in run names
proc ::gangmargin::sideLabel {side} {
    return "[string map {. p} [format %g $side]]um"
}

# Read a netlist whole and parsed, with its normalised path
proc ::gangmargin::readNetlistText {netlistPath} {
    set netlistPath [file normalize $netlistPath]
    set text [readFile $netlistPath]
    if {$text eq ""} {
        error "$netlistPath: netlist not found or empty"
    }
    return [list $netlistPath $text [parseSpice $text $netlistPath]]
}

# Net that the stability runs watch: the first net of the started windows, which the loop holds
proc ::gangmargin::watchedNet {topology} {
    if {![dict size [dict get $topology started]]} {
        error "the topology of [dict get $topology cell] has no started window, whose first net the stability runs watch"
    }
    return [lindex [dict keys [dict get $topology started]] 0]
}

# Measure the loop gain at each CC side and run, against the closed loop's operating point
#   sides: square CC sides in um, or none for the capacitor as drawn
#   runs: corner name and header text pairs
proc ::gangmargin::measureLoops {topology netlistPath runs sides outDir jobs} {
    variable loopNetLimit
    set loopNet [loopNet $topology]
    set watched [watchedNet $topology]
    lassign [readNetlistText $netlistPath] netlistPath text netlist
    set cell [dict get $topology cell]
    set broken [breakLoop $text $topology $loopNet]
    set vectors [handVectors $topology $netlist $loopNet]
    set prints [concat [list v([benchNode $watched [dict get $topology ports]])] {*}[dict values $vectors]]
    file mkdir $outDir

    # Write the broken netlist at each side, resizing CC before the break, since the reader takes no probe sources
    set variants {}
    if {![llength $sides]} {
        lassign [compensationSize $netlist $topology $loopNet] width length
        set path [file join [file normalize $outDir] $cell.loop.spice]
        writeFile $path [dict get $broken text]
        lappend variants [dict create label drawn width $width length $length path $path]
    }
    foreach side $sides {
        set label [sideLabel $side]
        set path [file join [file normalize $outDir] $cell.loop-$label.spice]
        writeFile $path [dict get [breakLoop [resizeCompensation $text $topology $loopNet $side] $topology $loopNet] text]
        lappend variants [dict create label $label width $side length $side path $path]
    }

    # Write the closed-loop op decks and the loop-gain decks
    set decks {}
    foreach {corner header} $runs {
        lappend decks closed-$corner [opDeck $topology $netlist {} $header $netlistPath \
            "gangmargin stability: closed loop of $cell at $corner"]
    }
    set node [benchNode $loopNet [dict get $topology ports]]
    foreach variant $variants {
        foreach {corner header} $runs {
            set lines [deckPreamble "gangmargin stability: loop gain of $cell at $corner, capacitor [dict get $variant label]" \
                $header [dict get $variant path]]
            lappend lines {*}[benchLines $topology $netlist] ""
            lappend lines {*}[loopControl xdut. $node $prints]
            lappend decks loop-[dict get $variant label]-$corner [join $lines \n]
        }
    }
    set ran [runCornerDecks $decks $outDir $jobs "loop gain"]

    # Read each closed loop
    set closed {}
    foreach {corner header} $runs {
        set run [dict get $ran runs closed-$corner]
        if {[catch {
            set result [cornerResult {} $topology [cornerValues $run] $corner]
            dict set closed $corner [dict get $result nets $watched]
        } message]} {
            error "$corner: closed loop: $message (log in [dict get $run folder])"
        }
    }

    # Read each loop gain and hold its op to the closed loop's
    set rows {}
    set vector [string tolower [lindex $prints 0]]
    foreach variant $variants {
        foreach {corner header} $runs {
            set run [dict get $ran runs loop-[dict get $variant label]-$corner]
            set folder [dict get $run folder]
            if {[catch {
                set values [cornerValues $run]
                if {![dict exists $values $vector]} {
                    error "no value for $vector"
                }
                set difference [expr {[dict get $values $vector] - [dict get $closed $corner]}]
                if {abs($difference) > $loopNetLimit} {
                    error "$watched of the broken loop is [format %.6f [dict get $values $vector]] V against [format %.6f [dict get $closed $corner]] V closed, so the break moved the operating point"
                }
                set hand [handFromValues $vectors $values]
                lassign [readTian $folder] frequencies gains
                lassign [loopCurve $gains] magnitudes phases
                writeLoopGain [file join $folder loopgain.txt] "loop gain of $cell at $corner, capacitor [dict get $variant label]" \
                    $frequencies $magnitudes $phases
                set margin [phaseMargin $frequencies $magnitudes $phases]
            } message]} {
                error "$corner, capacitor [dict get $variant label]: $message (log in $folder)"
            }
            lappend rows [dict create side [dict get $variant width] length [dict get $variant length] corner $corner \
                ugf [dict get $margin ugf] pm [dict get $margin pm] low_db [dict get $margin low_db] \
                crossings [dict get $margin crossings] hand [dict get $hand ugf] hand_values $hand \
                watched [dict get $values $vector] watched_closed [dict get $closed $corner] folder $folder]
        }
    }
    return [dict create rows $rows moved [dict get $broken moved] far [dict get $broken far] \
        seconds [dict get $ran seconds] runs [dict size [dict get $ran runs]] jobs $jobs]
}

# Worst corner of each CC side, least side first, and whether it keeps the target margin
#   rows: dicts with side, corner and pm at least
proc ::gangmargin::compensationSummary {rows target} {
    if {![llength $rows]} {
        error "no loop-gain rows to choose a capacitor from"
    }

    # Find each side's worst corner
    set worst {}
    set corners {}
    foreach row $rows {
        set side [dict get $row side]
        dict set corners $side [dict get $row corner] 1
        if {![dict exists $worst $side] || [dict get $row pm] < [dict get $worst $side pm]} {
            dict set worst $side $row
        }
    }

    # Refuse a side that lacks a corner that another side has
    set all {}
    dict for {side seen} $corners {
        set all [lsort -unique [concat $all [dict keys $seen]]]
    }
    dict for {side seen} $corners {
        set lacking {}
        foreach corner $all {
            if {![dict exists $seen $corner]} {
                lappend lacking $corner
            }
        }
        if {[llength $lacking]} {
            error "capacitor side [format %g $side] um has no loop gain at [join $lacking {, }]"
        }
    }

    set summary {}
    foreach side [lsort -real [dict keys $worst]] {
        set row [dict get $worst $side]
        lappend summary [dict create side $side pm [dict get $row pm] corner [dict get $row corner] \
            meets [expr {[dict get $row pm] >= $target}]]
    }
    return $summary
}

# Least CC side whose worst phase margin over the corners is at least the minimum plus the guard, with met 1;
# where no side keeps it, the side with the best worst margin, with met 0
proc ::gangmargin::compensationChoice {rows {guard 5} {minimum ""}} {
    variable leastMargin
    if {$minimum eq ""} {
        set minimum $leastMargin
    }
    set target [expr {$minimum + $guard}]
    set summary [compensationSummary $rows $target]
    foreach entry $summary {
        if {[dict get $entry meets]} {
            return [dict merge $entry [dict create target $target summary $summary met 1]]
        }
    }
    set best [lindex $summary 0]
    foreach entry $summary {
        if {[dict get $entry pm] > [dict get $best pm]} {
            set best $entry
        }
    }
    return [dict merge $best [dict create target $target summary $summary met 0]]
}

# Least CC side that keeps the margin, failing where none does
proc ::gangmargin::leastCompensation {rows {guard 5} {minimum ""}} {
    set choice [compensationChoice $rows $guard $minimum]
    if {![dict get $choice met]} {
        error "no capacitor candidate keeps [format %g [dict get $choice target]] deg of phase margin at every corner; the best is [format %g [dict get $choice side]] um with [format %.2f [dict get $choice pm]] deg at [dict get $choice corner]"
    }
    return $choice
}

# Size CC: run the loop gain at each candidate side and corner, and take the least side that keeps the margin
#   sides: square CC sides in um; runs: corner name and header text pairs
proc ::gangmargin::sizeCompensation {topology netlistPath runs sides outDir jobs {guard 5} {minimum ""}} {
    if {![llength $sides]} {
        error "no capacitor candidates to size from"
    }
    set measured [measureLoops $topology $netlistPath $runs $sides $outDir $jobs]
    return [dict merge $measured [dict create choice [leastCompensation [dict get $measured rows] $guard $minimum]]]
}

# Figures of a net's response to the step at delay: start, final, peak deviation, settling, overshoot and rings
#
# The net has settled once it stays within the band of its final value; the band is a fraction of the shift
# from start to final, which a current into the loop net always leaves through the finite loop gain. Overshoot is the
# largest excursion past the final value, away from the start, as a percentage of the shift. A ring is a
# change of side of the final value between two excursions outside the band.
proc ::gangmargin::stepFigures {times values delay net {band 0.01}} {
    variable leastShift
    checkSeries "step response" $times $values 10
    if {[lindex $times 0] >= $delay || [lindex $times end] <= $delay} {
        error "step response: runs from [lindex $times 0] to [lindex $times end] s, which does not hold the step at $delay s"
    }

    # Read the start and the final value
    set start ""
    foreach time $times value $values {
        if {$time > $delay} {
            break
        }
        set start $value
    }
    set final [lindex $values end]
    set shift [expr {$final - $start}]
    if {abs($shift) < $leastShift} {
        error "step response: $net moves [format %.3g [expr {abs($shift) * 1e3}]] mV from start to end, too little to read settling from"
    }
    set tolerance [expr {$band * abs($shift)}]
    set direction [expr {$shift > 0 ? 1.0 : -1.0}]

    # Walk the response after the step
    set peak 0.0
    set overshoot 0.0
    set lastOut ""
    set side 0
    set rings 0
    foreach time $times value $values {
        if {$time <= $delay} {
            continue
        }
        set peak [expr {max($peak, abs($value - $start))}]
        set overshoot [expr {max($overshoot, ($value - $final) * $direction)}]
        set offset [expr {$value - $final}]
        if {abs($offset) > $tolerance} {
            set lastOut $time
            set now [expr {$offset > 0 ? 1 : -1}]
            if {$side != 0 && $now != $side} {
                incr rings
            }
            set side $now
        }
    }
    set settle [expr {$lastOut eq "" ? 0.0 : $lastOut - $delay}]

    # Refuse a response still outside the band in the last quarter of the run
    set end [lindex $times end]
    if {$lastOut ne "" && $lastOut > $end - 0.25 * ($end - $delay)} {
        error "step response: $net is still more than [format %.3g [expr {$band * 100}]] % of its shift from its last value at [format %.3g [expr {$lastOut * 1e6}]] us, too near the end of the run at [format %.3g [expr {$end * 1e6}]] us to call it settled"
    }
    return [dict create start $start final $final shift $shift peak $peak settle $settle \
        overshoot [expr {100.0 * $overshoot / abs($shift)}] rings $rings band $tolerance]
}

# Run the current step into the loop net at each run; the capacitor stays as drawn
proc ::gangmargin::measureSteps {topology netlistPath runs outDir jobs} {
    variable stepBench
    variable settleBand
    set loopNet [loopNet $topology]
    set watched [watchedNet $topology]
    lassign [readNetlistText $netlistPath] netlistPath text netlist
    set cell [dict get $topology cell]
    file mkdir $outDir
    set path [file join [file normalize $outDir] $cell.step.spice]
    writeFile $path [injectStep $text $topology $loopNet]
    set vector "v([benchNode $watched [dict get $topology ports]])"

    # Write one transient deck per run
    dict with stepBench {}
    set decks {}
    foreach {corner header} $runs {
        set lines [deckPreamble "gangmargin stability: [format %g [expr {$current * 1e9}]] nA step into $loopNet of $cell at $corner" $header $path]
        lappend lines {*}[benchLines $topology $netlist] ""
        lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set numdgt=12" "op" "echo gangmargin-values" \
            "print $vector" "echo gangmargin-end" "tran $step $stop 0 $step" "wrdata step.txt $vector" ".endc" ".end" ""
        lappend decks step-$corner [join $lines \n]
    }
    set ran [runCornerDecks $decks $outDir $jobs "steps"]

    # Read each response
    set rows {}
    foreach {corner header} $runs {
        set run [dict get $ran runs step-$corner]
        set folder [dict get $run folder]
        if {[catch {
            set values [cornerValues $run]
            if {![dict exists $values $vector]} {
                error "no value for $vector"
            }
            lassign [readColumns [file join $folder step.txt]] times voltages
            if {[lindex $times end] < $stop * (1 - 1e-6)} {
                error "the transient stopped at [format %.3f [expr {[lindex $times end] * 1e6}]] us of [format %g [expr {$stop * 1e6}]] us"
            }
            set figures [stepFigures $times $voltages $delay $watched $settleBand]
            if {abs([dict get $figures start] - [dict get $values $vector]) > [dict get $figures band]} {
                error "$watched before the step is [format %.6f [dict get $figures start]] V against [format %.6f [dict get $values $vector]] V at the op, so the transient did not start from it"
            }
        } message]} {
            error "$corner: $loopNet step: $message (log in $folder)"
        }
        lappend rows [dict merge $figures [dict create corner $corner current $current folder $folder]]
    }
    return [dict create rows $rows seconds [dict get $ran seconds] runs [llength $rows] jobs $jobs]
}

# Write the stability tables and the summary
proc ::gangmargin::writeStability {outDir topology netlistPath loops steps choice} {
    set cell [dict get $topology cell]
    set loopNet [loopNet $topology]
    set watched [watchedNet $topology]
    set text [list "# Stability of $cell" ""]
    lappend text "Written by gangmargin stability at [runCommit] from the netlist `$netlistPath` and the topology `[dict get $topology source]`."

    # Write the loop-gain table
    if {[dict size $loops]} {
        set rows [dict get $loops rows]
        lappend text "The loop breaks at $loopNet. The gates of [join [dict get $loops moved] {, }] move to [dict get $loops far], and a Tian probe joins the two."
        lappend text "[dict get $loops runs] ngspice runs for the loop gain, [dict get $loops jobs] at a time, [format %.1f [dict get $loops seconds]] s of wall time." ""
        lappend text "## Phase margin" ""
        lappend text "| Capacitor (um) | Corner | UGF (kHz) | Hand UGF (kHz) | Phase margin (deg) | Low-frequency gain (dB) | $watched broken - closed (uV) |"
        lappend text "|---|---|---|---|---|---|---|"
        set csv [list [csvLine [list cc_w_um cc_l_um corner ugf_hz hand_ugf_hz pm_deg low_db crossings $watched ${watched}_closed]]]
        foreach row $rows {
            lappend text [format "| %s | %s | %.1f | %.1f | %.2f | %.1f | %.2f |" [sideText $row] [dict get $row corner] \
                [expr {[dict get $row ugf] / 1e3}] [expr {[dict get $row hand] / 1e3}] [dict get $row pm] \
                [dict get $row low_db] [expr {([dict get $row watched] - [dict get $row watched_closed]) * 1e6}]]
            lappend csv [csvLine [list [dict get $row side] [dict get $row length] [dict get $row corner] [dict get $row ugf] \
                [dict get $row hand] [dict get $row pm] [dict get $row low_db] [dict get $row crossings] \
                [dict get $row watched] [dict get $row watched_closed]]]
        }
        writeFile [file join $outDir stability.csv] "[join $csv \n]\n"
    } else {
        lappend text "The loop gain was not run: [dict get $choice skipped]" ""
    }

    # Write the CC choice
    if {[dict exists $choice summary]} {
        lappend text "" "## Choice of the capacitor" ""
        lappend text "| Capacitor (um) | Worst phase margin (deg) | Corner | At least [format %g [dict get $choice target]] deg |" "|---|---|---|---|"
        foreach entry [dict get $choice summary] {
            lappend text [format "| %g | %.2f | %s | %s |" [dict get $entry side] [dict get $entry pm] [dict get $entry corner] \
                [expr {[dict get $entry meets] ? "yes" : "no"}]]
        }
        if {[dict exists $choice side]} {
            lappend text "" "The least capacitor that keeps the margin is [format %g [dict get $choice side]] um on a side."
        } else {
            lappend text "" "No candidate keeps the margin."
        }
    }

    # Write the step table
    lappend text "" "## $loopNet current step" ""
    lappend text "[dict get $steps runs] transient runs, [dict get $steps jobs] at a time, [format %.1f [dict get $steps seconds]] s of wall time."
    lappend text "$watched has settled once it stays within 1 % of its shift of the final value." ""
    lappend text "| Corner | Step (nA) | $watched before (V) | Shift (mV) | Peak deviation (mV) | Settling (us) | Overshoot (%) | Rings |"
    lappend text "|---|---|---|---|---|---|---|---|"
    foreach row [dict get $steps rows] {
        lappend text [format "| %s | %g | %.5f | %.3f | %.3f | %.3f | %.1f | %d |" [dict get $row corner] \
            [expr {[dict get $row current] * 1e9}] [dict get $row start] [expr {[dict get $row shift] * 1e3}] \
            [expr {[dict get $row peak] * 1e3}] [expr {[dict get $row settle] * 1e6}] [dict get $row overshoot] [dict get $row rings]]
    }
    writeFile [file join $outDir stability.md] "[join $text \n]\n"
    return [file join $outDir stability.md]
}

# CC of a row as the table gives it
proc ::gangmargin::sideText {row} {
    if {[dict get $row side] == [dict get $row length]} {
        return [format %g [dict get $row side]]
    }
    return "[format %g [dict get $row side]] x [format %g [dict get $row length]]"
}

# Figure rounded down, so that rounding never lifts a figure over a limit
proc ::gangmargin::floorFigure {value} {
    return [format %.2f [expr {floor($value * 100.0) / 100.0}]]
}
