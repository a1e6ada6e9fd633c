# Corner set reader

namespace eval ::gangmargin {
    variable cornerChoices {
        mos {tt ss ff sf fs}
        hbt {typ bcs wcs}
        res {typ bcs wcs}
    }
    variable cornerAxes {mos hbt res vdd temp}
    variable cornerFollow {cap res lvmos mos}
}

# Check one corner value against its axis
proc ::gangmargin::checkCornerValue {path key axis value} {
    variable cornerChoices
    switch -- $axis {
        mos - hbt - res {
            set choices [dict get $cornerChoices $axis]
            if {$value ni $choices} {
                error "$path: key '$key' holds '$value', which is not one of $choices"
            }
        }
        vdd {
            set number [decimal $value]
            if {$number eq "" || !($number > 0 && $number <= 5)} {
                error "$path: key '$key' holds '$value', which is not a supply above 0 and up to 5 V"
            }
        }
        temp {
            set number [decimal $value]
            if {$number eq "" || !($number >= -55 && $number <= 175)} {
                error "$path: key '$key' holds '$value', which is not a temperature from -55 to 175 C"
            }
        }
    }
}

# Write one value as it stands in a corner name
proc ::gangmargin::cornerToken {axis value} {
    switch -- $axis {
        vdd {
            return [string map {. v} [format %.1f [decimal $value]]]
        }
        temp {
            set degrees [decimal $value]
            set sign [expr {$degrees < 0 ? "m" : ""}]
            if {$degrees == floor($degrees)} {
                return $sign[expr {abs(entier($degrees))}]
            }
            return $sign[string map {. p} [format %g [expr {abs($degrees)}]]]
        }
        default {
            return $value
        }
    }
}

# Name a grid corner, as in ss_wcs_wcs_3v0_m40
proc ::gangmargin::cornerName {mos hbt res vdd temp} {
    set tokens {}
    foreach axis {mos hbt res vdd temp} value [list $mos $hbt $res $vdd $temp] {
        lappend tokens [cornerToken $axis $value]
    }
    return [join $tokens _]
}

# Read the tool corner set, grid points first, then the named points
proc ::gangmargin::readCorners {path} {
    variable cornerAxes
    variable cornerFollow

    set data [needDict [readDictFile $path] $path]
    refuseUnknown $data $path {grid points follow}

    # Check the grid lists
    set grid [needDict $data $path grid]
    refuseUnknown $grid $path $cornerAxes grid
    foreach axis $cornerAxes {
        set values [need $data $path grid $axis]
        if {![string is list $values] || [llength $values] == 0} {
            error "$path: key 'grid.$axis' is empty or not a list"
        }
        set tokens {}
        foreach value $values {
            checkCornerValue $path grid.$axis $axis $value
            set token [cornerToken $axis $value]
            if {[dict exists $tokens $token]} {
                set earlier [dict get $tokens $token]
                if {$earlier eq $value} {
                    error "$path: key 'grid.$axis' holds '$value' twice"
                }
                error "$path: key 'grid.$axis' holds '$earlier' and '$value', which are the same corner"
            }
            dict set tokens $token $value
        }
    }

    # Check the followers
    set follow [needDict $data $path follow]
    refuseUnknown $follow $path [dict keys $cornerFollow] follow
    dict for {key source} $cornerFollow {
        set value [need $data $path follow $key]
        if {$value ne $source} {
            error "$path: key 'follow.$key' holds '$value', which is not $source"
        }
    }

    # Expand the grid
    set corners {}
    foreach mos [dict get $grid mos] {
        foreach hbt [dict get $grid hbt] {
            foreach res [dict get $grid res] {
                foreach vdd [dict get $grid vdd] {
                    foreach temp [dict get $grid temp] {
                        set name [cornerName $mos $hbt $res $vdd $temp]
                        lappend corners [list $name $mos $hbt $res $vdd $temp "the grid"]
                    }
                }
            }
        }
    }

    # Check and add the named points
    set points {}
    if {[dict exists $data points]} {
        set points [needDict $data $path points]
    }
    foreach name [dict keys $points] {
        set point [needDict $data $path points $name]
        refuseUnknown $point $path $cornerAxes points $name
        set values [list $name]
        foreach axis $cornerAxes {
            set value [need $data $path points $name $axis]
            checkCornerValue $path points.$name.$axis $axis $value
            lappend values $value
        }
        lappend corners [list {*}$values "key 'points.$name'"]
    }

    # Build the corner dicts, refusing a name given twice
    set result {}
    set origins {}
    foreach values $corners {
        lassign $values name mos hbt res vdd temp origin
        if {[dict exists $origins $name]} {
            error "$path: corner name '$name' is given twice, by [dict get $origins $name] and by $origin"
        }
        dict set origins $name $origin
        set corner [dict create name $name mos $mos hbt $hbt res $res cap {} lvmos {} vdd $vdd temp $temp]
        dict for {key source} $cornerFollow {
            dict set corner $key [dict get $corner $source]
        }
        lappend result $corner
    }
    return $result
}

# Corners of a corner file whose names match any of the glob patterns
proc ::gangmargin::matchCorners {path patterns} {
    set matched {}
    foreach entry [readCorners $path] {
        foreach pattern $patterns {
            if {[string match $pattern [dict get $entry name]]} {
                lappend matched $entry
                break
            }
        }
    }
    if {![llength $matched]} {
        error "$path: no corner matches '$patterns'"
    }
    return $matched
}

# Folder of the IHP kit, under PDK_ROOT or /opt/pdk
proc ::gangmargin::kitPath {} {
    set root /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set root $::env(PDK_ROOT)
    }
    return [file join [file normalize $root] ihp-sg13g2]
}

# Model libraries of one corner and their sections, with the kit's mismatch sections where asked
proc ::gangmargin::cornerLibraries {corner {mismatch 0}} {
    set suffix [expr {$mismatch ? "_mismatch" : ""}]
    return [list \
        cornerMOShv.lib mos_[dict get $corner mos]$suffix \
        cornerMOSlv.lib mos_[dict get $corner lvmos]$suffix \
        cornerHBT.lib hbt_[dict get $corner hbt]$suffix \
        cornerRES.lib res_[dict get $corner res]$suffix \
        cornerCAP.lib cap_[dict get $corner cap]$suffix]
}

# Write the ngspice header of one corner
proc ::gangmargin::cornerHeader {corner {seed 1}} {
    if {![string is entier -strict $seed] || $seed < 1} {
        error "corner [dict get $corner name]: seed must be a whole number of 1 or more, not '$seed'"
    }
    set models [file join [kitPath] libs.tech ngspice models]

    set text "* corner [dict get $corner name]\n"
    foreach {library section} [cornerLibraries $corner] {
        set file [file join $models $library]
        if {![file readable $file]} {
            error "corner [dict get $corner name]: model library $file not found, check PDK_ROOT"
        }
        append text ".lib $file $section\n"
    }
    append text ".option seed=$seed\n"
    append text ".temp [dict get $corner temp]\n"
    append text ".param vdd=[dict get $corner vdd]\n"
    return $text
}

# Run list of corners for the per-corner runners: each corner's name and its header
proc ::gangmargin::cornerRuns {corners} {
    set runs {}
    foreach corner $corners {
        lappend runs [dict get $corner name] [cornerHeader $corner]
    }
    return $runs
}
