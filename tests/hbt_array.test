# hbt_array schematic writer and layout generator
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root gangmargin lib dictfile.tcl]
source [file join $root gangmargin lib schematic.tcl]
source [file join $root gangmargin lib topology.tcl]

set generator [file join $root layout hbt_array.py]
set rule [file join $root rules guard_ring.py]
set gangmargin [file join $root gangmargin bin gangmargin]

# Build the real netlist and layout through the flow
puts "hbt_array: building the netlist and layout with make"
lassign [run make -C $root build/netlist/hbt_array.spice build/gds/hbt_array.gds] buildStatus buildOutput
if {$buildStatus} {
    puts $buildOutput
}
set realNetlist [file join $root build netlist hbt_array.spice]
set realGds [file join $root build gds hbt_array.gds]

# The committed sizes with one edit for each bad hbt_array case
proc hbtSizes {name} {
    switch -- $name {
        sizes_garbled {set edits [list {(\nhbt_array \{[^\}]*)\}} {\1}]}
        sizes_no_units {set edits [list {(\nhbt_array \{[^\}]*)units \S+} {\1rows 5}]}
        sizes_zero_units {set edits [list {(\nhbt_array \{[^\}]*units )\d+} {\10}]}
        default {error "no hbt_array sizes case named $name"}
    }
    editedCase design/sizes.tcl $name.tcl {*}$edits
}

# Count units per group in a netlist
proc unitCounts {path} {
    set counts {Q1 0 Q2 0 Q3 0 QD 0}
    foreach line [split [readText $path] \n] {
        if {[regexp {^XQ(1|2|3|D)_\d+ } $line -> group]} {
            dict incr counts Q$group
        }
    }
    return $counts
}

# Write the schematic, netlist and layout for n units of Q1 into a scratch folder
proc buildUnits {units} {
    global root gangmargin generator
    set folder [scratch units$units]
    puts "hbt_array: building n = $units in $folder"
    set sizes [::gangmargin::readDictFile [file join $root design sizes.tcl]]
    dict set sizes hbt_array units $units
    writeText [file join $folder sizes.tcl] $sizes
    lassign [run tclsh $gangmargin write-schematic -sizes [file join $folder sizes.tcl] -out $folder] status output
    if {$status} {
        error "write-schematic for n = $units: $output"
    }
    lassign [netlist [file join $folder hbt_array.sch] $folder] status output
    if {$status} {
        error "netlist for n = $units: $output"
    }
    lassign [klayout $generator netlist [file join $folder hbt_array.spice] gds [file join $folder hbt_array.gds]] status output
    writeText [file join $folder generator.out] $output
    return [list $folder $status $output]
}

# Read the name = value lines of a placement summary
proc readSummary {path} {
    set values {}
    foreach line [split [readText $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

test schematic-committed {the committed schematic is what the writer makes from design/sizes.tcl} -body {
    set folder [scratch schematic]
    lassign [run tclsh $gangmargin write-schematic -out $folder] status output
    list $status [expr {[readText [file join $folder hbt_array.sch]] eq [readText [file join $root xschem hbt_array.sch]]}]
} -result {0 1}

test schematic-garbled {a sizes file with an unbalanced brace fails and names the file} -body {
    lassign [run tclsh $gangmargin write-schematic -sizes [hbtSizes sizes_garbled] -out [scratch garbled]] status output
    list $status [string match *sizes_garbled.tcl* $output]
} -result {1 1}

test schematic-no-units {a sizes file without units fails and names the key} -body {
    lassign [run tclsh $gangmargin write-schematic -sizes [hbtSizes sizes_no_units] -out [scratch nounits]] status output
    list $status [string match *hbt_array.units* $output]
} -result {1 1}

test schematic-zero-units {zero units is refused} -body {
    lassign [run tclsh $gangmargin write-schematic -sizes [hbtSizes sizes_zero_units] -out [scratch zerounits]] status output
    list $status [string match {*whole number of 1 or more*} $output]
} -result {1 1}

test schematic-missing {a missing sizes file fails and names it} -body {
    lassign [run tclsh $gangmargin write-schematic -sizes [file join $root tests cases no_such_sizes.tcl] -out [scratch missing]] status output
    list $status [string match *no_such_sizes.tcl* $output]
} -result {1 1}

# Unit count and grid of the committed sizes
set committedUnits [dict get [::gangmargin::readDictFile [file join $root design sizes.tcl]] hbt_array units]
set coreTopology [::gangmargin::readTopology [file join $root design bgr.topology.tcl]]
lassign [::gangmargin::hbtGrid $committedUnits [expr {10 * $committedUnits}]] committedRows committedColumns
set committedCounts [::gangmargin::hbtUnits $coreTopology 8 $committedUnits]

test netlist-units {the netlist holds n, 8n, n units and the dummies of the committed grid} -body {
    expr {[unitCounts $realNetlist] eq $committedCounts ? "match" : "[unitCounts $realNetlist] against $committedCounts"}
} -result match

test netlist-nets {Q1 and Q2 are diode-connected on a shared emitter, Q3 has its own collector and base} -body {
    set text [readText $realNetlist]
    list [regexp -line {^XQ1_1 D1 D1 E12 VSS npn13G2 Nx=1$} $text] \
        [regexp -line {^XQ2_8 D2 D2 E12 VSS npn13G2 Nx=1$} $text] \
        [regexp -line {^XQ3_1 C3 B3 VSS VSS npn13G2 Nx=1$} $text] \
        [regexp -line {^XQD_25 VSS VSS VSS VSS npn13G2 Nx=1$} $text]
} -result {1 1 1 1}

test layout-built {the flow wrote the layout} -body {
    list $buildStatus [file exists $realGds]
} -result {0 1}

test layout-summary {the flow writes the placement summary beside the layout, saying what generated it} -body {
    set lines [split [string trim [readText [file join $root build gds hbt_array.place.txt]]] \n]
    list [string match {# hbt_array placement, generated by layout/hbt_array.py from *} [lindex $lines 0]] \
        [lmap line [lrange $lines 1 end] {lindex $line 0}]
} -result {1 {n rows columns dummies width_um height_um area_um2 aspect q1_offset_x_um q1_offset_y_um q2_offset_x_um q2_offset_y_um q3_offset_x_um q3_offset_y_um}}

test grid-rule-agrees {for every n from 1 to 30 the generator and the schematic writer choose the same grid} -body {
    lassign [run $python [file join $root tests cases hbt_grid.py] 1 30] status output
    set differ {}
    foreach line [split [string trim $output] \n] {
        lassign $line units rows columns
        if {[list $rows $columns] ne [::gangmargin::hbtGrid $units [expr {10 * $units}]]} {
            lappend differ "n = $units: $rows x $columns against [::gangmargin::hbtGrid $units [expr {10 * $units}]]"
        }
    }
    list $status [llength [split [string trim $output] \n]] $differ
} -result {0 30 {}}

test grid-shortest-side {for every n from 1 to 30 no grid that holds the units has an outline with a shorter long side} -body {
    set shorter {}
    dict with ::gangmargin::hbtOutline {}
    for {set units 1} {$units <= 30} {incr units} {
        lassign [::gangmargin::hbtGrid $units [expr {10 * $units}]] rows columns
        set chosen [expr {max($pitch_x * ($columns - 1) + $margin_x, $pitch_y * ($rows - 1) + $margin_y)}]
        set least [expr {10 * $units + ($units % 2 ? 3 : 0)}]

        # Try every inner grid up to 40 x 40 that keeps the parity of its sides
        for {set inner 1} {$inner <= 40} {incr inner} {
            for {set across 1} {$across <= 40} {incr across} {
                set odd [expr {$inner % 2 && $across % 2}]
                if {$inner * $across < $least || $odd != $units % 2} {
                    continue
                }
                set side [expr {max($pitch_x * ($across + 1) + $margin_x, $pitch_y * ($inner + 1) + $margin_y)}]
                if {$side < $chosen} {
                    lappend shorter "n = $units: $inner x $across inside the ring"
                }
            }
        }
    }
    set shorter
} -result {}

test grid-placement-all {for every n from 1 to 30 each unit is placed once, the ring is all dummies and every centroid is on the centre but Q3 at n = 1} -body {
    lassign [run $python [file join $root tests cases hbt_grid.py] 1 30] status output
    set faults {}
    foreach line [split [string trim $output] \n] {
        lassign $line units rows columns whole ring q1x q1y q2x q2y q3x q3y
        set expected [expr {$units == 1 ? {1 1 0.000 0.000 0.000 0.000 0.000 15.000} : {1 1 0.000 0.000 0.000 0.000 0.000 0.000}}]
        if {[lrange $line 3 end] ne $expected} {
            lappend faults $line
        }
    }
    list $status $faults
} -result {0 {}}

# Build and check the array at odd and even n, small and large
foreach units {1 2 4 15 16 25} {
    lassign [::gangmargin::hbtGrid $units [expr {10 * $units}]] gridRows gridColumns
    set unitsFolder [file join $root build tests units$units]
    set summaryPath [file join $unitsFolder hbt_array.place.txt]

    test layout-counts-$units "n = $units: the netlist holds n, 8n and n units, and the dummies that fill the writer's grid" -body {
        lassign [buildUnits $units] folder built
        list $built [unitCounts [file join $folder hbt_array.spice]]
    } -result [list 0 [list Q1 $units Q2 [expr {8 * $units}] Q3 $units QD [expr {$gridRows * $gridColumns - 10 * $units}]]]

    test layout-grid-$units "n = $units: the layout is on the writer's grid, with the outline the writer expects, near square" -body {
        set summary [readSummary $summaryPath]
        set aspect [dict get $summary aspect]
        dict with ::gangmargin::hbtOutline {
            set width [expr {($pitch_x * ($gridColumns - 1) + $margin_x) / 1000.0}]
            set height [expr {($pitch_y * ($gridRows - 1) + $margin_y) / 1000.0}]
        }
        set printed [join [lrange [split [string trim [readText $summaryPath]] \n] 1 end] \n]
        list [dict get $summary n] [dict get $summary rows] [dict get $summary columns] \
            [expr {abs([dict get $summary width_um] - $width) < 0.0005}] \
            [expr {abs([dict get $summary height_um] - $height) < 0.0005}] \
            [expr {max($aspect, 1.0 / $aspect) <= ($units == 1 ? 1.3 : 1.25)}] \
            [string match "*$printed*" [readText [file join $unitsFolder generator.out]]]
    } -result [list $units $gridRows $gridColumns 1 1 1 1]

    test layout-centroids-$units "n = $units: Q1, Q2 and Q3 have their centroids on the centre of the array" -body {
        set summary [readSummary $summaryPath]
        lmap name {q1_offset_x_um q1_offset_y_um q2_offset_x_um q2_offset_y_um q3_offset_x_um q3_offset_y_um} {
            dict get $summary $name
        }
    } -result [expr {$units == 1 ? {0.000 0.000 0.000 0.000 0.000 15.000} : {0.000 0.000 0.000 0.000 0.000 0.000}}]
}

test layout-garbled {a garbled netlist fails and names the file and line} -body {
    lassign [klayout $generator netlist [file join $root tests cases hbt_array_garbled.spice] gds [file join [scratch garbled-gds] out.gds]] status output
    list $status [string match {*hbt_array_garbled.spice:4:*} $output]
} -result {1 1}

test layout-missing-netlist {a missing netlist fails and names the file} -body {
    lassign [klayout $generator netlist [file join $root build tests no_such.spice] gds [file join [scratch missing-gds] out.gds]] status output
    list $status [string match {*no_such.spice: cannot read netlist*} $output]
} -result {1 1}

test layout-count {a netlist that lacks one Q2 unit fails on the count} -body {
    set folder [scratch count]
    set q2 [dict get $committedCounts Q2]
    regsub -line "^XQ2_$q2 .*\n" [readText $realNetlist] {} text
    writeText [file join $folder short.spice] $text
    lassign [klayout $generator netlist [file join $folder short.spice] gds [file join $folder out.gds]] status output
    set expected "*short.spice: [expr {$q2 - 1}] units of Q2, expected $q2 for n = $committedUnits on a $committedRows x $committedColumns grid*"
    list $status [string match $expected $output] [file exists [file join $folder out.gds]]
} -result {1 1 0}

test layout-dummy-count {a netlist with one dummy more than the grid holds fails on the count and writes nothing} -body {
    set folder [scratch dummy-count]
    set text [readText $realNetlist]
    set dummies [dict get $committedCounts QD]
    regsub -line "^(XQD_$dummies .*)\$" $text "\\1\nXQD_[expr {$dummies + 1}] VSS VSS VSS VSS npn13G2 Nx=1" text
    writeText [file join $folder extra.spice] $text
    lassign [klayout $generator netlist [file join $folder extra.spice] gds [file join $folder out.gds]] status output
    set expected "*extra.spice: [expr {$dummies + 1}] units of QD, expected $dummies for n = $committedUnits on a $committedRows x $committedColumns grid*"
    list $status [string match $expected $output] \
        [file exists [file join $folder out.gds]] [file exists [file join $folder out.place.txt]]
} -result {1 1 0 0}

test layout-multi-emitter {a unit with two emitters is refused} -body {
    set folder [scratch nx2]
    regsub -line {^(XQ1_1 .*) Nx=1$} [readText $realNetlist] {\1 Nx=2} text
    writeText [file join $folder nx2.spice] $text
    lassign [klayout $generator netlist [file join $folder nx2.spice] gds [file join $folder out.gds]] status output
    list $status [string match {*Nx=1*} $output]
} -result {1 1}

test layout-no-gds-folder {an unwritable layout path fails and names it} -body {
    lassign [klayout $generator netlist $realNetlist gds [file join $root build tests no_such_folder out.gds]] status output
    list $status [string match {*no_such_folder/out.gds: cannot write*} $output]
} -result {1 1}

test guard-ring-real {the real cell passes the guard-ring rule} -body {
    lassign [run $python $rule $realGds hbt_array] status output
    list $status [string match "*guard_ring: PASS*all [expr {$committedRows * $committedColumns}] npn13G2 emitters enclosed*" $output]
} -result {0 1}

test guard-ring-removed {a generator copy without the ring makes the guard-ring rule fail} -body {
    set folder [scratch no-ring]
    file mkdir [file join $folder layout]
    file copy [file join $root layout hbt_array.py] [file join $folder layout hbt_array.py]
    file copy [file join $root layout drawing.py] [file join $folder layout drawing.py]
    file copy [file join $root layout netlist.py] [file join $folder layout netlist.py]
    lassign [run patch -d $folder -p1 -i [file join $root tests faults no_guard_ring.patch]] patched
    lassign [klayout [file join $folder layout hbt_array.py] netlist $realNetlist gds [file join $folder hbt_array.gds]] built
    lassign [run $python $rule [file join $folder hbt_array.gds] hbt_array] status output
    list $patched $built $status [string match {*guard_ring: FAIL*} $output]
} -result {0 0 1 1}

cleanupTests
