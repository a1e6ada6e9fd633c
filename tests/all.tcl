# Test runner
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]

# Simulate and lay out with the IHP kit, whatever the shell had set
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
configure -testdir $here -singleproc 1 -verbose {body error}
if {[llength $argv]} {
    configure {*}$argv
}

# Keep the running totals, which the last call holds for every file, and the files that ran to their end
set passed 0
set failed 0
set skipped 0
set finished {}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
    set ::skipped $numTests(Skipped)
    lappend ::finished [file tail [info script]]
}

runAllTests

# Count a file that stopped on an error before its end as a failure, because its later tests never ran
set broken {}
foreach path [::tcltest::GetMatchingFiles] {
    if {[file tail $path] ni $finished} {
        lappend broken [file tail $path]
    }
}
puts "$passed passed, $failed failed, $skipped skipped"
if {[llength $broken]} {
    puts "test files that stopped before their end: [join $broken {, }]"
}
exit [expr {$failed > 0 || [llength $broken] > 0}]
