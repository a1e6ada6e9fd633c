# xschem drawing procedures

# Callers set ::sizesPath to the sizes file and ::sizes to its section for the cell, or to an empty dict for
# the first cut
foreach library {dictfile schematic} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] gangmargin lib $library.tcl]
}
set lines {}
set labels 0

# Size of a device as w, l and ng text: the sizes file's, or the first cut where one is given
proc sized {name {firstCut {}}} {
    if {![dict exists $::sizes $name]} {
        if {$firstCut eq ""} {
            error "$::sizesPath: no size for '$name'"
        }
        return $firstCut
    }
    set entry [dict get $::sizes $name]
    set size [list [::gangmargin::microns [dict get $entry w]] [::gangmargin::microns [dict get $entry l]]]
    if {[dict exists $entry ng]} {
        lappend size [dict get $entry ng]
    }
    return $size
}

# Add a line to the file
proc emit {text} {
    lappend ::lines $text
}

# Draw a wire through the points given, one segment per pair
proc wire {net args} {
    lassign $args x y
    foreach {nextX nextY} [lrange $args 2 end] {
        emit "N $x $y $nextX $nextY {lab=$net}"
        set x $nextX
        set y $nextY
    }
}

# Draw a rail at height y through the x given, cut where each branch meets it
proc rail {net y xs} {
    set xs [lsort -integer -unique $xs]
    foreach x [lrange $xs 0 end-1] nextX [lrange $xs 1 end] {
        emit "N $x $y $nextX $y {lab=$net}"
    }
}

# Place a MOS by its drain-source line x and gate height y; a flipped one has its gate on the right
proc mos {type name x y flipped {size {}}} {
    set originX [expr {$flipped ? $x + 20 : $x - 20}]
    lassign [sized $name $size] w l ng
    emit "C {sg13g2_pr/sg13_hv_$type.sym} $originX $y 0 $flipped {name=$name l=$l w=$w ng=$ng m=1 model=sg13_hv_$type spiceprefix=X}"
}

# Tie a MOS bulk to its source
proc tie {type x y} {
    if {$type eq "nmos"} {
        wire VSS $x $y $x [expr {$y + 30}]
    } else {
        wire VDD $x $y $x [expr {$y - 30}]
    }
}

# Label a net where it leaves its section
proc label {net x y rotation} {
    emit "C {devices/lab_pin.sym} $x $y $rotation 0 {name=l[incr ::labels] sig_type=std_logic lab=$net}"
}

# Name a net where a wire ends. xschem names nets from labels only and ignores lab= on wires.
proc name {net x y} {
    emit "C {devices/lab_wire.sym} $x $y 0 0 {name=l[incr ::labels] sig_type=std_logic lab=$net}"
}

# Place a port
proc port {net x y rotation} {
    emit "C {devices/iopin.sym} $x $y $rotation 0 {name=p_$net lab=$net}"
}

# Title a section
proc title {text x y} {
    emit "T {$text} $x $y 0 0 0.4 0.4 {}"
}

# Start the file with xschem's header records
proc header {} {
    emit "v {xschem version=3.4.4 file_version=1.2"
    emit "}"
    foreach record {G K V S E} {
        emit "$record {}"
    }
}

# Write the records to path, refusing an instance name drawn twice
proc writeSchematic {path} {
    set names {}
    foreach line $::lines {
        if {[regexp {^C \{[^\}]*\}(?: \S+){4} \{name=([^ \}]+)} $line -> name]} {
            if {[dict exists $names $name]} {
                error "instance '$name' is drawn twice"
            }
            dict set names $name 1
        }
    }
    set channel [open $path w]
    puts $channel [join $::lines \n]
    close $channel
}

# Connect a bulk to a supply away from its source: out beside the drain-source line on the text side
# (side 1 right, -1 left), along turnY to toX, then to endY. The bulk pin sits between the channel and
# the device text, so this narrow lane is the one way out that crosses no text.
proc bulkAside {net x y side turnY toX endY} {
    set laneX [expr {$x + 8 * $side}]
    wire $net $x $y $laneX $y $laneX $turnY $toX $turnY $toX $endY
}

