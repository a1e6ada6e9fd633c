# Design specification reader

namespace eval ::gangmargin {
    variable specKeys {
        cell supply temperature current vref margin stack_tolerance density_tolerance area_shift
        sigma_vref area_um2 sizing_corner width_grid finger hbt branches groups devices fixed resistors
        tc_fit compensation
    }

    # Keys that only a bandgap core takes
    variable bandgapSpecKeys {vref sigma_vref area_um2 hbt tc_fit}
}

# Check a low, nominal, high triple
proc ::gangmargin::needRange {data path key} {
    set range [needDict $data $path $key]
    refuseUnknown $range $path {min nominal max} $key
    set low [needNumber $data $path $key min]
    set nominal [needNumber $data $path $key nominal]
    set high [needNumber $data $path $key max]
    if {!($low <= $nominal && $nominal <= $high)} {
        error "$path: key '$key' must hold min <= nominal <= max, not $low, $nominal, $high"
    }
    return [dict create min $low nominal $nominal max $high]
}

# Check one MOS sizing entry: ic, l, and the area scales that the mismatch budget may choose from
proc ::gangmargin::checkSizing {data path args} {
    set entry [needDict $data $path {*}$args]
    refuseUnknown $entry $path {ic l scales} {*}$args
    set scales 1
    if {[dict exists $entry scales]} {
        set scales [need $data $path {*}$args scales]
        if {![string is list $scales] || ![llength $scales]} {
            error "$path: key '[join $args .].scales' must be a list of whole numbers"
        }
        foreach scale $scales {
            if {![string is entier -strict $scale] || $scale < 1} {
                error "$path: key '[join $args .].scales' holds '$scale', which is not a whole number of 1 or more"
            }
        }
        set scales [lsort -integer -unique $scales]
    }
    set length [needPositive $data $path {*}$args l]
    set values [need $data $path {*}$args ic]
    if {![string is list $values] || ![llength $values]} {
        error "$path: key '[join $args .].ic' must be one number or a list of numbers, not '$values'"
    }
    set checked {}
    foreach value $values {
        set number [decimal $value]
        if {$number eq "" || $number <= 0} {
            error "$path: key '[join $args .].ic' holds '$value', which is not a number above 0"
        }
        lappend checked $number
    }
    return [dict create ic $checked l $length scales $scales]
}

# Check a branch current: a multiple, a divider, or a multiple minus another branch
proc ::gangmargin::checkBranchCurrent {path branch value topology} {
    set number [decimal $value]
    if {$number ne ""} {
        if {$number < 0} {
            error "$path: key 'branches.$branch' must not be negative, not $number"
        }
        return [list multiple $number]
    }
    if {[llength $value] == 3 && [lindex $value 0] eq "divider"} {
        if {![isBandgap $topology]} {
            error "$path: key 'branches.$branch' is a divider, which only a bandgap topology takes"
        }
        lassign $value -> hbt resistor
        set devices [dict get $topology devices]
        if {![dict exists $devices $hbt] || [dict get $devices $hbt role] ne "hbt"} {
            error "$path: key 'branches.$branch' names '$hbt', which is not an HBT of the topology"
        }
        if {![dict exists $devices $resistor] || [dict get $devices $resistor role] ne "resistor"} {
            error "$path: key 'branches.$branch' names '$resistor', which is not a resistor of the topology"
        }
        return [list divider $hbt $resistor]
    }
    if {[llength $value] == 3 && [lindex $value 1] eq "minus"} {
        set number [decimal [lindex $value 0]]
        set other [lindex $value 2]
        if {$number eq "" || $number < 0} {
            error "$path: key 'branches.$branch' must begin with a multiple, not '[lindex $value 0]'"
        }
        if {![dict exists $topology branches $other] || $other eq $branch} {
            error "$path: key 'branches.$branch' subtracts '$other', which is not another branch"
        }
        return [list minus $number $other]
    }
    error "$path: key 'branches.$branch' holds '$value', which is not a multiple, {divider HBT RESISTOR} or {MULTIPLE minus BRANCH}"
}

# Read and check the specification against the topology
proc ::gangmargin::readSpec {path topology} {
    variable specKeys
    variable bandgapSpecKeys
    set data [needDict [readDictFile $path] $path]
    refuseUnknown $data $path $specKeys
    if {![isBandgap $topology]} {
        foreach key $bandgapSpecKeys {
            if {[dict exists $data $key]} {
                error "$path: key '$key' is for a bandgap core, and the topology of [dict get $topology cell] names no bandgap roles"
            }
        }
    }
    set spec [dict create source $path]
    set spec [dict merge $spec [specLimits $data $path $topology]]
    if {[isBandgap $topology]} {
        dict set spec hbt [specHbt $data $path $topology]
    }
    dict set spec branches [specBranches $data $path $topology]
    set spec [dict merge $spec [specMosSizes $data $path $topology]]
    if {[dict exists $data resistors] || [llength [roleMembers $topology resistor]]} {
        set spec [dict merge $spec [specResistors $data $path $topology]]
    }
    if {[dict exists $data compensation]} {
        dict set spec compensation [specCompensation $data $path $topology $spec]
    }
    return $spec
}

# Check the cell, the range, the targets and the limits
proc ::gangmargin::specLimits {data path topology} {
    set cell [need $data $path cell]
    if {$cell ne [dict get $topology cell]} {
        error "$path: key 'cell' holds '$cell', but the topology is of [dict get $topology cell]"
    }
    set spec [dict create cell $cell]
    dict set spec supply [needRange $data $path supply]
    dict set spec temperature [needRange $data $path temperature]
    set keys {current margin stack_tolerance density_tolerance area_shift width_grid finger}
    if {[isBandgap $topology]} {
        lappend keys vref sigma_vref area_um2
    }
    foreach key $keys {
        dict set spec $key [needPositive $data $path $key]
    }
    foreach key {stack_tolerance density_tolerance} {
        if {[dict get $spec $key] >= 1} {
            error "$path: key '$key' is a fraction and must be under 1, not [dict get $spec $key]"
        }
    }
    set corner [need $data $path sizing_corner]
    if {![regexp {^\w+$} $corner]} {
        error "$path: key 'sizing_corner' holds '$corner', which is not a corner name"
    }
    dict set spec sizing_corner $corner
    return $spec
}

# Check the bipolar pair of a bandgap
proc ::gangmargin::specHbt {data path topology} {
    set hbt [needDict $data $path hbt]
    refuseUnknown $hbt $path {ratio units current_branch} hbt
    set entry [dict create ratio [needCount $data $path hbt ratio]]
    set counts [need $data $path hbt units]
    if {![string is list $counts] || ![llength $counts]} {
        error "$path: key 'hbt.units' must be a list of unit counts"
    }
    foreach count $counts {
        if {![string is entier -strict $count] || $count < 1} {
            error "$path: key 'hbt.units' holds '$count', which is not a whole number of 1 or more"
        }
    }
    dict set entry units [lsort -integer -unique $counts]
    if {[dict get $entry ratio] < 2} {
        error "$path: key 'hbt.ratio' must be 2 or more, not [dict get $entry ratio]"
    }
    set reference [need $data $path hbt current_branch]
    if {![dict exists $topology branches $reference]} {
        error "$path: key 'hbt.current_branch' holds '$reference', which is not a branch of the topology"
    }
    dict set entry current_branch $reference
    return $entry
}

# Check a current for every branch, and no other
proc ::gangmargin::specBranches {data path topology} {
    set branches [needDict $data $path branches]
    foreach branch [dict keys [dict get $topology branches]] {
        if {![dict exists $branches $branch]} {
            error "$path: key 'branches' has no current for branch '$branch' of the topology"
        }
    }
    set checked {}
    foreach branch [dict keys $branches] {
        if {![dict exists $topology branches $branch]} {
            error "$path: key 'branches.$branch' is not a branch of the topology"
        }
        dict set checked $branch [checkBranchCurrent $path $branch [dict get $branches $branch] $topology]
    }
    return $checked
}

# Check the groups, the devices sized alone and the fixed sizes, so that every MOS device is sized once
proc ::gangmargin::specMosSizes {data path topology} {
    set spec [dict create groups {} devices {} fixed {}]

    # Check the groups against the topology's MOS groups
    set topologyGroups {}
    dict for {name device} [dict get $topology devices] {
        if {[modelKind [dict get $device model]] eq "mos" && [dict exists $device group]} {
            dict lappend topologyGroups [dict get $device group] $name
        }
    }
    set groups [expr {[dict exists $data groups] ? [needDict $data $path groups] : {}}]
    foreach group [dict keys $topologyGroups] {
        if {![dict exists $groups $group]} {
            error "$path: key 'groups' has no entry for MOS group '$group' of the topology"
        }
    }
    set sized {}
    foreach group [dict keys $groups] {
        if {![dict exists $topologyGroups $group]} {
            error "$path: key 'groups.$group' is not a MOS group of the topology"
        }
        set sizing [checkSizing $data $path groups $group]
        if {[llength [dict get $sizing ic]] != 1} {
            error "$path: key 'groups.$group.ic' must be one number, because a group is not searched"
        }
        dict set spec groups $group [dict merge $sizing [dict create members [dict get $topologyGroups $group]]]
        foreach name [dict get $topologyGroups $group] {
            dict set sized $name "groups.$group"
        }
    }

    # Check the devices sized alone
    set devices [expr {[dict exists $data devices] ? [needDict $data $path devices] : {}}]
    foreach name [dict keys $devices] {
        if {![dict exists $topology devices $name] || [modelKind [dict get $topology devices $name model]] ne "mos"} {
            error "$path: key 'devices.$name' is not a MOS device of the topology"
        }
        if {[dict exists $sized $name]} {
            error "$path: key 'devices.$name' sizes a device already sized by [dict get $sized $name]"
        }
        dict set sized $name "devices.$name"
        dict set spec devices $name [checkSizing $data $path devices $name]
    }

    # Check the fixed sizes
    set fixed [expr {[dict exists $data fixed] ? [needDict $data $path fixed] : {}}]
    foreach name [dict keys $fixed] {
        set entry [needDict $data $path fixed $name]
        set isMos [expr {[dict exists $topology devices $name] && [modelKind [dict get $topology devices $name model]] eq "mos"}]
        if {$isMos} {
            if {[dict exists $sized $name]} {
                error "$path: key 'fixed.$name' sizes a device already sized by [dict get $sized $name]"
            }
            dict set sized $name "fixed.$name"
            refuseUnknown $entry $path {w l ng} fixed $name
            set size [dict create w [needPositive $data $path fixed $name w] l [needPositive $data $path fixed $name l] \
                ng [needCount $data $path fixed $name ng]]
        } elseif {[dict exists $topology devices $name]} {
            error "$path: key 'fixed.$name' is a [dict get $topology devices $name role] of the topology, which is not sized here"
        } else {
            refuseUnknown $entry $path {w l} fixed $name
            set size [dict create w [needPositive $data $path fixed $name w] l [needPositive $data $path fixed $name l]]
        }
        dict set spec fixed $name $size
    }
    dict for {name device} [dict get $topology devices] {
        if {[modelKind [dict get $device model]] eq "mos" && ![dict exists $sized $name]} {
            error "$path: MOS device $name of the topology is sized nowhere (groups, devices or fixed)"
        }
    }
    return $spec
}

# Check the resistor unit and the rule of each resistor, and the zero-TC fit where the rules ask for it
proc ::gangmargin::specResistors {data path topology} {
    set resistors [needDict $data $path resistors]
    set unit [needDict $data $path resistors unit]
    refuseUnknown $unit $path {w l} resistors unit
    set spec [dict create resistors [dict create unit [dict create w [needPositive $data $path resistors unit w] \
        l [needPositive $data $path resistors unit l]]]]
    foreach name [roleMembers $topology resistor] {
        if {![dict exists $resistors $name]} {
            error "$path: key 'resistors' has no entry for resistor '$name' of the topology"
        }
    }
    set rules {}
    foreach name [dict keys $resistors] {
        if {$name eq "unit"} {
            continue
        }
        if {![dict exists $topology devices $name] || [dict get $topology devices $name role] ne "resistor"} {
            error "$path: key 'resistors.$name' is not a resistor of the topology"
        }
        set rule [resistorRule $data $path $topology $name]
        dict lappend rules [dict get $rule kind] $name
        dict set spec resistors $name $rule
    }

    # Take the resistor that sets the current, PTAT or across a driven voltage, and the searched resistor,
    # one of each at most
    if {[dict exists $rules across]} {
        dict lappend rules current {*}[dict get $rules across]
    }
    foreach {kind key} {current current_resistor search lift_resistor} {
        set named [expr {[dict exists $rules $kind] ? [dict get $rules $kind] : {}}]
        if {[llength $named] > 1 || ($kind eq "current" && [isBandgap $topology] && [llength $named] != 1)} {
            error "$path: key 'resistors' needs [expr {$kind eq "current" && [isBandgap $topology] ? "exactly" : "at most"}] one resistor that [expr {$kind eq "current" ? "sets the current" : "is searched"}], not [llength $named]"
        }
        if {[llength $named]} {
            dict set spec $key [lindex $named 0]
        }
    }

    # Check the zero-TC fit, when the output resistors are fitted
    set fitted [expr {[dict exists $rules fit] ? [lsort [dict get $rules fit]] : {}}]
    if {[llength $fitted]} {
        set names [dict values [fitNames $topology]]
        if {$fitted ne [lsort $names]} {
            error "$path: key 'resistors' fits [join $fitted {, }], but the zero-TC fit sets [join $names {, }] together"
        }
    }
    if {([llength $fitted] > 0) != [dict exists $data tc_fit]} {
        error "$path: key 'tc_fit' must be given exactly when the output and multiplier resistors are fitted"
    }
    if {[llength $fitted]} {
        dict set spec tc_fit [checkTcFit $data $path]
    }
    return $spec
}

# Check the rule of one resistor: from the current, across a driven voltage, a ratio, a fit start or a searched list
proc ::gangmargin::resistorRule {data path topology name} {
    set entry [needDict $data $path resistors $name]
    if {[dict exists $entry across]} {
        refuseUnknown $entry $path {across} resistors $name
        return [dict create kind across net [acrossNet $data $path $topology $name]]
    }
    if {[dict exists $entry from]} {
        refuseUnknown $entry $path {from} resistors $name
        if {[dict get $entry from] ne "current"} {
            error "$path: key 'resistors.$name.from' must be 'current', not '[dict get $entry from]'"
        }
        if {![isBandgap $topology] || $name ne [bandgapRole $topology ptat]} {
            error "$path: key 'resistors.$name.from' is for the PTAT resistor of a bandgap topology, and $name is not one"
        }
        return [dict create kind current]
    }
    if {[dict exists $entry fit]} {
        refuseUnknown $entry $path {fit} resistors $name
        if {![isBandgap $topology] || $name ni [dict values [fitNames $topology]]} {
            error "$path: key 'resistors.$name.fit' is for the output and multiplier resistors of a bandgap topology, which the zero-TC fit sets"
        }
        return [dict create kind fit units [needCount $data $path resistors $name fit]]
    }
    if {[dict exists $entry ratio]} {
        refuseUnknown $entry $path {ratio} resistors $name
        return [dict create kind ratio ratio [needCount $data $path resistors $name ratio]]
    }
    if {[dict exists $entry units]} {
        refuseUnknown $entry $path {units guard} resistors $name
        set counts [need $data $path resistors $name units]
        if {![string is list $counts] || ![llength $counts]} {
            error "$path: key 'resistors.$name.units' must be a list of unit counts"
        }
        foreach count $counts {
            if {![string is entier -strict $count] || $count < 1} {
                error "$path: key 'resistors.$name.units' holds '$count', which is not a whole number of 1 or more"
            }
        }
        return [dict create kind search units [lsort -integer -unique $counts] guard [needNumber $data $path resistors $name guard]]
    }
    error "$path: key 'resistors.$name' needs one of 'from current', 'across NET', 'ratio N', 'fit N' or 'units {N ...} guard V'"
}

# Check the net whose voltage a loop holds across a current-setting resistor: an input port that the bench
# drives with a voltage, across a resistor with one end on ground
proc ::gangmargin::acrossNet {data path topology name} {
    set net [need $data $path resistors $name across]
    if {[isBandgap $topology]} {
        error "$path: key 'resistors.$name.across' is for a topology whose current a resistor sets from a driven voltage, and a bandgap takes its current from the PTAT resistor"
    }
    if {![dict exists $topology drives $net] || [lindex [dict get $topology drives $net] 0] ne "voltage"
            || [dict get $topology ports $net] ne "input"} {
        error "$path: key 'resistors.$name.across' names '$net', which is not an input port that the bench drives with a voltage"
    }
    if {[portNet $topology ground] ni [dict get $topology devices $name ends]} {
        error "$path: key 'resistors.$name.across' needs $name to have one end on the ground [portNet $topology ground]"
    }
    return $net
}

# Check the compensation capacitor's candidates, and the corners of its loop-gain runs: its own, or the
# zero-TC fit's
proc ::gangmargin::specCompensation {data path topology spec} {
    set entry [needDict $data $path compensation]
    refuseUnknown $entry $path {capacitor sides guard minimum corners} compensation
    if {[dict exists $entry corners] == [dict exists $data tc_fit]} {
        error "$path: key 'compensation' needs its own 'corners' where there is no 'tc_fit', and takes the corners of 'tc_fit' where there is one"
    }
    if {[dict get $topology loop] eq ""} {
        error "$path: key 'compensation' needs a loop net in the topology of [dict get $topology cell], where the loop-gain runs break the loop"
    }
    if {[dict exists $entry corners]} {
        set corners [need $data $path compensation corners]
        if {![string is list $corners] || ![llength $corners]} {
            error "$path: key 'compensation.corners' must be a list of corner names"
        }
    } else {
        set corners [need $data $path tc_fit corners]
    }
    set capacitor [need $data $path compensation capacitor]
    if {[dict exists $topology devices $capacitor] || [dict exists $spec fixed $capacitor]} {
        error "$path: key 'compensation.capacitor' names '$capacitor', which is sized elsewhere"
    }
    set sides [need $data $path compensation sides]
    if {![string is list $sides] || ![llength $sides]} {
        error "$path: key 'compensation.sides' must be a list of square sides in um"
    }
    foreach side $sides {
        if {[decimal $side] eq "" || $side <= 0} {
            error "$path: key 'compensation.sides' holds '$side', which is not a side above 0 um"
        }
    }
    return [dict create capacitor $capacitor sides [lsort -real $sides] corners $corners \
        guard [needNumber $data $path compensation guard] minimum [needPositive $data $path compensation minimum]]
}

# Check the settings of the zero-TC fit
proc ::gangmargin::checkTcFit {data path} {
    set entry [needDict $data $path tc_fit]
    refuseUnknown $entry $path {corners limit window r2_span r3b_range vref_range} tc_fit
    set corners [need $data $path tc_fit corners]
    if {![string is list $corners] || ![llength $corners]} {
        error "$path: key 'tc_fit.corners' must be a list of corner names"
    }
    set fit [dict create corners $corners]
    dict set fit limit [needPositive $data $path tc_fit limit]
    dict set fit window [needPositive $data $path tc_fit window]
    set span [need $data $path tc_fit r2_span]
    if {![string is entier -strict $span] || $span < 0} {
        error "$path: key 'tc_fit.r2_span' must be a whole number of 0 or more, not '$span'"
    }
    dict set fit r2_span $span
    set range [need $data $path tc_fit r3b_range]
    if {[llength $range] != 2 || ![string is entier -strict [lindex $range 0]] || ![string is entier -strict [lindex $range 1]]
        || [lindex $range 0] < 2 || [lindex $range 1] < [lindex $range 0]} {
        error "$path: key 'tc_fit.r3b_range' must be two unit counts, least first, from 2 up, not '$range'"
    }
    dict set fit r3b_range $range
    set window [need $data $path tc_fit vref_range]
    if {[llength $window] != 2 || [decimal [lindex $window 0]] eq "" || [decimal [lindex $window 1]] eq ""
        || [lindex $window 0] >= [lindex $window 1]} {
        error "$path: key 'tc_fit.vref_range' must be two voltages, lowest first, not '$window'"
    }
    dict set fit vref_range $window
    return $fit
}
