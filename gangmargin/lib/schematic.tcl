# Schematic writer

namespace eval ::gangmargin {}

# Pin offsets of the kit's npn13G2 symbol
set ::gangmargin::npnPins {C {20 -30} B {-20 0} E {20 30} S {20 0}}

# Pin offsets of the kit's rppd symbol
set ::gangmargin::rppdPins {P {0 -30} M {0 30}}

# Folder of the committed schematics, found from this file so that any working folder will do
set ::gangmargin::xschemFolder [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] xschem]

# Symbols of bgr_core that take their sizes from the sizes file, with the keys each takes
set ::gangmargin::sizedSymbols {
    sg13_hv_pmos {w l ng}
    sg13_hv_nmos {w l ng}
    cap_cmim {w l}
}

# Outline of the hbt_array layout in nm, the unit pitch and what the ring and port spines add. The layout
# generator draws the same figures and refuses a netlist whose dummies do not fill its own grid.
set ::gangmargin::hbtOutline {pitch_x 7100 pitch_y 7500 margin_x 15900 margin_y 11910}

# Rows and columns of the HBT array's grid, dummy ring included, for n units of the first HBT and
# a total of all the HBTs' units
proc ::gangmargin::hbtGrid {units total} {
    variable hbtOutline
    set odd [expr {$units % 2}]

    # Leave three spare units for an odd n, for the mirrors of the three that balance the output HBT
    set least [expr {$total + 3 * $odd}]
    set best {}
    for {set rows 1} {$rows <= $least} {incr rows} {
        set columns [expr {($least + $rows - 1) / $rows}]

        # Keep both sides odd for an odd n, so that the first HBT has a centre unit, and one side even otherwise
        if {$odd} {
            if {$rows % 2 == 0} {
                continue
            }
            incr columns [expr {1 - $columns % 2}]
        } elseif {$rows % 2 && $columns % 2} {
            incr columns
        }

        # Keep the grid whose outline has the shortest long side, then the least area
        set width [expr {[dict get $hbtOutline pitch_x] * ($columns + 1) + [dict get $hbtOutline margin_x]}]
        set height [expr {[dict get $hbtOutline pitch_y] * ($rows + 1) + [dict get $hbtOutline margin_y]}]
        set side [expr {max($width, $height)}]
        set area [expr {$width * $height}]
        if {$best eq "" || $side < [lindex $best 0] || ($side == [lindex $best 0] && $area < [lindex $best 1])} {
            set best [list $side $area [expr {$rows + 2}] [expr {$columns + 2}]]
        }
    }
    return [lrange $best 2 3]
}

# Units of each HBT of a bandgap for n units: the pair's second takes the ratio times n and every other HBT n.
# The array's dummies, last, fill its grid.
proc ::gangmargin::hbtUnits {topology ratio units} {
    set counts {}
    set second [lindex [bandgapRole $topology pair] 1]
    foreach name [dict get $topology arrays hbt members] {
        dict set counts $name [expr {$name eq $second ? $ratio * $units : $units}]
    }
    set total [tcl::mathop::+ {*}[dict values $counts]]
    lassign [hbtGrid $units $total] rows columns
    dict set counts [dict get $topology arrays hbt dummy] [expr {$rows * $columns - $total}]
    return $counts
}

# Nets of one unit of each HBT inside the array, by terminal, with the substrate and the dummies on ground
proc ::gangmargin::hbtNets {topology name} {
    set array [dict get $topology arrays hbt]
    set ground [arrayPort $array [portNet $topology ground]]
    if {$name eq [dict get $array dummy]} {
        return [list C $ground B $ground E $ground S $ground]
    }
    set device [dict get $topology devices $name]
    return [list C [arrayPort $array [dict get $device c]] B [arrayPort $array [dict get $device b]] \
        E [arrayPort $array [dict get $device e]] S $ground]
}

# Port of an array cell on a core net
proc ::gangmargin::arrayPort {array net} {
    set port [keyOf [dict get $array ports] $net]
    if {$port eq ""} {
        error "[dict get $array cell] has no port on net $net"
    }
    return $port
}

# Text of the HBT array's schematic for the given unit count
proc ::gangmargin::hbtArraySchematic {topology ratio units sizesName} {
    variable npnPins
    set cell [dict get $topology arrays hbt cell]
    set lines {}
    lappend lines "v {xschem version=3.4.4 file_version=1.2" "}"
    lappend lines "G {}" "K {}" "V {}" "S {}" "E {}"
    lappend lines "T {$cell: written by gangmargin write-schematic from design/$sizesName (units = $units). Edit the sizes, not this file.} -200 -260 0 0 0.4 0.4 {}"

    # Place the ports
    set x -200
    foreach port [dict keys [dict get $topology arrays hbt ports]] {
        lappend lines "C {devices/iopin.sym} $x -160 0 0 {name=p_$port lab=$port}"
        incr x 140
    }

    # Place each HBT on its own row
    set label 0
    set y 0
    dict for {group count} [hbtUnits $topology $ratio $units] {
        set nets [hbtNets $topology $group]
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

# Ends of each resistor chain inside the resistor array, by the array's ports
proc ::gangmargin::resistorEnds {topology} {
    set array [dict get $topology arrays resistor]
    set ends {}
    foreach name [dict get $array members] {
        dict set ends $name [lmap net [dict get $topology devices $name ends] {arrayPort $array $net}]
    }
    return $ends
}

# Text of the resistor array's schematic for the given unit size and counts
proc ::gangmargin::resArraySchematic {topology width length counts sizesName} {
    variable rppdPins
    set cell [dict get $topology arrays resistor cell]
    set resistorEnds [resistorEnds $topology]
    set summary {}
    dict for {resistor count} $counts {
        lappend summary "$resistor $count"
    }
    set lines {}
    lappend lines "v {xschem version=3.4.4 file_version=1.2" "}"
    lappend lines "G {}" "K {}" "V {}" "S {}" "E {}"
    lappend lines "T {$cell: written by gangmargin write-schematic from design/$sizesName ([join $summary {, }] units of w = $width, l = $length). Edit the sizes, not this file.} -200 -260 0 0 0.4 0.4 {}"

    # Place the ports
    set x -200
    foreach port [dict keys [dict get $topology arrays resistor ports]] {
        lappend lines "C {devices/iopin.sym} $x -160 0 0 {name=p_$port lab=$port}"
        incr x 140
    }

    # Place each resistor as a chain of units, on rows of its own
    set label 0
    set y 0
    dict for {resistor count} $counts {
        if {![dict exists $resistorEnds $resistor]} {
            error "unknown resistor '$resistor', expected one of [dict keys $resistorEnds]"
        }
        lassign [dict get $resistorEnds $resistor] first last
        set previous $first
        for {set index 1} {$index <= $count} {incr index} {
            set next [expr {$index == $count ? $last : "${resistor}_$index"}]
            set nets [dict create P $previous M $next]
            set x [expr {-200 + (($index - 1) % 24) * 120}]
            set row [expr {$y + (($index - 1) / 24) * 140}]
            lappend lines "C {sg13g2_pr/rppd.sym} $x $row 0 0 {name=${resistor}_$index w=$width l=$length model=rppd body=[arrayPort [dict get $topology arrays resistor] [portNet $topology ground]] spiceprefix=X b=0 m=1}"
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

# Write a length in metres in xschem's micron form, rounded to 1 nm
proc ::gangmargin::microns {metres} {
    set nanometres [expr {round($metres * 1e9)}]
    set fraction [string trimright [format %03d [expr {$nanometres % 1000}]] 0]
    set text [expr {$nanometres / 1000}]
    if {$fraction ne ""} {
        append text . $fraction
    }
    return ${text}u
}

# Name of the instance a record of a schematic holds, for messages
proc ::gangmargin::recordLabel {record} {
    if {[regexp {name=([^\s\\{}]+)} $record -> name]} {
        return "instance '$name'"
    }
    return "the record"
}

# Split a schematic into records, each as its first line and its first and last index
proc ::gangmargin::schematicRecords {text path} {
    set records {}
    set start 0
    set first 1
    set line 1
    set depth 0
    set index 0
    while {[regexp -indices -start $index {[\\{}\n]} $text match]} {
        set index [lindex $match 0]
        switch -- [string index $text $index] {
            "\\" {
                incr index
                if {[string index $text $index] eq "\n"} {
                    incr line
                }
            }
            "\{" {
                incr depth
            }
            "\}" {
                if {[incr depth -1] < 0} {
                    error "$path: line $line: [recordLabel [string range $text $start $index]] has a closing brace without an opening one"
                }
            }
            "\n" {
                if {$depth == 0} {
                    lappend records [list $first $start [expr {$index - 1}]]
                    set start [expr {$index + 1}]
                    set first [expr {$line + 1}]
                }
                incr line
            }
        }
        incr index
    }
    if {$depth > 0} {
        error "$path: line $first: the braces of [recordLabel [string range $text $start end]] do not close"
    }
    if {$start < [string length $text]} {
        lappend records [list $first $start [expr {[string length $text] - 1}]]
    }
    return $records
}

# Find the key=value words of an attribute string, as key, value start and value end
proc ::gangmargin::attributeWords {attributes} {
    set words {}
    set index 0
    while {[regexp -indices -start $index {\S} $attributes match]} {
        set index [lindex $match 0]

        # Skip a word that sets nothing
        if {![regexp -indices -start $index {\A[^\s=]+=} $attributes match]} {
            regexp -indices -start $index {\A\S+} $attributes match
            set index [expr {[lindex $match 1] + 1}]
            continue
        }
        set key [string range $attributes $index [expr {[lindex $match 1] - 1}]]
        set index [expr {[lindex $match 1] + 1}]

        # Read a quoted or a bare value
        if {[string index $attributes $index] eq "\""} {
            if {![regexp -indices -start $index {\A"(?:[^"\\]|\\.)*"} $attributes match]} {
                return -code error "the quote of '$key' does not close"
            }
            lappend words $key [expr {$index + 1}] [expr {[lindex $match 1] - 1}]
        } else {
            regexp -indices -start $index {\A(?:[^\s\\]|\\.)*} $attributes match
            lappend words $key $index [lindex $match 1]
        }
        set index [expr {[lindex $match 1] + 1}]
    }
    return $words
}

# Instances of a schematic by name, each a list of its symbol, line and the places of its attributes
proc ::gangmargin::schematicInstances {text path} {
    variable sizedSymbols
    set instances {}
    foreach record [schematicRecords $text $path] {
        lassign $record line start end
        set body [string range $text $start $end]
        if {![string match "C *" $body]} {
            continue
        }
        set label [recordLabel $body]
        if {![regexp -indices {^C \{((?:[^\\{}]|\\.)*)\} +\S+ +\S+ +\S+ +\S+ +\{((?:[^\\{}]|\\.)*)\}[ \t\r]*$} $body -> symbolSpan attributeSpan]} {
            error "$path: line $line: cannot parse the attribute braces of $label"
        }
        set symbol [file rootname [file tail [string range $body {*}$symbolSpan]]]
        set offset [expr {$start + [lindex $attributeSpan 0]}]
        set attributes [string range $body {*}$attributeSpan]
        if {[catch {attributeWords $attributes} words]} {
            error "$path: line $line: cannot parse the attribute braces of $label: $words"
        }

        # Place each value in the whole text
        set places {}
        set name ""
        foreach {key first last} $words {
            if {$key eq "name"} {
                set name [string range $attributes $first $last]
            }
            dict lappend places $key [list [expr {$offset + $first}] [expr {$offset + $last}]]
        }
        if {$name eq ""} {
            if {[dict exists $sizedSymbols $symbol]} {
                error "$path: line $line: the $symbol has no name"
            }
            continue
        }
        dict lappend instances $name [dict create symbol $symbol line $line places $places]
    }
    return $instances
}

# Fetch a device length in metres, from 1 nm up to below 1 mm
proc ::gangmargin::needDeviceLength {data path args} {
    set value [need $data $path {*}$args]
    set number [decimal $value]
    if {$number eq "" || $number < 1e-9 || $number >= 1e-3} {
        error "$path: key '[join $args .]' must be a plain number of metres, at least 1e-9 and below 1e-3, such as 10e-6, not '$value'"
    }
    return $number
}

# Fetch a finger count, a plain whole number of 1 or more
proc ::gangmargin::needFingers {data path args} {
    set value [need $data $path {*}$args]
    if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1} {
        error "$path: key '[join $args .]' must be a whole number of 1 or more, not '$value'"
    }
    return [scan $value %d]
}

# Sizes of the cell and its arrays from the data of a sizes file: the MOS and capacitor sizes, the HBT
# unit count and the resistor unit with each resistor's count
proc ::gangmargin::sizesFromData {data path topology} {
    set cell [dict get $topology cell]
    set sections [list $cell]
    set sizes [dict create devices [needDict $data $path $cell]]
    if {[dict exists $topology arrays hbt]} {
        set array [dict get $topology arrays hbt cell]
        lappend sections $array
        dict set sizes hbt units [needCount $data $path $array units]
        refuseUnknown [needDict $data $path $array] $path {units} $array
    }
    if {[dict exists $topology arrays resistor]} {
        set array [dict get $topology arrays resistor cell]
        set members [dict get $topology arrays resistor members]
        lappend sections $array
        set entry [need $data $path $array]
        if {![string is list $entry] || [llength $entry] % 2} {
            error "$path: key '$array' is not a dict of the unit size and resistors"
        }
        foreach key [dict keys $entry] {
            if {$key ne "unit" && $key ni $members} {
                error "$path: unknown resistor '$array.$key', expected one of $members"
            }
        }
        dict set sizes resistors unit [dict create w [needLength $data $path $array unit w] l [needLength $data $path $array unit l]]
        foreach resistor $members {
            need $data $path $array $resistor
            dict set sizes resistors $resistor [dict create units [needCount $data $path $array $resistor units]]
        }
    }
    if {[dict exists $data nodeset]} {
        lappend sections nodeset
        dict set sizes nodeset [readNodeset $data $path $topology]
    }
    refuseUnknown $data $path $sections
    return $sizes
}

# Read a sizes file against the topology
proc ::gangmargin::readSizes {path topology} {
    return [sizesFromData [needDict [readDictFile $path] $path] $path $topology]
}

# Text of the cell's schematic with the sizes of its section put into the schematic at path
proc ::gangmargin::coreSchematic {sizes sizesPath path cell} {
    variable sizedSymbols
    if {![file readable $path]} {
        error "$path: schematic not found or not readable"
    }

    # Read bytes, so that line ends and any other text come back as they were
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    set instances [schematicInstances $text $path]
    set section [needDict $sizes $sizesPath $cell]

    # Refuse a drawn-twice instance that takes sizes or is given them
    dict for {name copies} $instances {
        set symbol [dict get [lindex $copies 0] symbol]
        if {[llength $copies] > 1 && ([dict exists $sizedSymbols $symbol] || [dict exists $section $name])} {
            set lines [lmap copy $copies {dict get $copy line}]
            error "$path: instance '$name' is in the schematic [llength $copies] times, on lines [join $lines {, }]"
        }
    }

    set edits {}
    dict for {name -} $section {
        if {![dict exists $instances $name]} {
            error "$sizesPath: instance '$cell.$name' is not in $path"
        }
        set instance [lindex [dict get $instances $name] 0]
        set symbol [dict get $instance symbol]
        if {![dict exists $sizedSymbols $symbol]} {
            error "$sizesPath: instance '$cell.$name' is a $symbol in $path, not a device the section sizes"
        }

        # Check the keys against the symbol
        set keys [dict get $sizedSymbols $symbol]
        set entry [needDict $sizes $sizesPath $cell $name]
        if {[dict exists $entry ng] && "ng" ni $keys} {
            error "$sizesPath: key '$cell.$name.ng' is not allowed, because $name is a $symbol, which has no fingers"
        }
        refuseUnknown $entry $sizesPath $keys $cell $name

        # Turn each size into the text of its attribute
        foreach key $keys {
            if {$key eq "ng"} {
                set value [needFingers $sizes $sizesPath $cell $name ng]
            } else {
                set value [microns [needDeviceLength $sizes $sizesPath $cell $name $key]]
            }
            set places [dict get $instance places]
            if {![dict exists $places $key]} {
                error "$path: line [dict get $instance line]: instance '$name' has no '$key' attribute to set"
            }
            if {[llength [dict get $places $key]] > 1} {
                error "$path: line [dict get $instance line]: instance '$name' gives '$key' more than once"
            }
            lappend edits [list {*}[lindex [dict get $places $key] 0] $value]
        }
    }

    # Refuse a sized instance that the section leaves out, so that no size is left stale
    dict for {name copies} $instances {
        set symbol [dict get [lindex $copies 0] symbol]
        if {[dict exists $sizedSymbols $symbol] && ![dict exists $section $name]} {
            error "$sizesPath: missing instance '$cell.$name', a $symbol of $path"
        }
    }

    # Replace from the end, so that the places still to come keep their index
    foreach edit [lsort -integer -decreasing -index 0 $edits] {
        lassign $edit first last value
        set text [string range $text 0 $first-1]$value[string range $text $last+1 end]
    }
    return $text
}

# Write every generated schematic from the sizes file, checking all inputs before writing any
#   ratio: the HBT pair's ratio, for a topology with an HBT array
proc ::gangmargin::writeSchematics {sizesPath outDir topology ratio {sourceDir ""}} {
    variable xschemFolder
    if {$sourceDir eq ""} {
        set sourceDir $xschemFolder
    }
    set data [needDict [readDictFile $sizesPath] $sizesPath]
    set sizes [sizesFromData $data $sizesPath $topology]
    set cell [dict get $topology cell]
    set texts {}
    if {[dict exists $topology arrays hbt]} {
        dict set texts [dict get $topology arrays hbt cell].sch [hbtArraySchematic $topology $ratio [dict get $sizes hbt units] [file tail $sizesPath]]
    }
    if {[dict exists $topology arrays resistor]} {
        set unit [dict get $sizes resistors unit]
        set counts [dict map {name entry} [dict remove [dict get $sizes resistors] unit] {dict get $entry units}]
        dict set texts [dict get $topology arrays resistor cell].sch \
            [resArraySchematic $topology [dict get $unit w] [dict get $unit l] $counts [file tail $sizesPath]]
    }
    dict set texts $cell.sch [coreSchematic $data $sizesPath [file join $sourceDir $cell.sch] $cell]
    if {![file isdirectory $outDir]} {
        error "$outDir: output folder not found"
    }

    # Write bytes, so that the cell's schematic keeps the line ends it was read with
    set targets {}
    dict for {name text} $texts {
        set target [file join $outDir $name]
        set channel [open $target w]
        fconfigure $channel -translation binary
        puts -nonewline $channel $text
        close $channel
        lappend targets $target
    }
    return $targets
}
