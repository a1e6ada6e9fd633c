# res_array layout generator
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach library {dictfile corners oppoint limits} {
    source [file join $::root gangmargin lib $library.tcl]
}

set generator [file join $root layout res_array.py]

# Build the real netlist and layout through the flow
puts "res_layout: building the res_array netlist and layout with make"
lassign [run make -C $root build/netlist/res_array.spice build/gds/res_array.gds] buildStatus buildOutput
if {$buildStatus} {
    puts $buildOutput
}
set realPlace [file join $root build gds res_array.place.txt]

# Netlist of res_array with the given units of each resistor, as the schematic writer draws them
proc smallNetlist {path counts {extra {}}} {
    set ends {R1 {B D2} R2 {VREF C3} RC {E12 VSS} R3A {C3 B3} R3B {B3 VSS}}
    set lines [list "* res_array case" ".subckt res_array B D2 VREF C3 B3 E12 VSS"]
    dict for {name count} $counts {
        lassign [expr {[dict exists $ends $name] ? [dict get $ends $name] : {B D2}}] first last
        for {set index 1} {$index <= $count} {incr index} {
            set from [expr {$index == 1 ? $first : "${name}_[expr {$index - 1}]"}]
            set to [expr {$index == $count ? $last : "${name}_$index"}]
            lappend lines "X${name}_$index $from $to VSS rppd w=1e-6 l=10.4e-6 m=1 b=0"
        }
    }
    lappend lines {*}$extra .ends .end
    writeText $path [join $lines \n]\n
    return $path
}

# Run the generator on a netlist in a scratch folder, returning its status, output and place file
proc generate {name netlist} {
    set folder [file dirname $netlist]
    set gds [file join $folder $name.gds]
    puts "res_layout: generating $name"
    lassign [klayout $::generator netlist $netlist gds $gds] status output
    puts "  status $status: [lindex [split $output \n] end]"
    set place [file join $folder $name.place.txt]
    return [list $status $output $place]
}

# Values of a place file as a dict
proc placeValues {path} {
    set values {}
    foreach line [split [readText $path] \n] {
        if {[regexp {^(\S+) = (.*)$} $line -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

test res_layout-real-counts {the real layout holds the sized units of every resistor} -body {
    set values [placeValues $realPlace]
    list [dict get $values r1_units] [dict get $values rc_units] [dict get $values r2_units] \
        [dict get $values r3a_units] [dict get $values r3b_units] [dict get $values units]
} -result {4 14 33 34 228 313}

test res_layout-real-centroids {every resistor's centroid of the real layout lies on the array's centre} -body {
    set values [placeValues $realPlace]
    set off {}
    foreach name {r1 rc r2 r3a r3b} {
        foreach axis {x y} {
            set offset [dict get $values ${name}_offset_${axis}_um]
            puts "  $name $axis offset $offset um"
            if {abs($offset) > 0.0005} {
                lappend off $name.$axis
            }
        }
    }
    set off
} -result {}

test res_layout-real-pattern {the real pattern reads the same turned through its centre, with a dummy at every row end} -body {
    set values [placeValues $realPlace]
    set rows [dict get $values rows]
    set faults {}
    for {set row 0} {$row < $rows} {incr row} {
        set line [dict get $values row_$row]
        set mirror [dict get $values row_[expr {$rows - 1 - $row}]]
        if {$line ne [string reverse $mirror]} {
            lappend faults "row $row is not row [expr {$rows - 1 - $row}] turned"
        }
        if {[string index $line 0] ne "D" || [string index $line end] ne "D"} {
            lappend faults "row $row does not end in dummies"
        }
    }
    set faults
} -result {}

# Three rows of eleven, worked by hand from the pattern below: unit pitch 1.82 um, row pitch 11.62 um of unit
# (pSD from -0.61 to 11.01 um) plus 0.6 um of margins and five 0.62 um tracks, so 15.32 um. Offsets from the centre
# unit in pitches: R1 (4, -1) and (-4, 1); RC (5, -1) and (-5, 1); R2 -5, 0 and 5 in the centre row; R3A 2 and 3 below
# and -3 and -2 above; R3B seven units below at -5 to 1, seven above at -1 to 5, and eight in the centre row at -4 to -1
# and 1 to 4, so its rms x is sqrt(172 / 22) pitches and its rms y sqrt(14 / 22) rows.
set smallCounts {R1 2 R2 3 RC 2 R3A 4 R3B 22}
test res_layout-hand {a three-row case gives the pattern, centroids and spreads worked by hand} -body {
    set folder [scratch res-layout-hand]
    lassign [generate small [smallNetlist [file join $folder small.spice] $smallCounts]] status output place
    set values [placeValues $place]
    set result [list $status [dict get $values rows] [dict get $values columns] [dict get $values row_2] \
        [dict get $values row_1] [dict get $values row_0]]
    foreach {key hand} [list r1_spread_x_um [expr {4 * 1.82}] r1_spread_y_um 15.32 rc_spread_x_um [expr {5 * 1.82}] \
        r2_spread_x_um [expr {5 * sqrt(2.0 / 3) * 1.82}] r2_spread_y_um 0 r3a_spread_x_um [expr {sqrt(6.5) * 1.82}] \
        r3b_spread_x_um [expr {sqrt(172.0 / 22) * 1.82}] r3b_spread_y_um [expr {sqrt(14.0 / 22) * 15.32}] \
        r1_offset_x_um 0 r1_offset_y_um 0 r2_offset_x_um 0 r3b_offset_y_um 0] {
        set value [dict get $values $key]
        puts "  $key [format %.3f $hand] by hand, $value in the place file"
        lappend result [expr {abs($value - $hand) < 0.002}]
    }
    set result
} -result {0 3 13 DC1AABBBBBBBD D2BBBB2BBBB2D DBBBBBBBAA1CD 1 1 1 1 1 1 1 1 1 1 1 1}

test res_layout-two-odd {two resistors with odd unit counts are refused} -body {
    set folder [scratch res-layout-two-odd]
    lassign [generate two_odd [smallNetlist [file join $folder two_odd.spice] {R1 3 R2 3 RC 2 R3A 4 R3B 22}]] status output
    list $status [string match "*R1 and R2 have odd unit counts (3, 3)*no grid of rows*" $output]
} -result {1 1}

test res_layout-unknown {a resistor that res_array does not have is refused} -body {
    set folder [scratch res-layout-unknown]
    lassign [generate unknown [smallNetlist [file join $folder unknown.spice] [dict merge $smallCounts {R4 2}]]] status output
    list $status [string match "*R4 is not a resistor of res_array (R1, RC, R2, R3A, R3B)*" $output]
} -result {1 1}

test res_layout-missing-resistor {a netlist without one of the five resistors is refused} -body {
    set folder [scratch res-layout-missing]
    lassign [generate missing [smallNetlist [file join $folder missing.spice] {R1 2 R2 3 R3A 4 R3B 22}]] status output
    list $status [string match "*no unit of RC*" $output]
} -result {1 1}

test res_layout-sizes-differ {units of two sizes are refused} -body {
    set folder [scratch res-layout-sizes]
    set netlist [smallNetlist [file join $folder sizes.spice] $smallCounts]
    writeText $netlist [regsub {XR1_2 (\S+) (\S+) VSS rppd w=1e-6 l=10.4e-6} [readText $netlist] {XR1_2 \1 \2 VSS rppd w=1e-6 l=10.42e-6}]
    lassign [generate sizes $netlist] status output
    list $status [string match "*the units differ in size (1 x 10.4 um, 1 x 10.42 um)*" $output]
} -result {1 1}

test res_layout-not-series {a chain whose units do not meet is refused} -body {
    set folder [scratch res-layout-series]
    set netlist [smallNetlist [file join $folder series.spice] $smallCounts]
    writeText $netlist [string map {"XR3A_2 R3A_1 " "XR3A_2 R3A_9 "} [readText $netlist]]
    lassign [generate series $netlist] status output
    list $status [string match "*R3A_1 and R3A_2 are not in series*" $output]
} -result {1 1}

test res_layout-garbled {a garbled or missing netlist is refused} -body {
    set folder [scratch res-layout-garbled]
    set netlist [file join $folder garbled.spice]
    writeText $netlist ".subckt res_array B D2 VREF C3 B3 E12 VSS\nXR1_1 B D2 rppd\n.ends\n"
    lassign [generate garbled $netlist] garbledStatus garbledOutput
    lassign [generate missing [file join $folder none.spice]] missingStatus missingOutput
    list $garbledStatus [string match "*not an rppd unit of res_array*" $garbledOutput] \
        $missingStatus [string match "*cannot read netlist*" $missingOutput]
} -result {1 1 1 1}

# R1 of the extracted array against the kit's rppd model by hand at tt: each unit is 260 ohm/sq over 10.4 um of
# 1.012 um effective width (1 um, plus 6 nm in the subcircuit and 6 nm of the model's xw), with two heads of
# 35e-6 ohm m / 1 um, less 4.5 ohm for each head in an extracted netlist (postsim=1), whose contacts and wiring
# Magic adds itself
set unitSchematic [expr {260.0 * 10.4 / 1.012 + 2 * 35.0}]
set unitExtracted [expr {260.0 * 10.4 / 1.012 + 2 * 30.5}]

# Measure a resistor of a res_array netlist at tt with ngspice, driving its first end and holding its last at 0 V
set resistorEnds {R1 {b d2} R2 {vref c3} RC {e12 0} R3A {c3 b3} R3B {b3 0}}
set resistorUnits {R1 4 R2 33 RC 14 R3A 34 R3B 228}
proc measure {netlist folder name} {
    lassign [dict get $::resistorEnds $name] first last
    set corners [::gangmargin::signoffCorners [file join $::root signoff bgr.limits.toml] [file join $::root design corners.tcl]]
    set deck [file join $folder [string tolower $name]-[file rootname [file tail $netlist]]-[file tail [file dirname $netlist]].sp]
    file copy -force [file join $::kit libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    set hold [expr {$last eq "0" ? "" : "Vhold $last 0 0\n"}]

    # Keep the ports of the other resistors off the floor by a teraohm each, so that no node floats
    foreach port {b d2 vref c3 b3 e12} {
        if {$port ni [list $first $last]} {
            append hold "Rleak$port $port 0 1e12\n"
        }
    }
    writeText $deck "* $name of res_array\n[::gangmargin::cornerHeader [dict get $corners tt]].include $netlist
Xarray b d2 vref c3 b3 e12 0 res_array
Vdrive $first 0 1
$hold.control
set num_threads=1
set numdgt=10
op
print 1/(-i(vdrive))
.endc
.end
"
    lassign [run env PDK=ihp-sg13g2 ngspice -b $deck] status output
    if {$status || [string match "*stepping failed*" $output] || ![regexp {1/\(-i\(vdrive\)\) = (\S+)} $output -> ohm]} {
        error "ngspice on $deck: $output"
    }
    return $ohm
}

test res_layout-r1-schematic {R1 of the schematic is four units by hand} -body {
    set ohm [measure [file join $root build netlist res_array.spice] [scratch res-layout-r1-schematic] R1]
    set hand [expr {4 * $unitSchematic}]
    puts "  R1 [format %.1f $ohm] ohm simulated, [format %.1f $hand] ohm by hand"
    expr {abs($ohm / $hand - 1) < 0.001}
} -result 1

# Extract the array once for the tests below
lassign [run sh -c "cd $root && signoff extract -j 1 signoff/bgr.toml res_array"] arrayExtractStatus arrayExtractOutput
if {$arrayExtractStatus} {
    puts "signoff extract: $arrayExtractOutput"
}
set extracted [file join $root build extracted res_array.spice]

test res_layout-r1-extracted {R1 of the extracted array is four units by hand, plus at most 3 % of wiring} -body {
    set ohm [measure $extracted [scratch res-layout-r1-extracted] R1]
    set hand [expr {4 * $unitExtracted}]
    puts "  R1 [format %.1f $ohm] ohm extracted, [format %.1f $hand] ohm of units by hand, wiring [format %.2f [expr {100 * ($ohm / $hand - 1)}]] %"
    expr {$ohm > $hand && $ohm < 1.03 * $hand}
} -result 1

test res_layout-wiring {every extracted resistor lies above its schematic value by less than 3 %} -body {
    set folder [scratch res-layout-wiring]
    set outside {}
    foreach name {R1 RC R2 R3A R3B} {
        set schematic [measure [file join $root build netlist res_array.spice] $folder $name]
        set layout [measure $extracted $folder $name]
        set units [dict get $resistorUnits $name]
        puts [format "  %-4s %3d units  schematic %9.1f ohm  extracted %9.1f ohm  %+.2f %%  wiring %.1f ohm a unit" $name $units \
            $schematic $layout [expr {100 * ($layout / $schematic - 1)}] [expr {($layout - $units * $unitExtracted) / $units}]]
        if {$layout <= $schematic || $layout >= 1.03 * $schematic} {
            lappend outside $name
        }
    }
    set outside
} -result {}

cleanupTests
