# res_array schematic writer and bgr_core netlist
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set gangmargin [file join $root gangmargin bin gangmargin]

# Build both netlists through the flow
puts "res_array: building the res_array and bgr_core netlists with make"
lassign [run make -C $root build/netlist/res_array.spice build/netlist/bgr_core.spice] buildStatus buildOutput
if {$buildStatus} {
    puts $buildOutput
}
set resNetlist [file join $root build netlist res_array.spice]
set coreNetlist [file join $root build netlist bgr_core.spice]

# The committed sizes with one edit for each bad res_array case
proc resSizes {name} {
    switch -- $name {
        sizes_res_garbled {set edits [list {(\n    R1 \{[^\}]*)\}} {\1}]}
        sizes_res_no_count {set edits [list {(\n    R2 \{)[^\}]*} {\1}]}
        sizes_res_zero_count {set edits [list {(\n    R3B \{[^\}]*units )\d+} {\10}]}
        sizes_res_unknown {set edits [list {(\n    RC \{[^\}]*\})} "\\1\n    RCB {units 4}"]}
        sizes_res_no_resistor {set edits [list {\n    RC \{[^\}]*\}} ""]}
        sizes_res_no_unit {set edits [list {(\n    unit \{[^\}]*\S)\s+l [^\s\}]+} {\1}]}
        default {error "no res_array sizes case named $name"}
    }
    editedCase design/sizes.tcl $name.tcl {*}$edits
}

# Run the writer on a case into a scratch folder
proc writeCase {name} {
    set sizes [resSizes $name]
    set folder [scratch $name]
    lassign [run tclsh $::gangmargin write-schematic -sizes $sizes -out $folder] status output
    return [list $status $output [glob -nocomplain -tails -directory $folder *.sch]]
}

# Lines of one subcircuit of a netlist
proc subcircuit {path cell} {
    set inside 0
    set lines {}
    foreach line [split [readText $path] \n] {
        if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $cell} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[string match .ends* $line]} {
                break
            }
        }
    }
    return $lines
}

# Walk a chain of rppd units from its first net, returning the units passed and the last net
proc walkChain {lines resistor first} {
    set steps {}
    foreach line $lines {
        if {[regexp "^XR${resistor}_(\\d+) (\\S+) (\\S+) VSS rppd w=$::unitWidth l=$::unitLength m=1 b=0\$" $line -> index from to]} {
            dict set steps $from $to
        }
    }
    set net $first
    set units 0
    while {[dict exists $steps $net] && $units <= [dict size $steps]} {
        set net [dict get $steps $net]
        incr units
    }
    return [list $units [dict size $steps] $net]
}

test schematic-committed {the committed res_array.sch is what the writer makes from design/sizes.tcl} -body {
    set folder [scratch res-schematic]
    lassign [run tclsh $gangmargin write-schematic -out $folder] status output
    list $status [expr {[readText [file join $folder res_array.sch]] eq [readText [file join $root xschem res_array.sch]]}]
} -result {0 1}

test schematic-every-cell {the writer writes all three schematics and names each} -body {
    set folder [scratch res-both]
    lassign [run tclsh $gangmargin write-schematic -out $folder] status output
    list $status [lsort [glob -tails -directory $folder *.sch]] \
        [string match *hbt_array.sch* $output] [string match *res_array.sch* $output] [string match *bgr_core.sch* $output]
} -result {0 {bgr_core.sch hbt_array.sch res_array.sch} 1 1 1}

test schematic-garbled {a sizes file with an unbalanced brace in res_array fails and names the file} -body {
    lassign [writeCase sizes_res_garbled] status output written
    list $status [string match *sizes_res_garbled.tcl* $output] $written
} -result {1 1 {}}

test schematic-no-count {a resistor without a unit count fails and names the file and key} -body {
    lassign [writeCase sizes_res_no_count] status output written
    list $status [string match {*sizes_res_no_count.tcl: missing key 'res_array.R2.units'*} $output] $written
} -result {1 1 {}}

test schematic-zero-count {zero units of a resistor is refused, naming the key} -body {
    lassign [writeCase sizes_res_zero_count] status output written
    list $status [string match {*sizes_res_zero_count.tcl: key 'res_array.R3B.units' must be a whole number of 1 or more*} $output] $written
} -result {1 1 {}}

test schematic-unknown {a resistor that res_array does not hold is refused, naming it} -body {
    lassign [writeCase sizes_res_unknown] status output written
    list $status [string match {*sizes_res_unknown.tcl: unknown resistor 'res_array.RCB'*} $output] $written
} -result {1 1 {}}

test schematic-no-resistor {a sizes file without RC fails and names the key} -body {
    lassign [writeCase sizes_res_no_resistor] status output written
    list $status [string match {*sizes_res_no_resistor.tcl: missing key 'res_array.RC'} $output] $written
} -result {1 1 {}}

test schematic-no-unit {a sizes file without the unit length fails and names the key} -body {
    lassign [writeCase sizes_res_no_unit] status output written
    list $status [string match {*sizes_res_no_unit.tcl: missing key 'res_array.unit.l'*} $output] $written
} -result {1 1 {}}

test netlist-built {the flow wrote both netlists} -body {
    list $buildStatus [file exists $resNetlist] [file exists $coreNetlist]
} -result {0 1 1}

test netlist-ports {res_array has the ports B D2 VREF C3 B3 E12 VSS in that order} -body {
    lindex [subcircuit $resNetlist res_array] 0
} -result {.subckt res_array B D2 VREF C3 B3 E12 VSS}

# Unit counts of the committed sizes
source [file join $root gangmargin lib dictfile.tcl]
set sizes [dict get [::gangmargin::readDictFile [file join $root design sizes.tcl]] res_array]
set counts {}
foreach resistor {R1 R2 RC R3A R3B} {
    dict set counts $resistor [dict get $sizes $resistor units]
}
set unitWidth [dict get $sizes unit w]
set unitLength [dict get $sizes unit l]

# Side of CC as xschem writes it, in um
set ccSide "[format %g [expr {[dict get [::gangmargin::readDictFile [file join $root design sizes.tcl]] bgr_core CC w] * 1e6}]]u"

test netlist-chains {each resistor is a chain of its units from design/sizes.tcl between the right nets} -body {
    set lines [subcircuit $resNetlist res_array]
    set walks {}
    set expected {}
    foreach {resistor first last} {1 B D2 2 VREF C3 C E12 VSS 3A C3 B3 3B B3 VSS} {
        puts "res_array: walking R$resistor from $first"
        lappend walks R$resistor [walkChain $lines $resistor $first]
        set count [dict get $counts R$resistor]
        lappend expected R$resistor [list $count $count $last]
    }
    expr {$walks eq $expected ? "match" : "walked $walks, expected $expected"}
} -result match

test netlist-units {res_array holds the units of design/sizes.tcl and nothing else} -body {
    set units 0
    set others 0
    foreach line [lrange [subcircuit $resNetlist res_array] 1 end-1] {
        if {[regexp {^X\S+ \S+ \S+ VSS rppd } $line]} {
            incr units
        } elseif {[regexp {^[A-Za-z]} $line]} {
            incr others
        }
    }
    list [expr {$units - [tcl::mathop::+ {*}[dict values $counts]]}] $others
} -result {0 0}

test core-devices {bgr_core has the ports VDD VSS VREF, the arrays, XM1 to XM15 with the cascodes and XCC} -body {
    set lines [subcircuit $coreNetlist bgr_core]
    set devices {}
    foreach line [lrange $lines 1 end-1] {
        if {[regexp {^([A-Za-z]\S*) } $line -> name]} {
            lappend devices $name
        }
    }
    set expected {XCC x1 x2 XM1C XM2C XM3C}
    for {set index 1} {$index <= 15} {incr index} {
        lappend expected XM$index
    }
    list [lindex $lines 0] [expr {[lsort $devices] eq [lsort $expected]}] [expr {"XM12C" in $devices}]
} -result {{.subckt bgr_core VDD VSS VREF} 1 0}

test core-arrays {bgr_core connects the arrays to the nets of the core} -body {
    set lines [subcircuit $coreNetlist bgr_core]
    list [expr {"x1 A D2 E12 C3 B3 VSS hbt_array" in $lines}] \
        [expr {"x2 B D2 VREF C3 B3 E12 VSS res_array" in $lines}] \
        [expr {"XCC PB VDD cap_cmim w=$::ccSide l=$::ccSide m=1" in $lines}]
} -result {1 1 1}

cleanupTests
