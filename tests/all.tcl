# Test runner
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Simulate and lay out with the IHP kit, whatever the shell had set
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
configure -testdir $here -singleproc 1 -verbose {body error}

# Flush stdout at each line, so that a child's errors reach the runner in order with its progress
fconfigure stdout -buffering line

# Files that take longest on one core, longest first. They start ahead of the rest, which follow in name order,
# so that no long file is left to run alone at the end.
set slowFiles {benches.test dist.test order.test res_layout.test stability.test hbt_array.test study.test sizer.test oppoint.test
    res_units.test}

# Run the files that the options pick in this process, as signoff's fault checks do
proc runHere {options} {
    configure {*}$options

    # Keep the running totals, which the last call holds for every file, and the files that ran to their end
    set ::passed 0
    set ::failed 0
    set ::skipped 0
    set ::finished {}
    proc ::tcltest::cleanupTestsHook {} {
        variable numTests
        set ::passed $numTests(Passed)
        set ::failed $numTests(Failed)
        set ::skipped $numTests(Skipped)
        lappend ::finished [file tail [info script]]
    }

    uplevel #0 runAllTests

    # Count a file that stopped on an error before its end as a failure, because its later tests never ran
    set broken {}
    foreach path [::tcltest::GetMatchingFiles] {
        if {[file tail $path] ni $::finished} {
            lappend broken [file tail $path]
        }
    }
    if {[llength $broken]} {
        puts "test files that stopped before their end: [join $broken {, }]"
    }
    puts "$::passed passed, $::failed failed, $::skipped skipped"
    exit [expr {$::failed > 0 || [llength $broken] > 0}]
}

# Cores this process may use, which nproc takes from taskset
proc coreCount {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# Start one file in a tclsh of its own, with its errors in its output
proc startFile {name} {
    set ::started($name) [clock milliseconds]
    set ::output($name) ""
    if {[catch {open [list | [info nameofexecutable] [file join $::here all.tcl] -file $name 2>@1] r} channel]} {
        fileEnded $name "could not be run: $channel"
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collectOutput $name $channel]
    incr ::running
    puts "tests: $name started, $::running running"
}

# Take a child's output as it comes, and its exit status at its end
proc collectOutput {name channel} {
    append ::output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ""
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status "exit status [lindex $code 2]"}
            CHILDKILLED {set status "killed by [lindex $code 2]"}
            default {set status $message}
        }
    }
    fileEnded $name $status
    incr ::running -1
}

# Print a file's whole output and its totals, and count them. A file is a problem where its last line holds no
# totals, it ran no test, it stopped before its end, or it exited with an error that no failed test explains.
proc fileEnded {name status} {
    set text [string trimright $::output($name)]
    if {$text ne ""} {
        puts $text
    }
    set seconds [expr {round(([clock milliseconds] - $::started($name)) / 1000.0)}]
    incr ::done

    set lines [split $text \n]
    if {![regexp {^(\d+) passed, (\d+) failed, (\d+) skipped$} [lindex $lines end] -> passed failed skipped]} {
        set problem [expr {$status eq "" ? "no totals" : "$status, no totals"}]
        set summary $problem
    } else {
        incr ::passed $passed
        incr ::failed $failed
        incr ::skipped $skipped
        set summary "$passed passed, $failed failed, $skipped skipped"
        set problem ""
        if {[lsearch -glob $lines {test files that stopped before their end: *}] >= 0} {
            set problem "stopped before its end"
        } elseif {$passed + $failed + $skipped == 0} {
            set problem "no test run"
        } elseif {$status ne "" && $failed == 0} {
            set problem $status
        }
        if {$problem ne ""} {
            append summary ", $problem"
        }
    }
    if {$problem ne ""} {
        lappend ::problems "$name ($problem)"
    }
    puts "tests: $name ended after $seconds s, $summary ($::done of [llength $::files] files done)"
}

# Run every file in a tclsh of its own, as many at a time as there are cores
proc runSideBySide {} {
    set jobs [coreCount]

    # Order the slow files first and the rest by name
    set names [lsort [lmap path [glob -directory $::here *.test] {file tail $path}]]
    set ::files [lmap name $::slowFiles {expr {$name in $names ? $name : [continue]}}]
    lappend ::files {*}[lmap name $names {expr {$name in $::slowFiles ? [continue] : $name}}]

    set ::passed 0
    set ::failed 0
    set ::skipped 0
    set ::problems {}
    set ::done 0
    set ::running 0
    set began [clock seconds]
    puts "tests: [llength $::files] files, $jobs at a time"

    # Build the netlists and layouts first, because several files ask make for the same ones, and two makes
    # writing one netlist at once leave it torn for a third file to read. Where make fails, each file's own make
    # fails again and its tests report it.
    puts "tests: building the netlists and layouts with make"
    if {[catch {exec make -C $::root -k -j $jobs all 2>@1} output]} {
        puts $output
        puts "tests: make failed, so the files that read its netlists or layouts will fail"
    }
    puts "tests: make ended after [expr {[clock seconds] - $began}] s"

    # Start files while cores are free, and take each one's output as it ends
    set queue $::files
    while {[llength $queue] || $::running} {
        while {[llength $queue] && $::running < $jobs} {
            set queue [lassign $queue name]
            startFile $name
        }
        if {$::running} {
            vwait ::running
        }
    }

    puts "tests: [llength $::files] files ended after [expr {[clock seconds] - $began}] s, $jobs at a time"
    if {[llength $::problems]} {
        puts "test files that stopped before their end or gave no totals: [join $::problems {, }]"
    }
    puts "$::passed passed, $::failed failed, $::skipped skipped"
    exit [expr {$::failed > 0 || [llength $::problems] > 0}]
}

# Run in this process given any option, else side by side
if {[llength $argv]} {
    runHere $argv
}
runSideBySide
