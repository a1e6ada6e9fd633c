# Resistor-unit rule tests
package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval res_units {
    variable rule [file join $::root rules res_units.py]
    variable generator [file join $::root tests cases res_units_cases.py]
    variable sizes [file join $::root tests cases res_units_sizes.tcl]
    variable topology [file join $::root tests cases res_units_topology.tcl]
    variable cases [file join $::root build tests res_units]

    # Build every case layout from the kit's rppd PCell
    proc build {} {
        variable cases
        variable generator
        set cases [scratch res_units]
        puts "res_units: building cases in $cases"
        lassign [klayout $generator out $cases] status output
        puts $output
        if {$status != 0} {
            error "case generator exited with status $status"
        }
        return [llength [glob -nocomplain -directory $cases *.gds]]
    }

    # Run the rule and return its status and every line
    proc runRule {gds cell sizesPath topologyPath args} {
        variable rule
        puts "res_units: checking [file tail $gds] cell $cell against [file tail $sizesPath]"
        lassign [run {*}$args $::python $rule $gds $cell $sizesPath $topologyPath] status output
        set last [lindex [split $output \n] end]
        puts "  status $status: $last"
        return [list $status $output $last]
    }

    # Run the rule and return its status and last line
    proc check {gds cell {sizesPath {}} {topologyPath {}}} {
        variable sizes
        variable topology
        if {$sizesPath eq ""} {
            set sizesPath $sizes
        }
        if {$topologyPath eq ""} {
            set topologyPath $topology
        }
        lassign [runRule $gds $cell $sizesPath $topologyPath] status output last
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

    # The committed case sizes with one edit
    proc sizesCase {name args} {
        return [editedCase tests/cases/res_units_sizes.tcl $name.tcl {*}$args]
    }
}

test res_units-1.0 {cases are built from the rppd PCell} -body {
    res_units::build
} -result 9

test res_units-2.1 {two resistors and two dummies pass} -body {
    res_units::case res_units_healthy
} -match glob -result {0 res_units: PASS cell res_units_healthy: 2 resistors of 5 units match the sizes, 2 dummy units on VSS}

test res_units-2.2 {a resistor one unit short fails} -body {
    res_units::case res_units_short
} -match glob -result {1 res_units: FAIL cell res_units_short: RA P to Q: 2 units, expected 3 (1 unit short)}

test res_units-2.3 {a resistor with one extra unit fails} -body {
    res_units::case res_units_extra
} -match glob -result {1 res_units: FAIL cell res_units_extra: RA P to Q: 4 units, expected 3 (1 unit extra)}

test res_units-2.4 {a unit 20 nm too long fails and is placed} -body {
    res_units::case res_units_long
} -match glob -result {1 res_units: FAIL cell res_units_long: RA P to Q: unit 2 of 3 at (4.140, 5.210) um has length 10.420 um, expected 10.400 um}

test res_units-2.5 {a unit 20 nm too wide fails and is placed} -body {
    res_units::case res_units_wide
} -match glob -result {1 res_units: FAIL cell res_units_wide: RA P to Q: unit 2 of 3 at (4.150, 5.200) um has width 1.020 um, expected 1.000 um}

test res_units-2.6 {a Metal2 bridge between two chains fails and names both resistors} -body {
    res_units::case res_units_bridge
} -match glob -result {1 res_units: FAIL cell res_units_bridge: unlabelled net at * touches 4 units, where the units of RA and RB meet *}

test res_units-2.7 {a missing port label fails} -body {
    res_units::case res_units_unlabelled
} -match glob -result {1 res_units: FAIL cell res_units_unlabelled: port P has no label*}

test res_units-2.8 {a head without Cont fails} -body {
    res_units::case res_units_open_head
} -match glob -result {1 res_units: FAIL cell res_units_open_head: rppd unit at (4.140, 5.200) um: its GatPoly head at the bottom end has no Cont under Metal1*}

test res_units-2.9 {a cell without rppd units fails} -body {
    res_units::case res_units_empty
} -match glob -result {1 res_units: FAIL cell res_units_empty has no rppd unit*}

test res_units-3.1 {missing GDS file fails and names it} -body {
    res_units::check [file join $res_units::cases absent.gds] absent
} -match glob -result {2 res_units: FAIL GDS file *absent.gds does not exist}

test res_units-3.2 {text file named .gds fails and names it} -body {
    set garbled [file join $res_units::cases garbled.gds]
    writeText $garbled "res_units case: plain text, not a GDS stream\n"
    res_units::check $garbled garbled
} -match glob -result {2 res_units: FAIL cannot read GDS file *garbled.gds*}

test res_units-3.3 {unknown cell fails and names it} -body {
    res_units::check [file join $res_units::cases res_units_healthy.gds] no_such_cell
} -match glob -result {2 res_units: FAIL cell no_such_cell is not in *res_units_healthy.gds}

test res_units-3.4 {missing sizes file fails and names it} -body {
    res_units::check [file join $res_units::cases res_units_healthy.gds] res_units_healthy \
        [file join $res_units::cases absent_sizes.tcl]
} -match glob -result {2 res_units: FAIL *absent_sizes.tcl: file not found or not readable}

test res_units-3.5 {sizes file with an unbalanced brace fails and names it} -body {
    set sizes [res_units::sizesCase res_units_garbled {(\n    RA \{[^\}]*)\}} {\1}]
    res_units::check [file join $res_units::cases res_units_healthy.gds] res_units_healthy $sizes
} -match glob -result {2 res_units: FAIL *res_units_garbled.tcl: not a Tcl dict (unbalanced braces or quotes)}

test res_units-3.6 {sizes file without a unit count fails and names the key} -body {
    set sizes [res_units::sizesCase res_units_no_count {(\n    RB \{)[^\}]*} {\1}]
    res_units::check [file join $res_units::cases res_units_healthy.gds] res_units_healthy $sizes
} -match glob -result {2 res_units: FAIL *res_units_no_count.tcl: missing key 'res_array.RB.units'}

test res_units-3.7 {unit count of 0 fails and names the key} -body {
    set sizes [res_units::sizesCase res_units_zero_count {(\n    RA \{units )\d+} {\10}]
    res_units::check [file join $res_units::cases res_units_healthy.gds] res_units_healthy $sizes
} -match glob -result {2 res_units: FAIL *res_units_zero_count.tcl: key 'res_array.RA.units' must be a whole number of 1 or more, not '0'}

test res_units-3.8 {resistor that the topology lacks fails and names it} -body {
    set sizes [res_units::sizesCase res_units_unknown {(\n    RB \{[^\}]*\})} "\\1\n    RC {units 2}"]
    res_units::check [file join $res_units::cases res_units_healthy.gds] res_units_healthy $sizes
} -match glob -result {2 res_units: FAIL *res_units_unknown.tcl: key 'res_array.RC' names a resistor that *res_units_topology.tcl does not have}

test res_units-3.9 {resistor of the topology missing from the sizes fails and names it} -body {
    set sizes [res_units::sizesCase res_units_no_resistor {\n    RB \{[^\}]*\}} ""]
    res_units::check [file join $res_units::cases res_units_healthy.gds] res_units_healthy $sizes
} -match glob -result {2 res_units: FAIL *res_units_no_resistor.tcl: missing key 'res_array.RB' for resistor RB of *res_units_topology.tcl}

test res_units-3.10 {topology without the array ports fails and names the key} -body {
    set topology [editedCase tests/cases/res_units_topology.tcl res_units_no_ports.tcl { ports \{P NP Q NQ VSS VSS\}} {}]
    res_units::check [file join $res_units::cases res_units_healthy.gds] res_units_healthy {} $topology
} -match glob -result {2 res_units: FAIL *res_units_no_ports.tcl: missing key 'arrays.resistor.ports'}

test res_units-3.11 {missing tclsh fails} -body {
    lassign [res_units::runRule [file join $res_units::cases res_units_healthy.gds] res_units_healthy \
        $res_units::sizes $res_units::topology env PATH=[file join $res_units::cases no_tools]] status output last
    list $status $last
} -match glob -result {2 {res_units: FAIL cannot read * tclsh is not on the PATH}}

test res_units-array {the generated res_array matches design/sizes.tcl} -body {
    puts "res_units: building res_array.gds with make"
    lassign [run make -C $::root build/gds/res_array.gds] status output
    if {$status} {
        puts $output
        return "make exited with status $status"
    }
    lassign [res_units::runRule [file join $::root build gds res_array.gds] res_array \
        [file join $::root design sizes.tcl] [file join $::root design bgr.topology.tcl]] status output last
    set counts {}
    foreach resistor {R1 RC R2 R3A R3B} {
        if {![regexp -line "^res_units: $resistor \\S+ to \\S+: (\\d+) units? " $output -> units]} {
            set units none
        }
        lappend counts $resistor $units
    }
    list $status [string match {res_units: PASS*} $last] $counts
} -result {0 1 {R1 4 RC 14 R2 33 R3A 34 R3B 228}}

cleanupTests
