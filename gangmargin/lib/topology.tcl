# Branch topology reader

namespace eval ::gangmargin {
    variable modelKinds {
        sg13_hv_nmos mos
        sg13_hv_pmos mos
        sg13_lv_nmos mos
        sg13_lv_pmos mos
        npn13g2 hbt
        rppd resistor
        rhigh resistor
        rsil resistor
        cap_cmim capacitor
    }
    variable deviceRoles {mirror cascode input load tail bias switch hbt resistor}
    variable portRoles {supply ground output input}

    # Required and optional keys of each device kind, besides role and model
    variable deviceKeys {
        mos {required {d g s} optional {b group}}
        hbt {required {c b e} optional {group}}
        resistor {required {ends} optional {group}}
    }
}

# Give the kind of a kit model, or an empty string for a model the tool does not know
proc ::gangmargin::modelKind {model} {
    variable modelKinds
    set key [string tolower $model]
    if {[dict exists $modelKinds $key]} {
        return [dict get $modelKinds $key]
    }
    return {}
}

# List the nets that carry the current of one device
proc ::gangmargin::currentPath {device} {
    switch -- [modelKind [dict get $device model]] {
        mos {return [list [dict get $device d] [dict get $device s]]}
        hbt {return [list [dict get $device c] [dict get $device e]]}
        resistor {return [dict get $device ends]}
    }
    error "model '[dict get $device model]' has no current path"
}

# Find the net of the supply or ground port
proc ::gangmargin::portNet {topology role} {
    dict for {net portRole} [dict get $topology ports] {
        if {$portRole eq $role} {
            return $net
        }
    }
    error "topology of [dict get $topology cell] has no $role port"
}

# Check that a value is one net name
proc ::gangmargin::checkNet {path key net} {
    if {![regexp {^[^\s{}"\[\]$\\;]+$} $net]} {
        error "$path: key '$key' holds '$net', which is not one net name"
    }
}

# Read and check the branch topology of a cell
proc ::gangmargin::readTopology {path} {
    variable deviceRoles
    variable portRoles
    variable deviceKeys

    set data [needDict [readDictFile $path] $path]
    refuseUnknown $data $path {cell ports started devices branches}

    # Check the cell name
    set cell [need $data $path cell]
    if {![regexp {^\w+$} $cell]} {
        error "$path: key 'cell' holds '$cell', which is not one word"
    }

    # Check the ports, one supply and one ground
    set ports [needDict $data $path ports]
    set counts {supply 0 ground 0}
    dict for {net role} $ports {
        if {$role ni $portRoles} {
            error "$path: key 'ports.$net' holds '$role', which is not one of $portRoles"
        }
        dict incr counts $role
    }
    foreach role {supply ground} {
        if {[dict get $counts $role] != 1} {
            error "$path: key 'ports' has [dict get $counts $role] $role ports, where exactly one is needed"
        }
    }

    # Check each device
    set listed [needDict $data $path devices]
    if {[dict size $listed] == 0} {
        error "$path: key 'devices' is empty"
    }
    set devices {}
    foreach name [dict keys $listed] {
        set device [needDict $data $path devices $name]
        dict set devices $name $device
        set role [need $data $path devices $name role]
        if {$role ni $deviceRoles} {
            error "$path: key 'devices.$name.role' holds '$role', which is not one of $deviceRoles"
        }
        set model [need $data $path devices $name model]
        set kind [modelKind $model]
        if {$kind eq ""} {
            error "$path: key 'devices.$name.model' holds '$model', which is not a model the tool knows"
        }
        set wanted [expr {$role in {hbt resistor} ? $role : "mos"}]
        if {$kind ne $wanted} {
            error "$path: key 'devices.$name.model' holds '$model', a $kind model, where role $role needs a $wanted model"
        }

        # Check the terminals
        set required [dict get $deviceKeys $kind required]
        set optional [dict get $deviceKeys $kind optional]
        refuseUnknown $device $path [list role model {*}$required {*}$optional] devices $name
        if {$kind eq "resistor"} {
            set ends [need $data $path devices $name ends]
            if {![string is list $ends] || [llength $ends] != 2} {
                error "$path: key 'devices.$name.ends' holds '$ends', which is not a list of two nets"
            }
            foreach end $ends {
                checkNet $path devices.$name.ends $end
            }
            continue
        }
        foreach terminal $required {
            checkNet $path devices.$name.$terminal [need $data $path devices $name $terminal]
        }
        if {$kind eq "mos" && [dict exists $device b]} {
            checkNet $path devices.$name.b [dict get $device b]
        }
    }

    # Check that the members of a group share one model
    set groupModels {}
    dict for {name device} $devices {
        if {![dict exists $device group]} {
            continue
        }
        set group [dict get $device group]
        set model [string tolower [dict get $device model]]
        if {![dict exists $groupModels $group]} {
            dict set groupModels $group [list $model $name]
            continue
        }
        lassign [dict get $groupModels $group] groupModel first
        if {$model ne $groupModel} {
            error "$path: key 'devices.$name.group' puts [dict get $device model] into group '$group', which holds [dict get $devices $first model] ($first)"
        }
    }

    # Check that the reader can tell every two MOS devices apart
    set signatures {}
    dict for {name device} $devices {
        if {[modelKind [dict get $device model]] ne "mos"} {
            continue
        }
        set signature [list [string tolower [dict get $device model]] [dict get $device g] \
            [lsort [list [dict get $device d] [dict get $device s]]]]
        if {[dict exists $signatures $signature]} {
            error "$path: key 'devices.$name' cannot be told apart from [dict get $signatures $signature]: same model, gate net and drain-source pair"
        }
        dict set signatures $signature $name
    }

    # Check the started windows
    set started {}
    if {[dict exists $data started]} {
        set started [needDict $data $path started]
    }
    set touched {}
    dict for {name device} $devices {
        foreach terminal {d g s b c e} {
            if {[dict exists $device $terminal]} {
                dict set touched [dict get $device $terminal] 1
            }
        }
        if {[dict exists $device ends]} {
            foreach end [dict get $device ends] {
                dict set touched $end 1
            }
        }
    }
    dict for {net window} $started {
        if {![string is list $window] || [llength $window] != 2
                || [decimal [lindex $window 0]] eq "" || [decimal [lindex $window 1]] eq ""} {
            error "$path: key 'started.$net' holds '$window', which is not two numbers min and max"
        }
        lassign $window low high
        if {[decimal $low] >= [decimal $high]} {
            error "$path: key 'started.$net' holds '$window', where min is not below max"
        }
        if {![dict exists $touched $net]} {
            error "$path: key 'started.$net' names a net that no device touches"
        }
    }

    # Check the branches, a chain of current paths from supply to ground
    set topology [dict create cell $cell ports $ports started $started devices $devices branches {}]
    set supply [portNet $topology supply]
    set ground [portNet $topology ground]
    set branches [needDict $data $path branches]
    if {[dict size $branches] == 0} {
        error "$path: key 'branches' is empty"
    }
    set placed {}
    dict for {branch members} $branches {
        if {![string is list $members] || [llength $members] == 0} {
            error "$path: key 'branches.$branch' is empty or not a list"
        }
        foreach member $members {
            if {![dict exists $devices $member]} {
                error "$path: key 'branches.$branch' names '$member', which is not a device"
            }
            dict set placed $member 1
        }
        set first [lindex $members 0]
        if {$supply ni [currentPath [dict get $devices $first]]} {
            error "$path: branch '$branch': first device $first does not touch the supply $supply"
        }
        set last [lindex $members end]
        if {$ground ni [currentPath [dict get $devices $last]]} {
            error "$path: branch '$branch': last device $last does not touch the ground $ground"
        }
        foreach upper [lrange $members 0 end-1] lower [lrange $members 1 end] {
            set shared 0
            foreach net [currentPath [dict get $devices $upper]] {
                if {$net in [currentPath [dict get $devices $lower]]} {
                    set shared 1
                }
            }
            if {!$shared} {
                error "$path: branch '$branch': $upper and $lower share no net"
            }
        }
    }
    dict for {name device} $devices {
        if {![dict exists $placed $name]} {
            error "$path: key 'devices.$name' is in no branch"
        }
    }

    dict set topology branches $branches
    return $topology
}
