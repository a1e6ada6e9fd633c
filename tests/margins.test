# Margin reader logic
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach library {dictfile topology netlist oppoint} {
    source [file join $::root gangmargin lib $library.tcl]
}

# One MOS record as the reader makes it
proc record {corner device margin {role mirror}} {
    return [dict create corner $corner device $device path [string tolower x$device] role $role kind mos \
        vds 1.0 vdss 0.2 margin $margin exempt [expr {$role eq "switch"}]]
}

proc worstOf {records} {
    set worst [::gangmargin::worstMargin $records]
    return [list [dict get $worst device] [dict get $worst corner] [dict get $worst margin]]
}

puts "margins: picking the least margin"

test worst-device-order {the least margin wins over two devices, in either order} -body {
    list [worstOf [list [record tt M1 120.0] [record tt M4 80.0]]] \
        [worstOf [list [record tt M4 80.0] [record tt M1 120.0]]]
} -result {{M4 tt 80.0} {M4 tt 80.0}}

test worst-corner-order {the least margin wins over two corners, in either order} -body {
    list [worstOf [list [record ss_hot M4 30.0] [record tt M4 90.0]]] \
        [worstOf [list [record tt M4 90.0] [record ss_hot M4 30.0]]]
} -result {{M4 ss_hot 30.0} {M4 ss_hot 30.0}}

test worst-negative {a negative margin is less than a small positive one} -body {
    worstOf [list [record tt M1 5.0] [record tt M4 -12.5]]
} -result {M4 tt -12.5}

test worst-skips-switch {a switch is exempt, however low its margin} -body {
    worstOf [list [record tt M10 -400.0 switch] [record tt M4 80.0] [record tt M9 -10.0 switch]]
} -result {M4 tt 80.0}

test worst-counts-unmatched {a device that matches no topology device is not exempt} -body {
    worstOf [list [record tt M4 80.0] [record tt "" 12.0 ""]]
} -result {{} tt 12.0}

test worst-only-switches {with only switches there is no margin, which is an error} -body {
    worstOf [list [record tt M10 -400.0 switch]]
} -returnCodes error -match glob -result {no MOS device outside the switches*}

puts "margins: the 50 mV limit"

test limit-either-side {49 mV is below the 50 mV limit and 51 mV is not} -body {
    set below [::gangmargin::belowLimit [list [record tt M1 51.0] [record tt M4 49.0] [record tt M10 -3.0 switch]] 50]
    lmap entry $below {dict get $entry device}
} -result {M4}

test figure-rounds-down {the printed figure never rounds a miss up to the limit} -body {
    list [::gangmargin::marginFigure 49.996] [::gangmargin::marginFigure 50.004] [::gangmargin::marginFigure -0.001]
} -result {49.99 50.00 -0.01}

test margin-formula {the margin is |vds| - vdss in mV, with the sign of vds dropped} -body {
    lmap pair {{0.4093 0.1660} {-0.4093 0.1660} {0.1 0.3}} {format %.3f [::gangmargin::marginMv {*}$pair]}
} -result {243.300 243.300 -200.000}

puts "margins: matching an extracted netlist"

# Switch MS and the other device MN, with the same gate and other diffusion nets
set switchTopology {
    cell switch_pair
    ports {D supply S ground G output D2 output VSS output}
    devices {
        MS {role switch model sg13_hv_nmos d D g G s S b VSS}
        MN {role input model sg13_hv_nmos d D2 g G s S b VSS}
    }
}

test match-magic-form {fingers with swapped or split diffusion nets still match the switch; others do not} -body {
    set netlist [::gangmargin::readSpice [file join $::root tests cases switch_pair_magic.spice]]
    set matched [::gangmargin::matchDevices [::gangmargin::flatten $netlist switch_pair] $switchTopology]
    lmap device $matched {list [dict get $device name] [dict get $device match] [dict get $device role]}
} -result {{X0 MS switch} {X1 MN input} {X2 MS switch} {X3 {} {}}}

test match-missing {a topology device with no match in the netlist is named} -body {
    set netlist [::gangmargin::readSpice [file join $::root tests cases switch_pair_magic.spice]]
    set topology $switchTopology
    dict set topology devices MX {role load model sg13_hv_pmos d D g G s S b VSS}
    ::gangmargin::missingDevices [::gangmargin::matchDevices [::gangmargin::flatten $netlist switch_pair] $topology] $topology
} -result {MX}

test base-net {a net piece loses everything from its first double underscore} -body {
    list [::gangmargin::baseNet D__label2xt0] [::gangmargin::baseNet NET__3] [::gangmargin::baseNet PB]
} -result {D NET PB}

puts "margins: netlists that cannot be read"

test netlist-unknown-element {an element that is neither a kit device, a subcircuit nor a parasitic fails} -body {
    ::gangmargin::parseSpice ".subckt bad A B\nL1 A B 1n\n.ends\n" bad.spice
} -returnCodes error -match glob -result {bad.spice:2: element L1 *}

set unbalanced ".subckt bad A B\nXR1 A B \{w=1u rppd\n.ends\n"

test netlist-unbalanced {an unbalanced brace is an unparsed line} -body {
    ::gangmargin::parseSpice $unbalanced bad.spice
} -returnCodes error -match glob -result {bad.spice:2: unparsed line*}

test netlist-include {an include is refused, not followed} -body {
    ::gangmargin::parseSpice ".include other.spice\n" bad.spice
} -returnCodes error -match glob -result {bad.spice:1: .include is not read here*}

test netlist-no-ends {a subcircuit without .ends fails} -body {
    ::gangmargin::parseSpice ".subckt bad A B\nRw0 A B 1\n" bad.spice
} -returnCodes error -match glob -result {*has no .ends}

test netlist-unknown-model {a call of a model that is neither defined nor a kit device fails} -body {
    ::gangmargin::flatten [::gangmargin::parseSpice ".subckt bad A B\nX1 A B mystery\n.ends\n" bad.spice] bad
} -returnCodes error -match glob -result {*unknown device model mystery*}

test netlist-missing {a missing netlist fails and is named} -body {
    ::gangmargin::readSpice [file join $::root tests cases no_such_netlist.spice]
} -returnCodes error -match glob -result {*no_such_netlist.spice: netlist not found*}

puts "margins: ngspice output that cannot be read"

set goodOutput "Circuit: x\ngangmargin-values\n@n.xdut.xm1.nsg13_hv_nmos\[vds\] = 4.093000e-01\nv(vref) = 1.196900e+00\ngangmargin-end\n"

test values-good {a clean block of values reads} -body {
    set values [::gangmargin::parseValues $goodOutput]
    list [dict get $values {@n.xdut.xm1.nsg13_hv_nmos[vds]}] [dict get $values v(vref)]
} -result {4.093000e-01 1.196900e+00}

test values-unparsed {an unparsed line in the block fails} -body {
    ::gangmargin::parseValues [string map {"v(vref) = 1.196900e+00" "v(vref) = 1.19.6"} $goodOutput]
} -returnCodes error -match glob -result {unparsed line in the values: v(vref) = 1.19.6}

test values-stray {a stray line in the block fails} -body {
    ::gangmargin::parseValues [string map {"gangmargin-end" "Warning: vector vce is not available\ngangmargin-end"} $goodOutput]
} -returnCodes error -match glob -result {unparsed line*}

test values-nan {a value of nan fails} -body {
    ::gangmargin::parseValues [string map {4.093000e-01 nan} $goodOutput]
} -returnCodes error -match glob -result {unparsed line*}

test values-cut {a block without its end marker fails} -body {
    ::gangmargin::parseValues [string map {"gangmargin-end" ""} $goodOutput]
} -returnCodes error -match glob -result {no complete block*}

test values-none {output without any block fails} -body {
    ::gangmargin::parseValues "Circuit: x\nno simulations run!\n"
} -returnCodes error -match glob -result {no complete block*}

test values-infinite {a value of -inf fails} -body {
    ::gangmargin::parseValues [string map {1.196900e+00 -inf} $goodOutput]
} -returnCodes error -result {unparsed line in the values: v(vref) = -inf, not a finite number}

test values-blocks {each block between the markers reads as the values of one op, in the order printed} -body {
    set blocks [::gangmargin::parseBlocks "$goodOutput[string map {1.196900e+00 1.197000e+00} $goodOutput]"]
    list [llength $blocks] [lmap values $blocks {dict get $values v(vref)}]
} -result {2 {1.196900e+00 1.197000e+00}}

test values-blocks-cut {a second block without its end marker fails} -body {
    ::gangmargin::parseBlocks "$goodOutput[string map {gangmargin-end {}} $goodOutput]"
} -returnCodes error -match glob -result {no complete block*}

test values-blocks-garbled {a garbled line in the second block fails} -body {
    ::gangmargin::parseBlocks "$goodOutput[string map {1.196900e+00 1.19x} $goodOutput]"
} -returnCodes error -result {unparsed line in the values: v(vref) = 1.19x}

puts "margins: the values of a run folder"

# Run folder as runCornerDecks leaves it, with its ngspice output and errors; none leaves no ngspice.out
proc runFolder {name output {errors ""}} {
    set folder [scratch values-$name]
    if {$output ne "none"} {
        writeText [file join $folder ngspice.out] $output
    }
    writeText [file join $folder ngspice.err] $errors
    return [dict create folder $folder status 0]
}

test run-values-good {the values of a run are read once, by lower-case name} -body {
    set values [::gangmargin::cornerValues [runFolder good [string map {v(vref) V(VREF)} $goodOutput]]]
    list [dict size $values] [dict get $values v(vref)]
} -result {2 1.196900e+00}

test run-garbled {a garbled value of a run fails and is named} -body {
    ::gangmargin::cornerValues [runFolder garbled [string map {4.093000e-01 4.09e-01e} $goodOutput]]
} -returnCodes error -result {unparsed line in the values: @n.xdut.xm1.nsg13_hv_nmos[vds] = 4.09e-01e}

test run-nan {a NaN of a run fails and is named} -body {
    ::gangmargin::cornerValues [runFolder nan [string map {4.093000e-01 nan} $goodOutput]]
} -returnCodes error -result {unparsed line in the values: @n.xdut.xm1.nsg13_hv_nmos[vds] = nan, not a finite number}

# ngspice prints nothing of a print line that names a missing vector, and says so on its error stream
test run-missing-vector {a vector that ngspice lacks fails, and is named} -body {
    ::gangmargin::cornerValues [runFolder missing "Circuit: x\ngangmargin-values\ngangmargin-end\n" \
        "Warning from checkvalid: vector xdut.nonet is not available or has zero length.\n"]
} -returnCodes error -result {no value for xdut.nonet: ngspice has no such vector}

test run-blocks-count {a run with fewer blocks than load rails fails} -body {
    ::gangmargin::cornerBlocks [runFolder blocks $goodOutput] 2
} -returnCodes error -result {1 blocks of values in the ngspice output, not 2 (the run stopped early)}

test run-cut {a run that stopped in the middle of its values fails} -body {
    ::gangmargin::cornerValues [runFolder cut [string range $goodOutput 0 [string first v(vref) $goodOutput]+3]]
} -returnCodes error -match glob -result {no complete block*stopped early*}

test run-no-output {a run that stopped before it wrote its output fails} -body {
    ::gangmargin::cornerValues [runFolder no-output none]
} -returnCodes error -match glob -result {no complete block*stopped early*}

test log-error {an error line of ngspice fails the run} -body {
    ::gangmargin::checkLog "" "Error: unknown subckt: cap_cmim\n" 0
} -returnCodes error -match glob -result {ngspice: Error: unknown subckt*}

test log-aborted {an aborted op fails the run} -body {
    ::gangmargin::checkLog "" "op simulation(s) aborted\n" 0
} -returnCodes error -match glob -result {*aborted*}

test log-status {a non-zero exit status fails the run} -body {
    ::gangmargin::checkLog "" "" 1
} -returnCodes error -result {ngspice exited with status 1}

test log-clean {warnings of gmin stepping alone are no failure} -body {
    ::gangmargin::checkLog "" "Warning: singular matrix:  check node x\nWarning: Dynamic gmin stepping failed\n" 0
} -result {}

puts "margins: the op deck"

test deck-one-print {the op deck prints every vector in one line and saves only the nodes it prints} -body {
    set netlist [::gangmargin::readSpice [file join $::root tests cases switch_pair_magic.spice]]
    set matched [::gangmargin::matchDevices [::gangmargin::flatten $netlist switch_pair] $switchTopology]
    set deck [::gangmargin::opDeck $switchTopology $netlist $matched "* corner" switch_pair.spice title {G D2 G}]
    set prints [lsearch -all -inline -regexp [split $deck \n] {^\s*(print|wrdata|echo \$)}]
    set words [lrange [lindex $prints 0] 2 end]
    list [llength $prints] [lrange [lindex $prints 0] 0 1] [llength $words] [lrange $words end-2 end] \
        [lsearch -inline [split $deck \n] save*] [llength [lsearch -all $words {@n.xdut.x3.nsg13_hv_nmos*}]]
} -result {1 {print line} 31 {v(g) v(d2) i(vsupply)} {save v(g) v(d2) i(vsupply)} 7}

test deck-rails {with two rails the op deck runs an op at each, the second after an alter of the rail, each with its block} -body {
    set netlist [::gangmargin::readSpice [file join $::root tests cases switch_pair_magic.spice]]
    set matched [::gangmargin::matchDevices [::gangmargin::flatten $netlist switch_pair] $switchTopology]
    set topology $switchTopology
    dict set topology loads [dict create rail {1.08 1.32} device {model sg13_lv_pmos w 1e-5 l 1e-6} ports D2]
    set lines [split [::gangmargin::opDeck $topology $netlist $matched "* corner" switch_pair.spice title {G}] \n]
    set control [lrange $lines [lsearch $lines .control] end]
    list [lsearch -inline $lines {Vload *}] [lsearch -all -inline -regexp $control {^(op|alter .*|echo gangmargin-.*)$}] \
        [llength [lsearch -all $control {print line *}]]
} -result {{Vload vload 0 1.08} {op {echo gangmargin-values} {echo gangmargin-end} {alter vload dc=1.32} op {echo gangmargin-values} {echo gangmargin-end}} 2}

puts "margins: values of one corner"

set device [dict create path {xm4} name XM4 model sg13_hv_nmos kind mos match M4 role tail dummy 0 \
    nets {d TAIL g NB s VSS b VSS}]
set topology {cell bgr_core ports {VDD supply VSS ground VREF output} started {VREF {1.0 1.4}} devices {}}
set values {
    @n.xdut.xm4.nsg13_hv_nmos[vds] 0.4093 @n.xdut.xm4.nsg13_hv_nmos[vgs] 0.7246
    @n.xdut.xm4.nsg13_hv_nmos[vdss] 0.1660 @n.xdut.xm4.nsg13_hv_nmos[vth] 0.6
    @n.xdut.xm4.nsg13_hv_nmos[ids] 5e-6 @n.xdut.xm4.nsg13_hv_nmos[gm] 7e-5
    @n.xdut.xm4.nsg13_hv_nmos[gds] 4e-7 v(vref) 1.1969 i(vsupply) -2.92e-5
}

test corner-margin {the margin of one device from its values} -body {
    set result [::gangmargin::cornerResult [list $device] $topology $values tt]
    format %.1f [dict get [lindex [dict get $result records] 0] margin]
} -result {243.3}

test corner-supply-current {the supply current is the current into the supply pin} -body {
    set result [::gangmargin::cornerResult [list $device] $topology $values tt]
    format %.2f [expr {[dict get $result supply_current] * 1e6}]
} -result {29.20}

test corner-missing-value {a missing value fails, and is named} -body {
    ::gangmargin::cornerResult [list $device] $topology [dict remove $values {@n.xdut.xm4.nsg13_hv_nmos[vdss]}] tt
} -returnCodes error -result {tt: no value for @n.xdut.xm4.nsg13_hv_nmos[vdss]}

test corner-not-started {a core outside the started window fails} -body {
    ::gangmargin::cornerResult [list $device] $topology [dict replace $values v(vref) 0.005] ss_cold
} -returnCodes error -match glob -result {ss_cold: VREF is 0.0050 V, outside the started window*}

cleanupTests
