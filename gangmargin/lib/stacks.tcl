# Stack arithmetic of the branches

namespace eval ::gangmargin {}

# Nets of a branch from its top, the supply or a current-driven input, down to ground
proc ::gangmargin::branchNets {topology branch} {
    set ground [portNet $topology ground]
    set names [dict get $topology branches $branch]
    set previous [branchTop $topology [lindex $names 0]]
    if {$previous eq ""} {
        error "branch $branch: device [lindex $names 0] touches neither the supply nor a current-driven input"
    }
    set nets [list $previous]
    foreach name $names {
        set ends [currentPath [dict get $topology devices $name]]
        set index [lsearch -exact $ends $previous]
        if {$index < 0} {
            error "branch $branch: device $name does not continue from net $previous"
        }
        set previous [lindex $ends [expr {1 - $index}]]
        lappend nets $previous
    }
    if {$previous ne $ground} {
        error "branch $branch ends on net $previous, not on ground $ground"
    }
    return $nets
}

# Whether a net is an input port that the bench drives with a current
proc ::gangmargin::currentDriven {topology net} {
    return [expr {[dict exists $topology drives $net] && [lindex [dict get $topology drives $net] 0] eq "current"}]
}

# Resistor of the topology between two nets, either way round
proc ::gangmargin::resistorBetween {topology first second} {
    dict for {name device} [dict get $topology devices] {
        if {[dict get $device role] eq "resistor" && [lsort [dict get $device ends]] eq [lsort [list $first $second]]} {
            return $name
        }
    }
    return ""
}

# Kind of a device's term in a stack: drop, saturation or switch
proc ::gangmargin::termKind {topology name} {
    set device [dict get $topology devices $name]
    switch -- [dict get $device role] {
        switch {return switch}
        resistor {return drop}
        hbt {
            if {[dict get $device b] eq [dict get $device c]} {
                return drop
            }
            if {[resistorBetween $topology [dict get $device c] [dict get $device b]] ne ""
                    && [resistorBetween $topology [dict get $device b] [dict get $device e]] ne ""} {
                return drop
            }
            error "HBT $name is neither diode-connected nor fed by a divider, so it has no hand drop"
        }
    }
    if {[dict get $device g] eq [dict get $device d]} {
        return drop
    }
    return saturation
}

# Whether a MOS device fixes its source from its gate: its gate is not its drain and its source is no rail
proc ::gangmargin::isFollower {topology name} {
    set device [dict get $topology devices $name]
    if {[modelKind [dict get $device model]] ne "mos" || [dict get $device role] eq "switch"} {
        return 0
    }
    set rails [list [portNet $topology supply] [portNet $topology ground]]
    return [expr {[dict get $device g] ne [dict get $device d] && [dict get $device s] ni $rails}]
}

# Whether a net is the gate of a MOS device other than a switch, whose VGS places the net from its source
proc ::gangmargin::isGateNet {topology net} {
    dict for {name device} [dict get $topology devices] {
        if {[modelKind [dict get $device model]] eq "mos" && [dict get $device role] ne "switch" && [dict get $device g] eq $net} {
            return 1
        }
    }
    return 0
}

# Segments of a branch between nodes that rails, followers or gates fix
#   A segment holds its devices, whether a current drives its top, and whether it is checked for room: a segment
#   of drops alone has its own drop for room, and a driven top sits wherever the drops below put it.
proc ::gangmargin::branchSegments {topology branch} {
    set nets [branchNets $topology $branch]
    set names [dict get $topology branches $branch]
    set fixed [list 0 [llength $names]]

    # Fix the source node of each follower, where the follower sits on its drain side, and each gate net
    foreach name $names {
        if {[isFollower $topology $name]} {
            lappend fixed [lsearch -exact $nets [dict get $topology devices $name s]]
        }
    }
    for {set index 1} {$index < [llength $nets] - 1} {incr index} {
        if {[isGateNet $topology [lindex $nets $index]]} {
            lappend fixed $index
        }
    }
    set fixed [lsort -integer -unique $fixed]
    set segments {}
    foreach top [lrange $fixed 0 end-1] bottom [lrange $fixed 1 end] {
        set devices [lrange $names $top [expr {$bottom - 1}]]
        set driven [currentDriven $topology [lindex $nets $top]]
        set saturated [lmap name $devices {expr {[termKind $topology $name] eq "saturation" ? $name : [continue]}}]
        lappend segments [dict create top [lindex $nets $top] bottom [lindex $nets $bottom] devices $devices driven $driven \
            checked [expr {[llength $saturated] && !$driven}]]
    }
    return $segments
}

# Hand context of one corner: currents, resistances and device models
#   sizes: the sizes dict; model: one corner of measureModels; current: the branch current, or "" to take it
#   from the resistor that sets it, PTAT or across a driven voltage, and from the specification otherwise
proc ::gangmargin::handContext {spec topology sizes model {current ""}} {
    set ut [dict get $model ut]
    set context [dict create ut $ut vdd [dict get $model vdd] model $model sizes $sizes]

    # Resistances from unit counts
    set ohms {}
    dict for {name device} [dict get $topology devices] {
        if {[dict get $device role] eq "resistor"} {
            dict set ohms $name [expr {[dict get $sizes resistors $name units] * [dict get $model unit_ohms]}]
        }
    }
    dict set context ohms $ohms

    # Branch current from the PTAT resistor
    set units {}
    if {[isBandgap $topology]} {
        set hbt [dict get $model hbt]
        if {$current eq ""} {
            set current [expr {[dict get $hbt nf] * $ut * log([dict get $spec hbt ratio]) / [dict get $ohms [bandgapRole $topology ptat]]}]
        }
        set units [hbtUnits $topology [dict get $spec hbt ratio] [dict get $sizes hbt units]]
    } elseif {$current eq "" && [dict exists $spec current_resistor]} {
        set resistor [dict get $spec current_resistor]
        set volts [lindex [dict get $topology drives [dict get $spec resistors $resistor net]] 1]
        set current [expr {$volts / [dict get $ohms $resistor]}]
    } elseif {$current eq ""} {
        set current [dict get $spec current]
    }
    dict set context current $current
    dict set context units $units

    # Resolve the branch currents, the dividers from the HBT currents they feed
    set divider {}
    for {set pass 0} {$pass < 4} {incr pass} {
        set branchCurrents {}
        dict for {branch rule} [dict get $spec branches] {
            if {[lindex $rule 0] eq "multiple"} {
                dict set branchCurrents $branch [expr {[lindex $rule 1] * $current}]
            } elseif {[lindex $rule 0] eq "divider"} {
                dict set branchCurrents $branch [expr {[dict exists $divider $branch] ? [dict get $divider $branch] : 0.0}]
            }
        }
        dict for {branch rule} [dict get $spec branches] {
            if {[lindex $rule 0] eq "minus"} {
                dict set branchCurrents $branch [expr {[lindex $rule 1] * $current - [dict get $branchCurrents [lindex $rule 2]]}]
            }
        }
        set deviceCurrents {}
        dict for {branch names} [dict get $topology branches] {
            foreach name $names {
                dict set deviceCurrents $name [expr {([dict exists $deviceCurrents $name] ? [dict get $deviceCurrents $name] : 0.0)
                    + [dict get $branchCurrents $branch]}]
            }
        }
        dict for {branch rule} [dict get $spec branches] {
            if {[lindex $rule 0] eq "divider"} {
                lassign $rule -> device resistor
                set vbe [handVbe [dict get $model hbt] [expr {[dict get $deviceCurrents $device] / [dict get $units $device]}] $ut]
                dict set divider $branch [expr {$vbe / [dict get $ohms $resistor]}]
            }
        }
    }
    dict set context branch_currents $branchCurrents
    dict set context device_currents $deviceCurrents
    return $context
}

# Model and W/L of a MOS device from the sizes
proc ::gangmargin::mosGeometry {context topology name} {
    set size [dict get $context sizes devices $name]
    set key [classKey [dict get $topology devices $name model] [dict get $size l]]
    if {![dict exists $context model mos $key]} {
        error "no device model for [join $key {, l = }] (device $name)"
    }
    return [list [dict get $context model mos $key] [expr {[dict get $size w] / [dict get $size l]}]]
}

# Hand drop of a device, given the node voltages known so far; empty while it cannot be told
proc ::gangmargin::handDrop {context topology name voltages} {
    set device [dict get $topology devices $name]
    set current [dict get $context device_currents $name]
    set ut [dict get $context ut]
    switch -- [dict get $device role] {
        resistor {
            return [expr {$current * [dict get $context ohms $name]}]
        }
        hbt {
            set vbe [handVbe [dict get $context model hbt] [expr {$current / [dict get $context units $name]}] $ut]
            if {[dict get $device b] eq [dict get $device c]} {
                return $vbe
            }
            set upper [resistorBetween $topology [dict get $device c] [dict get $device b]]
            set lower [resistorBetween $topology [dict get $device b] [dict get $device e]]
            return [expr {$vbe * (1.0 + [dict get $context ohms $upper] / [dict get $context ohms $lower])}]
        }
    }
    if {![dict exists $voltages [dict get $device s]] || ![dict exists $voltages [dict get $device b]]} {
        return {}
    }
    lassign [mosGeometry $context $topology $name] model ratio
    set vsb [expr {abs([dict get $voltages [dict get $device s]] - [dict get $voltages [dict get $device b]])}]
    return [handVgs $model $current $ratio $vsb $ut]
}

# Hand saturation voltage of a MOS device
proc ::gangmargin::handSaturation {context topology name} {
    lassign [mosGeometry $context $topology $name] model ratio
    return [handVdsat $model [dict get $context device_currents $name] $ratio [dict get $context ut]]
}

# Whether a branch is summed: it carries current and holds no switch
proc ::gangmargin::summedBranch {context topology branch} {
    if {[dict get $context branch_currents $branch] <= 0} {
        return 0
    }
    foreach name [dict get $topology branches $branch] {
        if {[dict get $topology devices $name role] eq "switch"} {
            return 0
        }
    }
    return 1
}

# Hand voltage of every net, and how each was placed: rail, drive, drop, follower or gate
proc ::gangmargin::handNodes {context topology} {
    set supply [portNet $topology supply]
    set ground [portNet $topology ground]
    set voltages [dict create $supply [dict get $context vdd] $ground 0.0]
    set placed [dict create $supply rail $ground rail]
    dict for {net drive} [dict get $topology drives] {
        if {[lindex $drive 0] eq "voltage"} {
            dict set voltages $net [lindex $drive 1]
            dict set placed $net drive
        }
    }
    set branches {}
    dict for {branch names} [dict get $topology branches] {
        if {[summedBranch $context $topology $branch]} {
            dict set branches $branch [branchNets $topology $branch]
        }
    }

    set progress 1
    while {$progress} {
        set progress 0
        dict for {branch nets} $branches {
            set names [dict get $topology branches $branch]
            set last [llength $names]

            # Take the top too where a current drives it, from the drops below it alone
            set first [expr {[currentDriven $topology [lindex $nets 0]] ? 0 : 1}]
            for {set index $first} {$index < $last} {incr index} {
                set net [lindex $nets $index]
                if {[dict exists $voltages $net]} {
                    continue
                }

                # Sum the drops down to ground, or up to the top once its voltage is known
                set directions [list $index $last 1 0.0]
                if {$index > 0 && [dict exists $voltages [lindex $nets 0]]} {
                    lappend directions 0 $index -1 [dict get $voltages [lindex $nets 0]]
                }
                foreach {from to sign base} $directions {
                    set sum 0.0
                    foreach name [lrange $names $from [expr {$to - 1}]] {
                        if {[termKind $topology $name] ne "drop"} {
                            set sum {}
                            break
                        }
                        set drop [handDrop $context $topology $name $voltages]
                        if {$drop eq ""} {
                            set sum {}
                            break
                        }
                        set sum [expr {$sum + $drop}]
                    }
                    if {$sum ne ""} {
                        dict set voltages $net [expr {$base + $sign * $sum}]
                        dict set placed $net drop
                        set progress 1
                        break
                    }
                }
            }
        }

        # Fix the source of each follower whose gate and bulk are known
        dict for {name device} [dict get $topology devices] {
            if {![isFollower $topology $name] || [dict exists $voltages [dict get $device s]]} {
                continue
            }
            if {![dict exists $voltages [dict get $device g]] || ![dict exists $voltages [dict get $device b]]} {
                continue
            }
            dict set voltages [dict get $device s] [followerSource $context $topology $name $voltages]
            dict set placed [dict get $device s] follower
            set progress 1
        }
        if {$progress} {
            continue
        }

        # Fix a gate net that nothing else places from the first device on it whose source is known, once the
        # drops and followers have placed all they can
        dict for {name device} [dict get $topology devices] {
            if {[modelKind [dict get $device model]] ne "mos" || [dict get $device role] eq "switch"
                    || [dict exists $voltages [dict get $device g]] || [dict get $context device_currents $name] <= 0} {
                continue
            }
            set drop [handDrop $context $topology $name $voltages]
            if {$drop eq ""} {
                continue
            }
            set sign [mosSign [dict get $device model]]
            dict set voltages [dict get $device g] [expr {[dict get $voltages [dict get $device s]] + $sign * $drop}]
            dict set placed [dict get $device g] gate
            set progress 1
            break
        }
    }
    return [dict create voltages $voltages placed $placed]
}

# Hand voltages of the nets that follow the supply, each given from the supply, so that one nodeset serves
# every supply
#   context: handContext of one corner. A net that a drop, a follower or a gate places is taken where its hand
#   voltage moves with the supply. A net placed from ground is left out, because junctions and resistors place it
#   and it moves by up to 0.2 V with temperature, and in the order runs of bgr_top a nodeset held there left one
#   run without a solution at its first attempt, where the nets on the supply alone left none.
proc ::gangmargin::handNodeset {context topology} {
    set supply [portNet $topology supply]
    set nodes [handNodes $context $topology]

    # Raise the supply by 1 V, and take each net that moves with it
    set raised $context
    dict set raised vdd [expr {[dict get $context vdd] + 1.0}]
    set raisedVoltages [dict get [handNodes $raised $topology] voltages]

    set nodeset {}
    dict for {net voltage} [dict get $nodes voltages] {
        if {[dict get $nodes placed $net] in {rail drive}} {
            continue
        }
        if {![dict exists $raisedVoltages $net]} {
            error "net $net has a hand voltage at [dict get $context vdd] V of supply but none 1 V higher"
        }
        if {[dict get $raisedVoltages $net] - $voltage > 0.5} {
            dict set nodeset $net [list $supply [format %.4f [expr {$voltage - [dict get $context vdd]}]]]
        }
    }
    return $nodeset
}

# Sign of a MOS model's gate and source voltages against its bulk: -1 for a PMOS, 1 for an NMOS
proc ::gangmargin::mosSign {model} {
    return [expr {[string match -nocase *pmos $model] ? -1.0 : 1.0}]
}

# Source voltage of a follower in saturation; the body effect is solved by iteration, which
# converges because the threshold moves by well under a volt per volt of source
proc ::gangmargin::followerSource {context topology name voltages} {
    set device [dict get $topology devices $name]
    lassign [mosGeometry $context $topology $name] model ratio
    set drive [expr {[dict get $model vt0] + [gateDrive $model [dict get $context device_currents $name] $ratio [dict get $context ut]]}]
    set gate [dict get $voltages [dict get $device g]]
    set bulk [dict get $voltages [dict get $device b]]
    set sign [mosSign [dict get $device model]]
    set vsb 0.0
    for {set step 0} {$step < 100} {incr step} {
        set next [expr {max(0.0, $sign * ($gate - $bulk) - $drive - [bodyShift $model $vsb])}]
        if {abs($next - $vsb) < 1e-9} {
            break
        }
        set vsb $next
    }
    return [expr {$bulk + $sign * $vsb}]
}

# Hand stacks of one corner: for each segment of each summed branch, its room, need and spare
proc ::gangmargin::handStacks {context topology margin} {
    set nodes [handNodes $context $topology]
    set voltages [dict get $nodes voltages]
    set stacks {}
    dict for {branch names} [dict get $topology branches] {
        if {![summedBranch $context $topology $branch]} {
            continue
        }
        foreach segment [branchSegments $topology $branch] {
            set top [dict get $segment top]
            set bottom [dict get $segment bottom]
            foreach net [list $top $bottom] {
                if {![dict exists $voltages $net]} {
                    error "branch $branch: net $net has no hand voltage"
                }
            }
            set terms {}
            foreach name [dict get $segment devices] {
                if {[termKind $topology $name] eq "drop"} {
                    dict set terms $name [handDrop $context $topology $name $voltages]
                } else {
                    dict set terms $name [expr {[handSaturation $context $topology $name] + $margin}]
                }
            }
            set record [stackRecord $branch $segment $voltages $terms]
            dict set record bottom_placed [dict get $nodes placed $bottom]
            lappend stacks $record
        }
    }
    return $stacks
}

# One stack: its ends and their voltages, the term of each device, room, need and spare
proc ::gangmargin::stackRecord {branch segment voltages terms} {
    set top [dict get $segment top]
    set bottom [dict get $segment bottom]
    set room [expr {[dict get $voltages $top] - [dict get $voltages $bottom]}]
    set need [tcl::mathop::+ 0.0 {*}[dict values $terms]]
    return [dict create branch $branch top $top bottom $bottom devices [dict get $segment devices] driven [dict get $segment driven] \
        checked [dict get $segment checked] \
        top_voltage [dict get $voltages $top] bottom_voltage [dict get $voltages $bottom] \
        room $room need $need spare [expr {$room - $need}] terms $terms]
}

# First simulated record of each topology device
proc ::gangmargin::recordsByDevice {result} {
    set byDevice {}
    foreach record [dict get $result records] {
        set name [dict get $record device]
        if {$name ne "" && ![dict exists $byDevice $name]} {
            dict set byDevice $name $record
        }
    }
    return $byDevice
}

# Simulated stacks of one corner, segment by segment as the hand stacks
#   result: one corner of measure, with the voltages of every net of the topology
proc ::gangmargin::simStacks {result topology margin vdd branches} {
    set voltages [dict get $result voltages]
    dict set voltages [portNet $topology supply] $vdd
    dict set voltages [portNet $topology ground] 0.0
    set records [recordsByDevice $result]
    set stacks {}
    foreach branch $branches {
        foreach segment [branchSegments $topology $branch] {
            set terms {}
            foreach name [dict get $segment devices] {
                set device [dict get $topology devices $name]
                if {[dict get $device role] eq "resistor"} {
                    lassign [dict get $device ends] first second
                    set term [expr {abs([dict get $voltages $first] - [dict get $voltages $second])}]
                } else {
                    if {![dict exists $records $name]} {
                        error "[dict get $result corner]: no simulated values of $name"
                    }
                    set record [dict get $records $name]
                    if {[dict get $device role] eq "hbt"} {
                        set term [dict get $record [expr {[dict get $device b] eq [dict get $device c] ? "vbe" : "vce"}]]
                    } elseif {[termKind $topology $name] eq "drop"} {
                        set term [expr {abs([dict get $record vgs])}]
                    } else {
                        set term [expr {[dict get $record vdss] + $margin}]
                    }
                }
                dict set terms $name $term
            }
            lappend stacks [stackRecord $branch $segment $voltages $terms]
        }
    }
    return $stacks
}

# Nets of every summed branch, for the op deck to print
proc ::gangmargin::stackNets {topology} {
    set nets {}
    set ground [portNet $topology ground]
    dict for {branch names} [dict get $topology branches] {
        foreach net [branchNets $topology $branch] {
            if {$net ne $ground && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Hand against simulated figures of one corner: each branch's whole need, and each node that a follower or a
# gate places, with the relative error of each. A node that drops place is left to its branch's need.
proc ::gangmargin::stackErrors {hand sim topology} {
    set needs {}
    set nodes {}
    foreach handStack $hand simStack $sim {
        set branch [dict get $handStack branch]
        foreach side {hand sim} stack [list $handStack $simStack] {
            set sum [expr {[dict exists $needs $branch $side] ? [dict get $needs $branch $side] : 0.0}]
            dict set needs $branch $side [expr {$sum + [dict get $stack need]}]
        }
        set bottom [dict get $handStack bottom]
        if {[dict get $handStack bottom_placed] in {follower gate}} {
            dict set nodes $bottom [dict create hand [dict get $handStack bottom_voltage] sim [dict get $simStack bottom_voltage]]
        }
        if {[dict get $handStack driven]} {
            dict set nodes [dict get $handStack top] [dict create hand [dict get $handStack top_voltage] sim [dict get $simStack top_voltage]]
        }
    }
    foreach table {needs nodes} {
        dict for {name pair} [set $table] {
            dict set $table $name error [stackError [dict get $pair hand] [dict get $pair sim]]
        }
    }
    return [dict create needs $needs nodes $nodes]
}

# Compare hand and simulated stacks of one corner; list each miss
#   A segment misses when either side's need exceeds its room. Each branch's whole need, and each
#   node that a follower or a gate places, is compared hand against simulated within the tolerance.
proc ::gangmargin::stackMisses {hand sim tolerance corner topology} {
    set misses {}
    foreach handStack $hand simStack $sim {
        set label "[dict get $handStack branch] [dict get $handStack top] to [dict get $handStack bottom]"
        # Skip the room of a stack of drops alone, and of one under a current-driven input, whose top sits
        # wherever the drops put it
        foreach side {hand sim} stack [list $handStack $simStack] {
            if {[dict get $stack checked] && [dict get $stack spare] < 0} {
                lappend misses "$corner: stack $label misses its room by [format %.1f [expr {-1000.0 * [dict get $stack spare]}]] mV ($side)"
            }
        }
    }
    set errors [stackErrors $hand $sim $topology]
    dict for {branch entry} [dict get $errors needs] {
        if {[dict get $entry error] > $tolerance} {
            lappend misses "$corner: branch $branch, hand need [format %.4f [dict get $entry hand]] V is [format %.1f [expr {100.0 * [dict get $entry error]}]] % from simulated [format %.4f [dict get $entry sim]] V"
        }
    }
    dict for {net entry} [dict get $errors nodes] {
        if {[dict get $entry error] > $tolerance} {
            lappend misses "$corner: node $net, hand [format %.4f [dict get $entry hand]] V is [format %.1f [expr {100.0 * [dict get $entry error]}]] % from simulated [format %.4f [dict get $entry sim]] V"
        }
    }
    return $misses
}

# Relative error of a hand figure against the simulated one
proc ::gangmargin::stackError {hand sim} {
    if {$sim == 0} {
        return [expr {$hand == 0 ? 0.0 : Inf}]
    }
    return [expr {abs($hand - $sim) / abs($sim)}]
}
