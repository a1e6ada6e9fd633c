# bgr_core sizes writer
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root gangmargin lib dictfile.tcl]
source [file join $root gangmargin lib schematic.tcl]

set gangmargin [file join $root gangmargin bin gangmargin]
set cases [file join $root tests cases]
set sizesFile [file join $root design sizes.tcl]
set committed [file join $root xschem bgr_core.sch]

proc readBytes {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set bytes [read $channel]
    close $channel
    return $bytes
}

# Copy the committed schematic into a source folder with one change made by regsub
proc brokenSource {name pattern replacement} {
    set folder [scratch core-source-$name]
    if {[regsub -line $pattern [readBytes $::committed] $replacement text] != 1} {
        error "brokenSource $name: '$pattern' does not match one line of bgr_core.sch"
    }
    writeText [file join $folder bgr_core.sch] $text
    return $folder
}

# Run the writer into an out folder of stand-ins, returning status, output and whether every stand-in survived
proc failingRun {name sizes {source ""}} {
    set folder [scratch core-$name]
    foreach cell {hbt_array res_array bgr_core} {
        writeText [file join $folder $cell.sch] "$cell.sch as it was before the run\n"
    }
    set command [list tclsh $::gangmargin write-schematic -sizes $sizes -out $folder]
    if {$source ne ""} {
        lappend command -source $source
    }
    puts "core_writer: expecting $name to fail"
    lassign [run {*}$command] status output
    set kept 1
    foreach cell {hbt_array res_array bgr_core} {
        if {[readBytes [file join $folder $cell.sch]] ne "$cell.sch as it was before the run\n"} {
            set kept 0
        }
    }
    return [list $status $output $kept]
}

# Edit of the committed sizes for each bad sizes file: a pattern and its replacement
proc sizesEdit {name} {
    switch -- $name {
        no_section {return [list {\n[^\n]*\nbgr_core \{.*$} "\n"]}
        not_drawn {return [list {\n    CC } "\n    M16 \{w 10e-6 l 2e-6 ng 2\}\n    CC "]}
        unknown_key {return [list {(\n    M5 \{[^\}]*)\}} "\\1 m 2\}"]}
        no_length {return [list {(\n    M6 \{w \S+) l \S+} {\1}]}
        width_microns {return [list {(\n    M7 \{w) \S+} {\1 10u}]}
        length_negative {return [list {(\n    M8 \{w \S+ l )(\S+)} {\1-\2}]}
        fingers_zero {return [list {(\n    M13 \{[^\}]* ng )\d+} {\10}]}
        fingers_fraction {return [list {(\n    M14 \{[^\}]* ng )\d+} {\11.5}]}
        cap_fingers {return [list {(\n    CC \{[^\}]*)\}} "\\1 ng 1\}"]}
        left_out {return [list {\n    M9 \{[^\}]*\}} ""]}
        given_twice {return [list {(\n    M4 \{[^\}]*\})} {\1\1}]}
    }
    error "no edit named $name"
}

# Run the writer on the committed sizes with one edit and match its message
proc failingCase {name pattern} {
    set sizes [editedCase design/sizes.tcl core_writer_$name.tcl {*}[sizesEdit $name]]
    lassign [failingRun $name $sizes] status output kept
    list $status [string match "*core_writer_$name.tcl: $pattern" $output] $kept
}

# Run the writer on a broken schematic and match its message
proc failingSource {name pattern replacement message} {
    set source [brokenSource $name $pattern $replacement]
    lassign [failingRun $name $::sizesFile $source] status output kept
    list $status [string match "*[file join $source bgr_core.sch]: $message" $output] $kept
}

# Write bgr_core with M4 resized, beside copies of the other cells for the netlister
puts "core_writer: writing bgr_core.sch with M4 at w 7.5e-6 l 3e-6 ng 3"
set changed [scratch core-m4]
foreach file [glob -directory [file join $root xschem] *.sch *.sym] {
    file copy $file $changed
}
set sizes [::gangmargin::readDictFile $sizesFile]
dict set sizes bgr_core M4 {w 7.5e-6 l 3e-6 ng 3}
writeText [file join $changed sizes.tcl] $sizes
lassign [run tclsh $gangmargin write-schematic -sizes [file join $changed sizes.tcl] -out $changed] changedStatus changedOutput
if {$changedStatus} {
    puts $changedOutput
}

# Netlist the written schematic
puts "core_writer: netlisting the resized bgr_core.sch"
lassign [netlist [file join $changed bgr_core.sch] [file join $changed spice]] netlistStatus netlistOutput
if {$netlistStatus} {
    puts $netlistOutput
}

test core-committed {the committed bgr_core.sch is what the writer makes from design/sizes.tcl} -body {
    set folder [scratch core-committed]
    lassign [run tclsh $gangmargin write-schematic -sizes $sizesFile -out $folder] status output
    list $status [expr {[readBytes [file join $folder bgr_core.sch]] eq [readBytes $committed]}]
} -result {0 1}

test core-last-line {the last line of write-schematic names all three schematics} -body {
    set folder [scratch core-last-line]
    lassign [run tclsh $gangmargin write-schematic -sizes $sizesFile -out $folder] status output
    set last [lindex [split [string trimright $output \n] \n] end]
    list $status [string match "gangmargin: wrote *hbt_array.sch *res_array.sch *bgr_core.sch" $last]
} -result {0 1}

test core-source-default {the writer finds the committed bgr_core.sch from any working folder} -body {
    set folder [scratch core-elsewhere]
    set here [pwd]
    cd $folder
    try {
        lassign [run tclsh $gangmargin write-schematic -sizes $sizesFile -out $folder] status output
    } finally {
        cd $here
    }
    list $status [expr {[readBytes [file join $folder bgr_core.sch]] eq [readBytes $committed]}]
} -result {0 1}

test core-microns {sizes are written in microns, rounded to 1 nm, without trailing zeros} -body {
    lmap metres {10e-6 0.3e-6 2.5e-6 26e-6 9.9999999e-6 7.5e-6 0.35e-6 1.2344e-6 120e-6 1e-9} {
        ::gangmargin::microns $metres
    }
} -result {10u 0.3u 2.5u 26u 10u 7.5u 0.35u 1.234u 120u 0.001u}

test core-microns-sum {a length carrying a rounding error is written as the round figure} -body {
    ::gangmargin::microns [expr {0.1e-6 + 0.2e-6}]
} -result {0.3u}

test core-changed-written {a resized M4 lands in the written bgr_core.sch} -body {
    set line [lsearch -inline -regexp [split [readBytes [file join $changed bgr_core.sch]] \n] {name=M4 }]
    list $changedStatus [lmap word {w=7.5u l=3u ng=3} {expr {[string first " $word " $line] >= 0}}]
} -result {0 {1 1 1}}

test core-changed-one-line {resizing M4 changes one line, and only its w, l and ng} -body {
    set before [split [readBytes $committed] \n]
    set after [split [readBytes [file join $changed bgr_core.sch]] \n]
    set differ {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend differ $old $new
        }
    }
    lassign $differ old new
    set strip {(^|\s)(w|l|ng)=\S+}
    list [expr {[llength $before] == [llength $after]}] [expr {[llength $differ] / 2}] \
        [string match *name=M4* $new] [expr {[regsub -all $strip $old {}] eq [regsub -all $strip $new {}]}]
} -result {1 1 1 1}

test core-changed-netlist {the netlist of the written schematic carries the new M4} -body {
    set line [lsearch -inline -glob [split [readText [file join $changed spice bgr_core.spice]] \n] {XM4 *}]
    list $netlistStatus [lmap word {w=7.5u l=3u ng=3} {expr {$word in $line}}]
} -result {0 {1 1 1}}

test core-no-section {a sizes file without the bgr_core section fails and writes nothing} -body {
    failingCase no_section {missing key 'bgr_core'*}
} -result {1 1 1}

test core-not-drawn {an instance that the schematic does not hold fails, naming it and the schematic} -body {
    failingCase not_drawn {instance 'bgr_core.M16' is not in *bgr_core.sch*}
} -result {1 1 1}

test core-drawn-twice {an instance drawn twice fails, naming it and both lines} -body {
    failingSource drawn-twice {^(C \{sg13g2_pr/sg13_hv_nmos.sym\} .*\{name=M4 .*)$} "\\1\n\\1" \
        {instance 'M4' is in the schematic 2 times, on lines *}
} -result {1 1 1}

test core-unknown-key {a key that the section does not set fails, naming it} -body {
    failingCase unknown_key {key 'bgr_core.M5.m' is unknown*}
} -result {1 1 1}

test core-no-length {a MOS without its length fails, naming the key} -body {
    failingCase no_length {missing key 'bgr_core.M6.l'*}
} -result {1 1 1}

test core-width-microns {a width in microns instead of metres fails, naming the key} -body {
    failingCase width_microns {key 'bgr_core.M7.w' must be a plain number of metres*'10u'*}
} -result {1 1 1}

test core-length-negative {a length below zero fails, naming the key} -body {
    failingCase length_negative {key 'bgr_core.M8.l' must be a plain number of metres*'-5e-6'*}
} -result {1 1 1}

test core-fingers-zero {zero fingers fail, naming the key} -body {
    failingCase fingers_zero {key 'bgr_core.M13.ng' must be a whole number of 1 or more*}
} -result {1 1 1}

test core-fingers-fraction {a fraction of a finger fails, naming the key} -body {
    failingCase fingers_fraction {key 'bgr_core.M14.ng' must be a whole number of 1 or more*}
} -result {1 1 1}

test core-cap-fingers {a finger count for the MIM capacitor CC fails, naming the key} -body {
    failingCase cap_fingers {key 'bgr_core.CC.ng' is not allowed*}
} -result {1 1 1}

test core-left-out {a MOS of the schematic that the section leaves out fails, naming it} -body {
    failingCase left_out {missing instance 'bgr_core.M9'*}
} -result {1 1 1}

test core-given-twice {an instance given twice in the section fails, naming it} -body {
    failingCase given_twice {key 'bgr_core.M4' is given twice*}
} -result {1 1 1}

test core-braces-open {attribute braces that do not close fail, naming the line and the instance} -body {
    failingSource braces-open {^(C .*\{name=M7 .*)\}$} {\1} \
        {line * the braces of instance 'M7' do not close*}
} -result {1 1 1}

test core-braces-extra {a closing brace too many fails, naming the line and the instance} -body {
    failingSource braces-extra {^(C .*\{name=M10 .*\})$} "\\1\}" \
        {line * instance 'M10' has a closing brace without an opening one*}
} -result {1 1 1}

test core-braces-no-opening {attributes without their opening brace fail, naming the line and the instance} -body {
    failingSource braces-no-opening {^(C .*) \{(name=M11 .*)$} {\1 \2} \
        {line * instance 'M11' has a closing brace without an opening one*}
} -result {1 1 1}

test core-no-attribute {a MOS of the schematic without an ng attribute to set fails, naming it} -body {
    failingSource no-attribute {^(C .*\{name=M15 .*) ng=\d+(.*)$} {\1\2} \
        {line * instance 'M15' has no 'ng' attribute to set*}
} -result {1 1 1}

cleanupTests
