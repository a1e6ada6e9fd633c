# Branch topology reader
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root gangmargin lib dictfile.tcl]
source [file join $::root gangmargin lib topology.tcl]

set topologyFile [file join $root design bgr.topology.tcl]

# Find a case file
proc casePath {name} {
    return [file join $::root tests cases $name]
}

# The small topology with one edit for each bad case
proc topologyCase {name} {
    set file topology_$name.tcl
    switch -- $name {
        empty {return [casePath $file]}
        garbled {set edits [list {\}\s*$} ""]}
        no_branches {set edits [list {\nbranches \{.*$} ""]}
        no_gate {set edits [list {(\n    M2 \{[^\}]*) g \S+} {\1}]}
        unknown_key {set edits [list {(\ncell \S+)} "\\1\n\nsupply 3.3"]}
        unknown_device_key {set edits [list {(\n    M2 \{[^\}]*)} {\1 w 10u}]}
        wrong_role {set edits [list {(\n    M2 \{role )tail} {\1sink}]}
        wrong_model {set edits [list {(\n    Q1 \{[^\}]* model )npn13G2} {\1sg13_hv_nmos}]}
        unknown_model {set edits [list {(\n    R1 \{[^\}]* model )rppd} {\1rpoly}]}
        two_supplies {set edits [list {(\n    VDD supply)} "\\1\n    VDD2 supply"]}
        port_role {set edits [list {(\n    OUT )output} {\1monitor}]}
        resistor_end {set edits [list {(\n    R1 \{[^\}]* ends \{VDD) BIAS} {\1}]}
        broken_chain {set edits [list {(\n    bias \{R1 )Q1} {\1M2}]}
        no_supply {set edits [list {(\n    out \{)M1 } {\1}]}
        no_ground {set edits [list {(\n    bias \{R1) Q1} {\1}]}
        unknown_member {set edits [list {(\n    out \{M1 )M2} {\1M3}]}
        no_branch {set edits [list {(\n    Q1 \{[^\}]*\})} "\\1\n    M3 {role bias model sg13_hv_nmos d BIAS g BIAS s VSS b VSS}"]}
        mixed_group {set edits [list {(\n    M2 \{[^\}]*)} {\1 group load}]}
        twins {
            set edits [list {(\n    M2 \{[^\}]*\})} "\\1\n    M3 {role tail model sg13_hv_nmos d VSS g BIAS s OUT b VSS}" \
                {(\n    bias \{[^\}]*\})} "\\1\n    twin {M1 M3}"]
        }
        started_window {set edits [list {(\n    OUT )\{0.5 2.5\}} {\1{2.5 0.5}}]}
        equal_window {set edits [list {(\n    OUT )\{0.5 2.5\}} {\1{1.2 1.2}}]}
        default {error "no topology case named $name"}
    }
    editedCase tests/cases/topology_small.tcl $file {*}$edits
}

test topology-real {the bgr_core topology reads with 26 devices and 10 branches} -body {
    puts "topology: reading design/bgr.topology.tcl"
    set topology [::gangmargin::readTopology $topologyFile]
    list [dict keys $topology] [dict get $topology cell] \
        [dict size [dict get $topology devices]] [dict size [dict get $topology branches]]
} -result {{cell ports drives loads devices started branches arrays bandgap loop nodeset source} bgr_core 26 10}

test topology-real-accessors {the real file has three switches, three HBTs, five resistors and its ports} -body {
    puts "topology: devices and ports of the real file"
    set topology [::gangmargin::readTopology $topologyFile]
    set switches {}
    set kinds {}
    dict for {name device} [dict get $topology devices] {
        if {[dict get $device role] eq "switch"} {
            lappend switches $name
        }
        dict lappend kinds [::gangmargin::modelKind [dict get $device model]] $name
    }
    list $switches [dict get $kinds hbt] [llength [dict get $kinds resistor]] [llength [dict get $kinds mos]] \
        [::gangmargin::portNet $topology supply] [::gangmargin::portNet $topology ground] \
        [dict get $topology started VREF]
} -result {{M9 M10 M11} {Q1 Q2 Q3} 5 18 VDD VSS {1.0 1.4}}

test topology-current-path {the current path is d s, c e or the resistor ends} -body {
    puts "topology: current paths"
    set devices [dict get [::gangmargin::readTopology $topologyFile] devices]
    list [::gangmargin::currentPath [dict get $devices M5]] \
        [::gangmargin::currentPath [dict get $devices Q1]] \
        [::gangmargin::currentPath [dict get $devices R2]]
} -result {{PB TAIL} {A E12} {VREF C3}}

test topology-small {a small topology without errors reads} -body {
    puts "topology: reading the small case"
    set topology [::gangmargin::readTopology [casePath topology_small.tcl]]
    list [dict get $topology cell] [dict keys [dict get $topology devices]] [dict get $topology branches]
} -result {pair {M1 M2 R1 Q1} {out {M1 M2} bias {R1 Q1}}}

test topology-model-kind {model kinds, in any case} -body {
    puts "topology: model kinds"
    lmap model {sg13_hv_nmos SG13_LV_PMOS npn13G2 NPN13G2 rppd RHIGH rsil cap_cmim sg13_hv_nmosx pnpMPA} {
        ::gangmargin::modelKind $model
    }
} -result {mos mos hbt hbt resistor resistor resistor capacitor {} {}}

# Refuse each bad case, naming its file and key or branch
foreach {name about expected} {
    empty {an empty file} {*topology_empty.tcl: missing key 'cell'}
    garbled {a file with an unbalanced brace} {*topology_garbled.tcl: not a Tcl dict*}
    no_branches {a file without branches} {*topology_no_branches.tcl: missing key 'branches'}
    no_gate {a MOS device without its gate} {*topology_no_gate.tcl: missing key 'devices.M2.g'}
    unknown_key {an unknown top-level key} {*topology_unknown_key.tcl: key 'supply' is unknown*}
    unknown_device_key {an unknown device key} {*topology_unknown_device_key.tcl: key 'devices.M2.w' is unknown*}
    wrong_role {a role outside the list} {*topology_wrong_role.tcl: key 'devices.M2.role' holds 'sink'*}
    wrong_model {a MOS model in the hbt role} {*topology_wrong_model.tcl: key 'devices.Q1.model' holds 'sg13_hv_nmos', a mos model, where role hbt needs a hbt model}
    unknown_model {a model the tool does not know} {*topology_unknown_model.tcl: key 'devices.R1.model' holds 'rpoly'*}
    two_supplies {two supply ports} {*topology_two_supplies.tcl: key 'ports' has 2 supply ports*}
    port_role {a port role outside the list} {*topology_port_role.tcl: key 'ports.OUT' holds 'monitor'*}
    resistor_end {a resistor with one end} {*topology_resistor_end.tcl: key 'devices.R1.ends' holds 'VDD', which is not a list of two nets}
    broken_chain {a branch whose devices share no net} {*topology_broken_chain.tcl: branch 'bias': R1 and M2 share no net}
    no_supply {a branch that does not reach the supply} {*topology_no_supply.tcl: branch 'out': first device M2 does not touch the supply VDD or a driven port}
    no_ground {a branch that does not reach ground} {*topology_no_ground.tcl: branch 'bias': last device R1 does not touch the ground VSS}
    unknown_member {a branch that names no device} {*topology_unknown_member.tcl: key 'branches.out' names 'M3', which is not a device}
    no_branch {a device in no branch} {*topology_no_branch.tcl: key 'devices.M3' is in no branch}
    mixed_group {a group of two models} {*topology_mixed_group.tcl: key 'devices.M2.group' puts sg13_hv_nmos into group 'load', which holds sg13_hv_pmos (M1)}
    twins {two MOS devices the reader cannot tell apart} {*topology_twins.tcl: key 'devices.M3' cannot be told apart from M2*}
    started_window {a started window with min above max} {*topology_started_window.tcl: key 'started.OUT' holds '2.5 0.5', where min is not below max}
} {
    test topology-refuse-$name "$about is refused" -setup {
        set path [topologyCase $name]
    } -body {
        puts "topology: refusing $name"
        ::gangmargin::readTopology $path
    } -returnCodes error -match glob -result $expected
}

test topology-refuse-missing {a missing file is refused and named} -body {
    puts "topology: refusing a missing file"
    ::gangmargin::readTopology [casePath topology_no_such_file.tcl]
} -returnCodes error -match glob -result {*topology_no_such_file.tcl: file not found or not readable}

test topology-refuse-equal-window {a started window with min equal to max is refused} -setup {
    set path [topologyCase equal_window]
} -body {
    puts "topology: refusing an empty started window"
    ::gangmargin::readTopology $path
} -returnCodes error -match glob -result {*: key 'started.OUT' holds '1.2 1.2', where min is not below max}

# The core's topology with one edit of its arrays or bandgap roles
foreach {name about pattern replacement expected} {
    pair_one {a bandgap pair of one HBT} {pair \{Q1 Q2\}} {pair {Q1}}
        {*: key 'bandgap.pair' must name 2 hbts, not 'Q1'}
    ptat_missing {a PTAT resistor the topology does not hold} {ptat R1} {ptat R9}
        {*: key 'bandgap.ptat' names 'R9', which is not a resistor of the topology}
    lift_hbt {a lift that is an HBT} {lift RC} {lift Q3}
        {*: key 'bandgap.lift' names 'Q3', which is not a resistor of the topology}
    loop_net {a loop net that no device touches} {loop PB} {loop PX}
        {*: key 'loop' names net 'PX', which no device touches}
    role_missing {a bandgap without its multiplier} {\n    multiplier \{R3A R3B\}} {}
        {*: missing key 'bandgap.multiplier'}
    two_input_groups {amplifier inputs in two groups} {(M6 \{role input[^\}]*group )pair} {\1pair2}
        {*: key 'bandgap' needs the inputs of the topology in one group, not 2}
    array_port {an HBT array without a port on a net of its HBTs} { C3 C3 B3 B3 VSS VSS} { B3 B3 VSS VSS}
        {*: key 'arrays.hbt.ports' has no port for net C3 of Q3}
    array_kind {an array of a kind the tool does not draw} {(\narrays \{)} {\1\n    mos {cell mos_array ports {VSS VSS}}}
        {*: key 'arrays.mos' is unknown, allowed are hbt resistor}
    array_dummy {dummies named as an HBT} {dummy QD} {dummy Q2}
        {*: key 'arrays.hbt.dummy' holds 'Q2', which is not one word apart from the HBT names}
    array_cell {an array named as the core} {cell res_array} {cell bgr_core}
        {*: key 'arrays.resistor.cell' holds 'bgr_core', which is not one word naming a cell other than bgr_core}
} {
    test topology-core-$name "$about is refused with the key" -body {
        puts "topology: refusing $name"
        set path [editedCase design/bgr.topology.tcl topology_$name.tcl $pattern [string map {\\n \n} $replacement]]
        ::gangmargin::readTopology $path
    } -returnCodes error -match glob -result $expected
}

cleanupTests
