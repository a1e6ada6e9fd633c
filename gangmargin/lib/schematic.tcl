# Schematic writer

namespace eval ::gangmargin {}

# Pin offsets of the kit's npn13G2 symbol
set ::gangmargin::npnPins {C {20 -30} B {-20 0} E {20 30} S {20 0}}

# Pin offsets of the kit's rppd symbol
set ::gangmargin::rppdPins {P {0 -30} M {0 30}}

# Resistors of the res_array cell and the nets at the ends of each chain
set ::gangmargin::resistorEnds {
    R1 {B D2}
    R2 {VREF C3}
    RC {E12 VSS}
    R3A {C3 B3}
    R3B {B3 VSS}
}

# Units of the hbt_array cell for n units of Q1, on a 5 x (3n + 2) grid inside a ring of dummies
proc ::gangmargin::hbtUnits {units} {
    set rows 7
    set columns [expr {3 * $units + 4}]
    return [dict create \
        Q1 $units \
        Q2 [expr {8 * $units}] \
        Q3 $units \
        QD [expr {$rows * $columns - 10 * $units}]]
}

# Nets of one unit of each group, by terminal
proc ::gangmargin::hbtNets {group} {
    switch -- $group {
        Q1 {return {C D1 B D1 E E12 S VSS}}
        Q2 {return {C D2 B D2 E E12 S VSS}}
        Q3 {return {C C3 B B3 E VSS S VSS}}
        QD {return {C VSS B VSS E VSS S VSS}}
    }
    error "unknown hbt group '$group'"
}

# Text of hbt_array.sch for the given unit count
proc ::gangmargin::hbtArraySchematic {units} {
    variable npnPins
    set lines {}
    lappend lines "v {xschem version=3.4.4 file_version=1.2" "}"
    lappend lines "G {}" "K {}" "V {}" "S {}" "E {}"
    lappend lines "T {hbt_array: written by gangmargin write-schematic from design/sizes.tcl (units = $units). Edit the sizes, not this file.} -200 -260 0 0 0.4 0.4 {}"

    # Place the ports
    set x -200
    foreach port {D1 D2 E12 C3 B3 VSS} {
        lappend lines "C {devices/iopin.sym} $x -160 0 0 {name=p_$port lab=$port}"
        incr x 140
    }

    # Place each group on its own row
    set label 0
    set y 0
    dict for {group count} [hbtUnits $units] {
        set nets [hbtNets $group]
        for {set index 1} {$index <= $count} {incr index} {
            set x [expr {-200 + (($index - 1) % 16) * 160}]
            set row [expr {$y + (($index - 1) / 16) * 160}]
            lappend lines "C {sg13g2_pr/npn13G2.sym} $x $row 0 0 {name=${group}_$index model=npn13G2 spiceprefix=X Nx=1}"
            dict for {pin offset} $npnPins {
                lassign $offset dx dy
                lappend lines "C {devices/lab_pin.sym} [expr {$x + $dx}] [expr {$row + $dy}] 0 0 {name=l[incr label] sig_type=std_logic lab=[dict get $nets $pin]}"
            }
        }
        incr y [expr {160 * (($count + 15) / 16) + 80}]
    }
    return "[join $lines \n]\n"
}

# Fetch a length in metres above zero
proc ::gangmargin::needLength {data path args} {
    set value [need $data $path {*}$args]
    if {![string is double -strict $value] || $value <= 0} {
        error "$path: key '[join $args .]' must be a length in metres above 0, not '$value'"
    }
    return $value
}

# Unit size and unit count of each resistor, checked against the cell's resistor set
proc ::gangmargin::resistorSizes {sizes path} {
    variable resistorEnds
    set entry [need $sizes $path res_array]
    if {![string is list $entry] || [llength $entry] % 2} {
        error "$path: key 'res_array' is not a dict of the unit size and resistors"
    }
    foreach key [dict keys $entry] {
        if {$key ne "unit" && ![dict exists $resistorEnds $key]} {
            error "$path: unknown resistor 'res_array.$key', expected one of [dict keys $resistorEnds]"
        }
    }
    set width [needLength $sizes $path res_array unit w]
    set length [needLength $sizes $path res_array unit l]
    set counts {}
    foreach resistor [dict keys $resistorEnds] {
        need $sizes $path res_array $resistor
        dict set counts $resistor [needCount $sizes $path res_array $resistor units]
    }
    return [list $width $length $counts]
}

# Text of res_array.sch for the given unit size and counts
proc ::gangmargin::resArraySchematic {width length counts} {
    variable rppdPins
    variable resistorEnds
    set summary {}
    dict for {resistor count} $counts {
        lappend summary "$resistor $count"
    }
    set lines {}
    lappend lines "v {xschem version=3.4.4 file_version=1.2" "}"
    lappend lines "G {}" "K {}" "V {}" "S {}" "E {}"
    lappend lines "T {res_array: written by gangmargin write-schematic from design/sizes.tcl ([join $summary {, }] units of w = $width, l = $length). Edit the sizes, not this file.} -200 -260 0 0 0.4 0.4 {}"

    # Place the ports
    set x -200
    foreach port {B D2 VREF C3 B3 E12 VSS} {
        lappend lines "C {devices/iopin.sym} $x -160 0 0 {name=p_$port lab=$port}"
        incr x 140
    }

    # Place each resistor as a chain of units, on rows of its own
    set label 0
    set y 0
    dict for {resistor count} $counts {
        lassign [dict get $resistorEnds $resistor] first last
        set previous $first
        for {set index 1} {$index <= $count} {incr index} {
            set next [expr {$index == $count ? $last : "${resistor}_$index"}]
            set nets [dict create P $previous M $next]
            set x [expr {-200 + (($index - 1) % 24) * 120}]
            set row [expr {$y + (($index - 1) / 24) * 140}]
            lappend lines "C {sg13g2_pr/rppd.sym} $x $row 0 0 {name=${resistor}_$index w=$width l=$length model=rppd body=VSS spiceprefix=X b=0 m=1}"
            dict for {pin offset} $rppdPins {
                lassign $offset dx dy
                lappend lines "C {devices/lab_pin.sym} [expr {$x + $dx}] [expr {$row + $dy}] 0 0 {name=l[incr label] sig_type=std_logic lab=[dict get $nets $pin]}"
            }
            set previous $next
        }
        incr y [expr {140 * (($count + 23) / 24) + 80}]
    }
    return "[join $lines \n]\n"
}

# Write every generated schematic from the sizes file, checking all sizes before writing any
proc ::gangmargin::writeSchematics {sizesPath outDir} {
    set sizes [readDictFile $sizesPath]
    set units [needCount $sizes $sizesPath hbt_array units]
    lassign [resistorSizes $sizes $sizesPath] width length counts
    set texts [dict create \
        hbt_array.sch [hbtArraySchematic $units] \
        res_array.sch [resArraySchematic $width $length $counts]]

    set targets {}
    dict for {name text} $texts {
        set target [file join $outDir $name]
        set channel [open $target w]
        puts -nonewline $channel $text
        close $channel
        lappend targets $target
    }
    return $targets
}
