# Block benches against second simulations
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach library {dictfile corners topology netlist oppoint ekv tcfit stability limits figures schematic sizer cace} {
    source [file join $::root gangmargin lib $library.tcl]
}

set gangmargin [file join $root gangmargin bin gangmargin]
set cases [file join $root tests cases]
set benches [file join $root benches]

# Cell under test and the consumers on its outputs, as the bench description gives them
set benchData [::gangmargin::readBenches [file join $root design bgr.benches.tcl]]
set cell [dict get $benchData cell]
set parts [::gangmargin::consumerParts $benchData [::gangmargin::consumerSymbolPath $benchData]]

# Build the block netlist through the flow
puts "benches: building the $cell netlist with make"
lassign [run make -C $root build/netlist/$cell.spice] buildStatus buildOutput
if {$buildStatus} {
    puts $buildOutput
}
set topNetlist [file join $root build netlist $cell.spice]

# Copy what the netlist needs, take the start-up circuit out of the core in the copy and netlist the block
puts "benches: netlisting a copy of $cell whose bgr_core has no start-up circuit"
set deadFolder [scratch benches-dead-core]
file mkdir [file join $deadFolder xschem]
foreach path [glob -directory [file join $root xschem] *.sch *.sym netlist.sh] {
    file copy $path [file join $deadFolder xschem]
}
lassign [run patch -p1 -d $deadFolder -i [file join $root tests faults dead_core.patch]] patchStatus patchOutput
lassign [run sh [file join $deadFolder xschem netlist.sh] [file join $deadFolder xschem $cell.sch] \
    [file join $deadFolder netlist]] deadStatus deadOutput
if {$patchStatus || $deadStatus} {
    puts $patchOutput
    puts $deadOutput
}
set deadNetlist [file join $deadFolder netlist $cell.spice]

# Pick the signoff corners by their signoff names
set signoff [::gangmargin::signoffCorners [file join $root signoff bgr.limits.toml] [file join $root design corners.tcl]]
set tt [dict get $signoff tt]
set ssCold [dict get $signoff ss_cold]
set ffHot [dict get $signoff ff_hot]

# Text of one run in the order signoff assembles it, with the deck's title line left out
proc benchRun {corner deckText netlist {parameters {}}} {
    set text [::gangmargin::cornerHeader $corner]
    foreach {name value} $parameters {
        append text ".param $name=$value\n"
    }
    append text ".include $netlist\n"
    append text [join [lrange [split $deckText \n] 1 end] \n]
    return $text
}

# Text of a case deck with the consumers and their rail added after its Xdut line, and lines added before .endc
proc caseDeck {name {control {}}} {
    set lines [split [readText [file join $::cases $name]] \n]
    set places [lsearch -all -glob $lines "Xdut *"]
    if {[llength $places] != 1 || [llength [lsearch -all -exact $lines .endc]] != 1} {
        error "$name: not one Xdut line and one .endc"
    }
    set lines [linsert $lines [lsearch -exact $lines .endc] {*}$control]
    set consumers [list {*}[::gangmargin::consumerLines $::benchData $::parts] {*}[::gangmargin::railLines $::benchData]]
    return [join [linsert $lines [expr {[lindex $places 0] + 1}] {*}$consumers] \n]
}

# PMOS devices of the block whose source is on VDD
proc supplyDevices {netlist} {
    set devices {}
    foreach device [::gangmargin::flatten [::gangmargin::readSpice $netlist] $::cell] {
        if {[dict get $device model] eq "sg13_hv_pmos" && [::gangmargin::baseNet [dict get $device nets s]] eq "VDD"} {
            lappend devices $device
        }
    }
    return $devices
}
set supplyPrints [list "" "* Currents of the PMOS devices with their source on VDD"]
foreach device [supplyDevices $topNetlist] {
    lappend supplyPrints "print [::gangmargin::opVector $device ids]"
}

# RSET of the distributor and its unit, from the sizes of bias_dist
set distTopology [::gangmargin::readTopology [file join $root design bias_dist.topology.tcl]]
set distSizes [::gangmargin::readSizes [file join $root design bias_dist.sizes.tcl] $distTopology]
set rsetUnits [dict get [::gangmargin::resistorCounts $distSizes] RSET]
set rsetUnit [dict get $distSizes resistors unit]

# Give the unit the share of VREF that each unit of the chain carries, at the core's VREF at tt. Its resistance
# moves by under 1 ppm between 1 and 100 mV, and by 3 ppm with the body 1 V below, so the share need not be exact.
set unitParameters [list unit_w [dict get $rsetUnit w] unit_l [dict get $rsetUnit l] unit_v [expr {1.185 / $rsetUnits}]]

# List the runs, longest first, so that the short ones fill the cores at the end
set decks [list \
    startup_1u [benchRun $ssCold [readText [file join $benches startup.sp]] $topNetlist {tramp 1u}] \
    dead_1u [benchRun $ssCold [readText [file join $benches startup.sp]] $deadNetlist {tramp 1u}] \
    psrr_sine [benchRun $ffHot [caseDeck psrr_sine.sp] $topNetlist] \
    tc [benchRun $ssCold [readText [file join $benches tc.sp]] $topNetlist] \
    dead_1m [benchRun $ssCold [readText [file join $benches startup.sp]] $deadNetlist {tramp 1m}] \
    psrr [benchRun $ffHot [readText [file join $benches psrr.sp]] $topNetlist] \
    op [benchRun $tt [readText [file join $benches op.sp]] $topNetlist] \
    op_hand [benchRun $tt [caseDeck op_hand.sp $supplyPrints] $topNetlist] \
    dist [benchRun $tt [readText [file join $benches dist.sp]] $topNetlist] \
    rppd_unit [benchRun $tt [readText [file join $cases rppd_unit.sp]] $topNetlist $unitParameters]]

# Add one op run at ss_cold for each point of the box method's grid, and for 27 C
set temperatures {}
for {set temp -40} {$temp <= 125} {incr temp 5} {
    lappend temperatures $temp
}
lappend temperatures 27
foreach temp $temperatures {
    set corner [dict replace $ssCold temp $temp]
    dict set corner name [::gangmargin::cornerName {*}[lmap axis {mos hbt res vdd temp} {dict get $corner $axis}]]
    lappend decks tc_op_[::gangmargin::cornerToken temp $temp] [benchRun $corner [caseDeck tc_op.sp] $topNetlist]
}

# Run every deck in one batch
set jobs [::gangmargin::coreCount]
set runsFolder [scratch benches]
puts "benches: [expr {[llength $decks] / 2}] ngspice runs, $jobs at a time, in $runsFolder"
set batch [::gangmargin::runCornerDecks $decks $runsFolder $jobs]
puts "benches: the runs took [format %.1f [dict get $batch seconds]] s"

proc runFolder {name} {
    return [dict get $::batch runs $name folder]
}

# Values a run printed as name = value, after its log shows a true solution
proc runValues {name} {
    set run [dict get $::batch runs $name]
    set folder [dict get $run folder]
    set output [readText [file join $folder ngspice.out]]
    ::gangmargin::checkLog $output [readText [file join $folder ngspice.err]] [dict get $run status]
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
            dict set values [string tolower $key] $value
        }
    }
    return $values
}

# Every value a run printed under one name, in order
proc runList {name key} {
    set run [dict get $::batch runs $name]
    set folder [dict get $run folder]
    set output [readText [file join $folder ngspice.out]]
    ::gangmargin::checkLog $output [readText [file join $folder ngspice.err]] [dict get $run status]
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> found value] && [string equal -nocase $found $key]} {
            if {![string is double -strict $value]} {
                error "$name: $key holds '$value', not a number"
            }
            lappend values $value
        }
    }
    return $values
}

proc value {values key} {
    if {![dict exists $values $key]} {
        error "no value for $key"
    }
    return [dict get $values $key]
}

# Figure a post script prints as name = value
proc printedFigure {output key} {
    if {![regexp -line "^$key = (\\S+)$" $output -> figure]} {
        error "no $key in: $output"
    }
    return $figure
}

puts "benches: op at tt against the hand calculation"

set counts [::gangmargin::resistorCounts [::gangmargin::readSizes [file join $root design sizes.tcl] \
    [::gangmargin::readTopology [file join $root design bgr.topology.tcl]]]]

# VREF by the bandgap equation, every resistor a chain of equal rppd units
proc bandgap {vbe drop counts} {
    set multiplier [expr {1.0 + double([dict get $counts R3A]) / [dict get $counts R3B]}]
    return [expr {$multiplier * $vbe + double([dict get $counts R2]) / [dict get $counts R1] * $drop}]
}

# Sum of the currents of the PMOS devices of the block whose source is on VDD, or of those under one part
proc supplySum {values netlist {part ""}} {
    set sum 0.0
    foreach device [supplyDevices $netlist] {
        if {$part eq "" || [lindex [dict get $device path] 0] eq $part} {
            set sum [expr {$sum + abs([value $values [string tolower [::gangmargin::opVector $device ids]]])}]
        }
    }
    return $sum
}

# The equation leaves out the base current of Q3, about 6 nA at tt, which lifts VREF by 0.6 mV through R3A
# (34 units, 93 kohm), and the mirror's error between M2 and M3, some tens of uV. Allow 1 mV for both.
set handTolerance 1e-3

proc vrefAgrees {hand simulated} {
    return [expr {abs($simulated - $hand) < $::handTolerance}]
}

proc currentAgrees {sum supply} {
    return [expr {abs($supply - $sum) < 0.01 * $sum}]
}

test op-hand-vref {VREF of the op bench at tt agrees with the bandgap equation worked from the core's nodes} -body {
    set bench [runValues op]
    set nodes [runValues op_hand]
    set vbe [value $nodes v(xdut.xcore.b3)]
    set drop [expr {[value $nodes v(xdut.xcore.b)] - [value $nodes v(xdut.xcore.d2)]}]
    set hand [bandgap $vbe $drop $counts]
    set simulated [value $bench vref]
    puts "benches: VBE3 [format %.5f $vbe] V, V(B) - V(D2) [format %.3f [expr {$drop * 1e3}]] mV,\
        R3A/R3B [dict get $counts R3A]/[dict get $counts R3B], R2/R1 [dict get $counts R2]/[dict get $counts R1]"
    puts "benches: VREF by hand [format %.5f $hand] V, op bench [format %.5f $simulated] V,\
        difference [format %.3f [expr {($simulated - $hand) * 1e3}]] mV"
    list [vrefAgrees $hand $simulated] [expr {abs([value $nodes v(vref)] - $simulated) < 2e-5}]
} -result {1 1}

test op-supply-current {idd_ua of the op bench at tt is the sum of the PMOS currents from VDD of the core and the distributor within 1 %} -body {
    set supply [expr {[value [runValues op] idd_ua] * 1e-6}]
    set nodes [runValues op_hand]
    set sum [supplySum $nodes $topNetlist]
    puts "benches: supply current [format %.3f [expr {$supply * 1e6}]] uA, PMOS sum [format %.3f [expr {$sum * 1e6}]] uA:\
        core [format %.3f [expr {[supplySum $nodes $topNetlist xcore] * 1e6}]] uA,\
        distributor [format %.3f [expr {[supplySum $nodes $topNetlist xdist] * 1e6}]] uA,\
        [llength [supplyDevices $topNetlist]] devices"
    currentAgrees $sum $supply
} -result 1

test op-hand-wrong {the checks refuse VBE3 taken at C3, a doubled R2/R1 term, a doubled current and the core's current alone} -body {
    set nodes [runValues op_hand]
    set drop [expr {[value $nodes v(xdut.xcore.b)] - [value $nodes v(xdut.xcore.d2)]}]
    set simulated [value [runValues op] vref]
    set supply [expr {[value [runValues op] idd_ua] * 1e-6}]
    set sum [supplySum $nodes $topNetlist]
    list [vrefAgrees [bandgap [value $nodes v(xdut.xcore.c3)] $drop $counts] $simulated] \
        [vrefAgrees [bandgap [value $nodes v(xdut.xcore.b3)] [expr {2 * $drop}] $counts] $simulated] \
        [currentAgrees $sum [expr {2 * $supply}]] [currentAgrees [expr {2 * $sum}] $supply] \
        [currentAgrees [supplySum $nodes $topNetlist xcore] $supply]
} -result {0 0 0 0 0}

puts "benches: tc at ss_cold against an op run at each temperature"

test tc-op-runs {the tc figure at ss_cold agrees with the box TC worked from separate op runs within 0.1 ppm/C} -body {
    lassign [run tclsh $gangmargin figure tc -dir [runFolder tc]] status output
    puts $output
    set figure [printedFigure $output tc_ppm]
    set grid {}
    foreach temp $temperatures {
        set vref [value [runValues tc_op_[::gangmargin::cornerToken temp $temp]] v(vref)]
        if {$temp == 27} {
            set reference $vref
        } else {
            lappend grid $vref
        }
    }
    set high [tcl::mathfunc::max {*}$grid]
    set low [tcl::mathfunc::min {*}$grid]
    set hand [expr {($high - $low) / ($reference * 165.0) * 1e6}]
    puts "benches: op runs give VREF from [format %.5f $low] to [format %.5f $high] V, [format %.5f $reference] V at 27 C,\
        box TC [format %.3f $hand] ppm/C against the bench's $figure ppm/C"
    list $status [llength $grid] [expr {abs($figure - $hand) < 0.1}]
} -result {0 34 1}

puts "benches: psrr at ff_hot against a transient"

test psrr-transient {psrr_10k_db at ff_hot agrees with the ratio of the sines on VREF and VDD within 2 dB} -body {
    set ac [value [runValues psrr] psrr_10k_db]
    runValues psrr_sine
    lassign [::gangmargin::readColumns [file join [runFolder psrr_sine] sine.txt] 4] times vref supplyTimes vdd
    set vrefAmplitude [::gangmargin::sineAmplitude $times $vref 10e3 2]
    set vddAmplitude [::gangmargin::sineAmplitude $supplyTimes $vdd 10e3 2]
    set transient [expr {20.0 * log10($vrefAmplitude / $vddAmplitude)}]
    puts "benches: VREF [format %.3f [expr {$vrefAmplitude * 1e6}]] uV over VDD [format %.3f [expr {$vddAmplitude * 1e3}]] mV,\
        [format %.2f $transient] dB by the transient against [format %.2f $ac] dB by AC"
    list [expr {abs($vddAmplitude - 0.02) < 0.0002}] [expr {abs($transient - $ac) < 2.0}]
} -result {1 1}

puts "benches: startup at ss_cold, healthy and without its start-up circuit"

test startup-healthy {the healthy core starts within 50 us of a 1 us ramp} -body {
    lassign [run tclsh $gangmargin figure startup -dir [runFolder startup_1u]] status output
    puts $output
    list $status [expr {[printedFigure $output t_start_us] < 50}]
} -result {0 1}

# Names of the MOS devices of the core in a netlist of the block
proc coreMos {netlist} {
    set names {}
    foreach device [::gangmargin::flatten [::gangmargin::readSpice $netlist] $::cell] {
        if {[dict get $device kind] eq "mos" && [lindex [dict get $device path] 0] eq "xcore"} {
            lappend names [dict get $device name]
        }
    }
    return $names
}

test startup-dead-netlist {the patched netlist lacks M9, M10 and M11, and the healthy one has them} -body {
    set healthy [coreMos $topNetlist]
    set dead [coreMos $deadNetlist]
    list $patchStatus $deadStatus [lmap name {XM9 XM10 XM11} {expr {$name in $healthy}}] \
        [lmap name {XM9 XM10 XM11} {expr {$name in $dead}}] [expr {[llength $healthy] - [llength $dead]}]
} -result {0 0 {1 1 1} {0 0 0} 3}

test startup-no-switches {without its start-up circuit the core does not start after a 1 us or a 1 ms ramp} -body {
    lmap name {dead_1u dead_1m} {
        lassign [run tclsh $gangmargin figure startup -dir [runFolder $name]] status output
        puts "benches: $name: $output"
        list $status [string match {*did not start*} $output]
    }
} -result {{1 1} {1 1}}

puts "benches: dist at tt against twice VREF over RSET"

# Current of each output by hand: twice the current that the loop forces through RSET, VREF over its units
proc ioutHand {vref unitOhm} {
    return [expr {2.0 * $vref / ($::rsetUnits * $unitOhm) * 1e6}]
}

# The hand value leaves out the follower's offset, which moves VS off VREF, and the errors of the MPD to MPR
# and MR to MO mirrors, whose drains sit at other voltages. Allow 1 % for them.
proc ioutAgrees {hand simulated} {
    return [expr {abs($simulated - $hand) < 0.01 * $hand}]
}

test dist-hand {each of the eight outputs at tt sinks twice VREF over RSET within 1 %, with RSET from a one-unit run} -body {
    set currents [runList dist iout_ua]
    set vref [value [runValues op] vref]
    set unitOhm [value [runValues rppd_unit] unit_ohm]
    set hand [ioutHand $vref $unitOhm]
    puts "benches: RSET $rsetUnits units of [format %.2f $unitOhm] ohm, [format %.2f [expr {$rsetUnits * $unitOhm / 1e3}]] kohm;\
        2 x VREF / RSET = [format %.4f $hand] uA; outputs [join $currents {, }] uA"
    list [llength $currents] [lmap current $currents {ioutAgrees $hand $current}]
} -result {8 {1 1 1 1 1 1 1 1}}

test dist-hand-wrong {the check refuses the current of RSET alone, four times it, and the other sense} -body {
    set current [lindex [runList dist iout_ua] 0]
    set hand [ioutHand [value [runValues op] vref] [value [runValues rppd_unit] unit_ohm]]
    list [ioutAgrees [expr {$hand / 2}] $current] [ioutAgrees [expr {$hand * 2}] $current] [ioutAgrees $hand [expr {-$current}]]
} -result {0 0 0}

cleanupTests
