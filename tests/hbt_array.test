# hbt_array schematic writer and layout generator
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root gangmargin lib dictfile.tcl]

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

test netlist-units {the netlist holds n, 8n, n units and the dummies of a 7 x (3n + 4) grid} -body {
    unitCounts $realNetlist
} -result {Q1 1 Q2 8 Q3 1 QD 39}

test netlist-nets {Q1 and Q2 are diode-connected on a shared emitter, Q3 has its own collector and base} -body {
    set text [readText $realNetlist]
    list [regexp -line {^XQ1_1 D1 D1 E12 VSS npn13G2 Nx=1$} $text] \
        [regexp -line {^XQ2_8 D2 D2 E12 VSS npn13G2 Nx=1$} $text] \
        [regexp -line {^XQ3_1 C3 B3 VSS VSS npn13G2 Nx=1$} $text] \
        [regexp -line {^XQD_39 VSS VSS VSS VSS npn13G2 Nx=1$} $text]
} -result {1 1 1 1}

test layout-built {the flow wrote the layout} -body {
    list $buildStatus [file exists $realGds]
} -result {0 1}

test layout-two-units {with n = 2 the generator places 70 units on 7 x 10} -body {
    set folder [scratch units2]
    set sizes [::gangmargin::readDictFile [file join $root design sizes.tcl]]
    dict set sizes hbt_array units 2
    writeText [file join $folder sizes.tcl] $sizes
    run tclsh $gangmargin write-schematic -sizes [file join $folder sizes.tcl] -out $folder
    netlist [file join $folder hbt_array.sch] $folder
    set counts [unitCounts [file join $folder hbt_array.spice]]
    lassign [klayout $generator netlist [file join $folder hbt_array.spice] gds [file join $folder hbt_array.gds]] status output
    list $counts $status [string match {*70 units on 7 x 10*} $output]
} -result {{Q1 2 Q2 16 Q3 2 QD 50} 0 1}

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
    regsub -line {^XQ2_8 .*\n} [readText $realNetlist] {} text
    writeText [file join $folder short.spice] $text
    lassign [klayout $generator netlist [file join $folder short.spice] gds [file join $folder out.gds]] status output
    list $status [string match {*7 units of Q2, expected 8*} $output]
} -result {1 1}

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
    list $status [string match {*guard_ring: PASS*all 49 npn13G2 emitters enclosed*} $output]
} -result {0 1}

test guard-ring-removed {a generator copy without the ring makes the guard-ring rule fail} -body {
    set folder [scratch no-ring]
    file mkdir [file join $folder layout]
    file copy [file join $root layout hbt_array.py] [file join $folder layout hbt_array.py]
    file copy [file join $root layout drawing.py] [file join $folder layout drawing.py]
    lassign [run patch -d $folder -p1 -i [file join $root tests faults no_guard_ring.patch]] patched
    lassign [klayout [file join $folder layout hbt_array.py] netlist $realNetlist gds [file join $folder hbt_array.gds]] built
    lassign [run $python $rule [file join $folder hbt_array.gds] hbt_array] status output
    list $patched $built $status [string match {*guard_ring: FAIL*} $output]
} -result {0 0 1 1}

cleanupTests
