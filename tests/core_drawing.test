# bgr_core drawing against the drawing it replaced
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set drawingCases [file join $root tests cases]
set drawingFixture [file join $drawingCases bgr_core_60c3099.spice]
set drawingCommitted [file join $root xschem bgr_core.sch]

# Header line and sorted device lines of the bgr_core subcircuit of a netlist
proc drawingDevices {path} {
    if {![file readable $path]} {
        error "$path: netlist not found or not readable"
    }
    set header ""
    set devices {}
    set inside 0
    set number 0
    foreach line [split [readText $path] \n] {
        incr number
        set line [string trim $line]
        if {!$inside} {
            if {[regexp {^\.subckt\s+bgr_core(\s|$)} $line]} {
                set header [regsub -all {\s+} $line { }]
                set inside 1
            }
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string tolower $line] eq ".ends"} {
            return [list $header [lsort $devices]]
        }
        if {![regexp {^[XxCcRrMmQq]\S*\s} $line]} {
            error "$path: line $number: cannot read '$line' as a device"
        }
        lappend devices [regsub -all {\s+} $line { }]
    }
    if {$inside} {
        error "$path: the bgr_core subcircuit has no .ends"
    }
    error "$path: no .subckt bgr_core"
}

# Differences between two device lists, as missing and extra lines, each counted as often as it differs
proc drawingDifference {before after} {
    set counts {}
    foreach line $before {
        dict incr counts $line 1
    }
    foreach line $after {
        dict incr counts $line -1
    }
    set differences {}
    dict for {line count} $counts {
        for {set k 0} {$k < abs($count)} {incr k} {
            lappend differences [expr {$count > 0 ? "missing" : "extra"}] $line
        }
    }
    return $differences
}

# Netlist a copy of the committed drawing with its edits, each a pattern and its replacement, returning
# the differences from the old drawing
proc drawingEdited {name args} {
    set folder [scratch core-drawing-$name]
    set text [readText $::drawingCommitted]
    foreach {pattern replacement} $args {
        if {[regsub -line -- $pattern $text $replacement text] != 1} {
            error "drawingEdited $name: '$pattern' does not match one line of bgr_core.sch"
        }
    }
    writeText [file join $folder bgr_core.sch] $text
    foreach file {bgr_core.sym hbt_array.sch hbt_array.sym res_array.sch res_array.sym} {
        file copy [file join $::root xschem $file] $folder
    }
    puts "core_drawing: netlisting the drawing with $name"
    lassign [netlist [file join $folder bgr_core.sch] [file join $folder spice]] status output
    if {$status} {
        error "drawingEdited $name: $output"
    }
    lassign [drawingDevices [file join $folder spice bgr_core.spice]] header devices
    return [drawingDifference [lindex [drawingDevices $::drawingFixture] 1] $devices]
}

# Copy the drawing writers with the tool's dict reader and the sizes into a scratch tree
proc drawingTree {name} {
    set folder [scratch core-drawing-$name]
    foreach part {xschem gangmargin/lib design} {
        file mkdir [file join $folder $part]
    }
    foreach file {xschem/draw_bgr_core.tcl xschem/draw_bias_dist.tcl xschem/drawing.tcl gangmargin/lib/dictfile.tcl
            gangmargin/lib/schematic.tcl design/sizes.tcl design/bias_dist.sizes.tcl} {
        file copy [file join $::root $file] [file join $folder $file]
    }
    return $folder
}

# Netlist the committed drawing
puts "core_drawing: netlisting the committed bgr_core.sch"
set drawingFolder [scratch core-drawing-committed]
lassign [netlist $drawingCommitted $drawingFolder] drawingStatus drawingOutput
set drawingNetlist [file join $drawingFolder bgr_core.spice]

test drawing-same-devices {the drawing's netlist holds the old drawing's devices, models, sizes and nets} -body {
    lassign [drawingDevices $drawingFixture] oldHeader oldDevices
    lassign [drawingDevices $drawingNetlist] newHeader newDevices
    list $drawingStatus [expr {$oldHeader eq $newHeader}] [llength $newDevices] [drawingDifference $oldDevices $newDevices]
} -result {0 1 21 {}}

test drawing-fixture-devices {the old drawing's netlist holds 18 MOS devices, CC and the two arrays} -body {
    set devices [lindex [drawingDevices $drawingFixture] 1]
    list [llength [lsearch -all -glob $devices {XM*}]] [llength [lsearch -all -glob $devices {XCC *}]] \
        [lsearch -all -inline -regexp $devices {^x[12] }]
} -result {18 1 {{x1 A D2 E12 C3 B3 VSS hbt_array} {x2 B D2 VREF C3 B3 E12 VSS res_array}}}

test drawing-missing-device {a drawing without M9 fails, naming M9 as missing} -body {
    drawingEdited no-m9 {^C \{sg13g2_pr/sg13_hv_nmos.sym\} .*\{name=M9 .*$} {}
} -result {missing {XM9 PB SU VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1}}

test drawing-extra-device {a drawing with a second tail device beside M4 fails, naming it as extra} -body {
    set extra "C \{sg13g2_pr/sg13_hv_nmos.sym\} 3000 -400 0 0 \{name=M16 l=5u w=28.8u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X\}"
    foreach {x y net} {3020 -430 TAIL 2980 -400 NB 3020 -370 VSS 3020 -400 VSS} {
        append extra "\nC \{devices/lab_pin.sym\} $x $y 0 0 \{name=l_$net$y lab=$net\}"
    }
    drawingEdited m16 {^(C \{sg13g2_pr/sg13_hv_nmos.sym\} .*\{name=M4 .*)$} "\\1\n$extra"
} -result {extra {XM16 TAIL NB VSS VSS sg13_hv_nmos w=28.8u l=5u ng=6 m=1}}

test drawing-changed-net {a drawing with M6's gate on A instead of B fails, naming M6 both ways} -body {
    lsort -stride 2 -index 1 [drawingEdited gate-on-a {^(C \{devices/lab_pin.sym\} 1520 -360 2 0 \{name=\S+ sig_type=std_logic lab=)B(\}$)} {\1A\2} \
        {^(N 1480 -360 1520 -360 \{lab=)B(\}$)} {\1A\2}]
} -result {extra {XM6 PL A TAIL VSS sg13_hv_nmos w=90.7u l=10u ng=19 m=1} missing {XM6 PL B TAIL VSS sg13_hv_nmos w=90.7u l=10u ng=19 m=1}}

test drawing-changed-size {a drawing with a wider M5 fails, naming M5 both ways} -body {
    lsort -stride 2 -index 1 [drawingEdited wider {^(C .*\{name=M5 l=10u w=)90.7u} {\190.8u}]
} -result {missing {XM5 PB A TAIL VSS sg13_hv_nmos w=90.7u l=10u ng=19 m=1} extra {XM5 PB A TAIL VSS sg13_hv_nmos w=90.8u l=10u ng=19 m=1}}

test drawing-difference-orders {a line only in the old list is missing and one only in the new list is extra, in both orders} -body {
    list [drawingDifference {{XA 1} {XB 2}} {{XA 1}}] [drawingDifference {{XA 1}} {{XA 1} {XB 2}}] \
        [drawingDifference {{XA 1} {XA 1}} {{XA 1}}] [drawingDifference {{XA 1}} {{XA 1} {XA 1}}]
} -result {{missing {XB 2}} {extra {XB 2}} {missing {XA 1}} {extra {XA 1}}}

test drawing-reader-missing {a netlist that is not there fails, naming it} -body {
    catch {drawingDevices [file join $drawingCases no_such_netlist.spice]} message
    string match "*no_such_netlist.spice: netlist not found*" $message
} -result 1

test drawing-reader-no-cell {a netlist without the bgr_core subcircuit fails} -body {
    set path [file join [scratch core-drawing-no-cell] other.spice]
    writeText $path ".subckt other A B\nXM1 A B A A sg13_hv_nmos w=1u l=1u ng=1 m=1\n.ends\n"
    catch {drawingDevices $path} message
    string match "*: no .subckt bgr_core" $message
} -result 1

test drawing-reader-garbled {a line the reader cannot take as a device fails, naming its line} -body {
    set path [file join [scratch core-drawing-garbled] garbled.spice]
    writeText $path ".subckt bgr_core VDD VSS VREF\nXM1 N1 PB VDD VDD sg13_hv_pmos w=9u l=5u\n+ ng=2 m=1\n.ends\n"
    catch {drawingDevices $path} message
    string match "*garbled.spice: line 3: cannot read '+ ng=2 m=1' as a device" $message
} -result 1

test drawing-reader-no-end {a bgr_core subcircuit without .ends fails} -body {
    set path [file join [scratch core-drawing-no-end] cut.spice]
    writeText $path ".subckt bgr_core VDD VSS VREF\nXM1 N1 PB VDD VDD sg13_hv_pmos w=9u l=5u ng=2 m=1\n"
    catch {drawingDevices $path} message
    string match "*cut.spice: the bgr_core subcircuit has no .ends" $message
} -result 1

test drawing-core-written {draw_bgr_core.tcl writes the committed bgr_core.sch from design/sizes.tcl} -body {
    set folder [drawingTree core-written]
    puts "core_drawing: writing bgr_core.sch again"
    lassign [run tclsh [file join $folder xschem draw_bgr_core.tcl]] status output
    list $status [expr {[readText [file join $folder xschem bgr_core.sch]] eq [readText $drawingCommitted]}]
} -result {0 1}

test drawing-dist-written {draw_bias_dist.tcl writes the committed bias_dist.sch from its sizes} -body {
    set folder [drawingTree dist-written]
    puts "core_drawing: writing bias_dist.sch again"
    lassign [run tclsh [file join $folder xschem draw_bias_dist.tcl]] status output
    list $status [expr {[readText [file join $folder xschem bias_dist.sch]] eq [readText [file join $root xschem bias_dist.sch]]}]
} -result {0 1}

test drawing-size-missing {a sizes file without M9 fails, naming M9 and the file, and leaves the schematic as it was} -body {
    set folder [drawingTree size-missing]
    set sizes [file join $folder design sizes.tcl]
    writeText $sizes [regsub -line {^    M9 \{.*\}\n} [readText $sizes] {}]
    writeText [file join $folder xschem bgr_core.sch] "bgr_core.sch as it was\n"
    lassign [run tclsh [file join $folder xschem draw_bgr_core.tcl]] status output
    list $status [string match "*sizes.tcl: no size for 'M9'*" $output] [readText [file join $folder xschem bgr_core.sch]]
} -result {1 1 {bgr_core.sch as it was
}}

test drawing-drawn-twice {a device drawn twice fails, naming it, and writes nothing} -body {
    set folder [drawingTree drawn-twice]
    set script [file join $folder xschem draw_bgr_core.tcl]
    if {[regsub -line -- {^drawStartup$} [readText $script] "drawStartup\nmos nmos M9 3000 -400 0" text] != 1} {
        error "drawing-drawn-twice: drawStartup is not one line of draw_bgr_core.tcl"
    }
    writeText $script $text
    writeText [file join $folder xschem bgr_core.sch] "bgr_core.sch as it was\n"
    lassign [run tclsh $script] status output
    list $status [string match "*instance 'M9' is drawn twice*" $output] [readText [file join $folder xschem bgr_core.sch]]
} -result {1 1 {bgr_core.sch as it was
}}

test drawing-sizes-absent {a missing sizes file fails, naming it} -body {
    set folder [drawingTree sizes-absent]
    file delete [file join $folder design sizes.tcl]
    lassign [run tclsh [file join $folder xschem draw_bgr_core.tcl]] status output
    list $status [string match "*sizes.tcl*" $output] [file exists [file join $folder xschem bgr_core.sch]]
} -result {1 1 0}

cleanupTests
