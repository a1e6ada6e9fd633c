# Loop stability reader and benches
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach library {dictfile corners topology netlist oppoint ekv stability limits} {
    source [file join $::root gangmargin lib $library.tcl]
}

set gangmargin [file join $root gangmargin bin gangmargin]
set cases [file join $root tests cases]
set topology [::gangmargin::readTopology [file join $root design bgr.topology.tcl]]

# Build the core netlist through the flow
puts "stability: building the bgr_core netlist with make"
lassign [run make -C $root build/netlist/bgr_core.spice] buildStatus buildOutput
if {$buildStatus} {
    puts $buildOutput
}
set coreNetlist [file join $root build netlist bgr_core.spice]
set coreText [readText $coreNetlist]

proc casePath {name} {
    return [file join $::cases $name]
}

# Margin and unity-gain frequency of a loop-gain case, rounded
proc caseMargin {name} {
    set margin [::gangmargin::phaseMargin {*}[::gangmargin::readLoopGain [casePath $name]]]
    return [list [format %.2f [dict get $margin pm]] [format %.2f [expr {[dict get $margin ugf] / 1e3}]]]
}

proc lastLine {output} {
    return [lindex [split [string trimright $output \n] \n] end]
}

# Lines of two texts that differ, as index, old and new
proc changedLines {old new} {
    set changes {}
    foreach a [split $old \n] b [split $new \n] {
        if {$a ne $b} {
            lappend changes [list $a $b]
        }
    }
    return $changes
}

puts "stability: the phase-margin reader on synthetic curves"

# By hand: (f / 100 kHz)^2 = (sqrt(5) - 1) / 2 gives 78.6 kHz, and 180 - (90 - 0.07) - 38.17 = 51.90 deg
test reader-two-pole {the two-pole curve gives the hand margin and crossing} -body {
    lassign [caseMargin loop_two_pole.txt] margin ugf
    list [expr {abs($margin - 51.90) < 0.02}] [expr {abs($ugf - 78.6) < 0.1}]
} -result {1 1}

test reader-wrapped {a three-pole curve whose phase wraps past -180 reads as unwrapped} -body {
    caseMargin loop_three_pole_wrapped.txt
} -result {47.48 78.42}

test reader-either-side {the curves just under and just over 45 deg read on their side of it} -body {
    list [lindex [caseMargin loop_pm_under.txt] 0] [lindex [caseMargin loop_pm_over.txt] 0]
} -result {44.89 45.11}

test reader-sign {Tian's T of a negative feedback loop starts at 0 deg, and 180 deg is refused} -body {
    ::gangmargin::phaseMargin {*}[::gangmargin::readLoopGain [casePath loop_positive.txt]]
} -returnCodes error -match glob -result {loop gain: phase 179.4 deg at 1.0 Hz, so the loop is positive feedback there}

test reader-turns {a curve given a whole turn away reads the same} -body {
    lassign [::gangmargin::readLoopGain [casePath loop_two_pole.txt]] frequencies magnitudes phases
    set turned [lmap phase $phases {expr {$phase + 720.0}}]
    format %.2f [dict get [::gangmargin::phaseMargin $frequencies $magnitudes $turned] pm]
} -result {51.90}

puts "stability: curves that must fail"

test reader-no-crossing {a loop gain still at 20 dB at the end of the sweep fails} -body {
    ::gangmargin::phaseMargin {*}[::gangmargin::readLoopGain [casePath loop_no_crossing.txt]]
} -returnCodes error -match glob -result {loop gain: never crosses 0 dB between 1.0 and 10000.0 Hz (least 20.00 dB)}

test reader-low-gain {a loop gain below 0 dB at the lowest frequency fails} -body {
    ::gangmargin::phaseMargin {*}[::gangmargin::readLoopGain [casePath loop_low_gain.txt]]
} -returnCodes error -match glob -result {loop gain: -6.02 dB at 1.0 Hz, the lowest frequency, is not above 0 dB}

test reader-garbled {a garbled line of a loop-gain file fails and is named} -body {
    set path [editedCase tests/cases/loop_two_pole.txt loop_garbled.txt {\n1.000000e\+03 [^\n]*} "\n1.000000e+03 39.9x6 -84.9"]
    ::gangmargin::readLoopGain $path
} -returnCodes error -match glob -result {*loop_garbled.txt:63: not a frequency, a magnitude and a phase: 1.000000e+03 39.9x6 -84.9}

test reader-missing-column {a line with two numbers fails} -body {
    set path [editedCase tests/cases/loop_two_pole.txt loop_short_line.txt {\n(1.000000e\+03 \S+) \S+} "\n\\1"]
    ::gangmargin::readLoopGain $path
} -returnCodes error -match glob -result {*loop_short_line.txt:63: not a frequency*}

test reader-missing-file {a missing loop-gain file fails and is named} -body {
    ::gangmargin::readLoopGain [casePath no_such_loop.txt]
} -returnCodes error -match glob -result {*no_such_loop.txt: loop-gain file not found*}

test reader-out-of-order {a frequency that does not rise fails} -body {
    set path [editedCase tests/cases/loop_two_pole.txt loop_out_of_order.txt {\n1.000000e\+03 } "\n1.000000e+01 "]
    ::gangmargin::phaseMargin {*}[::gangmargin::readLoopGain $path]
} -returnCodes error -match glob -result {loop gain: frequency 10.0 Hz at point 61 does not rise above the one before*}

test reader-short {two points are too few} -body {
    ::gangmargin::phaseMargin {1 10} {20 -20} {0 -90}
} -returnCodes error -result {loop gain: 2 points, too few to read a crossing}

test reader-lengths {lists of unequal length fail} -body {
    ::gangmargin::phaseMargin {1 10 100} {20 0 -20} {0 -90}
} -returnCodes error -match glob -result {loop gain: 3 frequencies, 3 magnitudes and 2 phases}

test reader-nan {a value that is not a finite number fails} -body {
    ::gangmargin::phaseMargin {1 10 100} {20 NaN -20} {0 -45 -90}
} -returnCodes error -match glob -result {loop gain: point 2 of the magnitudes is 'NaN', not a finite number}

test reader-empty {an empty loop-gain file fails} -body {
    set path [file join [scratch stability-empty] empty.txt]
    writeText $path "# nothing\n"
    ::gangmargin::phaseMargin {*}[::gangmargin::readLoopGain $path]
} -returnCodes error -result {loop gain: 0 points, too few to read a crossing}

puts "stability: choosing CC"

# Rows of side, corner, unity-gain frequency and margin from the table case
proc tableRows {} {
    set rows {}
    foreach line [lrange [split [string trim [readText [casePath stability_table.csv]]] \n] 1 end] {
        lassign [split $line ,] side corner ugf pm
        lappend rows [dict create side $side corner $corner ugf $ugf pm $pm]
    }
    return $rows
}

# The same rows with the two corners of each side in the other order
proc swappedRows {rows} {
    set swapped {}
    foreach {first second} $rows {
        lappend swapped $second $first
    }
    return $swapped
}

# Side 10 is worst at ss_hot and side 14 at tt, so a reader that takes either corner alone picks too small a CC.
test cc-corner-order {the worst corner decides, whichever order the two corners come in} -body {
    set rows [tableRows]
    lmap order [list $rows [swappedRows $rows] [lreverse $rows]] {
        set choice [::gangmargin::leastCompensation $order]
        list [dict get $choice side] [dict get $choice corner] [dict get $choice pm]
    }
} -result {{18 ss_hot 53.0} {18 ss_hot 53.0} {18 ss_hot 53.0}}

test cc-guard {with no guard, 45 deg is enough and side 14 wins} -body {
    dict get [::gangmargin::leastCompensation [tableRows] 0] side
} -result {14}

test cc-either-side {CC sizing rejects the curve just under 45 deg and accepts the one just over} -body {
    set rows {}
    foreach side {10 14} name {loop_pm_under.txt loop_pm_over.txt} {
        set margin [::gangmargin::phaseMargin {*}[::gangmargin::readLoopGain [casePath $name]]]
        lappend rows [dict merge $margin [dict create side $side corner tt]]
    }
    set summary [dict get [::gangmargin::leastCompensation $rows 0] summary]
    list [dict get [::gangmargin::leastCompensation $rows 0] side] [lmap entry $summary {dict get $entry meets}]
} -result {14 {0 1}}

test cc-under-alone {the curve just under 45 deg alone fails the sizing} -body {
    set margin [::gangmargin::phaseMargin {*}[::gangmargin::readLoopGain [casePath loop_pm_under.txt]]]
    ::gangmargin::leastCompensation [list [dict merge $margin {side 10 corner tt}]] 0
} -returnCodes error -result {no capacitor candidate keeps 45 deg of phase margin at every corner; the best is 10 um with 44.89 deg at tt}

test cc-default-guard {the default guard asks for 50 deg, which the curve just over 45 deg misses} -body {
    set margin [::gangmargin::phaseMargin {*}[::gangmargin::readLoopGain [casePath loop_pm_over.txt]]]
    ::gangmargin::leastCompensation [list [dict merge $margin {side 14 corner tt}]]
} -returnCodes error -match glob -result {no capacitor candidate keeps 50 deg*}

test cc-none {no candidate that keeps the margin fails, and names the best} -body {
    ::gangmargin::leastCompensation [tableRows] 20
} -returnCodes error -result {no capacitor candidate keeps 65 deg of phase margin at every corner; the best is 22 um with 61.00 deg at tt}

test cc-missing-corner {a side without one of the corners fails} -body {
    ::gangmargin::leastCompensation [lrange [tableRows] 0 end-1]
} -returnCodes error -result {capacitor side 22 um has no loop gain at ss_hot}

test cc-no-rows {no rows at all fails} -body {
    ::gangmargin::leastCompensation {}
} -returnCodes error -result {no loop-gain rows to choose a capacitor from}

puts "stability: the Tian probe on an ideal loop"

# The ideal loop of the case has T = gm / (1/Rx + 1/Ry + j w Cy), which is 5 at low frequency.
test tian-ideal {Tian's combination of the two injections gives the ideal loop's T, sign included} -body {
    set folder [scratch stability-tian]
    file copy -force [file join $kit libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    set lines [list "* ideal loop" [string trim [readText [casePath tian_ideal.sp]]]]
    lappend lines {*}[::gangmargin::probeCards y x] {*}[::gangmargin::loopControl "" y {}]
    writeText [file join $folder deck.sp] [join $lines \n]
    lassign [run sh -c "cd '$folder' && ngspice -b deck.sp >ngspice.out 2>ngspice.err"] status
    lassign [::gangmargin::readTian $folder] frequencies gains
    set worst 0.0
    foreach frequency $frequencies gain $gains {
        set expected [::gangmargin::complexDiv {0.01 0.0} [list 2e-3 [expr {2 * acos(-1) * $frequency * 1e-9}]]]
        set difference [::gangmargin::complexSub $gain $expected]
        set worst [expr {max($worst, hypot([lindex $difference 0], [lindex $difference 1]) / hypot([lindex $expected 0], [lindex $expected 1]))}]
    }
    list $status [format %.4f [lindex $gains 0 0]] [expr {$worst < 1e-6}]
} -result {0 5.0000 1}

test tian-formula {the combination of hand responses gives T = 5} -body {
    # The ideal loop at low frequency: v1 = 11/12, i1 = -1/12000, v2 = 1000/12, i2 = 1/12
    format %.6f [lindex [::gangmargin::tianGain {0.9166666667 0} {-8.333333333e-5 0} {83.33333333 0} {0.08333333333 0}] 0]
} -result {5.000000}

puts "stability: breaking the loop at PB"

test split-gates {the break moves the gates of M1, M2, M3 and M12 and adds the probe, and nothing else} -body {
    set broken [::gangmargin::breakLoop $coreText $topology PB]
    set old [split $coreText \n]
    set new [split [dict get $broken text] \n]
    set added [lrange $new [lsearch $new "* Tian probe*"] [lsearch $new "* Tian probe*"]+2]

    # Compare the rest line by line
    set rest [lreplace $new [lsearch $new "* Tian probe*"] [lsearch $new "* Tian probe*"]+2]
    list [dict get $broken moved] [lrange $added 1 end] [changedLines $coreText [join $rest \n]]
} -result {{M1 M2 M3 M12} {{Vloop PB PB_far DC 0 AC 0} {Iloop 0 PB DC 0 AC 0}} {{{XM1 N1 PB VDD VDD sg13_hv_pmos w=9u l=5u ng=2 m=1} {XM1 N1 PB_far VDD VDD sg13_hv_pmos w=9u l=5u ng=2 m=1}} {{XM2 N2 PB VDD VDD sg13_hv_pmos w=9u l=5u ng=2 m=1} {XM2 N2 PB_far VDD VDD sg13_hv_pmos w=9u l=5u ng=2 m=1}} {{XM3 N3 PB VDD VDD sg13_hv_pmos w=9u l=5u ng=2 m=1} {XM3 N3 PB_far VDD VDD sg13_hv_pmos w=9u l=5u ng=2 m=1}} {{XM12 NB PB VDD VDD sg13_hv_pmos w=9u l=5u ng=2 m=1} {XM12 NB PB_far VDD VDD sg13_hv_pmos w=9u l=5u ng=2 m=1}}}}

test split-drivers-stay {the drains of M5, M8 and M9 and the plate of CC stay on PB} -body {
    set text [dict get [::gangmargin::breakLoop $coreText $topology PB] text]
    set onPb {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lsearch -exact [lrange $words 1 4] PB] >= 0 && [string index [lindex $words 0] 0] eq "X"} {
            lappend onPb [lindex $words 0]
        }
    }
    lsort $onPb
} -result {XCC XM5 XM8 XM9}

test split-pieces {a PB in extraction pieces cannot be broken, and says so by its error code} -body {
    set text [string map {"XM1 N1 PB VDD" "XM1 N1 PB__1 VDD" "XM9 PB SU" "RPB PB PB__1 10\nXM9 PB SU"} $coreText]
    list [catch {::gangmargin::breakLoop $text $topology PB} message options] [dict get $options -errorcode] $message
} -result {1 {GANGMARGIN PIECES} {bgr_core: net PB comes in extraction pieces (PB__1), so no single wire carries the loop}}

test split-stranger {a gate on PB that is none of the mirror fails} -body {
    ::gangmargin::breakLoop [string map {"XM10 SU VREF VSS" "XM10 SU PB VSS"} $coreText] $topology PB
} -returnCodes error -result {bgr_core: xm10 has its gate on PB but is none of M1, M2, M3, M12}

test split-missing {a mirror device missing from the netlist fails} -body {
    ::gangmargin::breakLoop [regsub {\nXM12 [^\n]*} $coreText {}] $topology PB
} -returnCodes error -result {bgr_core: no instance of M12, whose gate the topology puts on PB}

test split-no-cell {a netlist without the cell fails} -body {
    ::gangmargin::breakLoop [readText [casePath switch_pair.spice]] $topology PB
} -returnCodes error -result {netlist has no subcircuit bgr_core}

# Side of the committed CC in um
set ccSide [format %g [expr {[dict get [::gangmargin::readDictFile [file join $root design sizes.tcl]] bgr_core CC w] * 1e6}]]

test resize-cc {resizing CC changes its w and l and nothing else} -body {
    changedLines $coreText [::gangmargin::resizeCompensation $coreText $topology PB 14]
} -result [list [list "XCC PB VDD cap_cmim w=${ccSide}u l=${ccSide}u m=1" {XCC PB VDD cap_cmim w=14u l=14u m=1}]]

test resize-bad-side {a CC side that is no length fails} -body {
    ::gangmargin::resizeCompensation $coreText $topology PB -3
} -returnCodes error -result {capacitor side '-3' is not a length above 0 um}

test resize-no-cc {a core without CC fails} -body {
    ::gangmargin::resizeCompensation [regsub {\nXCC [^\n]*} $coreText {}] $topology PB 14
} -returnCodes error -result {bgr_core: 0 MIM capacitors from PB to VDD or VSS, where the compensation needs one}

test step-card {the step adds one current source into PB before the core's .ends} -body {
    set new [split [::gangmargin::injectStep $coreText $topology PB] \n]
    set index [lsearch -glob $new "Istep *"]
    list [lindex $new $index] [string trim [lindex $new $index+1]] [expr {[llength $new] - [llength [split $coreText \n]]}]
} -result {{Istep 0 PB PULSE(0 100e-9 2e-6 10e-9 10e-9 1 2)} .ends 2}

test step-no-net {a step into a net that the core lacks fails} -body {
    ::gangmargin::injectStep $coreText $topology PX
} -returnCodes error -result {bgr_core: no element is on net PX, so the step has nowhere to go}

puts "stability: step figures on synthetic responses"

# A second-order response with zeta 0.3 and fn 1 MHz, falling 20 mV from 1.2 V at 2 us. Its overshoot is
# exp(-pi 0.3 / sqrt(1 - 0.09)) = 37.23 %, and the extrema fall as 0.3723^n of the shift, so the first four
# lie outside the 1 % band on alternate sides. The fourth extremum is at 4 pi / wd = 2.10 us after the step,
# and the envelope is inside the band from 2.47 us.
test step-ringing {the second-order response gives its overshoot, four rings and a settling time after the fourth} -body {
    lassign [::gangmargin::readColumns [casePath step_ringing.txt]] times values
    set figures [::gangmargin::stepFigures $times $values 2e-6 VREF]
    set settle [expr {[dict get $figures settle] * 1e6}]
    list [format %.2f [dict get $figures overshoot]] [dict get $figures rings] [expr {$settle > 2.10 && $settle < 2.47}] \
        [format %.2f [expr {[dict get $figures peak] * 1e3}]] [format %.2f [expr {[dict get $figures shift] * 1e3}]]
} -result {37.23 4 1 27.45 -20.00}

test step-unsettled {a response still ringing at the end of the run fails} -body {
    lassign [::gangmargin::readColumns [casePath step_unsettled.txt]] times values
    ::gangmargin::stepFigures $times $values 2e-6 VREF
} -returnCodes error -match glob -result {step response: VREF is still more than 1 % of its shift*to call it settled}

test step-no-shift {a response that does not move fails} -body {
    set times {}
    for {set k 0} {$k < 20} {incr k} {
        lappend times [expr {$k * 1e-6}]
    }
    ::gangmargin::stepFigures $times [lrepeat 20 1.2] 2e-6 VREF
} -returnCodes error -match glob -result {step response: VREF moves 0 mV from start to end, too little*}

test step-before-delay {a response that ends before the step fails} -body {
    ::gangmargin::stepFigures {0 1e-7 2e-7 3e-7 4e-7 5e-7 6e-7 7e-7 8e-7 9e-7} [lrepeat 10 1.2] 2e-6 VREF
} -returnCodes error -match glob -result {step response: runs from 0 to 9e-7 s, which does not hold the step*}

test step-too-few {a response of 9 points fails} -body {
    ::gangmargin::stepFigures {0 1e-6 2e-6 3e-6 4e-6 5e-6 6e-6 7e-6 8e-6} {1.2 1.2 1.2 1.19 1.18 1.18 1.18 1.18 1.18} 2e-6 VREF
} -returnCodes error -result {the step response holds 9 points}

test step-time-falls {a response whose time runs back fails} -body {
    set times {}
    for {set k 0} {$k < 20} {incr k} {
        lappend times [expr {$k * 1e-6}]
    }
    lset times 10 5e-6
    ::gangmargin::stepFigures $times [lrepeat 20 1.2] 2e-6 VREF
} -returnCodes error -result {the step response's scale falls from 9e-6 to 5e-6}

puts "stability: signoff corners"

test signoff-corners {the six signoff corners are tool corners, by their signoff names} -body {
    set pairs [::gangmargin::signoffCorners [file join $root signoff bgr.limits.toml] [file join $root design corners.tcl]]
    lmap {name corner} $pairs {list $name [dict get $corner name]}
} -result {{tt tt_typ_typ_3v3_27} {ss_cold ss_wcs_wcs_3v0_m40} {ss_hot ss_wcs_wcs_3v0_125} {ff_cold ff_bcs_bcs_3v6_m40} {ff_hot ff_bcs_bcs_3v6_125} {ss_hot_bcs ss_bcs_bcs_3v0_125}}

test signoff-corner-outside {a signoff corner outside the tool set fails and is named} -body {
    ::gangmargin::signoffCorners [casePath corners_limits_outside.toml] [file join $root design corners.tcl]
} -returnCodes error -match glob -result {*signoff corner sf_bcs_3v3 is not in the tool set*}

puts "stability: the loop of the core at tt"

test core-loop-tt {the loop gain at tt holds VREF to the closed loop and meets the hand estimate} -body {
    set folder [scratch stability-core]
    set runs [list tt [::gangmargin::cornerHeader [lindex [::gangmargin::matchCorners [file join $root design corners.tcl] tt_typ_typ_3v3_27] 0]]]
    set measured [::gangmargin::measureLoops $topology $coreNetlist $runs {} $folder 1]
    set row [lindex [dict get $measured rows] 0]
    puts "stability: tt UGF [format %.1f [expr {[dict get $row ugf] / 1e3}]] kHz, hand [format %.1f [expr {[dict get $row hand] / 1e3}]] kHz, PM [format %.2f [dict get $row pm]] deg"
    list [expr {abs([dict get $row watched] - [dict get $row watched_closed]) < 20e-6}] [dict get $row crossings] \
        [expr {[dict get $row hand] / [dict get $row ugf] > 0.8 && [dict get $row hand] / [dict get $row ugf] < 1.25}] \
        [file exists [file join [dict get $row folder] loopgain.txt]]
} -result {1 1 1 1}

test core-loop-one-print {the loop-gain deck prints its op values in one line, which names every value of the hand estimate} -body {
    set lines [split [readText [file join [dict get $row folder] deck.sp]] \n]
    set prints [lsearch -all -inline -regexp $lines {^\s*(print|echo \$)}]
    set words [lrange [lindex $prints 0] 2 end]
    list [llength $prints] [lrange [lindex $prints 0] 0 1] [lindex $words 0] [llength [lsearch -all $words {@n.xdut.xm*\[cgg\]}]]
} -result {1 {print line} v(vref) 4}

test core-loop-no-response {a loop-gain run that stopped before it wrote its second response fails} -body {
    set folder [scratch stability-cut]
    file copy -force [file join [dict get $row folder] voltage.txt] $folder
    ::gangmargin::readTian $folder
} -returnCodes error -match glob -result {*current.txt: sweep output missing}

# The hand estimate at tt from the op values of that run: gm of M5 42.16 uS, gm of M1 21.95 uS, R1 10.65 kohm
# and 1.018 pF of CC with 0.592 pF of mirror gates, so f = 42.16e-6 21.95e-6 10652 / (2 pi 1.610e-12) = 974 kHz
test hand-formula {the hand estimate from the tt values is 974 kHz} -body {
    format %.0f [expr {[::gangmargin::handUnityGain 42.16e-6 21.95e-6 10652 1.610e-12] / 1e3}]
} -result {974}

test hand-values {the hand values of the tt run are gm, R1 and the PB capacitance of the topology} -body {
    set hand [dict get $row hand_values]
    list [expr {[dict get $hand gm_input] > 20e-6 && [dict get $hand gm_input] < 80e-6}] \
        [expr {abs([dict get $hand r1] - 10.7e3) < 1.5e3}] \
        [expr {abs([dict get $hand cc] / (1.506e-3 * ($ccSide * 1e-6) ** 2) - 1) < 0.2}] \
        [expr {[dict get $hand cgg] > 0.3e-12 && [dict get $hand cgg] < 0.9e-12}]
} -result {1 1 1 1}

puts "stability: the command"

test command-tt {the command at tt prints the margin and the step figures last} -body {
    set folder [scratch stability-command]
    lassign [run tclsh $gangmargin stability -corner tt_typ_typ_3v3_27 -out $folder -jobs 1] status output
    puts $output
    set names {}
    foreach line [lrange [split [string trim $output] \n] end-5 end] {
        regexp {^(\w+) = -?[0-9.]+$} $line -> name
        lappend names $name
    }
    list $status $names [file exists [file join $folder stability.md]]
} -result {0 {pm_deg ugf_khz peak_mv overshoot_pct rings settle_us} 1}

test command-pieces {on a PB in extraction pieces the command runs the step alone and prints no margin} -body {
    set folder [scratch stability-pieces]
    set path [file join $folder bgr_core_pieces.spice]
    writeText $path [string map {"XM1 N1 PB VDD" "XM1 N1 PB__1 VDD" "XM9 PB SU" "RPB PB PB__1 10\nXM9 PB SU"} $coreText]
    lassign [run tclsh $gangmargin stability -netlist $path -corner tt_typ_typ_3v3_27 -out $folder -jobs 1] status output
    list $status [string match "*loop gain not run*extraction pieces*" $output] [regexp -line {^pm_deg} $output] \
        [regexp {^settle_us = [0-9.]+$} [lastLine $output]]
} -result {0 1 0 1}

test command-bad-cc {a CC list with a word in it fails} -body {
    lassign [run tclsh $gangmargin stability -cc "10 big"] status output
    list $status $output
} -result {1 {gangmargin: -cc holds 'big', which is not a capacitor side above 0 um}}

test command-bad-guard {a negative guard fails} -body {
    lassign [run tclsh $gangmargin stability -guard -2] status output
    list $status $output
} -result {1 {gangmargin: -guard must be a number of degrees of 0 or more, not '-2'}}

test command-missing-netlist {a missing netlist fails and is named} -body {
    lassign [run tclsh $gangmargin stability -netlist [file join $cases no_such_core.spice] -corner tt_typ_typ_3v3_27 -out [scratch stability-missing]] status output
    list $status [string match "*no_such_core.spice: netlist not found*" $output]
} -result {1 1}

cleanupTests
