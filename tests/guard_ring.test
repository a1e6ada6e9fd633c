# Guard-ring rule tests
package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval guard_ring {
    variable rule [file join $::root rules guard_ring.py]
    variable generator [file join $::root tests cases guard_ring_cases.py]
    variable cases [file join $::root build tests guard_ring]

    # Build every case layout from the kit's npn13G2 PCell
    proc build {} {
        variable cases
        variable generator
        set cases [scratch guard_ring]
        puts "guard_ring: building cases in $cases"
        lassign [klayout $generator out $cases] status output
        puts $output
        if {$status != 0} {
            error "case generator exited with status $status"
        }
        return [llength [glob -nocomplain -directory $cases *.gds]]
    }

    # Run the rule and return its status and last line
    proc check {gds cell} {
        variable rule
        puts "guard_ring: checking [file tail $gds] cell $cell"
        lassign [run $::python $rule $gds $cell] status output
        set last [lindex [split $output \n] end]
        puts "  status $status: $last"
        return "$status $last"
    }

    # Check one generated case, which must exist
    proc case {name} {
        variable cases
        set gds [file join $cases $name.gds]
        if {![file isfile $gds]} {
            error "case $gds was not built"
        }
        return [check $gds $name]
    }
}

test guard_ring-1.0 {cases are built from the npn13G2 PCell} -body {
    guard_ring::build
} -result 8

test guard_ring-2.1 {two devices in a contacted ring pass} -body {
    guard_ring::case ring_closed
} -match glob -result {0 guard_ring: PASS*all 2 npn13G2 emitters enclosed*(1 of 3 closed rings contacted)}

test guard_ring-2.2 {only the PCell rings fail} -body {
    guard_ring::case no_ring
} -match glob -result {1 guard_ring: FAIL*2 of 2 npn13G2 emitters not enclosed*(0 of 2 closed rings contacted)*}

test guard_ring-2.3 {ring with one edge cut fails} -body {
    guard_ring::case ring_cut
} -match glob -result {1 guard_ring: FAIL*2 of 2 npn13G2 emitters not enclosed*(0 of 2 closed rings contacted)*}

test guard_ring-2.4 {ring without Cont or Metal1 fails} -body {
    guard_ring::case ring_uncontacted
} -match glob -result {1 guard_ring: FAIL*2 of 2 npn13G2 emitters not enclosed*(0 of 3 closed rings contacted)*}

test guard_ring-2.5 {ring with Cont but no Metal1 fails} -body {
    guard_ring::case ring_no_metal
} -match glob -result {1 guard_ring: FAIL*2 of 2 npn13G2 emitters not enclosed*(0 of 3 closed rings contacted)*}

test guard_ring-2.6 {ring around one of two devices fails} -body {
    guard_ring::case ring_one_device
} -match glob -result {1 guard_ring: FAIL*1 of 2 npn13G2 emitters not enclosed*(1 of 3 closed rings contacted)*(12.000, 0.000)*}

test guard_ring-2.7 {ring inside an NWell fails} -body {
    guard_ring::case ring_in_nwell
} -match glob -result {1 guard_ring: FAIL*2 of 2 npn13G2 emitters not enclosed*(0 of 2 closed rings contacted)*}

test guard_ring-2.8 {ring without devices fails} -body {
    guard_ring::case ring_no_device
} -match glob -result {1 guard_ring: FAIL*no EmWind*}

test guard_ring-3.1 {missing file fails and names it} -body {
    guard_ring::check [file join $guard_ring::cases absent.gds] absent
} -match glob -result {2 guard_ring: FAIL*absent.gds does not exist}

test guard_ring-3.2 {garbled file fails and names it} -body {
    file mkdir $guard_ring::cases
    set garbled [file join $guard_ring::cases garbled.gds]
    set channel [open $garbled wb]
    puts -nonewline $channel [binary format H* 5a17c3e2019bff00d4a6]
    close $channel
    guard_ring::check $garbled garbled
} -match glob -result {2 guard_ring: FAIL cannot read GDS file*garbled.gds*}

test guard_ring-3.3 {unknown cell fails and names it} -body {
    guard_ring::check [file join $guard_ring::cases ring_closed.gds] no_such_cell
} -match glob -result {2 guard_ring: FAIL cell no_such_cell is not in*ring_closed.gds}

cleanupTests
