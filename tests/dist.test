# Distributor and top cell
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach library {dictfile corners limits topology netlist oppoint ekv stacks spec schematic sizer stability} {
    source [file join $::root gangmargin lib $library.tcl]
}

set gangmargin [file join $root gangmargin bin gangmargin]
set distTopologyPath [file join $root design bias_dist.topology.tcl]
set distSpecPath [file join $root design bias_dist.spec.tcl]
set topPath [file join $root design bgr_top.topology.tcl]
set converter [file join $root tests cases vi_converter]
set distTopology [::gangmargin::readTopology $distTopologyPath]
set corners [file join $root design corners.tcl]

puts "dist: building the bias_dist and bgr_top netlists with make"
lassign [run make -C $root build/netlist/bias_dist.spice build/netlist/bgr_top.spice] buildStatus buildOutput
if {$buildStatus} {
    puts $buildOutput
}

# Put the design's sizes files beside an edited topology, whose nodeset they hold, and give its path
proc withSizes {path} {
    foreach file {sizes.tcl bias_dist.sizes.tcl} {
        file copy -force [file join $::root design $file] [file dirname $path]
    }
    return $path
}

# Header of one tool corner
proc header {name} {
    return [::gangmargin::cornerHeader [lindex [::gangmargin::matchCorners $::corners [list $name]] 0]]
}

# Refusal of a specification or topology with one edit, read against the converter's or the given topology
proc editError {base edits {topologyBase ""}} {
    set path [editedCase $base [file tail $base] {*}$edits]
    if {[catch {
        if {[string match *topology* $base]} {
            ::gangmargin::readTopology $path
        } else {
            set topologyPath [expr {$topologyBase eq "" ? "tests/cases/vi_converter/topology.tcl" : $topologyBase}]
            ::gangmargin::readSpec $path [::gangmargin::readTopology [file join $::root $topologyPath]]
        }
    } message]} {
        return $message
    }
    return "no error"
}

puts "dist: reading the distributor"

test dist-topology {the distributor holds its outputs at 0.5 V, breaks its loop at OUT and watches VS} -body {
    list [dict get $distTopology loop] [dict get $distTopology drives IOUT5] [dict get $distTopology drives VREF] \
        [::gangmargin::watchedNet $distTopology] [::gangmargin::branchTop $distTopology MOC5]
} -result {OUT {voltage 0.5} {voltage 1.185} VS IOUT5}

test dist-spec {RSET sets the current with VREF across it, and CD has corners of its own} -body {
    set spec [::gangmargin::readSpec $distSpecPath $distTopology]
    list [dict get $spec current_resistor] [dict get $spec resistors RSET] [llength [dict get $spec compensation corners]]
} -result {RSET {kind across net VREF} 6}

test dist-loop-missing {a cell without a loop net has no loop to break} -body {
    set path [withSizes [editedCase design/bias_dist.topology.tcl nolopp.tcl {\n# Net where the loop[^\n]*\nloop OUT\n} "\n"]]
    ::gangmargin::loopNet [::gangmargin::readTopology $path]
} -returnCodes error -result {the topology of bias_dist names no loop net}

foreach {name about base edits expected} {
    across_supply {a set resistor across the supply} tests/cases/vi_converter/spec.tcl {{RB \{across VIN\}} {RB {across VDD}}}
        {*: key 'resistors.RB.across' names 'VDD', which is not an input port that the bench drives with a voltage}
    across_output {a set resistor across a held output} tests/cases/vi_converter/spec.tcl {{RB \{across VIN\}} {RB {across OUT}}}
        {*: key 'resistors.RB.across' names 'OUT', which is not an input port that the bench drives with a voltage}
    across_floating {a set resistor with no end on ground} tests/cases/vi_converter/spec.tcl {{RT \{ratio 1\}} {RT {across VIN}} {RB \{across VIN\}} {RB {ratio 1}}}
        {*: key 'resistors.RT.across' needs RT to have one end on the ground VSS}
    across_twice {two resistors that set the current} tests/cases/vi_converter/spec.tcl {{RT \{ratio 1\}} {RT {across VIN}}}
        {*: key 'resistors.RT.across' needs RT to have one end on the ground VSS}
    across_garbled {a set resistor rule with a stray word} tests/cases/vi_converter/spec.tcl {{RB \{across VIN\}} {RB {across VIN extra}}}
        {*: key 'resistors.RB' is not a dict of names and values}
    across_bandgap {a bandgap resistor across a voltage} design/bgr.spec.tcl {{R1 \{from current\}} {R1 {across VREF}}}
        {*: key 'resistors.R1.across' is for a topology whose current a resistor sets from a driven voltage, and a bandgap takes its current from the PTAT resistor}
    corners_missing {a compensation capacitor without corners or a zero-TC fit} design/bias_dist.spec.tcl {{\n    corners \{[^\}]*\}} {}}
        {*: key 'compensation' needs its own 'corners' where there is no 'tc_fit', and takes the corners of 'tc_fit' where there is one}
    corners_twice {a compensation capacitor with corners beside a zero-TC fit} design/bgr.spec.tcl {{(\n    minimum 45)} {\1\n    corners {tt_typ_typ_3v3_27}}}
        {*: key 'compensation' needs its own 'corners' where there is no 'tc_fit', and takes the corners of 'tc_fit' where there is one}
} {
    test dist-refuse-$name "$about is refused with the file and key" -body {
        set topologyBase [expr {[string match design/bgr.* $base] ? "design/bgr.topology.tcl" : [string match design/* $base] ? "design/bias_dist.topology.tcl" : ""}]
        editError $base [lmap edit $edits {string map {\\n \n} $edit}] $topologyBase
    } -match glob -result $expected
}

test dist-refuse-two-set-resistors {two resistors across the driven voltage are refused} -body {
    set data [::gangmargin::readDictFile [file join $converter spec.tcl]]
    set topology [::gangmargin::readTopology [file join $converter topology.tcl]]
    dict set topology devices RT ends {S VSS}
    dict set data resistors RT {across VIN}
    set path [file join [scratch dist-two-set] spec.tcl]
    writeText $path $data
    catch {::gangmargin::readSpec $path $topology} message
    set message
} -match glob -result {*: key 'resistors' needs at most one resistor that sets the current, not 2}

test dist-refuse-no-loop {a compensation capacitor in a cell with no loop net is refused} -body {
    set topologyPath [withSizes [editedCase design/bias_dist.topology.tcl noloop.tcl {\n# Net where the loop[^\n]*\nloop OUT\n} "\n"]]
    ::gangmargin::readSpec $distSpecPath [::gangmargin::readTopology $topologyPath]
} -returnCodes error -match glob -result {*: key 'compensation' needs a loop net in the topology of bias_dist, where the loop-gain runs break the loop}

puts "dist: the current and the stacks by hand"

# Corner model with round numbers, with every class of the distributor's sizes
proc roundModel {} {
    set mos {vt0 0.6 gamma 0.5 phi 0.8 n 1.4 ispec 100e-9 theta 0.0 kappa 1.0}
    set model [dict create ut 0.025 temp 17 vdd 3.0 unit_ohms 10000.0 mos {}]
    foreach class {{sg13_hv_pmos 10e-6} {sg13_hv_pmos 5e-6} {sg13_hv_nmos 2e-6} {sg13_hv_nmos 4e-6} {sg13_hv_nmos 5e-6} {sg13_hv_nmos 10e-6}} {
        dict set model mos [::gangmargin::classKey {*}$class] $mos
    }
    return $model
}

# Committed sizes with RSET of 24 units and the devices of the hand figures drawn as below
proc roundSizes {} {
    set sizes [::gangmargin::readSizes [file join $::root design bias_dist.sizes.tcl] $::distTopology]
    dict set sizes resistors RSET units 24
    dict set sizes devices MCB {w 5.4e-6 l 10e-6 ng 2}
    dict set sizes devices MT {w 85.6e-6 l 5e-6 ng 18}
    dict set sizes devices MRC {w 66e-6 l 2e-6 ng 14}
    dict set sizes devices MOC0 {w 132e-6 l 2e-6 ng 27}
    return $sizes
}

test dist-current-units {RSET takes VREF over the current over one unit, rounded, either side of the half} -body {
    # 1.185 V / 4.95 uA / 2742 ohm = 87.31 units, and 1.185 / 4.95e-6 / 2738 = 87.44; at 2736 ohm it is 87.50
    # and rounds up, and at 2722 ohm it is 87.95
    set spec [::gangmargin::readSpec $distSpecPath $distTopology]
    lmap ohms {2742.0 2738.0 2735.9 2722.0} {::gangmargin::currentUnits $spec $distTopology [dict create unit_ohms $ohms]}
} -result {87 87 88 88}

test dist-hand-current {the hand current is VREF over RSET at each corner, not the specified current} -body {
    # 1.185 V / (24 x 10 kohm) = 4.9375 uA, and twice that in each output
    set spec [::gangmargin::readSpec $distSpecPath $distTopology]
    set context [::gangmargin::handContext $spec $distTopology [roundSizes] [roundModel]]
    list [format %.4f [expr {[dict get $context current] * 1e6}]] [format %.4f [expr {[dict get $context device_currents MO3] * 1e6}]]
} -result {4.9375 9.8750}

test dist-hand-stacks {the output and reference stacks, worked out by hand} -body {
    # I = 4.9375 uA. MCB carries 0.4 I at W/L 0.54, IC = 1.975e-6 / (100e-9 x 0.54) = 36.5741 and
    # v(IC) = 2 ln(exp(6.04765) - 1) = 12.09062, so VCN = 0.6 + 1.4 x 0.025 x 12.09062 = 1.02317 V.
    # MOC0 carries 2 I at W/L 66, IC = 1.49621, v = 1.34011, a drive of 0.046904 V; its source solves
    # NO0 = 1.02317 - 0.6 - 0.046904 - 0.5 (sqrt(0.8 + NO0) - sqrt(0.8)), which gives 0.28769 V. Its VDSAT is
    # 0.025 (2 sqrt(1.74621) + 3) = 0.14107 V, so with the 50 mV margin the stack from the 0.5 V output keeps
    # 0.5 - 0.28769 - 0.19107 = 21.2 mV. MRC runs at the same IC, so NR = 0.28769 V too. NG is placed by MT,
    # I at W/L 17.12, IC = 2.88405, VGS = 0.6 + 1.4 x 0.025 x 3.01930 = 0.70473 V, and MRC between NG and NR
    # keeps 0.70473 - 0.28769 - 0.19107 = 226.0 mV.
    set spec [::gangmargin::readSpec $distSpecPath $distTopology]
    set context [::gangmargin::handContext $spec $distTopology [roundSizes] [roundModel]]
    set found {}
    foreach stack [::gangmargin::handStacks $context $distTopology 0.05] {
        set label "[dict get $stack branch] [dict get $stack top]-[dict get $stack bottom]"
        if {$label in {{out0 IOUT0-NO0} {reference NG-NR}}} {
            lappend found $label [format %.5f [dict get $stack bottom_voltage]] [format %.5f [dict get $stack top_voltage]] \
                [format %.1f [expr {1000.0 * [dict get $stack spare]}]] [dict get $stack bottom_placed]
        }
    }
    set found
} -result {{reference NG-NR} 0.28769 0.70473 226.0 follower {out0 IOUT0-NO0} 0.28769 0.50000 21.2 follower}

test dist-compliance-edges {the compliance stack of an output 0.1 mV inside and 0.1 mV past its 50 mV margin} -body {
    # With the output held at 0.5 V the stack keeps 21.23 mV over its need (test dist-hand-stacks), so a hold
    # 21.13 mV lower leaves 0.1 mV and one 21.33 mV lower misses by 0.1 mV
    set spec [::gangmargin::readSpec $distSpecPath $distTopology]
    set results {}
    foreach shift {0.02113 0.02133} {
        set topology $distTopology
        dict set topology drives IOUT0 [list voltage [expr {0.5 - $shift}]]
        set context [::gangmargin::handContext $spec $topology [roundSizes] [roundModel]]
        foreach stack [::gangmargin::handStacks $context $topology 0.05] {
            if {[dict get $stack branch] eq "out0" && [dict get $stack top] eq "IOUT0"} {
                lappend results [format %.1f [expr {1000.0 * [dict get $stack spare]}]] \
                    [llength [::gangmargin::stackMisses [list $stack] [list $stack] 0.15 tt $topology]]
            }
        }
    }
    set results
} -result {0.1 0 -0.1 2}

test dist-segments {the set branch is cut at PD and VS, and only the follower between them is checked for room} -body {
    lmap segment [::gangmargin::branchSegments $distTopology set] {
        list [dict get $segment top] [dict get $segment bottom] [dict get $segment devices] [dict get $segment checked]
    }
} -result {{VDD PD MPD 0} {PD VS MF 1} {VS VSS RSET 0}}

puts "dist: the top cell as two parts"

test top-topology {bgr_top reads as the core and the distributor, each device and inner net under its instance, with a consumer on each output} -body {
    set top [::gangmargin::readTopology $topPath]
    list [dict size [dict get $top devices]] [dict get $top started] [dict get $top devices xdist.MOC3] \
        [dict get $top branches xcore.amplifier_a] [dict keys [dict get $top parts]] [dict get $top loop] \
        [dict get $top loads rail] [llength [dict get $top loads ports]] [dict size [dict get $top drives]]
} -result {58 {VREF {1.0 1.4} xdist.VS {1.1 1.3}} {role cascode model sg13_hv_nmos d IOUT3 g xdist.VCN s xdist.NO3 b VSS} {xcore.M8 xcore.M5 xcore.M4} {xcore xdist} {} 1.08 8 0}

test top-load-lines {the bench loads each output with its consumer from the rail} -body {
    set top [::gangmargin::readTopology $topPath]
    set netlist [::gangmargin::readSpice [file join $root build netlist bgr_top.spice]]
    set lines [::gangmargin::benchLines $top $netlist]
    list [lsearch -inline $lines Vload*] [lsearch -inline $lines Xload_iout7*] [llength [lsearch -all $lines Xload_*]]
} -result {{Vload vload 0 1.08} {Xload_iout7 iout7 iout7 vload vload sg13_lv_pmos w=1e-5 l=1e-6 ng=1 m=1} 8}

foreach {name about edits expected} {
    unjoined {a port of a part joined to nothing} {{ IOUT7 IOUT7\n} "\n"}
        {*: key 'parts.xdist.nets' joins no net to port IOUT7 of bias_dist}
    not_port {a join to a net that is no port of the part} {{nets \{VDD VDD VSS VSS VREF VREF\}} {nets {VDD VDD VSS VSS VREF VREF PB PB}}}
        {*: key 'parts.xcore.nets.PB' is not a port of bgr_core}
    supply_elsewhere {a part's supply joined to another net} {{nets \{VDD VDD VSS VSS VREF VREF\}} {nets {VDD VDDA VSS VSS VREF VREF}}}
        {*: key 'parts.xcore.nets.VDD' joins the supply of bgr_core to VDDA, not to the supply VDD}
    unloaded_output {an output of a part that the top cell neither loads nor holds} {{IOUT2 IOUT3 IOUT4} {IOUT2 IOUT4}}
        {*: branch 'xdist.out3': first device xdist.MOC3 does not touch the supply VDD or a driven port}
    load_input {a load on a port that is no output} {{ports \{IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7\}} {ports {VDD IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7}}}
        {*: key 'loads.ports' holds 'VDD', which is not an output port}
    load_driven {a load on an output that the bench already holds} {{(\nloads \{)} "\ndrives {IOUT0 {voltage 0.5}}\n\\1"}
        {*: key 'loads.ports' holds 'IOUT0', which the bench already drives}
    load_model {a load of a model that is no MOS} {{model sg13_lv_pmos} {model rppd}}
        {*: key 'loads.device.model' holds 'rppd', which is not a MOS model the tool knows}
    load_rail {a load rail that is no voltage} {{rail 1.08} {rail low}}
        {*: key 'loads.rail' must be a number, not 'low'}
    own_devices {devices beside the parts} {{(\ncell bgr_top\n)} "\\1\ndevices {}\n"}
        {*: key 'devices' is unknown, allowed are cell ports drives loads started parts}
    bad_instance {an instance name that is no word} {{\n    xcore \{} "\n    x.core \{"}
        {*: key 'parts.x.core' is not an instance name}
    missing_part {a part whose topology file is missing} {{topology bgr.topology.tcl} {topology nofile.topology.tcl}}
        {*nofile.topology.tcl: file not found or not readable}
} {
    test top-refuse-$name "$about is refused with the file and key" -body {
        # Copy both part topologies and their sizes beside the edited top, where it looks for them
        set path [withSizes [editedCase design/bgr_top.topology.tcl bgr_top.topology.tcl {*}[lmap edit $edits {string map {\\n \n} $edit}]]]
        foreach part {bgr.topology.tcl bias_dist.topology.tcl} {
            file copy -force [file join $::root design $part] [file dirname $path]
        }
        catch {::gangmargin::readTopology $path} message
        set message
    } -match glob -result $expected
}

test top-started-order {two parts' windows on one top net give their overlap, in either order} -body {
    set folder [scratch top-started]
    # Gate the wide part's load from its own BIAS, so that the two parts' devices can be told apart
    set wide [string map {{OUT {0.5 2.5}} {OUT {1.0 3.0}} {d OUT g OUT s VDD} {d OUT g BIAS s VDD}} [readText [file join $root tests cases topology_small.tcl]]]
    writeText [file join $folder wide.tcl] $wide
    file copy [file join $root tests cases topology_small.tcl] [file join $folder narrow.tcl]
    set windows {}
    foreach order {{narrow wide} {wide narrow}} {
        set parts {}
        foreach part $order {
            append parts "    x$part {topology $part.tcl nets {VDD VDD VSS VSS OUT OUT}}\n"
        }
        writeText [file join $folder top.tcl] "cell top\nports {VDD supply VSS ground OUT output}\nparts {\n$parts}\n"
        lappend windows [dict get [::gangmargin::readTopology [file join $folder top.tcl]] started OUT]
    }
    set windows
} -result {{1.0 2.5} {1.0 2.5}}

puts "dist: runs of the sized cells"

test top-margins-tt {the reader matches all 49 MOS devices of bgr_top at tt and keeps 50 mV in each} -body {
    set out [scratch top-margins]
    lassign [run tclsh $gangmargin margins -topology $topPath -corner tt_typ_typ_3v3_27 -jobs 1 -out $out] status output
    if {$status} {
        error $output
    }
    set lines [split [string trim $output] \n]
    regexp {min_margin_mv = (\S+)} [lindex $lines end] -> least
    set report [readText [file join $out margins.md]]
    list [llength [regexp -all -line -inline {^\| xdist\.M} $report]] [llength [regexp -all -line -inline {^\| xcore\.M} $report]] \
        [expr {$least >= 50}] [regexp {## Devices that match no topology device\s+None\.} $report]
} -result {31 18 1 1}

# Gain-bandwidth of a loop-gain curve where it falls at one pole, |T| f a decade below the unity-gain frequency
proc singlePoleBandwidth {folder ugf} {
    lassign [::gangmargin::readLoopGain [file join $folder loopgain.txt]] frequencies magnitudes
    foreach frequency $frequencies magnitude $magnitudes {
        if {$frequency >= $ugf / 10.0} {
            return [expr {$frequency * 10 ** ($magnitude / 20.0)}]
        }
    }
    error "$folder: the loop gain has no point a decade below $ugf Hz"
}

# The estimate gm A / 2 pi C, with A the follower's gain, holds where the loop falls at one pole. The poles of VS
# and of the load mirror already bend the curve at the crossing, so the estimate is held to the one-pole part of
# the simulated curve, and the crossing is printed beside it.
test dist-loop-tt {the loop at tt holds VS to the closed loop, keeps 45 degrees, and its one-pole part meets the hand estimate} -body {
    set folder [scratch dist-loop]
    set measured [::gangmargin::measureLoops $distTopology [file join $root build netlist bias_dist.spice] \
        [list tt [header tt_typ_typ_3v3_27]] {} $folder 1]
    set row [lindex [dict get $measured rows] 0]
    set onePole [singlePoleBandwidth [dict get $row folder] [dict get $row ugf]]
    puts "dist: tt UGF [format %.1f [expr {[dict get $row ugf] / 1e3}]] kHz, one-pole bandwidth [format %.1f [expr {$onePole / 1e3}]] kHz, hand [format %.1f [expr {[dict get $row hand] / 1e3}]] kHz, PM [format %.2f [dict get $row pm]] deg"
    list [dict get $measured moved] [expr {abs([dict get $row watched] - [dict get $row watched_closed]) < 20e-6}] \
        [expr {[dict get $row pm] >= 45}] [expr {[dict get $row hand] / $onePole > 0.8 && [dict get $row hand] / $onePole < 1.25}]
} -result {MF 1 1 1}

# Figures of one op run of bgr_top with the consumers on a 1.2 V rail, beside one rppd unit of RSET that carries the
# voltage of one unit of the chain: VREF, VS, the follower's current, each output's current and the unit's resistance
proc distOp {name corner} {
    set units [dict get [::gangmargin::readDictFile [file join $::root design bias_dist.sizes.tcl]] rset_array RSET units]
    set lines [list "* bgr_top op beside one rppd unit" [::gangmargin::cornerHeader $corner] \
        ".include [file join $::root build netlist bgr_top.spice]" ".option rshunt=1e13 reltol=1e-5" \
        "Vdd vdd 0 {vdd}" "Vrail vdd12 0 1.2" "xdut vdd 0 vref iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 bgr_top" \
        "XRunit unit 0 0 rppd w=1e-6 l=10.4e-6 m=1 b=0" "Vunit unit 0 dc [expr {1.185 / $units}]"]
    for {set k 0} {$k < 8} {incr k} {
        lappend lines "Vsense$k rail$k iout$k 0" "XC$k rail$k rail$k vdd12 vdd12 sg13_lv_pmos w=10u l=1u ng=1 m=1"
    }
    lappend lines ".control" "set num_threads=1" "set numdgt=12" "op" "let unit_ohm = v(unit) / -i(vunit)" \
        "print v(vref) v(xdut.xdist.vs) @n.xdut.xdist.xmf.nsg13_hv_nmos\[ids\] unit_ohm" \
        "print [join [lmap k {0 1 2 3 4 5 6 7} {string cat i(vsense $k )}] { }]" ".endc" ".end"
    set folder [scratch dist-op-$name]
    writeText [file join $folder deck.sp] [string map {"i(vsense " i(vsense " )" )} [join $lines \n]]
    file copy -force [file join $::kit libs.tech ngspice .spiceinit] $folder
    lassign [run sh -c "cd $folder && ngspice -b deck.sp"] status output
    set figures [dict create units $units]
    foreach {- key value} [regexp -all -line -inline {^(\S+)\s+=\s+(\S+)$} $output] {
        dict set figures [string tolower $key] $value
    }
    foreach key {v(vref) v(xdut.xdist.vs) @n.xdut.xdist.xmf.nsg13_hv_nmos[ids] unit_ohm i(vsense0) i(vsense7)} {
        if {$status || ![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            error "the op run at $name gave no $key: [string range $output end-1500 end]"
        }
    }
    return $figures
}

# ISET by hand is VREF over RSET, and each output twice ISET. At every signoff corner the hand ISET is held to the
# follower's current, the first and the last output to twice the follower's current, each within 2 %, and the
# hand output, which follows RSET over the rppd corners, to the window of 8 to 12 uA.
test dist-rset-corners {ISET is VREF over RSET within 2 %, each output twice ISET within 2 %, and 2 VREF / RSET lies in 8 to 12 uA, at every signoff corner} -body {
    set checks {}
    foreach {name corner} [::gangmargin::signoffCorners [file join $root signoff bgr.limits.toml] $corners] {
        set figures [distOp $name $corner]
        set vref [dict get $figures v(vref)]
        set rset [expr {[dict get $figures units] * [dict get $figures unit_ohm]}]
        set iset [dict get $figures {@n.xdut.xdist.xmf.nsg13_hv_nmos[ids]}]
        set hand [expr {$vref / $rset}]
        set first [dict get $figures i(vsense0)]
        set last [dict get $figures i(vsense7)]
        puts [format "dist: %-10s VREF %.5f V, RSET %.2f kohm, ISET %.4f uA by hand and %.4f uA simulated, outputs %.4f and %.4f uA, 2 VREF / RSET %.4f uA" \
            $name $vref [expr {$rset / 1e3}] [expr {$hand * 1e6}] [expr {$iset * 1e6}] [expr {$first * 1e6}] [expr {$last * 1e6}] [expr {2e6 * $hand}]]
        lappend checks [expr {abs($iset - $hand) < 0.02 * $hand}] [expr {abs($first - 2 * $iset) < 0.04 * $iset}] \
            [expr {abs($last - 2 * $iset) < 0.04 * $iset}] [expr {2e6 * $hand >= 8 && 2e6 * $hand <= 12}]
    }
    set checks
} -result [lrepeat 24 1]

test dist-rset-wrong {the checks refuse a hand ISET taken with half or twice RSET, and an output against ISET itself} -body {
    set figures [distOp wrong [dict get [::gangmargin::signoffCorners [file join $root signoff bgr.limits.toml] $corners] tt]]
    set hand [expr {[dict get $figures v(vref)] / ([dict get $figures units] * [dict get $figures unit_ohm])}]
    set iset [dict get $figures {@n.xdut.xdist.xmf.nsg13_hv_nmos[ids]}]
    list [expr {abs($iset - 2 * $hand) < 0.04 * $hand}] [expr {abs($iset - $hand / 2) < 0.01 * $hand}] \
        [expr {abs([dict get $figures i(vsense0)] - $iset) < 0.02 * $iset}]
} -result {0 0 0}

# Deck that powers bgr_top up from 0 V in 1 us with the eight consumers on a 1.2 V rail, and prints the op and
# final current of every output
proc startupDeck {corner netlist} {
    set lines [list "* bgr_top power-up" [header $corner] ".include $netlist" ".option rshunt=1e13 reltol=1e-5 noopiter"]
    lappend lines "Vdd vdd 0 DC {vdd} PWL(0 0 1u {vdd})" "Vrail vdd12 0 1.2"
    lappend lines "xdut vdd 0 vref iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 bgr_top"
    for {set k 0} {$k < 8} {incr k} {
        lappend lines "Vsense$k rail$k iout$k 0" "XC$k rail$k rail$k vdd12 vdd12 sg13_lv_pmos w=10u l=1u ng=1 m=1"
    }
    lappend lines ".control" "set num_threads=1" "op"
    for {set k 0} {$k < 8} {incr k} {
        lappend lines "let before$k = i(vsense$k) * 1e6" "echo \"op $k \$&before$k\""
    }
    lappend lines "tran 10n 101u 0 10n"
    for {set k 0} {$k < 8} {incr k} {
        lappend lines "let after$k = i(vsense$k)\[length(time) - 1\] * 1e6" "echo \"end $k \$&after$k\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Op and final currents of the eight outputs after power-up, in uA
proc startupCurrents {name corner netlist} {
    set folder [scratch dist-startup-$name]
    writeText [file join $folder deck.sp] [startupDeck $corner $netlist]
    file copy -force [file join $::kit libs.tech ngspice .spiceinit] $folder
    lassign [run sh -c "cd $folder && ngspice -b deck.sp"] status output
    if {$status} {
        error "the power-up run at $corner failed: [string range $output end-2000 end]"
    }
    foreach {part word} {before op after end} {
        set $part [lmap {- value} [regexp -all -line -inline "^$word \\d (\\S+)\\s*\$" $output] {set value}]
        if {[llength [set $part]] != 8 || [llength [lmap value [set $part] {expr {[string is double -strict $value] ? [continue] : $value}}]]} {
            error "the power-up run at $corner printed '[set $part]' for the $word currents, not 8 numbers"
        }
    }
    return [list $before $after]
}

foreach corner {tt_typ_typ_3v3_27 ss_wcs_wcs_3v0_m40} {
    test dist-startup-$corner "the distributor starts at $corner: every output ends within 1 % of its op value" -body {
        puts "dist: powering bgr_top up at $corner"
        lassign [startupCurrents $corner $corner [file join $root build netlist bgr_top.spice]] before after
        lmap first $before last $after {expr {$first > 8 && abs($last - $first) < 0.01 * $first}}
    } -result {1 1 1 1 1 1 1 1}
}

test dist-startup-dead {without MSK the distributor stays dead at tt, so the power-up test can fail} -body {
    puts "dist: powering bgr_top up without the distributor's start-up"
    set folder [scratch dist-dead]
    file mkdir [file join $folder xschem]
    foreach path [glob -directory [file join $root xschem] *.sch *.sym netlist.sh] {
        file copy $path [file join $folder xschem]
    }
    lassign [run patch -p1 -d $folder -i [file join $root tests faults dead_dist.patch]] status output
    if {$status} {
        error $output
    }
    lassign [netlist [file join $folder xschem bgr_top.sch] [file join $folder netlist]] status output
    if {$status} {
        error $output
    }
    lassign [startupCurrents dead tt_typ_typ_3v3_27 [file join $folder netlist bgr_top.spice]] before after
    list [expr {[lindex $before 0] > 8}] [expr {[tcl::mathfunc::max {*}$after] < 1}]
} -result {1 1}

cleanupTests
