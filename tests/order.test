# Operating point in any device order
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach library {dictfile corners topology netlist oppoint schematic sizer order} {
    source [file join $::root gangmargin lib $library.tcl]
}

set gangmargin [file join $root gangmargin bin gangmargin]
set corners [file join $root design corners.tcl]
set topPath [file join $root design bgr_top.topology.tcl]
set topNetlist [file join $root build netlist bgr_top.spice]

# The eleven corners whose op of bgr_top took longest in its own order in make shuffles at c330812
# (doc/reports/shuffles.md), and tt_bcs_wcs_3v6_125, where the core once found no op in its drawn order
set orderCorners {ss_wcs_wcs_3v6_125 sf_typ_wcs_3v0_125 tt_bcs_wcs_3v6_27 ff_typ_typ_3v0_27 fs_bcs_typ_3v0_m40 sf_wcs_typ_3v6_125
    ff_wcs_bcs_3v0_125 ff_typ_bcs_3v6_27 ff_wcs_wcs_3v6_125 tt_wcs_wcs_3v6_m40 ss_bcs_bcs_3v6_m40 tt_bcs_wcs_3v6_125}

puts "order: building the bgr_top netlist with make"
lassign [run make -C $root build/netlist/bgr_top.spice] buildStatus buildOutput
if {$buildStatus} {
    puts $buildOutput
}

# Element cards of every subcircuit of netlist text, sorted, with their continuation lines
proc cardsOf {text} {
    set cards {}
    set subckt ""
    foreach line [split $text \n] {
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt"} {
            set subckt [lindex $line 1]
        } elseif {$word eq ".ends"} {
            set subckt ""
        } elseif {$subckt ne "" && $word ne "" && [string index $word 0] ni {* .}} {
            if {$word eq "+"} {
                dict lappend cards $subckt "[lindex [dict get $cards $subckt] end] / $line"
                dict set cards $subckt [lreplace [dict get $cards $subckt] end-1 end-1]
            } else {
                dict lappend cards $subckt $line
            }
        }
    }
    return [dict map {subckt lines} $cards {lsort $lines}]
}

set smallNetlist ".subckt a x y\n*.PININFO x:B y:B\nr1 x y 1\nr2 x y 2\n+ b=1\nr3 x y 3\nr4 y x 4\nr5 x 0 5\n.ends\n"

puts "order: shuffling a netlist"

test shuffle-keeps-cards {a shuffle keeps every card of every subcircuit, each with its continuation line} -body {
    set shuffled [::gangmargin::shuffleNetlist $smallNetlist 1]
    list [expr {[cardsOf $shuffled] eq [cardsOf $smallNetlist]}] [regexp {\nr2 x y 2\n\+ b=1\n} $shuffled]
} -result {1 1}

test shuffle-other-lines-first {comments of a subcircuit stay ahead of its cards, and .subckt and .ends in place} -body {
    set lines [split [::gangmargin::shuffleNetlist $smallNetlist 3] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines end-1]
} -result {{.subckt a x y} {*.PININFO x:B y:B} .ends}

test shuffle-seeded {the same seed gives the same order, and seeds 1, 2 and 3 give three orders other than the own} -body {
    set orders [lmap seed {1 2 3} {::gangmargin::shuffleNetlist $smallNetlist $seed}]
    list [expr {[::gangmargin::shuffleNetlist $smallNetlist 2] eq [lindex $orders 1]}] \
        [llength [lsort -unique [concat $orders [list [string trimright $smallNetlist \n]]]]]
} -result {1 4}

test shuffle-bad-seed {a seed that is no whole number from 1 to 2147483646 fails} -body {
    lmap seed {0 2147483647 1.5 x} {catch {::gangmargin::shuffleNetlist $smallNetlist $seed}}
} -result {1 1 1 1}

test shuffle-lone-ends {an .ends without its .subckt fails} -body {
    ::gangmargin::shuffleNetlist "r1 x y 1\n.ends\n" 1
} -returnCodes error -result {line 2: .ends without .subckt}

test shuffle-no-ends {a subcircuit without its .ends fails} -body {
    ::gangmargin::shuffleNetlist ".subckt a x y\nr1 x y 1\n" 1
} -returnCodes error -result {subcircuit without its .ends}

test shuffle-lone-continuation {a continuation line before any card of its subcircuit fails} -body {
    ::gangmargin::shuffleNetlist ".subckt a x y\n+ b=1\nr1 x y 1\n.ends\n" 1
} -returnCodes error -result {line 2: continuation line with no element card before it}

test shuffle-block {a shuffle of bgr_top keeps the cards of all six subcircuits and moves those of bgr_core} -body {
    set text [readText $topNetlist]
    set shuffled [::gangmargin::shuffleNetlist $text 1]
    set before [dict get [cardsOf $text] bgr_core]
    list [dict size [cardsOf $shuffled]] [expr {[cardsOf $shuffled] eq [cardsOf $text]}] \
        [expr {[regexp -all -inline {\nXM\w+} $shuffled] ne [regexp -all -inline {\nXM\w+} $text]}]
} -result {6 1 1}

puts "order: holding a shuffle to the own order"

# Result of one rail with VREF and the margins of two devices, in mV
proc orderResult {vref margin1 margin2 {rail 1.08}} {
    set records [list [dict create kind mos path xcore.xm1 margin $margin1] [dict create kind mos path xcore.xm4 margin $margin2] \
        [dict create kind hbt path xcore.x1.xq1]]
    return [dict create rail $rail nets [dict create VREF $vref] records $records]
}

test difference-largest {the largest difference wins, in either device order} -body {
    set reference [list [orderResult 1.185 372.0 160.0]]
    lmap shuffled [list [orderResult 1.185 372.05 160.12] [orderResult 1.185 372.12 160.05]] {
        set difference [::gangmargin::orderDifference $reference [list $shuffled]]
        list [format %.4f [dict get $difference mv]] [dict get $difference what]
    }
} -result {{0.1200 {margin of xcore.xm4 at the 1.08 V rail}} {0.1200 {margin of xcore.xm1 at the 1.08 V rail}}}

test difference-net-and-rail {a started net counts, in mV, on the rail where it differs} -body {
    set reference [list [orderResult 1.185 372.0 160.0] [orderResult 1.186 372.0 160.0 1.32]]
    set difference [::gangmargin::orderDifference $reference [list [orderResult 1.185 372.0 160.0] [orderResult 1.1862 372.0 160.0 1.32]]]
    list [format %.4f [dict get $difference mv]] [dict get $difference what]
} -result {0.2000 {VREF at the 1.32 V rail}}

test difference-limit {a shuffle 0.099 mV off holds and one 0.101 mV off is another state} -body {
    lmap mv {0.099 0.101} {::gangmargin::sameState [dict create mv $mv what VREF]}
} -result {1 0}

test difference-rail-count {a shuffle with another count of rails fails} -body {
    ::gangmargin::orderDifference [list [orderResult 1.185 372.0 160.0]] {}
} -returnCodes error -result {0 load rails against 1 in the drawn order}

test difference-missing-device {a device that the shuffle lacks fails, and is named} -body {
    set shuffled [orderResult 1.185 372.0 160.0]
    dict set shuffled records [lrange [dict get $shuffled records] 1 end]
    ::gangmargin::orderDifference [list [orderResult 1.185 372.0 160.0]] [list $shuffled]
} -returnCodes error -result {no device xcore.xm1}

puts "order: nodesets"

# Topology of a small cell and its sizes file with a nodeset section, written beside each other
proc nodesetCase {name section} {
    set folder [scratch order-nodeset-$name]
    writeText [file join $folder topology.tcl] [string map {"cell pair\n" "cell pair\nsizes sizes.tcl\n"} \
        [readText [file join $::root tests cases topology_small.tcl]]]
    writeText [file join $folder sizes.tcl] "pair \{\}\n$section\n"
    return [file join $folder topology.tcl]
}

test nodeset-read {a nodeset section reads as each net with its rail and volts} -body {
    dict get [::gangmargin::readTopology [nodesetCase good "nodeset {OUT {VDD -0.8}}"]] nodeset
} -result {OUT {VDD -0.8}}

foreach {name section expected} {
    rail {nodeset {OUT {VDDA -0.8}}} {*sizes.tcl: key 'nodeset.OUT' holds 'VDDA -0.8', which is not a rail of pair (VDD or VSS) and the volts from it}
    volts {nodeset {OUT {VDD low}}} {*sizes.tcl: key 'nodeset.OUT' holds 'VDD low', which is not a rail of pair (VDD or VSS) and the volts from it}
    short {nodeset {OUT VDD}} {*sizes.tcl: key 'nodeset.OUT' holds 'VDD', which is not a rail of pair (VDD or VSS) and the volts from it}
    on_rail {nodeset {VSS {VDD -3.3}}} {*sizes.tcl: key 'nodeset.VSS' names a rail of pair, which its source sets}
    unknown {nodeset {PB {VDD -0.8}}} {*sizes.tcl: key 'nodeset.PB' names a net that no device of pair touches}
    missing {} {*sizes.tcl: missing key 'nodeset', which *topology.tcl takes its nodeset from; run gangmargin size}
    garbled "nodeset \{OUT \{VDD -0.8\}" {*sizes.tcl: not a Tcl dict (unbalanced braces or quotes)}
} {
    test nodeset-bad-$name "a nodeset section that is $name fails, naming the file and key" -body {
        catch {::gangmargin::readTopology [nodesetCase $name $section]} message
        set message
    } -match glob -result $expected
}

test nodeset-no-sizes-file {a sizes file that is not there fails, naming it} -body {
    set path [nodesetCase absent "nodeset {OUT {VDD -0.8}}"]
    file delete [file join [file dirname $path] sizes.tcl]
    catch {::gangmargin::readTopology $path} message
    string match "*sizes.tcl: file not found or not readable" $message
} -result 1

test nodeset-cards {a net on the supply follows the parameter vdd, a net on ground is a voltage, and a port is its bench node} -body {
    set topology [dict create cell top ports {VDD supply VSS ground VREF output} \
        nodeset {xcore.PB {VDD -1.0939} VREF {VSS 1.1863} xdist.NG {VSS 0.6125}}]
    ::gangmargin::nodesetLines $topology
} -result {{.nodeset v(xdut.xcore.pb)={vdd-1.0939}} {.nodeset v(vref)=1.1863} {.nodeset v(xdut.xdist.ng)=0.6125}}

test nodeset-block {bgr_top takes the nodesets of both parts, each net under its instance, every one on the supply} -body {
    set nodeset [dict get [::gangmargin::readTopology $topPath] nodeset]
    list [lsort [dict keys $nodeset]] [lsort -unique [lmap {net entry} $nodeset {lindex $entry 0}]]
} -result {{xcore.N1 xcore.N2 xcore.N3 xcore.PB xcore.PC xcore.PL xdist.OD xdist.PD} VDD}

test nodeset-part-port {a part's nodeset on a port takes the top net that the port joins, and the top's rail} -body {
    ::gangmargin::placedNodeset {OUT {VDD -0.8} NR {VSS 0.77}} xmirror {VDD VDDA VSS VSS OUT IOUT0}
} -result {IOUT0 {VDDA -0.8} xmirror.NR {VSS 0.77}}

test nodeset-two-parts {two parts that both set one top net fail, naming both} -body {
    set folder [scratch order-nodeset-two]
    foreach part {first second} {
        writeText [file join $folder $part.tcl] [string map {"cell pair\n" "cell pair\nsizes sizes.tcl\n"} \
            [readText [file join $::root tests cases topology_small.tcl]]]
    }
    writeText [file join $folder sizes.tcl] "pair \{\}\nnodeset {OUT {VDD -0.8}}\n"
    writeText [file join $folder top.tcl] "cell top\nports {VDD supply VSS ground OUT output}\nparts {\n    xa {topology first.tcl nets {VDD VDD VSS VSS OUT OUT}}\n    xb {topology second.tcl nets {VDD VDD VSS VSS OUT OUT}}\n}\n"
    catch {::gangmargin::readTopology [file join $folder top.tcl]} message
    string match "*top.tcl: net OUT takes a nodeset from both xa and xb" $message
} -result 1

test nodeset-net-not-in-netlist {a nodeset net that the netlist lacks stops the reader before any run, naming it} -body {
    set topology [::gangmargin::readTopology $topPath]
    dict set topology nodeset xcore.PBX {VDD -1.09}
    set out [scratch order-nodeset-lacking]
    catch {::gangmargin::measure $topology $topNetlist [list tt [::gangmargin::cornerHeader \
        [lindex [::gangmargin::matchCorners $corners tt_typ_typ_3v3_27] 0]]] $out 1} message
    list [string match "*bgr_top.spice: no net xcore.PBX for the nodeset of bgr_top" $message] [glob -nocomplain -directory $out *]
} -result {1 {}}

test saved-net-not-in-netlist {a saved net that the netlist lacks stops the reader before any run, naming it} -body {
    set topology [::gangmargin::readTopology $topPath]
    set out [scratch order-saved-lacking]
    catch {::gangmargin::measure $topology $topNetlist [list tt [::gangmargin::cornerHeader \
        [lindex [::gangmargin::matchCorners $corners tt_typ_typ_3v3_27] 0]]] $out 1 {xcore.NOSUCH}} message
    list [string match "*bgr_top.spice: no net xcore.NOSUCH for the saved nodes" $message] [glob -nocomplain -directory $out *]
} -result {1 {}}

test nodeset-log {ngspice's warning of a nodeset on a node it lacks fails the run} -body {
    ::gangmargin::checkLog "" "Warning : Nodeset on non-existent node - xdut.xcore.pbx, ignored\n" 0
} -returnCodes error -result {ngspice has no node xdut.xcore.pbx for its nodeset, so the run started from zero}

test nodeset-against-op {every nodeset net of bgr_top lies within 50 mV of the op at tt, and a net on the supply moves with it} -body {
    set topology [::gangmargin::readTopology $topPath]
    set nets [dict keys [dict get $topology nodeset]]
    set worst {0.0 none}
    foreach vdd {3.3 3.6} {
        set corner [dict create name tt mos tt hbt typ res typ cap typ lvmos tt vdd $vdd temp 27]
        set measured [::gangmargin::measure $topology $topNetlist [list tt [::gangmargin::cornerHeader $corner]] \
            [scratch order-nodeset-op-[string map {. v} $vdd]] 1 $nets]
        set voltages [dict get [lindex [dict get $measured results] 0] voltages]
        dict for {net entry} [dict get $topology nodeset] {
            lassign $entry rail volts
            set hand [expr {$rail eq "VDD" ? $vdd + $volts : $volts}]
            set error [expr {abs($hand - [dict get $voltages $net])}]
            if {$error > [lindex $worst 0]} {
                set worst [list $error "$net at $vdd V"]
            }
        }
    }
    puts "order: largest nodeset error [format %.1f [expr {1e3 * [lindex $worst 0]}]] mV, [lindex $worst 1]"
    expr {[lindex $worst 0] < 0.05}
} -result 1

puts "order: bgr_top in its own order and in five shuffles at [llength $orderCorners] corners, on both ends of the rail"

test order-corners {the fixed corners are twelve corners of the tool's set, tt_bcs_wcs_3v6_125 among them} -body {
    set names [lmap entry [::gangmargin::matchCorners $corners *] {dict get $entry name}]
    list [llength [lsort -unique $orderCorners]] [llength [lmap name $orderCorners {expr {$name in $names ? $name : [continue]}}]] \
        [expr {"tt_bcs_wcs_3v6_125" in $orderCorners}]
} -result {12 12 1}

test order-block {bgr_top finds one op at every fixed corner on both rails in its own order and in five shuffles, with the same margins within 0.1 mV} -body {
    set topology [::gangmargin::readTopology $topPath]
    dict set topology loads rail {1.08 1.32}
    set runs [::gangmargin::cornerRuns [::gangmargin::matchCorners $corners $orderCorners]]
    set out [scratch order-block]
    set checked [::gangmargin::orderRuns $topology $topNetlist $runs {1 2 3 4 5} $out [::gangmargin::coreCount]]
    set report [::gangmargin::writeOrderReport $checked $topology $topNetlist {1 2 3 4 5} $out [llength $orderCorners]]
    puts [readText $report]
    dict get $checked failures
} -result {}

cleanupTests
