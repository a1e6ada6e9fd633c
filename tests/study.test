# Sizing study: zero-TC fit, mismatch budget, lift options and the unit-drawn resistors
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach library {dictfile corners topology netlist oppoint ekv stacks spec schematic sizer tcfit budget limits study} {
    source [file join $::root gangmargin lib $library.tcl]
}

set temps {}
for {set temp -40} {$temp <= 125} {incr temp 5} {
    lappend temps $temp.0
}

# Straight VREF line of 1.2 V at 27 C whose box TC is slope ppm/C
proc line {slope} {
    return [lmap temp $::temps {expr {1.2 * (1.0 + $slope * 1e-6 * ($temp - 27.0))}}]
}

# Synthetic core: each corner's TC is its weight times the distance of R2 + 40 R3A/R3B from its own flat point
proc synthetic {corners countSets} {
    set results {}
    foreach counts $countSets {
        set knob [expr {[dict get $counts R2] + 40.0 * [dict get $counts R3A] / [dict get $counts R3B]}]
        set curves {}
        foreach {name flat weight} $corners {
            set values [line [expr {$weight * ($knob - $flat)}]]
            dict set curves $name [dict merge [::gangmargin::boxTc $::temps $values] [dict create temps $::temps values $values]]
        }
        lappend results [dict create curves $curves runs [expr {[llength $corners] / 3}]]
    }
    return $results
}

set fitStart {R1 4 RC 16 R2 36 R3A 18 R3B 120}
set fitNames {output R2 upper R3A lower R3B}
set fitSettings [dict create reference tt target 1.2 window 0.02 r2_span 2 r3b_low 60 r3b_high 240 limit 40 vref_range {1.15 1.25} \
    names $fitNames]
set topology [::gangmargin::readTopology [file join $root design bgr.topology.tcl]]

proc fitWorst {corners} {
    set fit [::gangmargin::fitTc [list synthetic $corners] $::fitStart $::fitSettings]
    return [list [format %.1f [lindex [::gangmargin::worstTc [dict get $fit curves]] 0]] \
        [llength [::gangmargin::tcMisses $fit $::fitSettings]] [dict get $fit settled]]
}

puts "study: box TC"

test box-tc-hand {box TC of a parabola worked out by hand} -body {
    # VREF = 1.2 - 1e-6 (T - 40)^2: most 1.2 at 40 C, least 1.2 - 1e-6 x 85^2 = 1.192775 at 125 C,
    # VREF at 27 C = 1.2 - 1.69e-4 = 1.199831, so TC = 7.225e-3 / (1.199831 x 165) = 36.495 ppm/C
    set values [lmap temp $temps {expr {1.2 - 1e-6 * ($temp - 40.0) ** 2}}]
    format %.3f [dict get [::gangmargin::boxTc $temps $values] tc_ppm]
} -result 36.495

test box-tc-order {the spread is the same whether the most comes first or last} -body {
    list [format %.2f [dict get [::gangmargin::boxTc $temps [line 30]] tc_ppm]] \
        [format %.2f [dict get [::gangmargin::boxTc $temps [line -30]] tc_ppm]]
} -result {30.00 30.00}

test box-tc-short {a sweep that stopped at 100 C fails} -body {
    catch {::gangmargin::boxTc [lrange $temps 0 28] [lrange [line 10] 0 28]} message
    set message
} -match glob -result {*runs from -40.0 to 100.0 C*}

test box-tc-gap {a sweep with a missing point fails} -body {
    catch {::gangmargin::boxTc [lreplace $temps 10 10] [lreplace [line 10] 10 10]} message
    set message
} -match glob -result {*steps from 5.0 to 15.0 C*}

test box-tc-dead {a sweep whose VREF sits at 0 V fails} -body {
    catch {::gangmargin::boxTc $temps [lrepeat [llength $temps] 0.0]} message
    set message
} -match glob -result {*not on its operating state*}

test tc-sweep-garbled {a garbled line in the sweep file fails} -body {
    set folder [scratch tc-garbled]
    set lines [lmap temp $temps value [line 10] {string cat "$temp $value"}]
    lset lines 7 "-5.0 nan"
    writeText [file join $folder vref.txt] [join $lines \n]
    catch {::gangmargin::readTcSweep [file join $folder vref.txt]} message
    set message
} -match glob -result {*line 8 is not 2 numbers*}

test tc-sweep-missing {a missing sweep file fails} -body {
    catch {::gangmargin::readTcSweep [file join [scratch tc-missing] vref.txt]} message
    set message
} -match glob -result {*sweep output missing*}

puts "study: zero-TC fit on a synthetic core"

test fit-flat {the fitted point is flat within the 40 ppm/C limit: worst 39.5 ppm/C} -body {
    fitWorst {tt 40.0 10.0 hot 47.9 10.0}
} -result {39.5 0 1}

test fit-just-past {a core whose best is 40.5 ppm/C is a miss} -body {
    fitWorst {tt 40.0 10.0 hot 48.1 10.0}
} -result {40.5 2 1}

test fit-worst-corner {the fit takes the worst corner: 60 ppm/C, not 0 at one corner and 240 at the other} -body {
    # 10 (x - 40) = 30 (48 - x) at x = 46, where both corners read 60 ppm/C
    fitWorst {tt 40.0 10.0 hot 48.0 30.0}
} -result {60.0 2 1}

test fit-worst-corner-swapped {the same with the two corners' weights the other way round} -body {
    # 30 (x - 40) = 10 (48 - x) at x = 42
    fitWorst {tt 40.0 30.0 hot 48.0 10.0}
} -result {60.0 2 1}

test fit-window {counts that leave VREF outside the window are never chosen} -body {
    set model [dict create knobs {36 0.15 0.00833} base [dict create tt [dict create temps $temps values [line 0]]] \
        slopes [dict create tt [lrepeat [llength $temps] {0.05 0.0 0.0}]] names $fitNames]
    catch {::gangmargin::bestCounts $model $fitStart tt 1.5 0.02 {r2_span 2 r3b_low 60 r3b_high 70}} message
    set message
} -match glob -result {*no unit counts put VREF within 0.02 V of 1.5 V*}

puts "study: resistor chains"

test res-spice-chain {R2 of three units is a chain from VREF to C3 through two inner nets} -body {
    set text [::gangmargin::resArraySpice $topology {w 1e-6 l 10.4e-6} {R2 3} {B D2 VREF C3 B3 E12 VSS}]
    lrange [split $text \n] 1 end-1
} -result {{XR2_1 VREF R2_1 VSS rppd w=1u l=10.4u m=1 b=0} {XR2_2 R2_1 R2_2 VSS rppd w=1u l=10.4u m=1 b=0} {XR2_3 R2_2 C3 VSS rppd w=1u l=10.4u m=1 b=0}}

test res-spice-bad-count {a unit count of 0 fails} -body {
    catch {::gangmargin::resArraySpice $topology {w 1e-6 l 10.4e-6} {R2 0} {B D2 VREF C3 B3 E12 VSS}} message
    set message
} -match glob -result {*R2: unit count must be a whole number of 1 or more*}

# Core netlist text with res_array before or after the HBT array
proc swapNetlist {resFirst} {
    set core ".subckt bgr_core VDD VSS VREF\nx2 B D2 VREF C3 B3 E12 VSS res_array\nx1 A D2 E12 C3 B3 VSS hbt_array\n.ends"
    set hbt ".subckt hbt_array D1 D2 E12 C3 B3 VSS\nXQ1_1 D1 D1 E12 VSS npn13G2 Nx=1\n.ends"
    set res ".subckt res_array B D2 VREF C3 B3 E12 VSS\nXR1_1 B D2 VSS rppd w=1u l=10.4u m=1 b=0\n.ends"
    return [join [expr {$resFirst ? [list $core $res $hbt] : [list $core $hbt $res]}] \n\n]
}

test res-swap-before-hbt {the fit redraws res_array where the HBT array's subcircuit follows it, and keeps that one} -body {
    set counts {R1 2 R2 1 RC 1 R3A 1 R3B 1}
    set text [::gangmargin::withResistors $topology [swapNetlist 1] {w 1e-6 l 10.4e-6} $counts]
    set chain [::gangmargin::resArraySpice $topology {w 1e-6 l 10.4e-6} $counts {B D2 VREF C3 B3 E12 VSS}]
    list [regexp -all {(?n)^\.subckt } $text] [expr {[string first "XQ1_1 D1 D1 E12 VSS npn13G2 Nx=1\n.ends" $text] >= 0}] \
        [expr {[string first $chain $text] >= 0}] [regexp {XR1_1 B D2 VSS} $text]
} -result {3 1 1 0}

test res-swap-after-hbt {the fit redraws res_array where it is the last subcircuit} -body {
    set counts {R1 2 R2 1 RC 1 R3A 1 R3B 1}
    set text [::gangmargin::withResistors $topology [swapNetlist 0] {w 1e-6 l 10.4e-6} $counts]
    set chain [::gangmargin::resArraySpice $topology {w 1e-6 l 10.4e-6} $counts {B D2 VREF C3 B3 E12 VSS}]
    list [regexp -all {(?n)^\.subckt } $text] [expr {[string first "XQ1_1 D1 D1 E12 VSS npn13G2 Nx=1\n.ends" $text] >= 0}] \
        [string equal [string range $text end-[expr {[string length $chain] - 1}] end] $chain]
} -result {3 1 1}

test res-swap-missing {a netlist without res_array fails, naming it} -body {
    set text [string map {res_array other_array} [swapNetlist 1]]
    catch {::gangmargin::withResistors $topology $text {w 1e-6 l 10.4e-6} {R1 1 R2 1 RC 1 R3A 1 R3B 1}} message
    set message
} -result {the netlist holds no res_array subcircuit}

test res-spice-xschem {the fit's res_array text is what xschem netlists from the written schematic} -body {
    set folder [scratch res-spice-xschem]
    set counts {R1 4 R2 5 RC 3 R3A 2 R3B 7}
    set sizes "hbt_array {units 1}\nres_array {unit {w 1e-6 l 10.4e-6} [join [lmap {name count} $counts {string cat "$name {units $count}"}] { }]}\n"
    writeText [file join $folder sizes.tcl] $sizes
    file copy [file join $root xschem res_array.sym] $folder
    writeText [file join $folder res_array.sch] [::gangmargin::resArraySchematic $topology 1u 10.4u $counts sizes.tcl]
    lassign [netlist [file join $folder res_array.sch] $folder] status output
    set netlisted [readText [file join $folder res_array.spice]]
    regexp {(?n)^\.subckt res_array[^\n]*\n(?:\*[^\n]*\n)?((?:[^\n]*\n)*?)\.ends} $netlisted -> body
    set written [::gangmargin::resArraySpice $topology {w 1e-6 l 10.4e-6} $counts {B D2 VREF C3 B3 E12 VSS}]
    expr {[string trim $body] eq [join [lrange [split $written \n] 1 end-1] \n]}
} -result 1

# Every rppd device of a core netlist against the chains of unit resistors that the sizes give
proc chainProblems {text sizes} {
    set unit [dict get $sizes res_array unit]

    # Read the resistor units of the res_array subcircuit and of the core itself
    set units {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} {
            set inside [expr {[string tolower $cell] in {res_array bgr_core}}]
        }
        if {$inside && [regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+rppd\s+(.*)$} $line -> name plus minus parameters]} {
            regexp {w=(\S+)} $parameters -> width
            regexp {l=(\S+)} $parameters -> length
            lappend units [dict create name $name plus $plus minus $minus w [::gangmargin::spiceNumber $width] l [::gangmargin::spiceNumber $length]]
        }
    }

    # Follow each chain from its first net to its last
    set problems {}
    set counted 0
    foreach {name ends} [::gangmargin::resistorEnds $::topology] {
        lassign $ends first last
        set chain [lmap entry $units {expr {[string match -nocase "${name}_*" [dict get $entry name]] ? $entry : [continue]}}]
        incr counted [llength $chain]
        if {[llength $chain] != [dict get $sizes res_array $name units]} {
            lappend problems "$name has [llength $chain] units"
        }
        set net $first
        foreach entry $chain {
            if {abs([dict get $entry w] - [dict get $unit w]) > 1e-12 || abs([dict get $entry l] - [dict get $unit l]) > 1e-12} {
                lappend problems "[dict get $entry name] is not the unit"
            }
            if {[dict get $entry plus] ne $net} {
                lappend problems "[dict get $entry name] starts on [dict get $entry plus], not $net"
            }
            set net [dict get $entry minus]
        }
        if {$net ne $last} {
            lappend problems "$name ends on $net, not $last"
        }
    }
    if {$counted != [llength $units]} {
        lappend problems "[expr {[llength $units] - $counted}] rppd devices outside the chains"
    }
    return $problems
}

test core-resistor-units {every resistor of the core schematic is a series chain of the layout's rppd unit} -body {
    set folder [scratch core-resistor-units]
    lassign [netlist [file join $root xschem bgr_core.sch] $folder] status output
    chainProblems [readText [file join $folder bgr_core.spice]] [::gangmargin::readDictFile [file join $root design sizes.tcl]]
} -result {}

test core-resistor-units-planted {a unit of R2 drawn longer than the unit is caught} -body {
    set folder [scratch core-resistor-planted]
    foreach file {bgr_core.sch bgr_core.sym hbt_array.sch hbt_array.sym res_array.sym} {
        file copy [file join $root xschem $file] $folder
    }
    set schematic [readText [file join $root xschem res_array.sch]]
    regsub {name=R2_1 w=(\S+) l=(\S+) } $schematic {name=R2_1 w=\1 l=20.8e-6 } schematic
    writeText [file join $folder res_array.sch] $schematic
    lassign [netlist [file join $folder bgr_core.sch] $folder] status output
    chainProblems [readText [file join $folder bgr_core.spice]] [::gangmargin::readDictFile [file join $root design sizes.tcl]]
} -result {{R2_1 is not the unit}}

puts "study: mismatch budget and lift options"

set studyPoint [dict create current 5.106e-6 r1 10.8e3 r2 75e3 rc 70015.0 multiplier 1.15 \
    vt [::gangmargin::thermalVoltage 27] ratio 8]

test lift-separate-study {the separate lift's slopes by formula are within 5 % of the lift study's 3.15 V and -2.73 V} -body {
    set slopes [::gangmargin::liftSlopes separate $studyPoint]
    list [expr {abs([dict get $slopes mirror] / 3.15 - 1) < 0.05}] [expr {abs([dict get $slopes resistor] / -2.73 - 1) < 0.05}] \
        [format %.3f [dict get $slopes mirror]] [format %.3f [dict get $slopes resistor]]
} -result {1 1 3.080 -2.675}

test lift-common-study {the common lift's mirror slope is within 5 % of the lift study's 0.412 V, with no resistor term} -body {
    set slopes [::gangmargin::liftSlopes common $studyPoint]
    list [expr {abs([dict get $slopes mirror] / 0.412 - 1) < 0.05}] [dict get $slopes resistor]
} -result {1 0.0}

test lift-unknown {an unknown lift fails} -body {
    catch {::gangmargin::liftSlopes split $studyPoint} message
    set message
} -match glob -result {*unknown lift 'split'*}

test budget-largest {the largest term is picked with two terms in both orders} -body {
    list [dict get [::gangmargin::budgetTotal {pair 2e-3 hbt 5e-3}] largest] \
        [dict get [::gangmargin::budgetTotal {hbt 5e-3 pair 2e-3}] largest] \
        [format %.4f [dict get [::gangmargin::budgetTotal {hbt 3e-3 pair 4e-3}] sigma]]
} -result {hbt hbt 0.0050}

test budget-hbt-hand {the HBT term at one unit, worked out by hand} -body {
    # VT = 25.865 mV, gain (I R2 + m VT)/(I R1) = (0.38295 + 0.029744)/0.055145 = 7.4839,
    # Q1 against Q2: 25.865 mV x 0.1 x sqrt(1.125) x 7.4839 = 20.531 mV, Q3: 1.15 x 2.5865 = 2.9745 mV,
    # so the term is sqrt(20.531^2 + 2.9745^2) = 20.745 mV
    set point [dict merge $studyPoint {lift common vbe3 0.7}]
    set sigmas {hbt_unit 0.1 units 1 mirror 0 pair_vt 0 load_vt 0 load_ratio 0 resistor_unit 0
        counts {ptat 1 output 7 upper 1 lower 1 lift 1}}
    format %.2f [expr {1e3 * [dict get [::gangmargin::budgetTerms $point $sigmas] hbt]}]
} -result 20.75

test budget-separate-larger {the separate lift's mirror term is the larger, with the same device sigma} -body {
    set sigmas {hbt_unit 0.1 units 1 mirror 0.003 pair_vt 0 load_vt 0 load_ratio 0 resistor_unit 0.003
        counts {ptat 4 output 28 upper 18 lower 120 lift 16}}
    set common [::gangmargin::budgetTerms [dict merge $studyPoint {lift common vbe3 0.7}] $sigmas]
    set separate [::gangmargin::budgetTerms [dict merge $studyPoint {lift separate vbe3 0.7}] $sigmas]
    list [expr {[dict get $separate mirror] > 5 * [dict get $common mirror]}] [expr {[dict get $separate resistor] > [dict get $common resistor]}]
} -result {1 1}

# Budget candidates from units, sigma in mV and area in um2
proc candidates {rows} {
    return [lmap {units sigma area} $rows {dict create units $units sigma [expr {$sigma * 1e-3}] area [expr {$area * 1e-12}]}]
}

test budget-decision-both {with candidates meeting both targets, the least area of them is chosen, in both orders} -body {
    set rows {10 8.0 30000 20 5.9 39000 30 5.5 39500}
    list [dict get [::gangmargin::budgetDecision [candidates $rows] 6e-3 40000e-12] chosen units] \
        [dict get [::gangmargin::budgetDecision [lreverse [candidates $rows]] 6e-3 40000e-12] chosen units] \
        [dict get [::gangmargin::budgetDecision [candidates $rows] 6e-3 40000e-12] gave_up]
} -result {20 20 none}

test budget-decision-sigma {with nothing meeting both, the area is kept and the least sigma inside it chosen} -body {
    set rows {10 8.0 30000 20 6.5 39000 30 5.5 45000}
    list [dict get [::gangmargin::budgetDecision [candidates $rows] 6e-3 40000e-12] chosen units] \
        [dict get [::gangmargin::budgetDecision [lreverse [candidates $rows]] 6e-3 40000e-12] chosen units] \
        [dict get [::gangmargin::budgetDecision [candidates $rows] 6e-3 40000e-12] gave_up]
} -result {20 20 sigma}

test budget-decision-edge {a candidate just past the sigma target does not count as meeting it} -body {
    set rows {20 6.001 39000 30 5.999 40001}
    dict get [::gangmargin::budgetDecision [candidates $rows] 6e-3 40000e-12] gave_up
} -result sigma

test budget-decision-empty {no candidates fail} -body {
    catch {::gangmargin::budgetDecision {} 6e-3 40000e-12} message
    set message
} -result {no candidate for the mismatch budget}

test hbt-plan-area {the budget's hbt_array area is the generator's planned outline at 1, 12 and 25 units} -body {
    lmap units {1 12 25} {
        set plan [::gangmargin::hbtPlan hbt_array $units]
        expr {abs([dict get $plan area_um2] - 1e12 * [::gangmargin::hbtArea $units [expr {10 * $units}]]) < 0.05}
    }
} -result {1 1 1}

test hbt-plan-centred {the planned centroids at 12 units sit on the centre} -body {
    set plan [::gangmargin::hbtPlan hbt_array 12]
    lmap key {q1_offset_x_um q1_offset_y_um q2_offset_x_um q2_offset_y_um q3_offset_x_um q3_offset_y_um} {dict get $plan $key}
} -result {0.000 0.000 0.000 0.000 0.000 0.000}

test hbt-plan-bad {a unit count of 0 fails} -body {
    catch {::gangmargin::hbtPlan hbt_array 0} message
    string match {*plan_units must be a unit count of 1 or more*} $message
} -result 1

test kit-mismatch {the kit's mismatch constants read as the library gives them} -body {
    set constants [::gangmargin::kitMismatch]
    list [expr {[dict get $constants sg13_hv_nmos avt] == 7e-9}] [expr {[dict get $constants sg13_hv_pmos abeta] == 4e-9}] \
        [dict get $constants npn13G2 area]
} -result {1 1 0.1}

test mismatch-values-garbled {a values file without the sigma row fails} -body {
    set path [file join [scratch mismatch-garbled] values.csv]
    writeText $path "row,where,value,unit,netlist\nvref,tt,1.2,V,schematic\n"
    catch {::gangmargin::readMismatchSigma $path} message
    set message
} -match glob -result {*no sigma_vref row*}

test mismatch-values-read {the sigma row of a values file is read with its sample count} -body {
    set path [file join [scratch mismatch-read] values.csv]
    writeText $path "row,where,value,unit,netlist\nsigma_vref,\"tt, sigma of 40 samples\",0.0071,V,schematic\n"
    set found [::gangmargin::readMismatchSigma $path]
    list [dict get $found sigma] [dict get $found count]
} -result {0.0071 40}

cleanupTests
