# Equation sizer: specification, device model, stack arithmetic and checks
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach library {dictfile corners topology netlist oppoint ekv stacks spec schematic sizer limits} {
    source [file join $::root gangmargin lib $library.tcl]
}

set gangmargin [file join $root gangmargin bin gangmargin]
set topology [::gangmargin::readTopology [file join $root design bgr.topology.tcl]]
set specPath [file join $root design bgr.spec.tcl]

# Read the committed specification with one edit, from a scratch copy
proc specWith {old new} {
    set text [readText $::specPath]
    if {[string first $old $text] < 0} {
        error "test edit '$old' is not in the specification"
    }
    set path [file join [scratch spec-edit] bgr.spec.tcl]
    writeText $path [string map [list $old $new] $text]
    return [::gangmargin::readSpec $path $::topology]
}

proc specError {old new} {
    if {[catch {specWith $old $new} message]} {
        return $message
    }
    return "no error"
}

puts "sizer: reading the specification"

test spec-committed {the committed specification reads, with R1 for the current and RC searched} -body {
    set spec [::gangmargin::readSpec $specPath $topology]
    list [dict get $spec current_resistor] [dict get $spec lift_resistor] [dict get $spec groups tail members] \
        [dict get $spec branches output] [dict get $spec branches multiplier]
} -result {R1 RC {M13 M4} {minus 1.0 multiplier} {divider Q3 R3B}}

test spec-missing {a missing specification fails and names the file} -body {
    catch {::gangmargin::readSpec [file join $root design nofile.tcl] $topology} message
    string match *nofile.tcl*not* $message
} -result 1

test spec-garbled {an unbalanced brace fails} -body {
    string match {*not a Tcl dict*} [specError "tail {ic 4.5 l 5e-6}" "tail \{ic 4.5 l 5e-6"]
} -result 1

test spec-unknown-key {an unknown key fails and names it} -body {
    specError "vref 1.2" "vref 1.2\nvreff 1.2"
} -match glob -result {*key 'vreff' is unknown*}

test spec-group-missing {a topology group with no sizing fails} -body {
    specError "    tail {ic 4.5 l 5e-6}\n" ""
} -match glob -result {*no entry for MOS group 'tail'*}

test spec-sized-twice {a grouped device also listed under devices fails} -body {
    specError "    M15 {ic 4.5 l 5e-6}" "    M15 {ic 4.5 l 5e-6}\n    M4 {ic 4.5 l 5e-6}"
} -match glob -result {*devices.M4' sizes a device already sized by groups.tail*}

test spec-sized-nowhere {a MOS device sized nowhere fails} -body {
    specError "    M15 {ic 4.5 l 5e-6}\n" ""
} -match glob -result {*M15 of the topology is sized nowhere*}

test spec-branch-grammar {a branch current outside the grammar fails} -body {
    specError "output {1 minus multiplier}" "output {1 plus multiplier}"
} -match glob -result {*branches.output' holds '1 plus multiplier'*}

test spec-two-current-resistors {two resistors set from the current fail} -body {
    specError "R2 {fit 34}" "R2 {from current}"
} -match glob -result {*key 'resistors.R2.from' is for the PTAT resistor of a bandgap topology, and R2 is not one}

test spec-fit-partial {fitting R2 alone, with R3A and R3B as ratios, fails} -body {
    specError "R3A {fit 29}\n    R3B {fit 161}" "R3A {ratio 7}\n    R3B {ratio 40}"
} -match glob -result {*fits R2, but the zero-TC fit sets R2, R3A, R3B together*}

test spec-fit-wrong-resistor {a fitted R1 fails} -body {
    specError "R1 {from current}" "R1 {fit 4}"
} -match glob -result {*resistors.R1.fit' is for the output and multiplier resistors of a bandgap topology*}

test spec-fit-settings-missing {fitted resistors without tc_fit fail} -body {
    specError "    r2_span 2\n" ""
} -match glob -result {*missing key 'tc_fit.r2_span'*}

test spec-fit-range {an R3B range with the most first fails} -body {
    specError "r3b_range {60 240}" "r3b_range {240 60}"
} -match glob -result {*tc_fit.r3b_range' must be two unit counts, least first*}

test spec-scales {a group scale of 0 fails} -body {
    specError "pair {ic 1.5 l 5e-6 scales {1 2 3}}" "pair {ic 1.5 l 5e-6 scales {0 2}}"
} -match glob -result {*groups.pair.scales' holds '0'*}

test spec-hbt-units {an HBT unit count of 2.5 fails} -body {
    specError "units {1 2 4 6 8 10 12 14 16 18 20 22 24 26 28 30}" "units {1 2.5 4}"
} -match glob -result {*hbt.units' holds '2.5'*}

test spec-compensation-side {a CC side of -10 um fails} -body {
    specError "sides {14 18 22 26 30 36 40 44 50}" "sides {-10 14 18}"
} -match glob -result {*compensation.sides' holds '-10'*}

test spec-compensation-alone {a compensation capacitor without the zero-TC fit and without corners of its own fails} -body {
    set text [readText $specPath]
    regsub {\n# Zero-TC fit.*?\ntc_fit \{.*?\n\}\n} $text "\n" text
    set text [string map {"R2 {fit 34}" "R2 {ratio 9}" "R3A {fit 29}" "R3A {ratio 7}" "R3B {fit 161}" "R3B {ratio 40}"} $text]
    set path [file join [scratch spec-compensation-alone] bgr.spec.tcl]
    writeText $path $text
    catch {::gangmargin::readSpec $path $topology} message
    set message
} -match glob -result {*key 'compensation' needs its own 'corners' where there is no 'tc_fit'*}

test spec-compensation-fixed {a compensation capacitor also fixed by hand fails} -body {
    specError "    M11 {w 0.3e-6 l 10e-6 ng 1}\n" "    M11 {w 0.3e-6 l 10e-6 ng 1}\n    CC {w 26e-6 l 26e-6}\n"
} -match glob -result {*compensation.capacitor' names 'CC', which is sized elsewhere*}

test spec-tolerance {a stack tolerance given in percent fails} -body {
    specError "stack_tolerance 0.15" "stack_tolerance 15"
} -match glob -result {*'stack_tolerance' is a fraction*}

puts "sizer: hand formulas against a hand calculation"

# Model used by the hand calculations below
set model {vt0 0.55 gamma 0.6 phi 0.9 n 1.3 ispec 200e-9 theta 0.0 kappa 1.0}

test hand-vgs {VGS at IC 1 with 0.3 V of source bias, worked out by hand} -body {
    # UT at 27 C is 0.0258649 V and v(1) = 2 ln(e - 1) = 1.082632, so the drive is
    # 1.3 x 0.0258649 x 1.082632 = 0.036403 V. The body shift is 0.6 (sqrt(1.2) - sqrt(0.9)) = 0.088057 V.
    # VGS = 0.55 + 0.088057 + 0.036403 = 0.674460 V.
    set ut [::gangmargin::thermalVoltage 27]
    format %.5f [::gangmargin::handVgs $model 1e-6 5.0 0.3 $ut]
} -result 0.67446

test hand-vdsat {VDSAT at IC 1, worked out by hand, and with a saturation factor of 0.9} -body {
    # 2 UT sqrt(1.25) + 3 UT = 0.0258649 x 5.236068 = 0.135431 V, and 0.9 of that is 0.121888 V
    set ut [::gangmargin::thermalVoltage 27]
    list [format %.5f [::gangmargin::handVdsat $model 1e-6 5.0 $ut]] \
        [format %.5f [::gangmargin::handVdsat [dict replace $model kappa 0.9] 1e-6 5.0 $ut]]
} -result {0.13543 0.12189}

test hand-vgs-mobility {mobility reduction raises VGS in strong inversion only} -body {
    set ut [::gangmargin::thermalVoltage 27]
    set reduced [dict replace $model theta 0.5]
    list [expr {abs([::gangmargin::handVgs $reduced 2e-9 5.0 0 $ut] - [::gangmargin::handVgs $model 2e-9 5.0 0 $ut]) < 1e-4}] \
        [expr {[::gangmargin::handVgs $reduced 50e-6 5.0 0 $ut] - [::gangmargin::handVgs $model 50e-6 5.0 0 $ut] > 0.02}]
} -result {1 1}

# Corner model with round numbers for the stack calculation
proc roundModel {} {
    set mos {vt0 0.6 gamma 0.5 phi 0.8 n 1.4 ispec 100e-9 theta 0.0 kappa 1.0}
    set model [dict create ut 0.025 temp 17 vdd 3.0 unit_ohms 10000.0 hbt {nf 1.0 is 1e-17} mos {}]
    foreach class {{sg13_hv_pmos 5e-6} {sg13_hv_pmos 3e-6} {sg13_hv_pmos 10e-6} {sg13_hv_nmos 5e-6} {sg13_hv_nmos 1e-6} {sg13_hv_pmos 1e-6}} {
        dict set model mos [::gangmargin::classKey {*}$class] $mos
    }
    return $model
}

# Sizes of the stack calculation: RC of 4 units, M5 39.7/5 um, M4 26.5/5 um
proc roundSizes {} {
    set sizes [::gangmargin::readSizes [file join $::root design sizes.tcl] $::topology]
    dict set sizes resistors RC units 4
    dict set sizes resistors R1 units 1
    dict set sizes hbt units 1
    dict set sizes devices M5 {w 39.7e-6 l 5e-6 ng 8}
    dict set sizes devices M6 {w 39.7e-6 l 5e-6 ng 8}
    dict set sizes devices M4 {w 26.5e-6 l 5e-6 ng 6}
    dict set sizes devices M13 {w 26.5e-6 l 5e-6 ng 6}
    return $sizes
}

test hand-tail-stack {the amplifier's tail stack, worked out by hand} -body {
    # I = UT ln 8 / R1 = 0.025 x 2.079442 / 10 kohm = 5.19860 uA.
    # V(A) = VBE1 + 2 I RC = 0.025 ln(5.19860e-6 / 1e-17) + 10.3972 uA x 40 kohm = 0.674421 + 0.415888 = 1.090309 V.
    # M5 carries I/2 at W/L 7.94, so IC = 2.59930e-6 / (100e-9 x 7.94) = 3.27368 and
    # v(IC) = 2 ln(exp(sqrt(3.27368)) - 1) = 3.260975, a drive of 1.4 x 0.025 x 3.260975 = 0.114134 V.
    # V(TAIL) solves V = 1.090309 - 0.6 - 0.114134 - 0.5 (sqrt(0.8 + V) - sqrt(0.8)), which gives 0.299180 V.
    # M4 carries I at W/L 5.3, so IC = 9.80869 and VDSAT = 0.025 (2 sqrt(10.05869) + 3) = 0.233577 V;
    # with the 50 mV margin the stack needs 0.283577 V and has 15.6 mV to spare.
    set spec [::gangmargin::readSpec $specPath $topology]
    set context [::gangmargin::handContext $spec $topology [roundSizes] [roundModel]]
    foreach stack [::gangmargin::handStacks $context $topology 0.05] {
        if {[dict get $stack branch] eq "amplifier_a" && [dict get $stack top] eq "TAIL"} {
            set tail $stack
        }
    }
    list [format %.4f [expr {[dict get $context current] * 1e6}]] [format %.4f [dict get $tail room]] \
        [format %.4f [dict get $tail need]] [format %.4f [dict get $tail spare]]
} -result {5.1986 0.2992 0.2836 0.0156}

puts "sizer: device model extraction from synthetic sweeps"

# Currents of an EKV device with the square-root body law, over a gate sweep, and its EKV
# saturation voltage scaled by 0.9
proc ekvSweep {model ratio ut vsb} {
    set gates {}
    set currents {}
    set saturations {}
    set shift [expr {[dict get $model gamma] * (sqrt([dict get $model phi] + $vsb) - sqrt([dict get $model phi]))}]
    for {set step 0} {$step <= 600} {incr step} {
        set gate [expr {$step * 0.005}]
        set v [expr {($gate - [dict get $model vt0] - $shift) / ([dict get $model n] * $ut)}]
        lappend gates $gate
        set ic [expr {log(1.0 + exp($v / 2.0)) ** 2}]
        lappend currents [expr {[dict get $model ispec] * $ratio * $ic + 1e-15}]
        lappend saturations [expr {0.9 * (2.0 * $ut * sqrt($ic + 0.25) + 3.0 * $ut)}]
    }
    return [list $gates $currents $saturations]
}

# Gate and current columns of a sweep, as the body sweeps are read
proc bodyOf {sweep} {
    return [lrange $sweep 0 1]
}

test extract-recovers {extraction gives back the parameters of a synthetic EKV device} -body {
    set truth {vt0 0.6 gamma 0.7 phi 0.9 n 1.35 ispec 150e-9}
    set ut [::gangmargin::thermalVoltage 27]
    lassign [ekvSweep $truth 2.0 $ut 0.0] gates currents saturations
    set bodies [list [bodyOf [ekvSweep $truth 2.0 $ut 0.3]] [bodyOf [ekvSweep $truth 2.0 $ut 1.0]]]
    set result [::gangmargin::extractMos $gates $currents $saturations $bodies 2.0 $ut {0.3 1.0}]
    list [expr {abs([dict get $result n] - 1.35) < 0.01}] [expr {abs([dict get $result vt0] - 0.6) < 0.003}] \
        [expr {abs([dict get $result ispec] / 150e-9 - 1) < 0.05}] [expr {abs([dict get $result gamma] - 0.7) < 0.03}] \
        [expr {[dict get $result theta] < 0.02}] [expr {abs([dict get $result kappa] - 0.9) < 0.01}]
} -result {1 1 1 1 1 1}

test extract-short-sweep {a sweep that ends before moderate inversion fails} -body {
    set truth {vt0 0.6 gamma 0.7 phi 0.9 n 1.35 ispec 150e-9}
    set ut [::gangmargin::thermalVoltage 27]
    lassign [ekvSweep $truth 2.0 $ut 0.0] gates currents saturations
    set bodies [list [bodyOf [ekvSweep $truth 2.0 $ut 0.3]] [bodyOf [ekvSweep $truth 2.0 $ut 1.0]]]
    catch {::gangmargin::extractMos [lrange $gates 0 100] [lrange $currents 0 100] [lrange $saturations 0 100] $bodies 2.0 $ut {0.3 1.0}} message
    set message
} -result {the sweep ends before moderate inversion (IC = 1)}

test extract-no-body {body sweeps equal to the plain sweep fail} -body {
    set truth {vt0 0.6 gamma 0.7 phi 0.9 n 1.35 ispec 150e-9}
    set ut [::gangmargin::thermalVoltage 27]
    set plain [ekvSweep $truth 2.0 $ut 0.0]
    catch {::gangmargin::extractMos {*}$plain [list [bodyOf $plain] [bodyOf $plain]] 2.0 $ut {0.3 1.0}} message
    string match {*show no body effect*} $message
} -result 1

test extract-hbt {ideality and saturation current come back from VBE at I/8 and I} -body {
    set ut 0.0258
    set currents {}
    set voltages {}
    for {set step 1} {$step <= 16} {incr step} {
        set current [expr {$step * 0.625e-6}]
        lappend currents $current
        lappend voltages [expr {1.02 * $ut * log($current / 2e-17)}]
    }
    set hbt [::gangmargin::extractHbt $currents $voltages 5e-6 $ut]
    list [format %.4f [dict get $hbt nf]] [format %.3g [dict get $hbt is]]
} -result {1.0200 2e-17}

test columns-garbled {a sweep file with a line that is not two numbers fails and names the line} -body {
    set path [file join [scratch columns] sweep.txt]
    writeText $path " 0.0 1e-12\n 0.005 nan\n"
    catch {::gangmargin::readColumns $path} message
    set message
} -match glob -result {*line 2 is not 2 numbers*}

test columns-missing {a missing sweep file fails} -body {
    catch {::gangmargin::readColumns [file join [scratch columns-missing] sweep.txt]} message
    set message
} -match glob -result {*sweep output missing}

puts "sizer: checks just inside and just past their limits"

# One stack pair for the check, its bottom placed as a rail, or by a follower, a gate or drops
proc stackPair {handNeed simNeed {handSpare 0.1} {simSpare 0.1} {bottom VSS} {handNode 0} {simNode 0} {placed ""} {checked 1}} {
    if {$placed eq ""} {
        set placed [expr {$bottom eq "VSS" ? "rail" : "follower"}]
    }
    set common [dict create branch a top VDD bottom $bottom devices {M1} room 1.0 driven 0 checked $checked bottom_placed $placed]
    return [list [dict merge $common [dict create need $handNeed spare $handSpare bottom_voltage $handNode]] \
        [dict merge $common [dict create need $simNeed spare $simSpare bottom_voltage $simNode]]]
}

# One stack pair under an input that a current drives, with the top's hand and simulated voltages
proc drivenPair {handTop simTop {spare 0.0}} {
    set common [dict create branch reference top IREF bottom VSS devices {M1} driven 1 checked 0 bottom_voltage 0.0 bottom_placed rail]
    return [list [dict merge $common [dict create room $handTop need $handTop spare $spare top_voltage $handTop]] \
        [dict merge $common [dict create room $simTop need $simTop spare $spare top_voltage $simTop]]]
}

proc missesOf {pair} {
    lassign $pair hand sim
    return [::gangmargin::stackMisses [list $hand] [list $sim] 0.15 tt $::topology]
}

test stack-tolerance-edges {a need 14.9 % off passes and one 15.1 % off fails, above or below} -body {
    list [llength [missesOf [stackPair 1.149 1.0]]] [llength [missesOf [stackPair 1.151 1.0]]] \
        [llength [missesOf [stackPair 0.851 1.0]]] [llength [missesOf [stackPair 0.849 1.0]]]
} -result {0 1 0 1}

test stack-node-edges {a follower-fixed node 15.1 % off fails, and one 14.9 % off passes} -body {
    list [llength [missesOf [stackPair 1.0 1.0 0.1 0.1 TAIL 0.3453 0.3]]] \
        [llength [missesOf [stackPair 1.0 1.0 0.1 0.1 TAIL 0.3447 0.3]]]
} -result {1 0}

test stack-gate-node-edges {a gate-placed node 15.1 % off fails and one 14.9 % off passes, above or below} -body {
    list [llength [missesOf [stackPair 1.0 1.0 0.1 0.1 PB 2.302 2.0 gate]]] [llength [missesOf [stackPair 1.0 1.0 0.1 0.1 PB 2.298 2.0 gate]]] \
        [llength [missesOf [stackPair 1.0 1.0 0.1 0.1 PB 1.698 2.0 gate]]] [llength [missesOf [stackPair 1.0 1.0 0.1 0.1 PB 1.702 2.0 gate]]]
} -result {1 0 1 0}

test stack-drop-node {a node that drops place is left to its branch's need, even 50 % off} -body {
    llength [missesOf [stackPair 1.0 1.0 0.1 0.1 PC 0.9 0.6 drop]]
} -result 0

test stack-drops-room {the room of a stack of drops alone is not checked, on either side} -body {
    list [llength [missesOf [stackPair 1.0 1.0 -0.01 0.1 VSS 0 0 rail 0]]] [llength [missesOf [stackPair 1.0 1.0 0.1 -0.01 VSS 0 0 rail 0]]]
} -result {0 0}

test stack-room {a stack whose need passes its room fails, on either side} -body {
    list [lindex [missesOf [stackPair 1.0 1.0 -0.001 0.1]] 0] [lindex [missesOf [stackPair 1.0 1.0 0.1 -0.001]] 0]
} -result {{tt: stack a VDD to VSS misses its room by 1.0 mV (hand)} {tt: stack a VDD to VSS misses its room by 1.0 mV (sim)}}

test stack-driven-room {the room of a stack under a current-driven input is not checked, on either side} -body {
    llength [missesOf [drivenPair 1.5 1.5 -1e-9]]
} -result 0

test stack-driven-node {the top of a current-driven stack 15.1 % off fails, and one 14.9 % off passes, above or below} -body {
    list [llength [missesOf [drivenPair 1.151 1.0]]] [llength [missesOf [drivenPair 1.149 1.0]]] \
        [llength [missesOf [drivenPair 0.849 1.0]]] [llength [missesOf [drivenPair 0.851 1.0]]]
} -result {2 0 2 0}

test density-edges {a group 5.01 % apart fails and one 4.99 % apart passes} -body {
    set over [::gangmargin::densitySpreads {tail {M13 1.0501 M4 1.0}}]
    set under [::gangmargin::densitySpreads {tail {M13 1.0499 M4 1.0}}]
    list [llength [::gangmargin::densityMisses $over 0.05 tt]] [llength [::gangmargin::densityMisses $under 0.05 tt]]
} -result {1 0}

test density-order {the spread names the same devices with the members in either order} -body {
    set first [::gangmargin::densitySpreads {mirror {M1 1.0 M2 1.2 M3 1.1}}]
    set second [::gangmargin::densitySpreads {mirror {M3 1.1 M2 1.2 M1 1.0}}]
    list [dict get $first mirror high] [dict get $first mirror low] [dict get $second mirror high] [dict get $second mirror low] \
        [format %.3f [dict get $first mirror spread]] [format %.3f [dict get $second mirror spread]]
} -result {M2 M1 M2 M1 0.200 0.200}

test area-edges {a VGS shift of 10.0 mV fails and one of 9.99 mV passes} -body {
    list [llength [::gangmargin::areaMisses {tt {M4 0.0100}} 0.010]] [llength [::gangmargin::areaMisses {tt {M4 0.00999}} 0.010]]
} -result {1 0}

test least-spare-order {the least spare of a stack is kept over two corners in either order} -body {
    set spec [::gangmargin::readSpec $specPath $topology]
    set cold [roundModel]
    set hot [dict replace [roundModel] ut 0.033]
    set first [::gangmargin::leastSpares $spec $topology [roundSizes] [dict create cold $cold hot $hot]]
    set second [::gangmargin::leastSpares $spec $topology [roundSizes] [dict create hot $hot cold $cold]]
    expr {[dict get $first {amplifier_a TAIL-VSS}] eq [dict get $second {amplifier_a TAIL-VSS}]}
} -result 1

test leximin-order {the search ranks by the least spare, then the next, in either order} -body {
    set low {a {0.05 tt} b {0.30 tt}}
    set high {a {0.06 tt} b {0.10 tt}}
    set tied {a {0.06 tt} b {0.20 tt}}
    list [::gangmargin::leximinAbove $high $low] [::gangmargin::leximinAbove $low $high] \
        [::gangmargin::leximinAbove $tied $high] [::gangmargin::leximinAbove $high $tied]
} -result {1 0 1 0}

puts "sizer: the command on the core at two corners, and the body-effect patch"

# The tt corner of the tool's set
proc ttCorner {} {
    foreach corner [::gangmargin::readCorners [file join $::root design corners.tcl]] {
        if {[dict get $corner name] eq "tt_typ_typ_3v3_27"} {
            return $corner
        }
    }
    error "no tt corner in the corner set"
}

# Specification for the quick runs: R2, R3A and R3B at fixed ratios to R1 in place of the zero-TC fit, CC
# fixed, and one HBT unit count, so that the run holds no temperature sweeps or loop-gain runs
proc quickSpec {folder} {
    set text [readText $::specPath]
    regsub {\n# Zero-TC fit.*?\ntc_fit \{.*?\n\}\n} $text "\n" text
    regsub {\n# Compensation capacitor.*?\ncompensation \{.*?\n\}\n} $text "\n" text
    set text [string map {
        "R2 {fit 34}" "R2 {ratio 9}" "R3A {fit 29}" "R3A {ratio 7}" "R3B {fit 161}" "R3B {ratio 40}"
        "    M11 {w 0.3e-6 l 10e-6 ng 1}\n" "    M11 {w 0.3e-6 l 10e-6 ng 1}\n    CC {w 26e-6 l 26e-6}\n"
    } $text]
    regsub {units \{1 2 4 6[^\}]*\}} $text {units {4}} text
    set path [file join $folder bgr.spec.tcl]
    writeText $path $text
    return $path
}

# Run the sizer at the sizing corner and ss_bcs_bcs_3v0_125 into a scratch folder
proc sizeRun {tool folder} {
    file mkdir [file join $folder xschem]
    foreach file [glob -directory [file join $::root xschem] *.sch *.sym *.sh] {
        file copy -force $file [file join $folder xschem]
    }
    return [run tclsh $tool size -spec [quickSpec $folder] -corner {tt_typ_typ_3v3_27 ss_bcs_bcs_3v0_125} \
        -sizes [file join $folder sizes.tcl] -schematics [file join $folder xschem] -out [file join $folder run] -jobs 2]
}

# Size the core once per test process into build/tests/size-good, for every test that reads that run; gives
# the folder, the exit status and the output
proc sizedRun {} {
    if {![info exists ::sizedRun]} {
        set folder [scratch size-good]
        puts "sizer: sizing the core at two corners in $folder"
        set ::sizedRun [list $folder {*}[sizeRun $::gangmargin $folder]]
    }
    return $::sizedRun
}

test size-two-corners {the sizer passes its checks at the sizing corner and ss_bcs_bcs_3v0_125} -body {
    lassign [sizedRun] folder status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {size_misses = 0}}

test size-one-print {the op, area and unit mismatch decks of the run each print their values in one line} -body {
    set run [file join [lindex [sizedRun] 0] run]
    set counts {}
    foreach deck [list [file join op tt_typ_typ_3v3_27] [file join area tt_typ_typ_3v3_27] [file join mismatch unit_sigma]] {
        set lines [split [readText [file join $run $deck deck.sp]] \n]
        lappend counts [llength [lsearch -all -regexp $lines {^\s*(print|wrdata|echo \$)}]] \
            [llength [lsearch -all $lines {print line *}]]
    }
    set counts
} -result {1 1 1 1 1 1}

# Row of a CSV table of the sizer's run whose first fields match
proc csvRow {path args} {
    foreach line [split [readText $path] \n] {
        set fields [split $line ,]
        if {[lrange $fields 0 [expr {[llength $args] - 1}]] eq $args} {
            return $fields
        }
    }
    error "$path: no row $args"
}

# Value printed for a vector in an ngspice log
proc logValue {path vector} {
    if {![regexp "[string map {[ \\[ ] \\] . \\.} $vector] = (\\S+)" [readText $path] -> value]} {
        error "$path: no value for $vector"
    }
    return $value
}

test size-density-hand {the tail's density spread at tt agrees with one worked out from the op currents} -body {
    # Both devices are drawn 28.8/5 um, so the spread is the ratio of their currents less one
    set run [file join [lindex [sizedRun] 0] run]
    set log [file join $run op tt_typ_typ_3v3_27 ngspice.out]
    set m4 [expr {abs([logValue $log {@n.xdut.xm4.nsg13_hv_nmos[ids]}])}]
    set m13 [expr {abs([logValue $log {@n.xdut.xm13.nsg13_hv_nmos[ids]}])}]
    set hand [expr {100.0 * (max($m4, $m13) / min($m4, $m13) - 1.0)}]
    set reported [lindex [csvRow [file join $run density.csv] tt_typ_typ_3v3_27 tail] 2]
    expr {abs($hand - $reported) < 0.01 ? "agree" : "hand $hand, reported $reported"}
} -result agree

test size-area-second-run {the area shift of M4 at tt agrees with a deck written here} -body {
    # Drive M4 and a copy at twice its W and L from its own op current, with its source at the tail node
    set run [file join [lindex [sizedRun] 0] run]
    set log [file join $run op tt_typ_typ_3v3_27 ngspice.out]
    set current [expr {abs([logValue $log {@n.xdut.xm4.nsg13_hv_nmos[ids]}])}]
    set folder [scratch size-area]
    set size [dict get [::gangmargin::readDictFile [file join [lindex [sizedRun] 0] sizes.tcl]] bgr_core M4]
    set deck [list "* M4 at two sizes" [::gangmargin::cornerHeader [ttCorner]] \
        "ia 0 a $current" "xa a a 0 0 sg13_hv_nmos w=[dict get $size w] l=[dict get $size l] ng=[dict get $size ng]" \
        "ib 0 b $current" "xb b b 0 0 sg13_hv_nmos w=[expr {2 * [dict get $size w]}] l=[expr {2 * [dict get $size l]}] ng=[dict get $size ng]" \
        ".control" "op" "print v(b)-v(a)" ".endc" ".end"]
    writeText [file join $folder deck.sp] [join $deck \n]\n
    file copy -force [file join $kit libs.tech ngspice .spiceinit] $folder
    lassign [run sh -c "cd $folder && ngspice -b deck.sp"] status output
    regexp {v\(b\)-v\(a\) = (\S+)} $output -> shift
    set reported [lindex [csvRow [file join $run area.csv] tt_typ_typ_3v3_27 M4] 2]
    expr {abs(1000.0 * abs($shift) - $reported) < 0.05 ? "agree" : "second run [expr {1000.0 * $shift}] mV, reported $reported mV"}
} -result agree

test size-no-body-effect {a copy without body effect misses the tail node at ss_bcs_bcs_3v0_125} -body {
    set folder [scratch size-no-body]
    file copy [file join $root gangmargin] [file join $folder gangmargin]
    file copy [file join $root layout] [file join $folder layout]
    lassign [run patch -s -d $folder -p1 -i [file join $root tests faults no_body_effect.patch]] patchStatus patchOutput
    lassign [sizeRun [file join $folder gangmargin bin gangmargin] $folder] status output
    set tail [regexp {MISS ss_bcs_bcs_3v0_125: node TAIL, hand \S+ V is (\S+) %} $output -> error]
    list $patchStatus $status $tail [expr {$tail && $error > 15.0}]
} -result {0 1 1 1}

test size-bad-jobs {a job count that is not a whole number fails} -body {
    lassign [run tclsh $gangmargin size -jobs two] status output
    list $status [string match {*-jobs must be a whole number*} $output]
} -result {1 1}

test size-no-corner {a corner pattern that matches nothing fails} -body {
    lassign [run tclsh $gangmargin size -corner nokit_corner -out [scratch size-no-corner]] status output
    list $status [string match {*no corner matches 'nokit_corner'*} $output]
} -result {1 1}

test size-sizing-corner-left-out {corners that leave out the sizing corner fail} -body {
    lassign [run tclsh $gangmargin size -corner ss_bcs_bcs_3v0_125 -out [scratch size-left-out]] status output
    list $status [string match {*sizing corner tt_typ_typ_3v3_27*is not among*} $output]
} -result {1 1}

test size-outside-range {a corner outside the specification's supply range fails before any run} -body {
    set folder [scratch size-range]
    writeText [file join $folder bgr.spec.tcl] [string map {"max 3.6" "max 3.5"} [readText $specPath]]
    lassign [run tclsh $gangmargin size -spec [file join $folder bgr.spec.tcl] -out [file join $folder run]] status output
    list $status [string match {*has vdd 3.6, outside the supply range*} $output] [file exists [file join $folder run models]]
} -result {1 1 0}

puts "sizer: the core's ops read from a margins run of bgr_top"

set topPath [file join $root design bgr_top.topology.tcl]
set coreNetlist [file join $root build netlist bgr_core.spice]
lassign [run make -C $root build/netlist/bgr_core.spice build/netlist/bgr_top.spice] buildStatus buildOutput
if {$buildStatus} {
    puts $buildOutput
}

# Run the margins of bgr_top at tt once per test process; gives the run folder
proc topMarginsRun {} {
    if {![info exists ::topMarginsRun]} {
        set ::topMarginsRun [scratch part-ops-run]
        puts "sizer: the margins of bgr_top at tt in $::topMarginsRun"
        lassign [run tclsh $::gangmargin margins -topology $::topPath -corner tt_typ_typ_3v3_27 -jobs 1 -out $::topMarginsRun] status output
        if {$status} {
            error $output
        }
    }
    return $::topMarginsRun
}

# Copy of the margins run with one file edited by a pattern and replacement
proc editedRun {name file pattern replacement} {
    set folder [scratch part-ops-$name]
    foreach path [glob -directory [topMarginsRun] -type f *] {
        file copy $path $folder
    }
    set text [readText [file join $folder $file]]
    if {[regsub -- $pattern $text $replacement text] != 1} {
        error "editedRun $name: '$pattern' does not match once in $file"
    }
    writeText [file join $folder $file] $text
    return $folder
}

proc partAtTt {folder {netlist ""}} {
    ::gangmargin::partResults $::topology [expr {$netlist eq "" ? $::coreNetlist : $netlist}] $::topPath $folder [list [ttCorner]]
}

test part-ops-against-own {the core's ops read from bgr_top's run agree with an op run of the core alone within 10 uV} -body {
    set part [lindex [dict get [partAtTt [topMarginsRun]] results] 0]
    set own [lindex [dict get [::gangmargin::measure $topology $coreNetlist [list tt [::gangmargin::cornerHeader [ttCorner]]] \
        [scratch part-ops-own] 1 [::gangmargin::stackNets $topology]] results] 0]
    set byDevice [::gangmargin::recordsByDevice $own]
    set worst 0.0
    foreach record [dict get $part records] {
        foreach quantity [expr {[dict get $record kind] eq "mos" ? {vds vgs vdss ids} : {vbe vbc}}] {
            set other [dict get $byDevice [dict get $record device] $quantity]
            set worst [expr {max($worst, abs([dict get $record $quantity] - $other) / max(abs($other), 1e-3))}]
        }
    }
    dict for {net volts} [dict get $own voltages] {
        set worst [expr {max($worst, abs($volts - [dict get $part voltages $net]))}]
    }
    list [llength [dict get $part records]] [llength [dict get $own records]] [lsort [dict keys [dict get $part voltages]]] \
        [lsort [dict keys [dict get $own voltages]]] [expr {$worst < 1e-5}]
} -result [list 138 138 {A B B3 C3 D2 E12 N1 N2 N3 NB PB PC PL SU TAIL VDD VREF} {A B B3 C3 D2 E12 N1 N2 N3 NB PB PC PL SU TAIL VDD VREF} 1]

test part-ops-other-cell {a run whose core is not the one sized fails, naming the run} -body {
    set folder [editedRun other netlist.spice {XM4 TAIL NB VSS VSS sg13_hv_nmos w=28.8u} {XM4 TAIL NB VSS VSS sg13_hv_nmos w=28.9u}]
    catch {partAtTt $folder} message
    string match "*part-ops-other: the margins run simulated another bgr_core than the one sized in *bgr_core.spice" $message
} -result 1

test part-ops-missing-corner {a run without a corner that the sizer checks fails, naming the corner} -body {
    set folder [editedRun corner margins.csv {tt_typ_typ_3v3_27} {tt_typ_typ_3v3_28}]
    catch {::gangmargin::partResults $topology $coreNetlist $topPath [topMarginsRun] \
        [::gangmargin::matchCorners [file join $root design corners.tcl] {tt_typ_typ_3v3_27 ss_bcs_bcs_3v0_125}]} message
    string match "*part-ops-run: the margins run has no values at ss_bcs_bcs_3v0_125" $message
} -result 1

test part-ops-garbled {a garbled line of the run's values fails, naming the file and line} -body {
    set folder [editedRun garbled nets.csv {\ntt_typ_typ_3v3_27,xcore.PB,} "\ntt_typ_typ_3v3_27,xcore.PB"]
    catch {partAtTt $folder} message
    string match "*nets.csv:*: unparsed line 'tt_typ_typ_3v3_27,xcore.PB*" $message
} -result 1

test part-ops-missing-file {a run without its values fails, naming the file} -body {
    set folder [editedRun no-hbt hbt.csv {^corner} {corner}]
    file delete [file join $folder hbt.csv]
    catch {partAtTt $folder} message
    string match "*hbt.csv: file not found or not readable" $message
} -result 1

test part-ops-no-part {a top cell without the sized cell as a part fails} -body {
    catch {::gangmargin::partResults [dict replace $topology cell other_core] $coreNetlist $topPath [topMarginsRun] [list [ttCorner]]} message
    set message
} -match glob -result {*bgr_top.topology.tcl: 0 parts are other_core, where the ops of one are read}

test part-ops-options-alone {-ops without -top fails before any run} -body {
    set folder [scratch part-ops-alone]
    lassign [run tclsh $gangmargin size -ops [topMarginsRun] -out [file join $folder run]] status output
    list $status [string match {*-top and -ops come together*} $output] [file exists [file join $folder run models]]
} -result {1 1 0}

puts "sizer: device models of both cells in one run"

set distSpecPath [file join $root design bias_dist.spec.tcl]
set distTopologyPath [file join $root design bias_dist.topology.tcl]
set coreTopologyPath [file join $root design bgr.topology.tcl]

# Largest relative difference between two models of one corner, over every number they hold
proc modelDifference {first second} {
    set largest 0.0
    foreach key {ut unit_ohms} {
        set largest [expr {max($largest, abs([dict get $first $key] - [dict get $second $key]) / abs([dict get $second $key]))}]
    }
    dict for {class parameters} [dict get $second mos] {
        dict for {name value} $parameters {
            set other [dict get $first mos $class $name]
            set largest [expr {max($largest, abs($other - $value) / max(abs($value), 1e-12))}]
        }
    }
    dict for {name value} [dict get $second hbt] {
        set largest [expr {max($largest, abs([dict get $first hbt $name] - $value) / abs($value))}]
    }
    return $largest
}

# Write the models of both cells at tt once per test process; gives the models file
proc bothModels {} {
    if {![info exists ::bothModels]} {
        set folder [scratch models-both]
        puts "sizer: the models of bgr_core and bias_dist at tt in $folder"
        set ::bothModels [dict get [::gangmargin::writeModels [list $::specPath $::coreTopologyPath $::distSpecPath $::distTopologyPath] \
            [file join $::root design corners.tcl] tt_typ_typ_3v3_27 $folder 2] path]
    }
    return $::bothModels
}

test models-shared {the core's models from the run of both cells agree with a sweep deck of the core's classes alone} -body {
    set coreSpec [::gangmargin::readSpec $specPath $topology]
    set needs [::gangmargin::modelNeeds $coreSpec $topology]
    set shared [dict get [::gangmargin::readModels [bothModels] $needs [list [ttCorner]]] tt_typ_typ_3v3_27]
    set own [dict get [::gangmargin::measureModels [list [ttCorner]] [dict get $needs classes] [dict get $needs hbt_current] \
        [dict get $needs unit] [scratch models-own] 1] models tt_typ_typ_3v3_27]
    set data [::gangmargin::readDictFile [bothModels]]
    list [llength [dict get $needs classes]] [llength [dict get $data classes]] [expr {[modelDifference $shared $own] < 1e-6}]
} -result {6 8 1}

test models-missing-class {a models file without a class that the cell needs fails, naming the class} -body {
    set path [file join [scratch models-class] models.tcl]
    writeText $path [string map {{sg13_hv_nmos 1.5000e-05} {sg13_hv_nmos 1.6000e-05}} [readText [bothModels]]]
    set needs [::gangmargin::modelNeeds [::gangmargin::readSpec $specPath $topology] $topology]
    catch {::gangmargin::readModels $path $needs [list [ttCorner]]} message
    string match "*models.tcl: no model of sg13_hv_nmos, l = 1.5000e-05, which the cell needs*" $message
} -result 1

test models-other-unit {a models file of another resistor unit fails, naming both} -body {
    set needs [::gangmargin::modelNeeds [::gangmargin::readSpec $specPath $topology] $topology]
    dict set needs unit {1e-06 2.08e-05}
    catch {::gangmargin::readModels [bothModels] $needs [list [ttCorner]]} message
    string match "*models.tcl: key 'unit' holds 1e-6 x 1.04e-5, where the cell needs 1e-06 x 2.08e-05" $message
} -result 1

test models-missing-corner {a models file without a corner that the cell sizes over fails, naming the corner} -body {
    set needs [::gangmargin::modelNeeds [::gangmargin::readSpec $specPath $topology] $topology]
    set corner [lindex [::gangmargin::matchCorners [file join $root design corners.tcl] ss_bcs_bcs_3v0_125] 0]
    catch {::gangmargin::readModels [bothModels] $needs [list [ttCorner] $corner]} message
    string match "*models.tcl: no models at ss_bcs_bcs_3v0_125" $message
} -result 1

test models-garbled {a garbled models file fails, naming it} -body {
    set path [file join [scratch models-garbled] models.tcl]
    writeText $path "models \{\n    tt_typ_typ_3v3_27 \{ut 0.0258\n"
    set needs [::gangmargin::modelNeeds [::gangmargin::readSpec $specPath $topology] $topology]
    catch {::gangmargin::readModels $path $needs [list [ttCorner]]} message
    string match "*models.tcl: not a Tcl dict*" $message
} -result 1

test models-cells-disagree {two cells that ask for different resistor units fail before any run} -body {
    set folder [scratch models-disagree]
    set distSpec [file join $folder bias_dist.spec.tcl]
    writeText $distSpec [string map {{l 10.4e-6} {l 20.8e-6}} [readText $distSpecPath]]
    catch {::gangmargin::writeModels [list $specPath $coreTopologyPath $distSpec $distTopologyPath] \
        [file join $root design corners.tcl] tt_typ_typ_3v3_27 [file join $folder run] 1} message
    list [string match "*bias_dist.spec.tcl asks the unit *, where another cell asks *" $message] [file exists [file join $folder run]]
} -result {1 0}

test models-cells-odd {gangmargin models with cells that are not specification and topology pairs fails} -body {
    lassign [run tclsh $gangmargin models -cells $specPath -out [scratch models-odd]] status output
    list $status [string match {*-cells must list specification and topology pairs*} $output]
} -result {1 1}

cleanupTests
