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

    # Roles of a bandgap core that the budget, the fit and the loop read, with the count of devices each names
    variable bandgapRoles {
        pair {hbt 2}
        ptat {resistor 1}
        lift {resistor 1}
        output {resistor 1}
        multiplier {resistor 2}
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

# First key of a dict that holds a value, or an empty string
proc ::gangmargin::keyOf {dictionary value} {
    dict for {key entry} $dictionary {
        if {$entry eq $value} {
            return $key
        }
    }
    return {}
}

# Find the net of the supply or ground port
proc ::gangmargin::portNet {topology role} {
    set net [keyOf [dict get $topology ports] $role]
    if {$net eq ""} {
        error "topology of [dict get $topology cell] has no $role port"
    }
    return $net
}

# Devices of a role, in the topology's order
proc ::gangmargin::roleMembers {topology role} {
    return [lmap {name device} [dict get $topology devices] {expr {[dict get $device role] eq $role ? $name : [continue]}}]
}

# Check that a value is one net name
proc ::gangmargin::checkNet {path key net} {
    if {![regexp {^[^\s{}"\[\]$\\;]+$} $net]} {
        error "$path: key '$key' holds '$net', which is not one net name"
    }
}

# Read and check the branch topology of a cell
#   withNodeset: 0 leaves out the nodeset of the sizes file, which the sizer writes itself
proc ::gangmargin::readTopology {path {depth 0} {withNodeset 1}} {
    set data [needDict [readDictFile $path] $path]
    if {[dict exists $data parts]} {
        return [readComposite $data $path $depth $withNodeset]
    }
    refuseUnknown $data $path {cell ports drives loads started devices branches arrays bandgap loop sizes}

    set topology [dict create cell [topologyCell $data $path]]
    dict set topology ports [topologyPorts $data $path]
    dict set topology drives [topologyDrives $data $path [dict get $topology ports]]
    dict set topology loads [topologyLoads $data $path $topology]
    dict set topology devices [topologyDevices $data $path]
    checkGroupModels [dict get $topology devices] $path
    checkSignatures [dict get $topology devices] $path
    dict set topology started [topologyStarted $data $path [dict get $topology devices]]
    dict set topology branches [topologyBranches $data $path $topology]
    dict set topology arrays [topologyArrays $data $path $topology]
    dict set topology bandgap [topologyBandgap $data $path $topology]
    dict set topology loop [topologyLoop $data $path $topology]
    dict set topology nodeset [expr {$withNodeset ? [topologyNodeset $data $path $topology] : {}}]
    dict set topology source $path
    return $topology
}

# Read the nodeset of the sizes file that the topology names, whose nets every op deck of the cell starts from
proc ::gangmargin::topologyNodeset {data path topology} {
    if {![dict exists $data sizes]} {
        return {}
    }
    set sizesPath [file join [file dirname $path] [need $data $path sizes]]
    set sizes [needDict [readDictFile $sizesPath] $sizesPath]
    if {![dict exists $sizes nodeset]} {
        error "$sizesPath: missing key 'nodeset', which $path takes its nodeset from; run gangmargin size"
    }
    return [readNodeset $sizes $sizesPath $topology]
}

# Check the nodeset section of a sizes file against the cell's topology
proc ::gangmargin::readNodeset {data path topology} {
    set section [needDict $data $path nodeset]
    set cell [dict get $topology cell]
    set rails [list [portNet $topology supply] [portNet $topology ground]]
    set touched [touchedNets [dict get $topology devices]]
    dict for {net entry} $section {
        if {![string is list $entry] || [llength $entry] != 2 || [lindex $entry 0] ni $rails
                || [decimal [lindex $entry 1]] eq ""} {
            error "$path: key 'nodeset.$net' holds '$entry', which is not a rail of $cell ([join $rails { or }]) and the volts from it"
        }
        if {$net in $rails} {
            error "$path: key 'nodeset.$net' names a rail of $cell, which its source sets"
        }
        if {![dict exists $touched $net]} {
            error "$path: key 'nodeset.$net' names a net that no device of $cell touches"
        }
    }
    return $section
}

# Nodeset of a part at the top cell's level, its rails taken by the top cell's rails
proc ::gangmargin::placedNodeset {nodeset instance joins} {
    set placed {}
    dict for {net entry} $nodeset {
        lassign $entry rail volts
        dict set placed [placedNet $net $instance $joins] [list [placedNet $rail $instance $joins] $volts]
    }
    return $placed
}

# Check the net where the loop breaks for the loop-gain runs, if the cell has a loop
proc ::gangmargin::topologyLoop {data path topology} {
    if {![dict exists $data loop]} {
        return {}
    }
    set loop [need $data $path loop]
    checkNet $path loop $loop
    if {![dict exists [touchedNets [dict get $topology devices]] $loop]} {
        error "$path: key 'loop' names net '$loop', which no device touches"
    }
    return $loop
}

# Net where the loop breaks
proc ::gangmargin::loopNet {topology} {
    if {![dict exists $topology loop] || [dict get $topology loop] eq ""} {
        error "the topology of [dict get $topology cell] names no loop net"
    }
    return [dict get $topology loop]
}

# Check the cell name
proc ::gangmargin::topologyCell {data path} {
    set cell [need $data $path cell]
    if {![regexp {^\w+$} $cell]} {
        error "$path: key 'cell' holds '$cell', which is not one word"
    }
    return $cell
}

# Check the ports, one supply and one ground
proc ::gangmargin::topologyPorts {data path} {
    variable portRoles
    set ports [needDict $data $path ports]
    set counts {supply 0 ground 0}
    dict for {net role} $ports {
        checkNet $path ports $net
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
    return $ports
}

# Check the bench's loads: one diode-connected MOS device from each listed output port to a rail at a voltage,
# as the consumer of a current output is
proc ::gangmargin::topologyLoads {data path topology} {
    if {![dict exists $data loads]} {
        return {}
    }
    set entry [needDict $data $path loads]
    refuseUnknown $entry $path {rail device ports} loads
    set rail [needNumber $data $path loads rail]
    set device [needDict $data $path loads device]
    refuseUnknown $device $path {model w l} loads device
    set model [need $data $path loads device model]
    if {[modelKind $model] ne "mos"} {
        error "$path: key 'loads.device.model' holds '$model', which is not a MOS model the tool knows"
    }
    set size [dict create model $model w [needPositive $data $path loads device w] l [needPositive $data $path loads device l]]
    set ports [need $data $path loads ports]
    if {![string is list $ports] || ![llength $ports]} {
        error "$path: key 'loads.ports' must be a list of output ports"
    }
    foreach port $ports {
        if {![dict exists $topology ports $port] || [dict get $topology ports $port] ne "output"} {
            error "$path: key 'loads.ports' holds '$port', which is not an output port"
        }
        if {[dict exists $topology drives $port]} {
            error "$path: key 'loads.ports' holds '$port', which the bench already drives"
        }
    }
    return [dict create rail $rail device $size ports $ports]
}

# Check the bench source of every input port, a voltage to ground or a current from the supply, and of any
# output port that the bench holds at a voltage
proc ::gangmargin::topologyDrives {data path ports} {
    set drives {}
    if {[dict exists $data drives]} {
        set drives [needDict $data $path drives]
    }
    dict for {net drive} $drives {
        if {![dict exists $ports $net] || [dict get $ports $net] ni {input output}} {
            error "$path: key 'drives.$net' drives a net that is not an input or output port"
        }
        if {![string is list $drive] || [llength $drive] != 2 || [lindex $drive 0] ni {voltage current}
                || [decimal [lindex $drive 1]] eq ""} {
            error "$path: key 'drives.$net' holds '$drive', which is not {voltage V} or {current A}"
        }
        if {[lindex $drive 0] eq "current" && [dict get $ports $net] eq "output"} {
            error "$path: key 'drives.$net' drives output port $net with a current, where an output takes a voltage alone"
        }
        if {[lindex $drive 0] eq "current" && [decimal [lindex $drive 1]] <= 0} {
            error "$path: key 'drives.$net' must give a current above 0 A, not [lindex $drive 1]"
        }
        dict set drives $net [list [lindex $drive 0] [decimal [lindex $drive 1]]]
    }
    dict for {net role} $ports {
        if {$role eq "input" && ![dict exists $drives $net]} {
            error "$path: key 'drives' has no source for input port '$net'"
        }
    }
    return $drives
}

# Check each device, its role against its model and its terminals
proc ::gangmargin::topologyDevices {data path} {
    variable deviceRoles
    variable deviceKeys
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
    return $devices
}

# Check that the members of a group share one model
proc ::gangmargin::checkGroupModels {devices path} {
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
}

# Check that the reader can tell every two MOS devices apart
proc ::gangmargin::checkSignatures {devices path} {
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
}

# Nets that some device touches
proc ::gangmargin::touchedNets {devices} {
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
    return $touched
}

# Check the started windows
proc ::gangmargin::topologyStarted {data path devices} {
    set started {}
    if {[dict exists $data started]} {
        set started [needDict $data $path started]
    }
    set touched [touchedNets $devices]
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
    return $started
}

# Nets where a branch may begin: the supply, or a port that the bench drives or loads
proc ::gangmargin::branchTops {topology} {
    set loaded [expr {[dict exists $topology loads ports] ? [dict get $topology loads ports] : {}}]
    return [list [portNet $topology supply] {*}[dict keys [dict get $topology drives]] {*}$loaded]
}

# Net where a branch begins: the supply or a driven port on the first device's current path, or an empty string
proc ::gangmargin::branchTop {topology first} {
    set tops [branchTops $topology]
    foreach net [currentPath [dict get $topology devices $first]] {
        if {$net in $tops} {
            return $net
        }
    }
    return {}
}

# Check the branches, each a chain of current paths from the supply or a driven port down to ground
proc ::gangmargin::topologyBranches {data path topology} {
    set devices [dict get $topology devices]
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
        if {[branchTop $topology $first] eq ""} {
            error "$path: branch '$branch': first device $first does not touch the supply [portNet $topology supply] or a driven port"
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
    return $branches
}

# Check the cells drawn from the sizes: the HBT array and the resistor array, each with the core net
# on every port
proc ::gangmargin::topologyArrays {data path topology} {
    set arrays {}
    if {[dict exists $data arrays]} {
        set arrays [needDict $data $path arrays]
    }
    refuseUnknown $arrays $path {hbt resistor} arrays
    set touched [touchedNets [dict get $topology devices]]
    set checked {}
    dict for {kind entry} $arrays {
        set entry [needDict $data $path arrays $kind]
        refuseUnknown $entry $path [expr {$kind eq "hbt" ? {cell ports dummy} : {cell ports}}] arrays $kind
        set cell [need $data $path arrays $kind cell]
        if {![regexp {^\w+$} $cell] || $cell eq [dict get $topology cell]} {
            error "$path: key 'arrays.$kind.cell' holds '$cell', which is not one word naming a cell other than [dict get $topology cell]"
        }
        set ports [needDict $data $path arrays $kind ports]
        dict for {port net} $ports {
            checkNet $path arrays.$kind.ports $port
            if {![dict exists $touched $net]} {
                error "$path: key 'arrays.$kind.ports.$port' names net '$net', which no device touches"
            }
        }
        set members [roleMembers $topology $kind]
        if {![llength $members]} {
            error "$path: key 'arrays.$kind' draws a cell of no $kind of the topology"
        }
        foreach name $members {
            set device [dict get $topology devices $name]
            set nets [expr {$kind eq "hbt" ? [list [dict get $device c] [dict get $device b] [dict get $device e]] : [dict get $device ends]}]
            foreach net $nets {
                if {$net ni [dict values $ports]} {
                    error "$path: key 'arrays.$kind.ports' has no port for net $net of $name"
                }
            }
        }
        if {[portNet $topology ground] ni [dict values $ports]} {
            error "$path: key 'arrays.$kind.ports' has no port for the ground [portNet $topology ground]"
        }
        set checked [dict create cell $cell ports $ports members $members]
        if {$kind eq "hbt"} {
            set dummy [need $data $path arrays hbt dummy]
            if {![regexp {^\w+$} $dummy] || $dummy in $members} {
                error "$path: key 'arrays.hbt.dummy' holds '$dummy', which is not one word apart from the HBT names"
            }
            dict set checked dummy $dummy
        }
        dict set arrays $kind $checked
    }
    return $arrays
}

# Check the roles that only a bandgap core has, each naming devices of the right role
proc ::gangmargin::topologyBandgap {data path topology} {
    variable bandgapRoles
    if {![dict exists $data bandgap]} {
        return {}
    }
    set entry [needDict $data $path bandgap]
    refuseUnknown $entry $path [dict keys $bandgapRoles] bandgap
    set bandgap {}
    dict for {key rule} $bandgapRoles {
        lassign $rule role count
        set names [need $data $path bandgap $key]
        if {![string is list $names] || [llength $names] != $count || [llength [lsort -unique $names]] != $count} {
            error "$path: key 'bandgap.$key' must name [expr {$count == 1 ? "one $role" : "$count ${role}s"}], not '$names'"
        }
        foreach name $names {
            if {![dict exists $topology devices $name] || [dict get $topology devices $name role] ne $role} {
                error "$path: key 'bandgap.$key' names '$name', which is not a $role of the topology"
            }
        }
        dict set bandgap $key $names
    }
    foreach role {mirror input load tail} {
        dict set bandgap group_$role [roleGroup $topology $role $path]
    }
    return $bandgap
}

# The one MOS group whose members play a role
proc ::gangmargin::roleGroup {topology role path} {
    set groups {}
    dict for {name device} [dict get $topology devices] {
        if {[dict get $device role] eq $role && [dict exists $device group] && [dict get $device group] ni $groups} {
            lappend groups [dict get $device group]
        }
    }
    if {[llength $groups] != 1} {
        error "$path: key 'bandgap' needs the ${role}s of the topology in one group, not [llength $groups]"
    }
    return [lindex $groups 0]
}

# Whether the topology is of a bandgap core
proc ::gangmargin::isBandgap {topology} {
    return [expr {[dict exists $topology bandgap] && [dict size [dict get $topology bandgap]] > 0}]
}

# Device names of a bandgap role
proc ::gangmargin::bandgapRole {topology key} {
    if {![isBandgap $topology]} {
        error "the topology of [dict get $topology cell] names no bandgap roles, so it has no $key"
    }
    return [dict get $topology bandgap $key]
}

# Resistors of the zero-TC fit: the output resistor and the multiplier's upper and lower resistors
proc ::gangmargin::fitNames {topology} {
    lassign [bandgapRole $topology multiplier] upper lower
    return [dict create output [bandgapRole $topology output] upper $upper lower $lower]
}

# Members of a topology group, in the topology's order
proc ::gangmargin::groupMembers {topology group} {
    return [lmap {name device} [dict get $topology devices] {
        expr {[dict exists $device group] && [dict get $device group] eq $group ? $name : [continue]}
    }]
}

# First device of the branch that holds a device
proc ::gangmargin::branchHead {topology member} {
    dict for {branch names} [dict get $topology branches] {
        if {$member in $names} {
            return [lindex $names 0]
        }
    }
    error "device $member is in no branch"
}

# Read a topology made of parts: each part's own topology, placed by its instance, with every device, net
# and branch renamed to the top cell's level
#   A part's port net takes the top net it is joined to, and its inner nets and its devices take the
#   instance path, as xdist.OUT and xdist.MF, which is how the reader flattens the top cell.
proc ::gangmargin::readComposite {data path depth withNodeset} {
    if {$depth > 4} {
        error "$path: parts nested deeper than 4"
    }
    refuseUnknown $data $path {cell ports drives loads started parts}
    set topology [dict create cell [topologyCell $data $path]]
    dict set topology ports [topologyPorts $data $path]
    dict set topology drives [topologyDrives $data $path [dict get $topology ports]]
    dict set topology loads [topologyLoads $data $path $topology]
    set parts [needDict $data $path parts]
    if {![dict size $parts]} {
        error "$path: key 'parts' is empty"
    }

    # Place each part
    set devices {}
    set branches {}
    set started {}
    set nodeset {}
    set setBy {}
    set placed {}
    foreach instance [dict keys $parts] {
        if {![regexp {^[A-Za-z]\w*$} $instance]} {
            error "$path: key 'parts.$instance' is not an instance name"
        }
        set entry [needDict $data $path parts $instance]
        refuseUnknown $entry $path {topology nets} parts $instance
        set source [file join [file dirname $path] [need $data $path parts $instance topology]]
        set part [readTopology $source [expr {$depth + 1}] $withNodeset]
        set joins [partJoins $data $path $instance $part $topology]
        dict set placed $instance [dict create cell [dict get $part cell] source $source joins $joins]

        dict for {name device} [dict get $part devices] {
            dict set devices $instance.$name [placedDevice $device $instance $joins]
        }
        dict for {branch members} [dict get $part branches] {
            dict set branches $instance.$branch [lmap member $members {string cat $instance. $member}]
        }
        dict for {net window} [dict get $part started] {
            set top [placedNet $net $instance $joins]
            if {[dict exists $started $top]} {
                lassign [dict get $started $top] low high
                set window [list [expr {max($low, [lindex $window 0])}] [expr {min($high, [lindex $window 1])}]]
            }
            dict set started $top $window
        }
        dict for {net entry} [placedNodeset [dict get $part nodeset] $instance $joins] {
            if {[dict exists $nodeset $net]} {
                error "$path: net $net takes a nodeset from both [dict get $setBy $net] and $instance"
            }
            dict set nodeset $net $entry
            dict set setBy $net $instance
        }
    }

    # Take the top cell's own started windows over the parts'
    if {[dict exists $data started]} {
        set own [topologyStarted $data $path $devices]
        set started [dict merge $started $own]
    }
    checkGroupModels $devices $path
    checkSignatures $devices $path
    dict set topology devices $devices
    dict set topology started $started
    dict set topology branches [topologyBranches [dict create branches $branches] $path $topology]
    dict set topology arrays {}
    dict set topology bandgap {}
    dict set topology loop {}
    dict set topology nodeset $nodeset
    dict set topology parts $placed
    dict set topology source $path
    return $topology
}

# Top net of each port net of a part, checked against the part's ports and the top cell's rails
proc ::gangmargin::partJoins {data path instance part topology} {
    set joins [needDict $data $path parts $instance nets]
    foreach net [dict keys [dict get $part ports]] {
        if {![dict exists $joins $net]} {
            error "$path: key 'parts.$instance.nets' joins no net to port $net of [dict get $part cell]"
        }
    }
    dict for {net top} $joins {
        if {![dict exists $part ports $net]} {
            error "$path: key 'parts.$instance.nets.$net' is not a port of [dict get $part cell]"
        }
        checkNet $path parts.$instance.nets.$net $top
    }
    foreach role {supply ground} {
        set net [portNet $part $role]
        if {[dict get $joins $net] ne [portNet $topology $role]} {
            error "$path: key 'parts.$instance.nets.$net' joins the $role of [dict get $part cell] to [dict get $joins $net], not to the $role [portNet $topology $role]"
        }
    }
    return $joins
}

# Net of a part at the top cell's level
proc ::gangmargin::placedNet {net instance joins} {
    if {[dict exists $joins $net]} {
        return [dict get $joins $net]
    }
    return $instance.$net
}

# Device of a part at the top cell's level
proc ::gangmargin::placedDevice {device instance joins} {
    foreach terminal {d g s b c e} {
        if {[dict exists $device $terminal]} {
            dict set device $terminal [placedNet [dict get $device $terminal] $instance $joins]
        }
    }
    if {[dict exists $device ends]} {
        dict set device ends [lmap net [dict get $device ends] {placedNet $net $instance $joins}]
    }
    if {[dict exists $device group]} {
        dict set device group $instance.[dict get $device group]
    }
    return $device
}
