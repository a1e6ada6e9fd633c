# Op-point reader runs
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach library {dictfile corners topology netlist oppoint} {
    source [file join $::root gangmargin lib $library.tcl]
}

set gangmargin [file join $root gangmargin bin gangmargin]
set cases [file join $root tests cases]

# Build the core netlist through the flow
puts "oppoint: building the bgr_core and bgr_top netlists with make"
lassign [run make -C $root build/netlist/bgr_core.spice build/netlist/bgr_top.spice] buildStatus buildOutput
if {$buildStatus} {
    puts $buildOutput
}
set coreNetlist [file join $root build netlist bgr_core.spice]

# Last line of a command's output
proc lastLine {output} {
    return [lindex [split [string trimright $output \n] \n] end]
}

# Corner dict at tt and the given supply
proc ttCorner {vdd} {
    return [dict create name tt mos tt hbt typ res typ cap typ lvmos tt vdd $vdd temp 27]
}

puts "oppoint: pinning the output names of the installed models"

test name-pins {every output name the reader asks of PSP and VBIC exists in the installed models} -body {
    set topology {
        cell name_pins
        ports {VDD supply VSS ground}
        devices {
            MHN {role mirror model sg13_hv_nmos d HN g HN s VSS}
            MHP {role mirror model sg13_hv_pmos d HP g HP s VDD}
            MLN {role mirror model sg13_lv_nmos d LN g LN s VSS}
            MLP {role mirror model sg13_lv_pmos d LP g LP s VDD}
            Q1 {role hbt model npn13G2 c Q b Q e VSS}
        }
    }
    set folder [scratch name_pins]
    set measured [::gangmargin::measure $topology [file join $cases name_pins.spice] \
        [list tt [::gangmargin::cornerHeader [ttCorner 1.2]]] $folder 1]
    set names {}
    foreach record [dict get [lindex [dict get $measured results] 0] records] {
        set missing {}
        foreach quantity [expr {[dict get $record kind] eq "mos" ? "vds vgs vdss vth ids gm gds" : "ic vbe vbc vce"}] {
            if {![dict exists $record $quantity] || ![string is double -strict [dict get $record $quantity]]} {
                lappend missing $quantity
            }
        }
        lappend names [dict get $record device] $missing
    }
    set names
} -result {MHN {} MHP {} MLN {} MLP {} Q1 {}}

# VBIC's vbe and vbc are taken inside the terminal resistances, so a diode-connected unit shows a few mV of vbc.
test name-pins-magnitudes {PSP gives a PMOS its vds and vgs as magnitudes, and VCE is vbe - vbc} -body {
    set records [dict get [lindex [dict get $measured results] 0] records]
    foreach record $records {
        set byDevice([dict get $record device]) $record
    }
    set pmos $byDevice(MHP)
    set hbt $byDevice(Q1)
    list [expr {[dict get $pmos vds] > 0 && [dict get $pmos vgs] > 0}] \
        [expr {abs([dict get $hbt vce] - ([dict get $hbt vbe] - [dict get $hbt vbc])) < 1e-12}] \
        [expr {abs([dict get $hbt vbc]) < 0.02 && [dict get $hbt vce] > 0.5}]
} -result {1 1 1}

test name-pins-missing-net {a printed net that the netlist lacks fails before any run, and the net and the netlist are named} -body {
    set folder [scratch name_pins_missing]
    set topology {cell name_pins ports {VDD supply VSS ground} devices {MHN {role mirror model sg13_hv_nmos d HN g HN s VSS}}}
    catch {::gangmargin::measure $topology [file join $cases name_pins.spice] \
        [list tt [::gangmargin::cornerHeader [ttCorner 1.2]]] $folder 1 {HN NONET}} message
    list [string map [list [file join $cases name_pins.spice] NETLIST] $message] [glob -nocomplain -directory $folder *]
} -result {{NETLIST: no net NONET for the saved nodes} {}}

puts "oppoint: a run without a DC solution"

test no-dc-solution {ngspice's transient fallback on a deck with no DC solution fails the run} -body {
    set folder [scratch no_dc_solution]
    file copy -force [file join $cases no_dc_solution.sp] $folder
    lassign [run sh -c "cd '$folder' && ngspice -b no_dc_solution.sp >out.txt 2>err.txt; echo \$?"] - code
    set output [readText [file join $folder out.txt]]
    set errors [readText [file join $folder err.txt]]
    list [catch {::gangmargin::checkLog $output $errors [string trim $code]} message] $message
} -match glob -result {1 {ngspice did not converge*}}

puts "oppoint: the first-cut core at tt"

test core-tt {the reader runs the core at tt and prints the worst margin last} -body {
    set folder [scratch core_tt]
    lassign [run tclsh $gangmargin margins -corner tt_typ_typ_3v3_27 -out $folder -jobs 1] status output
    puts $output
    list $status [regexp {^min_margin_mv = -?[0-9]+\.[0-9]{2}$} [lastLine $output]]
} -result {0 1}

test core-table {the margin table holds every MOS device of the topology} -body {
    set rows {}
    foreach line [lrange [split [string trim [readText [file join $folder margin_table.csv]]] \n] 1 end] {
        lappend rows [lindex [split $line ,] 0]
    }
    lsort $rows
} -result {M1 M10 M11 M12 M13 M14 M15 M1C M2 M2C M3 M3C M4 M5 M6 M7 M8 M9}

test core-hand-margin {the margin of M4 at tt agrees with the hand calculation from its printed vds and vdss} -body {
    set log [readText [file join $folder tt_typ_typ_3v3_27 ngspice.out]]
    regexp {xm4\.nsg13_hv_nmos\[vds\] = (\S+)} $log -> vds
    regexp {xm4\.nsg13_hv_nmos\[vdss\] = (\S+)} $log -> vdss
    set margin ""
    foreach line [split [readText [file join $folder margins.csv]] \n] {
        set fields [split $line ,]
        if {[lindex $fields 1] eq "M4"} {
            set margin [lindex $fields 11]
        }
    }
    # 1000 x (0.32302 - 0.16279) = 160.23 mV
    list [expr {abs($vds - 0.32302) < 0.001}] [expr {abs($vdss - 0.16279) < 0.001}] [expr {abs($margin - 160.23) < 0.5}]
} -result {1 1 1}

test core-supply-current {the supply current equals the sum of the currents of the PMOS devices on VDD} -body {
    set topology [::gangmargin::readTopology [file join $root design bgr.topology.tcl]]
    set measured [::gangmargin::measure $topology $coreNetlist \
        [list tt [::gangmargin::cornerHeader [ttCorner 3.3]]] [scratch core_current] 1]
    set result [lindex [dict get $measured results] 0]
    set sum 0.0
    foreach record [dict get $result records] {
        set name [dict get $record device]
        if {$name ne "" && [dict get $topology devices $name model] eq "sg13_hv_pmos"
                && [dict get $topology devices $name s] eq "VDD"} {
            set sum [expr {$sum + abs([dict get $record ids])}]
        }
    }
    set supply [dict get $result supply_current]
    list [expr {abs($supply - $sum) / $sum < 0.01}] [expr {$supply > 25e-6 && $supply < 35e-6}]
} -result {1 1}

test core-header {given a header, the reader runs that one corner as a signoff bench does} -body {
    set folder [scratch core_header]
    writeText [file join $folder header.spice] [::gangmargin::cornerHeader [ttCorner 3.3]]
    lassign [run env SIGNOFF_CORNER=tt SIGNOFF_DIR=$folder tclsh $gangmargin margins \
        -netlist $coreNetlist -header [file join $folder header.spice] -jobs 1] status output
    list $status [lastLine $output] [file exists [file join $folder tt ngspice.out]]
} -match glob -result {0 {min_margin_mv = 160.2*} 1}

puts "oppoint: bgr_top at tt with both load rails in one run, against a run of each rail"

test rails-one-run {each rail of one run with two rails agrees with a run of that rail alone within 0.05 mV} -body {
    set topology [::gangmargin::readTopology [file join $root design bgr_top.topology.tcl]]
    set netlist [file join $root build netlist bgr_top.spice]
    set runs [list tt [::gangmargin::cornerHeader [ttCorner 3.3]]]
    dict set topology loads rail {1.08 1.32}
    set both [dict get [::gangmargin::measure $topology $netlist $runs [scratch rails_both] 1] results]
    set worst 0.0
    foreach rail {1.08 1.32} result $both {
        dict set topology loads rail [list $rail]
        set alone [lindex [dict get [::gangmargin::measure $topology $netlist $runs [scratch rails_[string map {. v} $rail]] 1] results] 0]
        set margins {}
        foreach record [dict get $alone records] {
            if {[dict get $record kind] eq "mos"} {
                dict set margins [dict get $record path] [dict get $record margin]
            }
        }
        foreach record [dict get $result records] {
            if {[dict get $record kind] eq "mos"} {
                set worst [expr {max($worst, abs([dict get $record margin] - [dict get $margins [dict get $record path]]))}]
            }
        }
        set worst [expr {max($worst, 1e3 * abs([dict get $result nets VREF] - [dict get $alone nets VREF]))}]
        lappend rails [dict get $result rail]
    }
    puts "oppoint: largest difference between the two-rail run and the runs of one rail [format %.4f $worst] mV"
    list $rails [expr {$worst < 0.05}]
} -result {{1.08 1.32} 1}

puts "oppoint: runs side by side"

test runs-beside-long {with two runs at a time, four short runs all end while one long run is still going} -body {
    set folder [scratch runs_beside]
    set short "* short run\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    set long "* long run\nV1 a 0 PULSE(0 1 0 1n 1n 1u 2u)\nR1 a b 1k\nC1 b 0 1n\n.control\ntran 1n 0.5m\n.endc\n.end\n"
    set decks [list long $long]
    foreach index {1 2 3 4} {
        lappend decks short$index $short
    }
    set runs [dict get [::gangmargin::runCornerDecks $decks $folder 2] runs]
    set end [lmap {name run} $runs {expr {[dict get $run started] + 1000.0 * [dict get $run seconds]}}]
    set longEnd [lindex $end 0]
    list [lmap {name run} $runs {dict get $run status}] [llength [lmap time [lrange $end 1 end] {expr {$time < $longEnd ? 1 : [continue]}}]]
} -result {{0 0 0 0 0} 4}

test runs-count {a batch of 25 runs prints its count at each tenth, with the runs that failed so far} -body {
    set good "* good run\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    set bad "* run with an error\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = v(nonode)\n.endc\n.end\n"
    set decks {}
    for {set index 1} {$index <= 25} {incr index} {
        lappend decks run$index [expr {$index % 5 ? $good : $bad}]
    }
    ::gangmargin::runCornerDecks $decks [scratch runs_count] 1 count
    return
} -output {count: 3 of 25 corners, 0 failed so far
count: 5 of 25 corners, 1 failed so far
count: 8 of 25 corners, 1 failed so far
count: 10 of 25 corners, 2 failed so far
count: 13 of 25 corners, 2 failed so far
count: 15 of 25 corners, 3 failed so far
count: 18 of 25 corners, 3 failed so far
count: 20 of 25 corners, 4 failed so far
count: 23 of 25 corners, 4 failed so far
count: 25 of 25 corners, 5 failed so far
}

test runs-count-short {a batch of 20 runs or fewer prints no count} -body {
    set good "* good run\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    set decks {}
    for {set index 1} {$index <= 20} {incr index} {
        lappend decks run$index $good
    }
    ::gangmargin::runCornerDecks $decks [scratch runs_count_short] 2 count
    return
} -output {}

puts "oppoint: a second attempt where the first finds no DC solution"

# Reader's runs with the first batch of runs replaced by runs whose logs show failed stepping, as ngspice
# writes them where it finds no DC solution
#   batches: how many batches, from the first, fail so
proc withFailedFirstRuns {script {batches 1}} {
    rename ::gangmargin::runCornerDecks ::gangmargin::realRunCornerDecks
    set ::failingBatches $batches
    proc ::gangmargin::runCornerDecks {decks outDir jobs {label ""}} {
        set ran [::gangmargin::realRunCornerDecks $decks $outDir $jobs $label]
        if {$::failingBatches > 0} {
            incr ::failingBatches -1
            dict for {name run} [dict get $ran runs] {
                writeText [file join [dict get $run folder] ngspice.err] "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nError: The operating point could not be simulated successfully.\n"
                dict set ran runs $name status 1
            }
        }
        return $ran
    }
    set status [catch {uplevel 1 $script} result]
    rename ::gangmargin::runCornerDecks {}
    rename ::gangmargin::realRunCornerDecks ::gangmargin::runCornerDecks
    return -code $status $result
}

test second-attempt {a corner whose first op, at gminfactor=3, finds no DC solution runs again with ngspice's default gmin steps in a folder of its own} -body {
    set topology [::gangmargin::readTopology [file join $root design bgr.topology.tcl]]
    set folder [scratch second_attempt]
    set measured [withFailedFirstRuns {
        ::gangmargin::measure $topology $coreNetlist [list tt [::gangmargin::cornerHeader [ttCorner 3.3]]] $folder 1
    }]
    set outcome [dict get $measured outcomes tt]
    list [dict get $measured retried] [dict get $outcome attempt] [file tail [dict get $outcome folder]] [dict get $measured runs] \
        [llength [dict get $measured results]] [lsearch -inline [split [readText [file join $folder tt deck.sp]] \n] {.option noopiter*}] \
        [lsearch -inline [split [readText [file join $folder tt.2 deck.sp]] \n] {.option noopiter*}]
} -result {tt 2 tt.2 2 1 {.option noopiter gminfactor=3} {.option noopiter}}

test second-attempt-fails {a corner whose second attempt finds no DC solution either fails, naming the corner and the log, and runs no third} -body {
    set topology [::gangmargin::readTopology [file join $root design bgr.topology.tcl]]
    set folder [scratch second_attempt_fails]
    catch {withFailedFirstRuns {
        ::gangmargin::measure $topology $coreNetlist [list tt [::gangmargin::cornerHeader [ttCorner 3.3]]] $folder 1
    } 2} message
    list [string match "tt: ngspice * (log in *second_attempt_fails/tt.2)" $message] [lsort [glob -tails -directory $folder *]]
} -result {1 {tt tt.2}}

test second-attempt-other-failure {a run that fails for another reason than failed stepping does not run again} -body {
    set topology [::gangmargin::readTopology [file join $root design bgr.topology.tcl]]
    dict set topology started VREF {2.0 3.0}
    set folder [scratch second_attempt_window]
    catch {::gangmargin::measure $topology $coreNetlist [list tt [::gangmargin::cornerHeader [ttCorner 3.3]]] $folder 1} message
    list [string match "tt: tt: VREF is * V, outside the started window 2.0 to 3.0 V*" $message] [file exists [file join $folder tt.2]]
} -result {1 0}

test no-solution-log {the log of a run shows no DC solution where stepping failed or the transient op started, and not otherwise} -body {
    set folder [scratch no_solution_log]
    lmap log {"Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n" "Note: Transient op started\n"
            "Error: The operating point could not be simulated successfully.\n" "Note: Dynamic gmin stepping completed\n"} {
        writeText [file join $folder ngspice.err] $log
        ::gangmargin::foundNoSolution [dict create folder $folder]
    }
} -result {1 1 1 0}

puts "oppoint: inputs the reader must refuse"

test cli-empty-topology {an empty topology file fails and is named} -body {
    lassign [run tclsh $gangmargin margins -topology [file join $cases topology_empty.tcl] -out [scratch cli]] status output
    list $status [string match *topology_empty.tcl* $output] [string match *min_margin_mv* $output]
} -result {1 1 0}

test cli-garbled-corners {a garbled corner file fails and is named} -body {
    set path [file join [scratch cli] corners.tcl]
    writeText $path "grid \{\n    mos {tt ss}\n"
    lassign [run tclsh $gangmargin margins -corners $path -out [scratch cli]] status output
    list $status [string match *corners.tcl* $output] [string match *min_margin_mv* $output]
} -result {1 1 0}

test cli-no-corner {a pattern that matches no corner fails} -body {
    lassign [run tclsh $gangmargin margins -corner nokit_* -out [scratch cli]] status output
    list $status [string match {*no corner matches 'nokit_*'*} $output]
} -result {1 1}

test cli-missing-netlist {a missing netlist fails and is named} -body {
    lassign [run tclsh $gangmargin margins -netlist [file join $cases no_such_core.spice] -corner tt_* -out [scratch cli]] status output
    list $status [string match *no_such_core.spice* $output]
} -result {1 1}

test cli-device-missing {a netlist that lacks a topology device fails and names it} -body {
    set folder [scratch cli_missing]
    set text [regsub -line {^XM4 .*$} [readText $coreNetlist] {}]
    writeText [file join $folder bgr_core.spice] $text
    lassign [run tclsh $gangmargin margins -netlist [file join $folder bgr_core.spice] -corner tt_* -out $folder] status output
    list $status [string match {*matches key 'devices.M4' of *bgr.topology.tcl *} $output]
} -result {1 1}

test cli-bad-jobs {a run count that is not a whole number fails} -body {
    lassign [run tclsh $gangmargin margins -jobs two] status output
    list $status [string match *-jobs* $output]
} -result {1 1}

test cli-bad-rail {a rail that is no voltage, a rail given twice and a rail for a cell without loads fail, each named} -body {
    set top [file join $root design bgr_top.topology.tcl]
    lmap arguments [list [list -topology $top -rail {1.08 high}] [list -topology $top -rail {1.08 1.080}] [list -rail 1.08]] {
        lassign [run tclsh $gangmargin margins {*}$arguments -corner tt_typ_typ_3v3_27 -out [scratch cli_rail]] status output
        list $status [lindex [split [string trim $output] \n] end]
    }
} -result {{1 {gangmargin: -rail must be a list of voltages, and 'high' is not one}} {1 {gangmargin: -rail gives a voltage twice: 1.08, 1.08}} {1 {gangmargin: -rail is given, but the topology of bgr_core has no loads}}}

test cli-order-bad-seed {gangmargin order with a seed that is no whole number from 1 to 2147483646 fails before any run} -body {
    set folder [scratch cli_order_seed]
    lassign [run tclsh $gangmargin order -topology [file join $root design bgr_top.topology.tcl] -corner tt_typ_typ_3v3_27 \
        -seeds {1 0} -out $folder] status output
    list $status [string match "*seed '0' is not a whole number from 1 to 2147483646*" $output] [glob -nocomplain -directory $folder */deck.sp]
} -result {1 1 {}}

puts "oppoint: matching a layout extracted with signoff extract"

# Build the switch_pair layout and extract it with coupling capacitors only and with rc pieces
set pairFolder [scratch switch_pair]
lassign [klayout [file join $cases switch_pair.py] gds [file join $pairFolder switch_pair.gds]] pairStatus pairOutput
puts $pairOutput
foreach mode {c rc} {
    puts "oppoint: extracting switch_pair with parasitics $mode"
    lassign [run sh -c "cd '$root' && signoff extract -j 1 -D parasitics=$mode --to build/tests/switch_pair/$mode tests/cases/switch_pair.toml switch_pair"] extractStatus($mode) extractOutput
    puts $extractOutput
}

set switchTopology {
    cell switch_pair
    ports {D supply S ground G output D2 output VSS output}
    devices {
        MS {role switch model sg13_hv_nmos d D g G s S b VSS}
        MN {role input model sg13_hv_nmos d D2 g G s S b VSS}
    }
}

# Match one extraction: for each device its drain and source order against the schematic, match and role
proc matchExtracted {mode} {
    set netlist [::gangmargin::readSpice [file join $::root build tests switch_pair $mode switch_pair.spice]]
    set rows {}
    foreach device [::gangmargin::matchDevices [::gangmargin::flatten $netlist switch_pair] $::switchTopology] {
        set drain [::gangmargin::baseNet [dict get $device nets d]]
        set order [expr {$drain in {S} ? "swapped" : "same"}]
        lappend rows [list $order [dict get $device match] [dict get $device role]]
    }
    return [lsort $rows]
}

test extracted-c {both fingers of the switch, one with drain and source swapped, match the switch; the other device does not} -body {
    list $pairStatus $extractStatus(c) [matchExtracted c]
} -result {0 0 {{same MN input} {same MS switch} {swapped MS switch}}}

test extracted-rc {with every net split into pieces the same devices match} -body {
    list $extractStatus(rc) [matchExtracted rc] \
        [regexp {__} [readText [file join $root build tests switch_pair rc switch_pair.spice]]]
} -result {0 {{same MN input} {same MS switch} {swapped MS switch}} 1}

cleanupTests
