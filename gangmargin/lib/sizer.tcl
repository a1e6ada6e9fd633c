# Equation sizer

namespace eval ::gangmargin {}

# Sweep classes that the sized devices need: model and length of every MOS device in a group or listed
proc ::gangmargin::specClasses {spec topology} {
    set classes {}
    dict for {group entry} [dict get $spec groups] {
        foreach name [dict get $entry members] {
            foreach scale [dict get $entry scales] {
                set class [classKey [dict get $topology devices $name model] [expr {[dict get $entry l] * $scale}]]
                if {$class ni $classes} {
                    lappend classes $class
                }
            }
        }
    }
    dict for {name entry} [dict get $spec devices] {
        set class [classKey [dict get $topology devices $name model] [dict get $entry l]]
        if {$class ni $classes} {
            lappend classes $class
        }
    }
    return $classes
}

# Width on the layout grid and finger count for a W/L at a length
proc ::gangmargin::drawnSize {spec ratio length} {
    set grid [dict get $spec width_grid]
    set width [expr {max(1, round($ratio * $length / $grid)) * $grid}]
    return [dict create w $width l $length ng [fingerCount $spec $width]]
}

# Fingers of at most the specification's finger width for a total width
proc ::gangmargin::fingerCount {spec width} {
    return [expr {int(ceil($width / [dict get $spec finger] - 1e-9))}]
}

# Unit count of each resistor of the sizes
proc ::gangmargin::resistorCounts {sizes} {
    if {![dict exists $sizes resistors]} {
        return {}
    }
    return [dict map {name entry} [dict remove [dict get $sizes resistors] unit] {dict get $entry units}]
}

# Sizes for one choice of the lift resistor count and the searched inversion levels
#   currents: device currents at the sizing corner; searched: device name to its chosen IC
proc ::gangmargin::sizesFor {spec topology model currents units liftUnits searched} {
    set sizes [passiveSizes $spec $units $liftUnits]

    # MOS devices for their inversion coefficient
    set core {}
    dict for {name device} [dict get $topology devices] {
        if {[modelKind [dict get $device model]] ne "mos"} {
            continue
        }
        if {[dict exists $spec fixed $name]} {
            dict set core $name [dict get $spec fixed $name]
            continue
        }
        if {[dict exists $spec devices $name]} {
            set entry [dict get $spec devices $name]
            set ic [expr {[dict exists $searched $name] ? [dict get $searched $name] : [lindex [dict get $entry ic] 0]}]
        } else {
            set entry [dict get $spec groups [dict get $device group]]
            set ic [lindex [dict get $entry ic] 0]
        }
        set length [dict get $entry l]
        set class [classKey [dict get $device model] $length]
        set current [dict get $currents $name]
        if {$current <= 0} {
            error "device $name carries no current at the sizing corner, so it cannot be sized for an inversion level"
        }
        set ratio [expr {$current / ($ic * [dict get $model mos $class ispec])}]
        dict set core $name [drawnSize $spec $ratio $length]
    }
    dict for {name size} [dict get $spec fixed] {
        if {![dict exists $core $name]} {
            dict set core $name $size
        }
    }

    # Draw the compensation capacitor at its largest side until the loop-gain runs size it
    if {[dict exists $spec compensation]} {
        set side [expr {[lindex [dict get $spec compensation sides] end] * 1e-6}]
        dict set core [dict get $spec compensation capacitor] [dict create w $side l $side]
    }
    dict set sizes devices $core
    return $sizes
}

# HBT and resistor unit counts
#   units: the PTAT resistor's count; liftUnits: the searched resistor's
proc ::gangmargin::passiveSizes {spec units liftUnits} {
    set sizes {}
    if {[dict exists $spec hbt]} {
        dict set sizes hbt units [lindex [dict get $spec hbt units] 0]
    }
    if {![dict exists $spec resistors]} {
        return $sizes
    }
    dict set sizes resistors unit [dict get $spec resistors unit]
    dict for {name rule} [dict get $spec resistors] {
        switch -- [expr {$name eq "unit" ? "unit" : [dict get $rule kind]}] {
            unit {}
            current - across {dict set sizes resistors $name units $units}
            ratio {dict set sizes resistors $name units [expr {[dict get $rule ratio] * $units}]}
            search {dict set sizes resistors $name units $liftUnits}
            fit {dict set sizes resistors $name units [dict get $rule units]}
        }
    }
    return $sizes
}

# Least hand spare of each stack over a set of corner models, and where it falls
proc ::gangmargin::leastSpares {spec topology sizes models} {
    set least {}
    dict for {corner model} $models {
        set context [handContext $spec $topology $sizes $model]
        foreach stack [handStacks $context $topology [dict get $spec margin]] {
            if {![dict get $stack checked]} {
                continue
            }
            set label "[dict get $stack branch] [dict get $stack top]-[dict get $stack bottom]"
            if {![dict exists $least $label] || [dict get $stack spare] < [lindex [dict get $least $label] 0]} {
                dict set least $label [list [dict get $stack spare] $corner]
            }
        }
    }
    return $least
}

# Least spare of a table of least spares
proc ::gangmargin::leastOf {spares} {
    return [lindex [lsort -real [lmap {label entry} $spares {lindex $entry 0}]] 0]
}

# True when spares a rank above spares b: the least spare first, then the next, and so on
proc ::gangmargin::leximinAbove {a b} {
    set first [lsort -real [lmap {label entry} $a {lindex $entry 0}]]
    set second [lsort -real [lmap {label entry} $b {lindex $entry 0}]]
    foreach x $first y $second {
        if {abs($x - $y) > 1e-6} {
            return [expr {$x > $y}]
        }
    }
    return 0
}

# Units of the resistor that sets the branch current at one corner: dVBE of the pair or the driven voltage across
# it, over the specified current, in whole units; 0 where no resistor sets the current
proc ::gangmargin::currentUnits {spec topology model} {
    if {![dict exists $spec current_resistor]} {
        return 0
    }
    set rule [dict get $spec resistors [dict get $spec current_resistor]]
    if {[dict get $rule kind] eq "across"} {
        set volts [lindex [dict get $topology drives [dict get $rule net]] 1]
    } else {
        set volts [expr {[dict get $model hbt nf] * [dict get $model ut] * log([dict get $spec hbt ratio])}]
    }
    return [expr {max(1, round($volts / [dict get $spec current] / [dict get $model unit_ohms]))}]
}

# Size the core: inversion levels at the sizing corner, then the least lift count that leaves every
# stack its guard at every corner, with the searched devices chosen for the best least spares
proc ::gangmargin::sizeDesign {spec topology models} {
    set sizing [dict get $spec sizing_corner]
    if {![dict exists $models $sizing]} {
        error "the sizing corner $sizing is not among the corners run"
    }
    set model [dict get $models $sizing]
    set ut [dict get $model ut]

    set units [currentUnits $spec $topology $model]

    # Take the device currents at the sizing corner with the specified branch current
    set liftCounts 0
    set guard 0.0
    if {[dict exists $spec lift_resistor]} {
        set lift [dict get $spec lift_resistor]
        set liftCounts [dict get $spec resistors $lift units]
        set guard [dict get $spec resistors $lift guard]
    }
    set searchedNames {}
    dict for {name entry} [dict get $spec devices] {
        if {[llength [dict get $entry ic]] > 1} {
            lappend searchedNames $name
        }
    }
    set draft [passiveSizes $spec $units [lindex $liftCounts 0]]
    set currents [dict get [handContext $spec $topology $draft $model [dict get $spec current]] device_currents]

    # List every combination of the searched inversion levels
    set combinations [list {}]
    foreach name $searchedNames {
        set next {}
        foreach combination $combinations {
            foreach ic [dict get $spec devices $name ic] {
                lappend next [dict merge $combination [dict create $name $ic]]
            }
        }
        set combinations $next
    }

    # Search the lift count upwards, with the best combination at each
    set table {}
    set chosen {}
    foreach count $liftCounts {
        set best {}
        foreach combination $combinations {
            set sizes [sizesFor $spec $topology $model $currents $units $count $combination]
            set spares [leastSpares $spec $topology $sizes $models]
            lappend table [dict create lift $count searched $combination spares $spares]
            if {![llength $best] || [leximinAbove $spares [dict get $best spares]]} {
                set best [dict create lift $count searched $combination spares $spares sizes $sizes]
            }
        }
        if {[leastOf [dict get $best spares]] >= $guard} {
            set chosen $best
            break
        }
        if {![llength $chosen] || [leximinAbove [dict get $best spares] [dict get $chosen spares]]} {
            set chosen $best
        }
    }
    set least [leastOf [dict get $chosen spares]]
    dict set chosen met [expr {$least >= $guard}]
    dict set chosen least $least
    dict set chosen table $table
    dict set chosen units $units
    dict set chosen currents $currents
    return $chosen
}

# Specification of the budget's choice: one HBT unit count, and each scaled group drawn at its length
# times the scale
proc ::gangmargin::chosenSpec {spec choice} {
    if {[dict exists $choice units]} {
        dict set spec hbt units [list [dict get $choice units]]
    }
    dict for {group entry} [dict get $spec groups] {
        set scale [expr {[dict exists $choice scales $group] ? [dict get $choice scales $group] : 1}]
        dict set spec groups $group l [expr {[dict get $entry l] * $scale}]
        dict set spec groups $group scales 1
    }
    return $spec
}

# Write the sizes and the schematics, and netlist the cell; returns the netlist's path
proc ::gangmargin::writeSized {sizes topology spec specPath sizesPath schematics netlistDir} {
    set cell [dict get $topology cell]
    writeFile $sizesPath [sizesText $sizes $topology $specPath]
    set ratio [expr {[dict exists $spec hbt] ? [dict get $spec hbt ratio] : ""}]
    set written [writeSchematics $sizesPath $schematics $topology $ratio $schematics]
    puts "gangmargin: wrote $sizesPath and [join $written {, }]"
    set script [file join $::gangmargin::xschemFolder netlist.sh]
    if {[catch {exec sh $script [file join $schematics $cell.sch] $netlistDir 2>@1} message]} {
        error "netlisting the sized $cell failed: $message"
    }
    return [file join $netlistDir $cell.spice]
}

# Text of the sizes file, one section for each array and one for the cell
proc ::gangmargin::sizesText {sizes topology specPath} {
    set cell [dict get $topology cell]
    set lines [list "# Device sizes of $cell" \
        "# Written by gangmargin size from $specPath; change the specification and run the sizer again" ""]
    if {[dict exists $topology arrays hbt]} {
        lappend lines "[dict get $topology arrays hbt cell] \{" "    units [dict get $sizes hbt units]" "\}" ""
    }
    if {[dict exists $topology arrays resistor]} {
        lappend lines "[dict get $topology arrays resistor cell] \{" "    unit \{" \
            "        w [metres [dict get $sizes resistors unit w]]" \
            "        l [metres [dict get $sizes resistors unit l]]" "    \}"
        dict for {name entry} [dict get $sizes resistors] {
            if {$name ne "unit"} {
                lappend lines "    $name \{units [dict get $entry units]\}"
            }
        }
        lappend lines "\}" ""
    }
    lappend lines "# MOS and MIM capacitor sizes of $cell, in metres, with ng the finger count" "$cell \{"
    dict for {name size} [dict get $sizes devices] {
        set fields "w [metres [dict get $size w]] l [metres [dict get $size l]]"
        if {[dict exists $size ng]} {
            append fields " ng [dict get $size ng]"
        }
        lappend lines "    $name \{$fields\}"
    }
    lappend lines "\}"
    if {[dict exists $sizes nodeset]} {
        lappend lines "" {*}[nodesetText [dict get $sizes nodeset] $cell]
    }
    return "[join $lines \n]\n"
}

# Text of the nodeset section of a sizes file
proc ::gangmargin::nodesetText {nodeset cell} {
    set lines [list "# Hand voltages of the nets of $cell that follow the supply, in volts from it at the sizing corner," \
        "# from which every op deck of the cell starts" "nodeset \{"]
    dict for {net entry} $nodeset {
        lappend lines "    $net \{$entry\}"
    }
    lappend lines "\}"
    return $lines
}

# A length in metres, to the nanometre, written in microns
proc ::gangmargin::metres {value} {
    return "[format %g [expr {round($value * 1e9) / 1000.0}]]e-6"
}

# Drawn W and L of each topology MOS device in a flattened netlist, fingers and parallel devices summed
proc ::gangmargin::netlistGeometry {devices} {
    set geometry {}
    foreach device $devices {
        set name [dict get $device match]
        if {$name eq "" || [dict get $device kind] ne "mos"} {
            continue
        }
        set params [dict get $device params]
        foreach key {w l} {
            if {![dict exists $params $key] || [set $key [spiceNumber [dict get $params $key]]] eq ""} {
                error "device [join [dict get $device path] .] has no readable $key"
            }
        }
        set total [expr {[dict exists $geometry $name] ? [dict get $geometry $name w] + $w : $w}]
        dict set geometry $name [dict create w $total l $l]
    }
    return $geometry
}

# Current density id / (W/L) of every group member at one corner
proc ::gangmargin::groupDensities {result spec geometry} {
    set currents {}
    foreach record [dict get $result records] {
        set name [dict get $record device]
        if {$name ne "" && [dict get $record kind] eq "mos"} {
            dict set currents $name [expr {([dict exists $currents $name] ? [dict get $currents $name] : 0.0) + abs([dict get $record ids])}]
        }
    }
    set densities {}
    dict for {group entry} [dict get $spec groups] {
        foreach name [dict get $entry members] {
            if {![dict exists $currents $name] || ![dict exists $geometry $name]} {
                error "[dict get $result corner]: no simulated current or drawn size of $name"
            }
            set ratio [expr {[dict get $geometry $name w] / [dict get $geometry $name l]}]
            dict set densities $group $name [expr {[dict get $currents $name] / $ratio}]
        }
    }
    return $densities
}

# Spread of each group's densities: the largest over the least, less one, with both devices named
proc ::gangmargin::densitySpreads {densities} {
    set spreads {}
    dict for {group members} $densities {
        set low {}
        set high {}
        dict for {name density} $members {
            if {![llength $low] || $density < [lindex $low 1]} {
                set low [list $name $density]
            }
            if {![llength $high] || $density > [lindex $high 1]} {
                set high [list $name $density]
            }
        }
        if {[lindex $low 1] <= 0} {
            error "group $group: device [lindex $low 0] carries no current"
        }
        dict set spreads $group [dict create spread [expr {[lindex $high 1] / [lindex $low 1] - 1.0}] \
            low [lindex $low 0] high [lindex $high 0] low_density [lindex $low 1] high_density [lindex $high 1]]
    }
    return $spreads
}

# Text of the area-scaling deck of one corner: each group member diode-connected at its own
# current and source bias, drawn as is and at twice its W and L
proc ::gangmargin::areaDeck {header result spec topology sizes title} {
    set lines [list "* $title" $header ""]
    set voltages [dict get $result voltages]
    set records [recordsByDevice $result]
    set index 0
    set names {}
    dict for {group entry} [dict get $spec groups] {
        foreach name [dict get $entry members] {
            set device [dict get $topology devices $name]
            set model [dict get $device model]
            set size [dict get $sizes devices $name]
            set current [expr {abs([dict get $records $name ids])}]
            set vsb [expr {abs([dict get $voltages [dict get $device s]] - [dict get $voltages [dict get $device b]])}]
            foreach scale {1 2} {
                incr index
                set w [expr {$scale * [dict get $size w]}]
                set l [expr {$scale * [dict get $size l]}]
                if {$model eq "sg13_hv_pmos"} {
                    lappend lines "vs$index s$index 0 [expr {-$vsb}]" "ib$index d$index 0 $current"
                } else {
                    lappend lines "vs$index s$index 0 $vsb" "ib$index 0 d$index $current"
                }
                lappend lines "xm$index d$index d$index s$index 0 $model w=$w l=$l ng=[dict get $size ng] m=1"
            }
            lappend names $name
        }
    }
    set shifts {}
    for {set k 1} {$k <= $index} {incr k} {
        lappend shifts v(d$k)-v(s$k)
    }
    lappend lines "" ".control" "set num_threads=1" "op" "echo gangmargin-values" "print line [join $shifts]" \
        "echo gangmargin-end" ".endc" ".end" ""
    return [list [join $lines \n] $names]
}

# Run the area-scaling deck of every corner; give each member's VGS shift by corner
proc ::gangmargin::measureAreaShifts {corners results spec topology sizes outDir jobs} {
    set decks {}
    set order {}
    foreach corner $corners result $results {
        dict set result voltages [portNet $topology supply] [dict get $corner vdd]
        dict set result voltages [portNet $topology ground] 0.0
        lassign [areaDeck [cornerHeader $corner] $result $spec $topology $sizes \
            "gangmargin size: area scaling at [dict get $corner name]"] text order
        lappend decks [dict get $corner name] $text
    }
    set ran [runCornerDecks $decks $outDir $jobs "area scaling"]

    set shifts {}
    foreach corner $corners {
        set name [dict get $corner name]
        set run [dict get $ran runs $name]
        if {[catch {
            set values [cornerValues $run]
            set index 0
            foreach device $order {
                set pair {}
                foreach scale {1 2} {
                    incr index
                    set vector "v(d$index)-v(s$index)"
                    if {![dict exists $values $vector]} {
                        error "no value for $vector"
                    }
                    lappend pair [dict get $values $vector]
                }
                dict set shifts $name $device [expr {abs(abs([lindex $pair 1]) - abs([lindex $pair 0]))}]
            }
        } message]} {
            error "$name: area scaling: $message (log in [dict get $run folder])"
        }
    }
    return [dict create shifts $shifts seconds [dict get $ran seconds] runs [llength $corners]]
}

# Every area shift at or over the limit
proc ::gangmargin::areaMisses {shifts limit} {
    set misses {}
    dict for {corner devices} $shifts {
        dict for {name shift} $devices {
            if {$shift >= $limit} {
                lappend misses "$corner: $name moves VGS by [format %.2f [expr {1000.0 * $shift}]] mV at four times its area, not under [format %.1f [expr {1000.0 * $limit}]] mV"
            }
        }
    }
    return $misses
}

# Density misses of one corner
proc ::gangmargin::densityMisses {spreads tolerance corner} {
    set misses {}
    dict for {group entry} $spreads {
        if {[dict get $entry spread] > $tolerance} {
            lappend misses "$corner: group $group, [dict get $entry high] runs at [format %.2f [expr {100.0 * [dict get $entry spread]}]] % above the density of [dict get $entry low], over the [format %.1f [expr {100.0 * $tolerance}]] % allowed"
        }
    }
    return $misses
}

# Commit of the working tree, marked when it holds changes
proc ::gangmargin::runCommit {} {
    set root [file dirname $::gangmargin::xschemFolder]
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return "no git commit"
    }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append commit " with changes"
    }
    return $commit
}

# Write the sizing report and its tables
#   errors: stackErrors of each corner
proc ::gangmargin::writeSizeReport {outDir run spec topology chosen models stackRows errors spreadRows shifts misses {compensation {}}} {
    set sizing [dict get $spec sizing_corner]
    set text {}
    lappend text "# Sizing of [dict get $spec cell]" ""
    lappend text "Written by gangmargin size from [dict get $spec source]. Run: $run." ""
    lappend text {*}[modelSection $sizing [dict get $models $sizing]]
    if {[dict exists $spec lift_resistor]} {
        lappend text {*}[liftSection $spec $chosen]
    }
    lappend text {*}[sizesSection $spec $topology $chosen]
    set byCorner {}
    foreach row $stackRows {
        dict lappend byCorner [dict get $row corner] $row
    }
    lappend text {*}[stackSummarySection $byCorner $errors]
    lappend text {*}[stackTableSection $sizing [dict get $byCorner $sizing]]
    lappend text {*}[densitySection $spec $spreadRows]
    lappend text {*}[areaSection $spec $shifts]

    # Give the loop of a cell that is not a bandgap here, as a bandgap's study gives its own
    if {[llength $compensation] && ![isBandgap $topology]} {
        set lines [loopSection $spec [dict create compensation $compensation] \
            "The hand UGF is gm of the input whose drain is on <loop>, times the gain of the follower whose gate is on <loop>, over 2 pi times the capacitance on <loop>."]
        lappend text {*}[string map [list <loop> [loopNet $topology] <capacitor> [dict get $spec compensation capacitor]] $lines]
    }
    lappend text "## Misses" ""
    if {[llength $misses]} {
        foreach miss $misses {
            lappend text "- $miss"
        }
    } else {
        lappend text "None."
    }
    writeFile [file join $outDir size.md] "[join $text \n]\n"
    writeSizeTables $outDir $stackRows $spreadRows $shifts
    return [file join $outDir size.md]
}

# Device models at the sizing corner
proc ::gangmargin::modelSection {sizing model} {
    set text [list "## Device models at $sizing" ""]
    lappend text "| Model | L (um) | VT0 (V) | gamma (V^0.5) | phi (V) | n | Is per square (nA) | theta (1/V) | Saturation factor |" "|---|---|---|---|---|---|---|---|---|"
    dict for {class mos} [dict get $model mos] {
        lassign $class device length
        lappend text [format "| %s | %g | %.4f | %.4f | %.3f | %.3f | %.2f | %.3f | %.3f |" $device [expr {$length * 1e6}] \
            [dict get $mos vt0] [dict get $mos gamma] [dict get $mos phi] [dict get $mos n] \
            [expr {[dict get $mos ispec] * 1e9}] [dict get $mos theta] [dict get $mos kappa]]
    }
    lappend text ""
    set units {}
    if {[dict exists $model hbt]} {
        set hbt [dict get $model hbt]
        lappend units [format "One npn13G2 unit: nf %.4f, IS %.4g A." [dict get $hbt nf] [dict get $hbt is]]
    }
    if {[dict exists $model unit_ohms]} {
        lappend units [format "One rppd unit: %.1f ohm." [dict get $model unit_ohms]]
    }
    if {[llength $units]} {
        lappend text [join $units " "] ""
    }
    return $text
}

# Search of the lift and the searched devices
proc ::gangmargin::liftSection {spec chosen} {
    set lift [dict get $spec lift_resistor]
    set text [list "## Lift and bias search" ""]
    set sentence ""
    if {[dict exists $spec current_resistor]} {
        set sentence "[dict get $spec current_resistor] takes [dict get $chosen units] units for the branch current. "
    }
    lappend text "$sentence$lift takes the least unit count whose least hand spare over every stack and corner is at least the guard of [format %.0f [expr {1000.0 * [dict get $spec resistors $lift guard]}]] mV; the searched devices take the inversion level with the best least spares at that count." ""
    lappend text "| $lift units | Searched | Least hand spare (mV) | Stack | Corner |" "|---|---|---|---|---|"
    foreach row [dict get $chosen table] {
        set worst {}
        dict for {label entry} [dict get $row spares] {
            if {![llength $worst] || [lindex $entry 0] < [lindex $worst 1]} {
                set worst [list $label {*}$entry]
            }
        }
        lappend text [format "| %d | %s | %.1f | %s | %s |" [dict get $row lift] [searchedText [dict get $row searched]] \
            [expr {1000.0 * [lindex $worst 1]}] [lindex $worst 0] [lindex $worst 2]]
    }
    lappend text "" "Chosen: [dict get $chosen lift] units, [searchedText [dict get $chosen searched]], least hand spare [format %.1f [expr {1000.0 * [dict get $chosen least]}]] mV." ""
    return $text
}

# Searched inversion levels as words
proc ::gangmargin::searchedText {searched} {
    return [join [lmap {name ic} $searched {string cat "$name IC " [format %g $ic]}] ", "]
}

# Sizes, the output of a bandgap and the drawn area
proc ::gangmargin::sizesSection {spec topology chosen} {
    set sizing [dict get $spec sizing_corner]
    set text [list "## Sizes" ""]
    lappend text "| Device | W (um) | L (um) | ng | Current at $sizing (uA) |" "|---|---|---|---|---|"
    dict for {name size} [dict get $chosen sizes devices] {
        set current [expr {[dict exists $chosen currents $name] ? [format %.3f [expr {1e6 * [dict get $chosen currents $name]}]] : "-"}]
        lappend text [format "| %s | %g | %g | %s | %s |" $name [expr {1e6 * [dict get $size w]}] [expr {1e6 * [dict get $size l]}] \
            [expr {[dict exists $size ng] ? [dict get $size ng] : "-"}] $current]
    }
    lappend text ""

    # Sum the gate and capacitor areas
    set gateArea 0.0
    set capacitorArea 0.0
    dict for {name size} [dict get $chosen sizes devices] {
        if {[dict exists $size ng]} {
            set gateArea [expr {$gateArea + [dict get $size w] * [dict get $size l]}]
        } else {
            set capacitorArea [expr {$capacitorArea + [dict get $size w] * [dict get $size l]}]
        }
    }
    if {[isBandgap $topology]} {
        set capacitor [expr {[dict exists $spec compensation] ? [dict get $spec compensation capacitor] : "the capacitors"}]
        lappend text [format "The output at %s is %.4f V in the operating point of the sized core, against a target of %g V; the output resistors are first-cut ratios until the zero-TC fit. The MOS gates take %.0f um2 and %s %.0f um2, against the %g um2 area target of the block, which the layout judges." \
            $sizing [dict get $chosen vref] [dict get $spec vref] [expr {$gateArea * 1e12}] $capacitor [expr {$capacitorArea * 1e12}] [dict get $spec area_um2]] ""
    } else {
        lappend text [format "The MOS gates take %.0f um2." [expr {$gateArea * 1e12}]] ""
    }
    return $text
}

# Stack summary at every corner
proc ::gangmargin::stackSummarySection {byCorner errors} {
    set text [list "## Stacks at every corner" ""]
    lappend text "Spare is room less need; a saturated device needs its VDSAT and the margin. Errors are hand against simulated, for each branch's whole need and each node that a follower or a gate places. Stacks of drops alone, and stacks under a current-driven input, are left out of the least spares." ""
    lappend text "| Corner | Least spare, simulated (mV) | Stack | Least spare, hand (mV) | Largest need error (%) | Branch | Largest node error (%) | Node |" "|---|---|---|---|---|---|---|---|"
    dict for {corner rows} $byCorner {
        set simLeast {}
        set handLeast {}
        foreach row $rows {
            if {![dict get $row hand checked]} {
                continue
            }
            if {![llength $simLeast] || [dict get $row sim spare] < [lindex $simLeast 0]} {
                set simLeast [list [dict get $row sim spare] [dict get $row label]]
            }
            if {![llength $handLeast] || [dict get $row hand spare] < $handLeast} {
                set handLeast [dict get $row hand spare]
            }
        }
        set worst {}
        foreach table {needs nodes} {
            set largest {0 -}
            dict for {name entry} [dict get $errors $corner $table] {
                if {[dict get $entry error] > [lindex $largest 0]} {
                    set largest [list [dict get $entry error] $name]
                }
            }
            lappend worst {*}$largest
        }
        lassign $worst needError needBranch nodeError node
        lappend text [format "| %s | %.1f | %s | %.1f | %.1f | %s | %.1f | %s |" $corner [expr {1000.0 * [lindex $simLeast 0]}] [lindex $simLeast 1] \
            [expr {1000.0 * $handLeast}] [expr {100.0 * $needError}] $needBranch [expr {100.0 * $nodeError}] $node]
    }
    lappend text ""
    return $text
}

# Stack table in full at the sizing corner
proc ::gangmargin::stackTableSection {sizing rows} {
    set text [list "## Stacks at $sizing in full" ""]
    lappend text "| Stack | Devices | Room, hand (V) | Room, simulated (V) | Need, hand (V) | Need, simulated (V) | Spare, hand (mV) | Spare, simulated (mV) |" "|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        lappend text [format "| %s | %s | %.4f | %.4f | %.4f | %.4f | %.1f | %.1f |" [dict get $row label] [join [dict get $row devices] {, }] \
            [dict get $row hand room] [dict get $row sim room] [dict get $row hand need] [dict get $row sim need] \
            [expr {1000.0 * [dict get $row hand spare]}] [expr {1000.0 * [dict get $row sim spare]}]]
    }
    lappend text ""
    return $text
}

# Largest density spread of each group
proc ::gangmargin::densitySection {spec spreadRows} {
    set text [list "## Current density of the matched groups" ""]
    lappend text "Density is the simulated id over the drawn W/L. The spread is the largest over the least in the group, less one; the limit is [format %.1f [expr {100.0 * [dict get $spec density_tolerance]}]] %." ""
    lappend text "| Group | Largest spread (%) | Corner | Densest | Least dense |" "|---|---|---|---|---|"
    set largest {}
    foreach row $spreadRows {
        dict for {group entry} [dict get $row spreads] {
            if {![dict exists $largest $group] || [dict get $entry spread] > [dict get $largest $group spread]} {
                dict set largest $group [dict merge $entry [dict create corner [dict get $row corner]]]
            }
        }
    }
    dict for {group entry} $largest {
        lappend text [format "| %s | %.2f | %s | %s | %s |" $group [expr {100.0 * [dict get $entry spread]}] [dict get $entry corner] [dict get $entry high] [dict get $entry low]]
    }
    lappend text ""
    return $text
}

# Largest area-scaling shift of each device
proc ::gangmargin::areaSection {spec shifts} {
    set text [list "## Area scaling" ""]
    lappend text "Each matched device, diode-connected at its simulated current and source bias, against the same device at twice its W and L; the limit is [format %.1f [expr {1000.0 * [dict get $spec area_shift]}]] mV." ""
    lappend text "| Device | Largest VGS shift (mV) | Corner |" "|---|---|---|"
    set largest {}
    dict for {corner devices} $shifts {
        dict for {name shift} $devices {
            if {![dict exists $largest $name] || $shift > [lindex [dict get $largest $name] 0]} {
                dict set largest $name [list $shift $corner]
            }
        }
    }
    dict for {name entry} $largest {
        lappend text [format "| %s | %.2f | %s |" $name [expr {1000.0 * [lindex $entry 0]}] [lindex $entry 1]]
    }
    lappend text ""
    return $text
}

# Write the stack, density and area tables
proc ::gangmargin::writeSizeTables {outDir stackRows spreadRows shifts} {
    set lines [list [csvLine {corner branch top bottom devices checked top_hand top_sim bottom_hand bottom_sim room_hand room_sim
        need_hand need_sim spare_hand spare_sim}]]
    foreach row $stackRows {
        set fields [list [dict get $row corner] [dict get $row branch] [dict get $row top] [dict get $row bottom] \
            [join [dict get $row devices] " "] [dict get $row hand checked]]
        foreach key {top_voltage bottom_voltage room need spare} {
            lappend fields [format %.5f [dict get $row hand $key]] [format %.5f [dict get $row sim $key]]
        }
        lappend lines [csvLine $fields]
    }
    writeFile [file join $outDir stacks.csv] "[join $lines \n]\n"

    set lines [list [csvLine {corner group spread_percent densest least_dense}]]
    foreach row $spreadRows {
        dict for {group entry} [dict get $row spreads] {
            lappend lines [csvLine [list [dict get $row corner] $group [format %.4f [expr {100.0 * [dict get $entry spread]}]] \
                [dict get $entry high] [dict get $entry low]]]
        }
    }
    writeFile [file join $outDir density.csv] "[join $lines \n]\n"

    set lines [list [csvLine {corner device shift_mv}]]
    dict for {corner devices} $shifts {
        dict for {name shift} $devices {
            lappend lines [csvLine [list $corner $name [format %.4f [expr {1000.0 * $shift}]]]]
        }
    }
    writeFile [file join $outDir area.csv] "[join $lines \n]\n"
}

# Size the cell, write its sizes and schematics, and check the sized cell at every corner
#   settings: spec topology corners corner sizes schematics out jobs samples top ops models
proc ::gangmargin::runSize {settings} {
    set started [clock milliseconds]
    set job [sizeInputs $settings]
    set job [sizeModels $job]
    set job [sizeBudget $job]
    set job [sizeDevices $job]
    set job [fitOutputResistors $job]
    set job [sizeCompensationCapacitor $job]
    set job [checkSizedCell $job]
    set job [studyBandgap $job]
    dict set job seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return [reportSize $job]
}

# Read the inputs and check the corners against the specification's ranges
proc ::gangmargin::sizeInputs {settings} {
    dict with settings {}
    set topologyData [readTopology $topology 0 0]
    set specData [readSpec $spec $topologyData]
    set chosenCorners [matchCorners $corners $corner]
    if {[dict get $specData sizing_corner] ni [lmap entry $chosenCorners {dict get $entry name}]} {
        error "the sizing corner [dict get $specData sizing_corner] of $spec is not among the corners matching '$corner'"
    }
    foreach entry $chosenCorners {
        foreach {axis key} {vdd supply temp temperature} {
            set value [dict get $entry $axis]
            if {$value < [dict get $specData $key min] || $value > [dict get $specData $key max]} {
                error "corner [dict get $entry name] has $axis $value, outside the $key range of $spec"
            }
        }
    }
    if {![file isdirectory $schematics]} {
        error "$schematics: schematic folder not found"
    }
    if {($top eq "") != ($ops eq "")} {
        error "-top and -ops come together: the topology of a top cell and a margins run of it"
    }
    if {$ops ne "" && ![file isdirectory $ops]} {
        error "$ops: margins run folder not found"
    }
    if {$models ne "" && ![file readable $models]} {
        error "$models: models file not found or not readable"
    }
    file mkdir $out
    return [dict create settings $settings topology $topologyData spec $specData corners $chosenCorners \
        count [llength $chosenCorners] misses {} findings {} runs {}]
}

# Extract the device models at every corner, or read them from a models file that holds every class of the cell
proc ::gangmargin::sizeModels {job} {
    dict with job {}
    set jobs [dict get $settings jobs]
    set needs [modelNeeds $spec $topology]
    if {[dict get $settings models] ne ""} {
        puts "gangmargin: device models of $count corners from [dict get $settings models]"
        set measured [dict create models [readModels [dict get $settings models] $needs $corners] runs 0]
    } else {
        puts "gangmargin: device sweeps at $count corners, $jobs at a time"
        set measured [measureModels $corners [dict get $needs classes] [dict get $needs hbt_current] [dict get $needs unit] \
            [file join [dict get $settings out] models] $jobs]
    }
    set sizing [dict get $spec sizing_corner]
    dict set job models [dict get $measured models]
    dict set job sizing_corner [lindex [matchCorners [dict get $settings corners] [list $sizing]] 0]
    dict set job sizing_model [dict get $measured models $sizing]
    dict set job runs sweeps [dict get $measured runs]
    return $job
}

# Device classes, HBT current and resistor unit whose models a cell's sizing takes; an empty current or unit
# where the cell has no HBT or resistor rule
proc ::gangmargin::modelNeeds {spec topology} {
    set hbtCurrent [expr {[dict exists $spec hbt] ? [dict get $spec current] : ""}]
    set unit {}
    if {[dict exists $spec resistors]} {
        set unit [list [dict get $spec resistors unit w] [dict get $spec resistors unit l]]
    }
    return [dict create classes [specClasses $spec $topology] hbt_current $hbtCurrent unit $unit]
}

# Measure the models of several cells at every corner in one sweep deck a corner, each class once, and write
# them to a models file that each cell's sizing reads
#   cells: specification and topology path pairs
proc ::gangmargin::writeModels {cells cornersPath patterns outDir jobs} {
    set classes {}
    set hbtCurrent ""
    set unit {}
    set sources {}
    foreach {specPath topologyPath} $cells {
        set topology [readTopology $topologyPath 0 0]
        set needs [modelNeeds [readSpec $specPath $topology] $topology]
        foreach class [dict get $needs classes] {
            if {$class ni $classes} {
                lappend classes $class
            }
        }
        foreach {key name} {hbt_current hbtCurrent unit unit} {
            set value [dict get $needs $key]
            if {$value ne "" && [set $name] ne "" && ![sameNumbers $value [set $name]]} {
                error "$specPath asks the $key [join $value { x }], where another cell asks [join [set $name] { x }]"
            }
            if {$value ne ""} {
                set $name $value
            }
        }
        lappend sources $specPath
    }
    set corners [matchCorners $cornersPath $patterns]
    puts "gangmargin: device sweeps of [llength $classes] classes at [llength $corners] corners, $jobs at a time"
    set measured [measureModels $corners $classes $hbtCurrent $unit $outDir $jobs]

    set lines [list "# Device models of every corner" "# Written by gangmargin models from [join $sources { and }]" "" \
        "hbt_current [list $hbtCurrent]" "unit [list $unit]" "classes [list $classes]" "models \{"]
    dict for {corner model} [dict get $measured models] {
        lappend lines "    $corner [list $model]"
    }
    lappend lines "\}"
    set path [file join $outDir models.tcl]
    writeFile $path "[join $lines \n]\n"
    return [dict create path $path runs [dict get $measured runs] seconds [dict get $measured seconds]]
}

# Whether two lists hold the same numbers, one for one
proc ::gangmargin::sameNumbers {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {![string is double -strict $a] || ![string is double -strict $b] || $a != $b} {
            return 0
        }
    }
    return 1
}

# Models of each corner from a models file, which must hold every class, the HBT current and the resistor unit
# that the cell needs, at every corner it sizes over
proc ::gangmargin::readModels {path needs corners} {
    set data [needDict [readDictFile $path] $path]
    refuseUnknown $data $path {hbt_current unit classes models}
    foreach class [dict get $needs classes] {
        if {$class ni [need $data $path classes]} {
            error "$path: no model of [join $class {, l = }], which the cell needs; run gangmargin models with its specification"
        }
    }
    foreach key {hbt_current unit} {
        set value [dict get $needs $key]
        if {$value ne "" && ![sameNumbers $value [need $data $path $key]]} {
            error "$path: key '$key' holds [join [need $data $path $key] { x }], where the cell needs [join $value { x }]"
        }
    }
    set models {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {![dict exists $data models $name]} {
            error "$path: no models at $name"
        }
        dict set models $name [dict get $data models $name]
    }
    return $models
}

# Choose the HBT units and the group areas of a bandgap against the sigma and area targets
proc ::gangmargin::sizeBudget {job} {
    dict with job {}
    if {![isBandgap $topology]} {
        dict set job spec [chosenSpec $spec {}]
        return $job
    }
    set sizing [dict get $spec sizing_corner]
    puts "gangmargin: mismatch budget at $sizing"
    set constants [kitMismatch]
    set unitSigma [measureUnitSigma $sizing_corner [dict get $spec resistors unit] [file join [dict get $settings out] mismatch] 200]
    set draft [sizeDesign [chosenSpec $spec [dict create units [lindex [dict get $spec hbt units] 0]]] $topology $models]
    set budget [chooseBudget $spec $topology [dict get $draft sizes] $sizing_model $constants [dict get $unitSigma sigma]]
    set choice [dict get $budget chosen]
    set input [dict get $topology bandgap group_input]
    set inputScale [expr {[dict exists $choice scales $input] ? [dict get $choice scales $input] : 1}]
    puts "gangmargin: [dict get $choice units] HBT units, scales [dict get $choice scales], [portNet $topology output] sigma [format %.2f [expr {1e3 * [dict get $choice sigma]}]] mV by the budget"
    dict set job constants $constants
    dict set job unit_sigma $unitSigma
    dict set job budget $budget
    dict set job longer [expr {double([tcl::mathfunc::max {*}[dict get $spec groups $input scales]]) / $inputScale}]
    dict set job spec [chosenSpec $spec $choice]
    dict set job runs mismatch 1
    return $job
}

# Size the devices and write the sizes, the schematics and the netlist
proc ::gangmargin::sizeDevices {job} {
    dict with job {}
    puts "gangmargin: sizing at [dict get $spec sizing_corner], searching the lift and bias over $count corners"
    set chosen [sizeDesign $spec $topology $models]
    if {![dict get $chosen met]} {
        dict lappend job misses "no [dict get $spec lift_resistor] unit count leaves every stack the guard; the best leaves [format %.1f [expr {1000.0 * [dict get $chosen least]}]] mV"
    }
    dict set job chosen $chosen
    return [writeJobSizes $job]
}

# Write the job's chosen sizes with their nodeset at the sizing corner, and netlist them
proc ::gangmargin::writeJobSizes {job} {
    dict with job {}
    set nodeset [handNodeset [handContext $spec $topology [dict get $chosen sizes] $sizing_model] $topology]
    dict set chosen sizes nodeset $nodeset
    dict set job chosen $chosen
    dict set job topology nodeset $nodeset
    dict set job netlist [writeSized [dict get $chosen sizes] $topology $spec [dict get $settings spec] \
        [dict get $settings sizes] [dict get $settings schematics] [file join [dict get $settings out] netlist]]
    return $job
}

# Corners of the tool's set that a key of the specification names, each of which the set must hold
proc ::gangmargin::namedCorners {settings names key} {
    set corners [matchCorners [dict get $settings corners] $names]
    if {[llength $corners] != [llength $names]} {
        error "$key of [dict get $settings spec] names corners that [dict get $settings corners] does not hold"
    }
    return $corners
}

# Fit the output resistors on the unit-drawn schematic, and sweep the nine HBT and resistor pairs
proc ::gangmargin::fitOutputResistors {job} {
    dict with job {}
    dict set job fit {}
    dict set job runs tc 0
    if {![dict exists $spec tc_fit]} {
        return $job
    }
    set fitSpec [dict get $spec tc_fit]
    set jobs [dict get $settings jobs]
    set out [dict get $settings out]
    set unit [dict get $spec resistors unit]
    set tcCorners [namedCorners $settings [dict get $fitSpec corners] tc_fit.corners]
    puts "gangmargin: zero-TC fit over [llength $tcCorners] corners"
    set fitSettings [dict create reference [dict get $spec sizing_corner] target [dict get $spec vref] \
        window [dict get $fitSpec window] r2_span [dict get $fitSpec r2_span] \
        r3b_low [lindex [dict get $fitSpec r3b_range] 0] r3b_high [lindex [dict get $fitSpec r3b_range] 1] \
        names [fitNames $topology]]
    set fit [fitTc [list ::gangmargin::fitSimulate $topology [readFile $netlist] $unit $tcCorners [file join $out tc] $jobs] \
        [resistorCounts [dict get $chosen sizes]] $fitSettings]
    dict for {name units} [dict get $fit counts] {
        dict set chosen sizes resistors $name units $units
    }
    dict set job chosen $chosen
    set job [writeJobSizes $job]
    dict set fit misses [tcMisses $fit [dict merge $fitSpec $fitSettings]]

    puts "gangmargin: temperature sweeps of the nine HBT and resistor pairs"
    set crossingRun [lindex [simulateTc $topology [readFile [dict get $job netlist]] $unit [list [dict get $fit counts]] \
        [crossingCorners $sizing_corner] [file join $out crossings] $jobs] 0]
    dict set fit crossings [dict get $crossingRun curves]
    dict set job fit $fit
    dict set job runs tc [expr {[dict get $fit runs] + [dict get $crossingRun runs]}]
    dict lappend job findings {*}[dict get $fit misses]
    return $job
}

# Size the compensation capacitor from the phase margin at the signoff corners
proc ::gangmargin::sizeCompensationCapacitor {job} {
    dict with job {}
    dict set job compensation {}
    dict set job runs loop 0
    if {![dict exists $spec compensation]} {
        return $job
    }
    set entry [dict get $spec compensation]
    set loopCorners [namedCorners $settings [dict get $entry corners] compensation.corners]
    puts "gangmargin: loop gain at [llength $loopCorners] corners for [dict get $entry capacitor] sides [dict get $entry sides] um"
    set compensation [measureLoops $topology $netlist [cornerRuns $loopCorners] [dict get $entry sides] \
        [file join [dict get $settings out] loop] [dict get $settings jobs]]

    # Keep the side with the best worst margin where none keeps the target, and list the miss
    set choice [compensationChoice [dict get $compensation rows] [dict get $entry guard] [dict get $entry minimum]]
    if {![dict get $choice met]} {
        dict lappend job findings [format "phase margin %.2f deg at %s with the best %s of %g um, under %g deg" \
            [dict get $choice pm] [dict get $choice corner] [dict get $entry capacitor] [dict get $choice side] [dict get $choice target]]
    }
    dict set compensation choice $choice
    set side [expr {[dict get $choice side] * 1e-6}]
    dict set chosen sizes devices [dict get $entry capacitor] [dict create w $side l $side]
    dict set job chosen $chosen
    dict set job compensation $compensation
    dict set job runs loop [dict get $compensation runs]
    return [writeJobSizes $job]
}

# Simulate the sized cell at every corner, compare its stacks, check the densities and scale the areas
proc ::gangmargin::checkSizedCell {job} {
    dict with job {}
    set jobs [dict get $settings jobs]
    set out [dict get $settings out]
    if {[dict get $settings ops] ne ""} {
        puts "gangmargin: ops of the sized [dict get $topology cell] at $count corners from the margins run [dict get $settings ops]"
        set measured [partResults $topology $netlist [dict get $settings top] [dict get $settings ops] $corners]
    } else {
        puts "gangmargin: op runs of the sized [dict get $topology cell] at $count corners"
        set measured [measure $topology $netlist [cornerRuns $corners] [file join $out op] $jobs [stackNets $topology] op]
    }
    set geometry [netlistGeometry [dict get $measured devices]]
    set stackRows {}
    set errors {}
    set spreadRows {}
    set margin [dict get $spec margin]
    foreach entry $corners result [dict get $measured results] {
        set name [dict get $entry name]
        set context [handContext $spec $topology [dict get $chosen sizes] [dict get $models $name]]
        set hand [handStacks $context $topology $margin]
        set branches {}
        foreach stack $hand {
            if {[dict get $stack branch] ni $branches} {
                lappend branches [dict get $stack branch]
            }
        }
        set sim [simStacks $result $topology $margin [dict get $entry vdd] $branches]
        dict lappend job misses {*}[stackMisses $hand $sim [dict get $spec stack_tolerance] $name $topology]
        dict set errors $name [stackErrors $hand $sim $topology]
        foreach handStack $hand simStack $sim {
            lappend stackRows [dict create corner $name branch [dict get $handStack branch] \
                label "[dict get $handStack branch] [dict get $handStack top]-[dict get $handStack bottom]" \
                top [dict get $handStack top] bottom [dict get $handStack bottom] devices [dict get $handStack devices] \
                hand $handStack sim $simStack]
        }
        set spreads [densitySpreads [groupDensities $result $spec $geometry]]
        lappend spreadRows [dict create corner $name spreads $spreads]
        dict lappend job misses {*}[densityMisses $spreads [dict get $spec density_tolerance] $name]
    }

    puts "gangmargin: area-scaling runs at $count corners"
    set area [measureAreaShifts $corners [dict get $measured results] $spec $topology [dict get $chosen sizes] [file join $out area] $jobs]
    dict lappend job misses {*}[areaMisses [dict get $area shifts] [dict get $spec area_shift]]
    dict set job measured $measured
    dict set job stack_rows $stackRows
    dict set job errors $errors
    dict set job spread_rows $spreadRows
    dict set job shifts [dict get $area shifts]
    dict set job runs op [dict get $measured runs]
    dict set job runs area [dict get $area runs]

    # Take the output and gm/ID at the sizing corner
    foreach entry $corners result [dict get $measured results] {
        if {[dict get $entry name] eq [dict get $spec sizing_corner]} {
            if {[isBandgap $topology]} {
                dict set job chosen vref [dict get $result voltages [portNet $topology output]]
                dict set job chosen gm_id [measuredGmId $result $topology]
            }
        }
    }
    return $job
}

# Operating points of the sized cell at each corner, read from a margins run of a top cell that holds the cell
# as one part, in place of runs of its own, because that run has simulated the same cell at the same corners
#   topPath: the top cell's topology; folder: its margins run, of one load rail; gives what measure gives
proc ::gangmargin::partResults {topology netlistPath topPath folder corners} {
    set cell [dict get $topology cell]
    set top [readTopology $topPath]
    set instances [lmap {instance part} [dict get $top parts] {
        expr {[dict get $part cell] eq $cell ? $instance : [continue]}
    }]
    if {[llength $instances] != 1} {
        error "$topPath: [llength $instances] parts are $cell, where the ops of one are read"
    }
    set instance [lindex $instances 0]

    # Refuse a run of another cell than the one sized, device by device
    set runNetlist [file join $folder netlist.spice]
    lassign [readMatched $topology $netlistPath] netlist devices
    set sized [lsort [lmap device $devices {list [dict get $device path] [dict get $device model] [dict get $device nets] [dict get $device params]}]]
    set run {}
    set lower [string tolower $instance]
    foreach device [flatten [readSpice $runNetlist] [dict get $top cell]] {
        if {[lindex [dict get $device path] 0] eq $lower} {
            set nets [dict map {terminal net} [dict get $device nets] {partNet $net $lower [dict get $top parts $instance]}]
            lappend run [list [lrange [dict get $device path] 1 end] [dict get $device model] $nets [dict get $device params]]
        }
    }
    if {[lsort $run] ne $sized} {
        error "$folder: the margins run simulated another $cell than the one sized in $netlistPath"
    }

    # Take each corner's values of the part, by the names of the part's own topology
    set mos [csvTable [file join $folder margins.csv] {corner device path role vds vgs vdss vth ids gm gds margin_mv exempt}]
    set hbt [csvTable [file join $folder hbt.csv] {corner device path ic vbe vbc vce}]
    set nets [csvTable [file join $folder nets.csv] {corner net volts}]
    set prefix $instance.
    set byCorner {}
    foreach row $mos {
        if {[string match $prefix* [dict get $row device]]} {
            dict lappend byCorner [dict get $row corner] [dict create corner [dict get $row corner] kind mos device [string range [dict get $row device] [string length $prefix] end] \
                path [string range [dict get $row path] [string length $prefix] end] role [dict get $row role] vds [dict get $row vds] \
                vgs [dict get $row vgs] vdss [dict get $row vdss] vth [dict get $row vth] ids [dict get $row ids] gm [dict get $row gm] \
                gds [dict get $row gds] margin [dict get $row margin_mv] exempt [dict get $row exempt]]
        }
    }
    foreach row $hbt {
        if {[string match $prefix* [dict get $row device]]} {
            dict lappend byCorner [dict get $row corner] [dict create corner [dict get $row corner] kind hbt device [string range [dict get $row device] [string length $prefix] end] \
                path [string range [dict get $row path] [string length $prefix] end] role hbt ic [dict get $row ic] \
                vbe [dict get $row vbe] vbc [dict get $row vbc] vce [dict get $row vce]]
        }
    }
    set voltages {}
    foreach row $nets {
        set net [partNet [dict get $row net] $instance [dict get $top parts $instance]]
        if {$net ne ""} {
            dict set voltages [dict get $row corner] $net [dict get $row volts]
        }
    }
    set results {}
    foreach entry $corners {
        set name [dict get $entry name]
        if {![dict exists $byCorner $name] || ![dict exists $voltages $name]} {
            error "$folder: the margins run has no values at $name"
        }
        lappend results [dict create corner $name records [dict get $byCorner $name] voltages [dict get $voltages $name] rail {}]
    }
    return [dict create devices $devices results $results seconds 0.0 runs 0 jobs 0 retried {}]
}

# A top cell's net as the part's own net: an inner net of the instance, or the port joined to a top net
proc ::gangmargin::partNet {net instance part} {
    if {[string match $instance.* $net]} {
        return [string range $net [string length $instance.] end]
    }
    return [keyOf [dict get $part joins] $net]
}

# Rows of a CSV file with the header given, each a dict by the header's names
proc ::gangmargin::csvTable {path header} {
    if {![file readable $path]} {
        error "$path: file not found or not readable"
    }
    set lines [split [string trimright [readFile $path] \n] \n]
    if {[lindex $lines 0] ne [join $header ,]} {
        error "$path: header '[lindex $lines 0]' is not [join $header ,]"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csvFields $line} fields] || [llength $fields] != [llength $header]} {
            error "$path:$number: unparsed line '$line'"
        }
        set row {}
        foreach key $header field $fields {
            dict set row $key $field
        }
        lappend rows $row
    }
    return $rows
}

# Weigh the repairs of a bandgap's tail, and budget the chosen core
proc ::gangmargin::studyBandgap {job} {
    dict with job {}
    if {![isBandgap $topology]} {
        return $job
    }
    puts "gangmargin: repair options and the mismatch budget of the sized core"
    set crossing [expr {[dict exists $models ss_bcs_bcs_3v0_125] ? "ss_bcs_bcs_3v0_125" : [dict get $spec sizing_corner]}]
    set sizes [dict get $chosen sizes]
    set sigma [dict get $unit_sigma sigma]
    dict set job crossing $crossing
    dict set job options [optionTable $spec $topology $sizes $models $constants $sigma $crossing $longer]
    dict set job point [budgetPoint $spec $topology $sizes $sizing_model common]
    dict set job sigmas [budgetSigmas $spec $topology $sizes $sizing_model $constants $sigma]
    dict set job terms [budgetTerms [dict get $job point] [dict get $job sigmas]]
    return $job
}

# Write the reports of a sizing run
proc ::gangmargin::reportSize {job} {
    dict with job {}
    set total [tcl::mathop::+ {*}[dict values $runs]]
    set parts [list [expr {[dict get $settings models] ne "" ? "the device models read from [dict get $settings models]" : "[dict get $runs sweeps] device sweeps"}]]
    if {[dict exists $runs mismatch]} {
        lappend parts "[dict get $runs mismatch] resistor mismatch run"
    }
    lappend parts "[dict get $runs tc] temperature sweeps" "[dict get $runs loop] loop-gain and closed-loop runs"
    if {[dict get $settings ops] ne ""} {
        lappend parts "the ops of the sized [dict get $topology cell] read from the margins run [dict get $settings ops]"
    } else {
        lappend parts "[dict get $runs op] op runs of the sized [dict get $topology cell]"
    }
    lappend parts "[dict get $runs area] area-scaling runs"
    set jobs [dict get $settings jobs]
    set run "gangmargin size at [runCommit], $count corners matching '[dict get $settings corner]', $total ngspice runs ([join $parts {, }]), $jobs at a time on [coreCount] cores, [format %.1f $seconds] s of wall time"
    set out [dict get $settings out]
    set report [writeSizeReport $out $run $spec $topology $chosen $models $stack_rows $errors $spread_rows $shifts $misses $compensation]
    set sizingReport ""
    if {[isBandgap $topology]} {
        set study [dict create run $run budget $budget point $point sigmas $sigmas terms $terms \
            unit_sigma $unit_sigma options $options crossing $crossing fit $fit measured $measured corners $corners \
            sizes [dict get $chosen sizes] vref [dict get $chosen vref] gm_id [dict get $chosen gm_id] samples [dict get $settings samples] \
            compensation $compensation]
        set sizingReport [writeSizingReport $out $spec $topology $study]
    }
    return [dict create misses $misses findings $findings report $report sizing_report $sizingReport run $run]
}

# Simulated gm/ID of the first member of the mirror, input and load groups of a bandgap at one corner
proc ::gangmargin::measuredGmId {result topology} {
    set values {}
    foreach role {mirror input load} {
        set group [dict get $topology bandgap group_$role]
        set name [lindex [groupMembers $topology $group] 0]
        foreach record [dict get $result records] {
            if {[dict get $record device] eq $name} {
                dict set values $group [expr {abs([dict get $record gm] / [dict get $record ids])}]
                break
            }
        }
    }
    return $values
}
