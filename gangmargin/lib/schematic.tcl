# Schematic writer

namespace eval ::gangmargin {}

# Pin offsets of the kit's npn13G2 symbol
set ::gangmargin::npnPins {C {20 -30} B {-20 0} E {20 30} S {20 0}}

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

# Write every generated schematic from the sizes file
proc ::gangmargin::writeSchematics {sizesPath outDir} {
    set sizes [readDictFile $sizesPath]
    set units [needCount $sizes $sizesPath hbt_array units]
    set target [file join $outDir hbt_array.sch]
    set channel [open $target w]
    puts -nonewline $channel [hbtArraySchematic $units]
    close $channel
    return $target
}
