# Second circuit: a cascoded NMOS mirror sized and read with no name of the core
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach library {dictfile corners topology netlist oppoint ekv stacks spec schematic sizer} {
    source [file join $::root gangmargin lib $library.tcl]
}

set gangmargin [file join $root gangmargin bin gangmargin]
set caseFolder [file join $root tests cases cascode_mirror]
set mirrorTopology [file join $caseFolder topology.tcl]
set mirrorSpec [file join $caseFolder spec.tcl]
set mirrorCorners {tt_typ_typ_3v3_27 ss_bcs_bcs_3v0_125}

# Size the mirror once per test run, into a folder of its own, and give the folder and the output
proc mirrorRun {} {
    if {[info exists ::mirrorResult]} {
        return $::mirrorResult
    }
    set folder [scratch mirror-size]
    file copy [file join $::caseFolder cascode_mirror.sch] $folder
    puts "mirror: sizing the mirror at $::mirrorCorners"
    lassign [run tclsh $::gangmargin size -spec $::mirrorSpec -topology $::mirrorTopology -corner $::mirrorCorners \
        -sizes [file join $folder sizes.tcl] -schematics $folder -out [file join $folder run] -jobs 2] status output
    set ::mirrorResult [list $folder $status $output]
    return $::mirrorResult
}

# Rows of a CSV file as dicts keyed by its header
proc csvRows {path} {
    set lines [split [string trim [readText $path]] \n]
    set header [split [lindex $lines 0] ,]
    return [lmap line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "$path: '$line' has [llength $fields] fields, not [llength $header]"
        }
        set row {}
        foreach key $header value $fields {
            dict set row $key $value
        }
        set row
    }]
}

puts "mirror: sizing"

test mirror-size {the mirror is sized at two corners with no miss} -body {
    lassign [mirrorRun] folder status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {size_misses = 0}}

test mirror-sizes-file {the sizes file holds the mirror's own section and a nodeset of OUT, the one net on the supply, and no array} -body {
    lassign [mirrorRun] folder
    set sizes [::gangmargin::readDictFile [file join $folder sizes.tcl]]
    list [dict keys $sizes] [dict keys [dict get $sizes cascode_mirror]] [dict keys [dict get $sizes nodeset]] \
        [lindex [dict get $sizes nodeset OUT] 0]
} -result {{cascode_mirror nodeset} {M1 M2 MC1 MC2 MP} OUT VDD}

test mirror-schematic {the sized schematic carries the written widths} -body {
    lassign [mirrorRun] folder
    set sizes [::gangmargin::readDictFile [file join $folder sizes.tcl]]
    set width [::gangmargin::microns [dict get $sizes cascode_mirror MC2 w]]
    regexp "name=MC2 l=5u w=$width ng=\\d+ " [readText [file join $folder cascode_mirror.sch]]
} -result 1

test mirror-stacks {every checked stack at both corners keeps a spare, hand and simulated; the stacks under the driven input are not checked} -body {
    lassign [mirrorRun] folder
    set found {}
    foreach row [csvRows [file join $folder run stacks.csv]] {
        set label "[dict get $row corner] [dict get $row top]-[dict get $row bottom]"
        lappend found "$label [dict get $row checked]"
        if {![dict get $row checked]} {
            continue
        }
        if {[dict get $row spare_hand] <= 0 || [dict get $row spare_sim] <= 0} {
            error "$label has no spare"
        }
    }
    lsort $found
} -result {{ss_bcs_bcs_3v0_125 IREF-NR 0} {ss_bcs_bcs_3v0_125 NO-VSS 1} {ss_bcs_bcs_3v0_125 NR-VSS 0} {ss_bcs_bcs_3v0_125 OUT-NO 1} {ss_bcs_bcs_3v0_125 VDD-OUT 0} {tt_typ_typ_3v3_27 IREF-NR 0} {tt_typ_typ_3v3_27 NO-VSS 1} {tt_typ_typ_3v3_27 NR-VSS 0} {tt_typ_typ_3v3_27 OUT-NO 1} {tt_typ_typ_3v3_27 VDD-OUT 0}}

test mirror-driven-node {the hand voltage of the driven input is within 15 % of the simulated one at both corners} -body {
    lassign [mirrorRun] folder
    lmap row [csvRows [file join $folder run stacks.csv]] {
        if {[dict get $row top] ne "IREF"} {
            continue
        }
        expr {abs([dict get $row top_hand] - [dict get $row top_sim]) < 0.15 * [dict get $row top_sim]}
    }
} -result {1 1}

test mirror-driven-second-run {the simulated IREF at tt agrees with a deck of the two diodes written here} -body {
    # Stack MC1 on M1, each diode-connected at their sized W and L, and force 10 uA into the top
    lassign [mirrorRun] folder
    set sizes [dict get [::gangmargin::readDictFile [file join $folder sizes.tcl]] cascode_mirror]
    set reported {}
    foreach row [csvRows [file join $folder run stacks.csv]] {
        if {[dict get $row corner] eq "tt_typ_typ_3v3_27" && [dict get $row top] eq "IREF"} {
            set reported [dict get $row top_sim]
        }
    }
    set deckFolder [scratch mirror-iref]
    set cards {}
    foreach {name drain source} {MC1 top mid M1 mid 0} {
        set size [dict get $sizes $name]
        lappend cards "x$name $drain $drain $source 0 sg13_hv_nmos w=[dict get $size w] l=[dict get $size l] ng=[dict get $size ng]"
    }
    set tt [lindex [::gangmargin::matchCorners [file join $root design corners.tcl] tt_typ_typ_3v3_27] 0]
    set deck [list "* two stacked diodes at 10 uA" [::gangmargin::cornerHeader $tt] "iref 0 top 10e-6" {*}$cards \
        ".control" "op" "print v(top)" ".endc" ".end"]
    writeText [file join $deckFolder deck.sp] [join $deck \n]\n
    file copy -force [file join $kit libs.tech ngspice .spiceinit] $deckFolder
    lassign [run sh -c "cd $deckFolder && ngspice -b deck.sp"] status output
    if {![regexp {v\(top\) = (\S+)} $output -> second]} {
        error "the second deck printed no v(top): $output"
    }
    expr {abs($second - $reported) < 1e-4 ? "agree" : "second run $second V, reported $reported V"}
} -result agree

puts "mirror: margins"

test mirror-margins {the margins of the sized mirror are read at both corners} -body {
    lassign [mirrorRun] folder
    set out [scratch mirror-margins]
    lassign [run tclsh $gangmargin margins -topology $mirrorTopology -netlist [file join $folder run netlist cascode_mirror.spice] \
        -corner $mirrorCorners -out $out -jobs 2] status output
    set table [csvRows [file join $out margin_table.csv]]
    list $status [regexp {(?n)^min_margin_mv = \d+\.\d\d$} $output] [lmap row $table {dict get $row device}] \
        [lsort [lrange [split [lindex [split [readText [file join $out margin_table.csv]] \n] 0] ,] 1 end]]
} -result {0 1 {M1 M2 MC1 MC2 MP} {ss_bcs_bcs_3v0_125 tt_typ_typ_3v3_27}}

test mirror-margins-supply {the supply current is the forced reference and its copy, 20 uA} -body {
    set out [file join $root build tests mirror-margins]
    set rows [lmap line [split [readText [file join $out margins.md]] \n] {
        expr {[regexp {^\| (tt_typ_typ_3v3_27|ss_bcs_bcs_3v0_125) \|} $line] ? [string trim [lindex [split $line |] end-1]] : [continue]}
    }]
    lmap current $rows {expr {abs($current - 20.0) < 0.2}}
} -result {1 1}

puts "mirror: refusals"

# Turn the \n of each replacement into a line break, leaving the patterns to the regular expression
proc newlines {edits} {
    return [concat {*}[lmap {pattern replacement} $edits {list $pattern [string map {\\n \n} $replacement]}]]
}

test mirror-device-missing {a netlist without a device of the topology fails, naming the key and the topology file} -body {
    lassign [mirrorRun] folder
    set out [scratch mirror-missing]
    set text [regsub -line {^XMC2 .*$} [readText [file join $folder run netlist cascode_mirror.spice]] {}]
    writeText [file join $out cascode_mirror.spice] $text
    lassign [run tclsh $gangmargin margins -topology $mirrorTopology -netlist [file join $out cascode_mirror.spice] \
        -corner tt_typ_typ_3v3_27 -out $out] status output
    list $status [string match "*matches key 'devices.MC2' of *cascode_mirror/topology.tcl *" $output]
} -result {1 1}

foreach {name about edits expected} {
    no_drive {an input port without a drive} {{\n    IREF \{current 10e-6\}} {}}
        {*topology.tcl: key 'drives' has no source for input port 'IREF'}
    drive_output {a current drive on an output} {{(\n    IREF \{current 10e-6\})} {\1\n    OUT {current 1e-5}}}
        {*topology.tcl: key 'drives.OUT' drives output port OUT with a current, where an output takes a voltage alone}
    drive_internal {a drive on a net that is no port} {{(\n    IREF \{current 10e-6\})} {\1\n    NR {voltage 0.5}}}
        {*topology.tcl: key 'drives.NR' drives a net that is not an input or output port}
    drive_garbled {a drive that is no source} {{IREF \{current 10e-6\}} {IREF {current ten}}}
        {*topology.tcl: key 'drives.IREF' holds 'current ten', which is not {voltage V} or {current A}}
    drive_negative {a current drive of no current} {{IREF \{current 10e-6\}} {IREF {current -1e-6}}}
        {*topology.tcl: key 'drives.IREF' must give a current above 0 A, not -1e-6}
    undriven_top {a branch from a port that nothing drives} {{\n    IREF \{current 10e-6\}} {} {IREF input} {IREF output}}
        {*topology.tcl: branch 'reference': first device MC1 does not touch the supply VDD or a driven port}
    bandgap_missing {a bandgap role that names no device of the topology} {{(\nbranches \{)} "\nbandgap {pair {Q1 Q2} ptat R1 lift RC output R2 multiplier {R3A R3B}}\n\\1"}
        {*topology.tcl: key 'bandgap.pair' names 'Q1', which is not a hbt of the topology}
} {
    test mirror-topology-$name "$about is refused with the file and key" -body {
        set path [editedCase tests/cases/cascode_mirror/topology.tcl topology.tcl {*}[newlines $edits]]
        catch {::gangmargin::readTopology $path} message
        set message
    } -match glob -result $expected
}

foreach {name about edits expected} {
    unknown_device {a device the topology does not hold} {{(\n    MP \{ic 20 l 2e-6\})} {\1\n    MX {ic 20 l 2e-6}}}
        {*spec.tcl: key 'devices.MX' is not a MOS device of the topology}
    unknown_group {a group the topology does not hold} {{(\n    cascode \{ic 10 l 5e-6\})} {\1\n    pair {ic 2 l 5e-6}}}
        {*spec.tcl: key 'groups.pair' is not a MOS group of the topology}
    bandgap_key {a key that only a bandgap takes} {{(\ncurrent 10e-6)} {\1\nvref 1.2}}
        {*spec.tcl: key 'vref' is for a bandgap core, and the topology of cascode_mirror names no bandgap roles}
    unsized {a device that nothing sizes} {{\n    MP \{ic 20 l 2e-6\}} {}}
        {*spec.tcl: MOS device MP of the topology is sized nowhere (groups, devices or fixed)}
} {
    test mirror-spec-$name "$about is refused with the file and key" -body {
        set path [editedCase tests/cases/cascode_mirror/spec.tcl spec.tcl {*}[newlines $edits]]
        catch {::gangmargin::readSpec $path [::gangmargin::readTopology $mirrorTopology]} message
        set message
    } -match glob -result $expected
}

cleanupTests
