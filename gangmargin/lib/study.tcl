# Sizing study report

namespace eval ::gangmargin {
    # Words of the repair options, in the table's order
    variable optionWords {
        none {No repair} {Plain NMOS pair, no lift}
        longer_l {Longer L on <inputs>} {Pair at the longest length of the specification, same W/L, no lift}
        wider_tail {Wider <tail>} {Tail pair <tails> four times wider at the same current, no lift}
        separate_lift {Separate lift <lift>A and <lift>B} {One resistor of twice <lift> under each HBT}
        common_lift {Common lift <lift>} {One resistor <lift> from the joined emitters to <ground>}
        cascoded_output {Cascoded output mirror} {Cascodes only, no lift}
    }
}

# Folder of the layout generators, found from this file so that any working folder will do
set ::gangmargin::layoutFolder [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] layout]

proc ::gangmargin::mv {volts} {
    return [format %.2f [expr {1e3 * $volts}]]
}

proc ::gangmargin::um2 {squareMetres} {
    return [format %.0f [expr {1e12 * $squareMetres}]]
}

# Sigma of VREF and the sample count from the values.csv of a signoff mismatch run of the op bench
proc ::gangmargin::readMismatchSigma {path} {
    set found {}
    foreach entry [readSignoffValues $path] {
        if {[dict get $entry row] eq "sigma_vref" && [regexp {sigma of (\d+) samples} [dict get $entry where] -> count]} {
            if {!([dict get $entry value] > 0)} {
                error "$path: sigma_vref value '[dict get $entry value]' is not a number above 0"
            }
            set found [dict create sigma [dict get $entry value] count $count where [dict get $entry where] \
                netlist [dict get $entry netlist]]
        }
    }
    if {![llength $found]} {
        error "$path: no sigma_vref row"
    }
    return $found
}

# Grid, outline and centroid offsets of the HBT array for a unit count, from the layout generator's plan
proc ::gangmargin::hbtPlan {cell units} {
    set generator [file join $::gangmargin::layoutFolder $cell.py]
    set kit [kitPath]
    if {[catch {exec env KLAYOUT_PATH=[file join $kit libs.tech klayout] klayout -zz -r $generator -rd plan_units=$units 2>@1} output]} {
        error "$cell plan for $units units failed: $output"
    }
    set plan {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set plan $name $value
        }
    }
    foreach key {rows columns dummies width_um height_um area_um2 aspect q1_offset_x_um q1_offset_y_um
            q2_offset_x_um q2_offset_y_um q3_offset_x_um q3_offset_y_um} {
        if {![dict exists $plan $key] || [decimal [dict get $plan $key]] eq ""} {
            error "$cell plan for $units units gave no number for $key: $output"
        }
    }
    return $plan
}

# Names that the study's words take from the topology and the specification
proc ::gangmargin::studyNames {topology spec} {
    set pair [bandgapRole $topology pair]
    lassign [bandgapRole $topology multiplier] upper lower
    set others [lmap name [dict get $topology arrays hbt members] {expr {$name in $pair ? [continue] : $name}}]
    set inputs [groupMembers $topology [dict get $topology bandgap group_input]]
    set tails [groupMembers $topology [dict get $topology bandgap group_tail]]
    set tail [lindex [lmap name $tails {expr {[dict get $topology devices $name d] ne [dict get $topology devices $name g] ? $name : [continue]}}] 0]
    set tails [concat [list $tail] [lmap name $tails {expr {$name eq $tail ? [continue] : $name}}]]
    set capacitor [expr {[dict exists $spec compensation] ? [dict get $spec compensation capacitor] : "the compensation capacitor"}]
    return [list <cell> [dict get $topology cell] <hbt_cell> [dict get $topology arrays hbt cell] \
        <q1> [lindex $pair 0] <q2> [lindex $pair 1] <q3> [lindex $others 0] \
        <ptat> [bandgapRole $topology ptat] <output> [bandgapRole $topology output] <upper> $upper <lower> $lower \
        <lift> [bandgapRole $topology lift] <capacitor> $capacitor <loop> [loopNet $topology] \
        <inputs> [join $inputs { and }] <tail> $tail <tails> [join $tails { and }] \
        <ground> [portNet $topology ground] <ratio> [dict get $spec hbt ratio]]
}

# Write doc-ready sizing.md beside the run
proc ::gangmargin::writeSizingReport {outDir spec topology study} {
    set lines [list "# Sizing study of <cell>" ""]
    lappend lines "Written by gangmargin size from [dict get $spec source]. Run: [dict get $study run]." ""
    set sizes [dict get $study sizes]
    lappend lines "The sized core carries [dict get $sizes hbt units] : [expr {[dict get $spec hbt ratio] * [dict get $sizes hbt units]}] : [dict get $sizes hbt units] HBT units and the common lift <lift> of [dict get $sizes resistors [bandgapRole $topology lift] units] units, with <output>, <upper> and <lower> fitted for the least worst box TC. At [dict get $spec sizing_corner] VREF is [format %.4f [dict get $study vref]] V." ""
    lappend lines {*}[repairSection $spec $study]
    lappend lines {*}[budgetSection $spec $topology $study]
    lappend lines {*}[fitSection $spec $topology $study]
    lappend lines {*}[loopSection $spec $study]
    lappend lines {*}[sizedMarginSection $spec $study]
    set path [file join $outDir sizing.md]
    writeFile $path [string map [studyNames $topology $spec] "[join $lines \n]\n"]
    return $path
}

# Repair options of the amplifier tail, and the two lifts side by side
proc ::gangmargin::repairSection {spec study} {
    variable optionWords
    set choice [dict get $study budget chosen]
    set point [dict get $study point]
    set lines {}

    # Repair options
    set crossing [dict get $study crossing]
    lappend lines "## Repair of the amplifier tail" ""
    lappend lines "Each option is drawn into the sized core and its tail margin is worked out by the hand model (VDS - VDSAT of <tail>, with the body effect of the pair) at every corner of the run. The area is the change of the layout estimate against no repair, and the sigma is the budget's VREF sigma for that option at [dict get $choice units] HBT units." ""
    lappend lines "| Option | Drawn as | Tail margin at $crossing (mV) | Least tail margin (mV) | Corner | Area (um2) | VREF sigma (mV) |"
    lappend lines "|---|---|---|---|---|---|---|"
    set rows [dict create]
    foreach row [dict get $study options] {
        dict set rows [dict get $row option] $row
    }
    foreach {option title words} $optionWords {
        set row [dict get $rows $option]
        lappend lines "| $title | $words | [format %.1f [dict get $row crossing]] | [format %.1f [dict get $row least]] | [dict get $row least_corner] | [um2 [dict get $row area]] | [mv [dict get $row sigma]] |"
    }
    lappend lines ""
    set margin [expr {1e3 * [dict get $spec margin]}]
    set passing [lmap row [dict get $study options] {expr {[dict get $row least] >= $margin ? [dict get $row option] : [continue]}}]
    set titles {}
    foreach {key title words} $optionWords {
        dict set titles $key $title
    }
    set best [leastBy [lmap row [dict get $study options] {expr {[dict get $row option] in $passing ? $row : [continue]}}] sigma area]
    if {[llength $passing]} {
        lappend lines "The options with a least tail margin of at least [format %g $margin] mV repair the tail: [join [lmap option $passing {dict get $titles $option}] {, }]. Of those, the option \"[dict get $titles [dict get $best option]]\" has the least VREF sigma, so the schematic carries it. The cascodes stay as well, for the output impedance and PSRR that they give, not for the tail." ""
    } else {
        lappend lines "No option leaves the tail [format %g $margin] mV at every corner of the run." ""
    }

    # Lift slopes side by side
    set separate [liftSlopes separate [dict replace $point rc [expr {2 * [dict get $point rc]}]]]
    set common [liftSlopes common $point]
    set mirrorSigma [expr {sqrt(2.0) * [dict get $study sigmas mirror]}]
    set unitSigma [dict get $study unit_sigma sigma]
    set liftSigma [expr {$unitSigma / sqrt(2.0 * [dict get $study sigmas counts lift]) * sqrt(2.0)}]
    lappend lines "The two lifts differ in their offset terms. With d the split of the A and B branch currents and dR/R that of <lift>A against <lift>B, the loop equation gives dVREF = (I <output> + m VT) dI/I, with dI/I = (1/ln <ratio> + 1/2 + <lift>/<ptat>) d - (<lift>/<ptat>) dR/R for the separate lift and (1/ln <ratio> + 1/2) d for the common one. At the sized point (I = [format %.3f [expr {1e6 * [dict get $point current]}]] uA, <ptat> = [format %.2f [expr {1e-3 * [dict get $point r1]}]] kohm, <output> = [format %.2f [expr {1e-3 * [dict get $point r2]}]] kohm, m = [format %.4f [dict get $point multiplier]], common <lift> = [format %.2f [expr {1e-3 * [dict get $point rc]}]] kohm):" ""
    lappend lines "| Term | Separate lift | Common lift | Sigma of the split | Separate (mV) | Common (mV) |"
    lappend lines "|---|---|---|---|---|---|"
    lappend lines "| Mirror, dVREF/dd (V) | [format %.3f [dict get $separate mirror]] | [format %.3f [dict get $common mirror]] | [format %.3f [expr {100 * $mirrorSigma}]] % | [mv [expr {abs([dict get $separate mirror]) * $mirrorSigma}]] | [mv [expr {abs([dict get $common mirror]) * $mirrorSigma}]] |"
    lappend lines "| Lift resistor, dVREF/d(dR/R) (V) | [format %.3f [dict get $separate resistor]] | none | [format %.3f [expr {100 * $liftSigma}]] % | [mv [expr {abs([dict get $separate resistor]) * $liftSigma}]] | 0 |"
    lappend lines ""
    return $lines
}

# Mismatch budget term by term, the unit count and areas, the array's plan and the mismatch run
proc ::gangmargin::budgetSection {spec topology study} {
    set budget [dict get $study budget]
    set choice [dict get $budget chosen]
    set sizes [dict get $study sizes]
    set unitSigma [dict get $study unit_sigma sigma]
    set lines [list "## Mismatch budget" ""]
    lappend lines "The budget takes the kit's mismatch constants (per-instance npn13G2 area sigma [format %.3f [dict get $study sigmas hbt_unit]], MOS threshold and current-factor coefficients from the thick-oxide mismatch library) and gm/ID from the EKV interpolation at each group's inversion level. One rppd unit has a relative sigma of [format %.3f [expr {100 * $unitSigma}]] %, from [dict get $study unit_sigma count] units in one run with the kit's mismatch models." ""
    lappend lines "| Term | Formula | Sigma of VREF (mV) |"
    lappend lines "|---|---|---|"
    set formulas {
        hbt {VT sigma_area sqrt(1/n + 1/<ratio>n) (I <output> + m VT)/(I <ptat>), with m VT sigma_area / sqrt(n) of <q3>}
        pair {sqrt(2) (sigma_VT,in (+) gm_load/gm_in sigma_VT,load) (I <output> + m VT)/(I <ptat>)}
        mirror {(I <output> + m VT) sigma_I sqrt(1/ln^2 <ratio> + (1 + 1/ln <ratio>)^2 + 1)}
        resistor {I <output> sigma(<output>/<ptat>) (+) (m - 1) VBE3 sigma(<upper>/<lower>)}
    }
    dict for {name value} [dict get $study terms] {
        lappend lines "| $name | [dict get $formulas $name] | [mv $value] |"
    }
    set total [budgetTotal [dict get $study terms]]
    lappend lines "| total | root sum of squares | [mv [dict get $total sigma]] |" ""

    set gmIds [dict get $study sigmas gm_id]
    lappend lines "gm/ID of the budget against the simulated operating point at [dict get $spec sizing_corner]:" ""
    lappend lines "| Group | Hand gm/ID (1/V) | Simulated gm/ID (1/V) | Ratio |"
    lappend lines "|---|---|---|---|"
    dict for {group value} $gmIds {
        set simulated [dict get $study gm_id $group]
        lappend lines "| $group | [format %.2f $value] | [format %.2f $simulated] | [format %.3f [expr {$value / $simulated}]] |"
    }
    lappend lines ""

    # Unit count and areas
    set sigmaLimit [mv [dict get $spec sigma_vref]]
    lappend lines "### Unit count and device areas" ""
    lappend lines "The budget weighs every HBT unit count of the specification against every area scale of the pair, load and mirror groups (W and L both times the scale). The area is a layout estimate: the <hbt_cell> outline of the generator's grid rule, MOS gate area times [dict get $::gangmargin::areaEstimate mos_factor], rppd units at their pitch with heads, the MIM plate at the largest <capacitor> candidate (<capacitor> is sized after the budget), [um2 [dict get $::gangmargin::areaEstimate distributor]] um2 for the distributor, and [dict get $::gangmargin::areaEstimate routing] times the sum for routing. The table gives the least-area scales at each unit count that meet $sigmaLimit mV, or the least sigma where none does." ""
    lappend lines "| HBT units | Scales | VREF sigma (mV) | Largest term | <hbt_cell> (um2) | Block estimate (um2) |"
    lappend lines "|---|---|---|---|---|---|"
    foreach units [lsort -integer -unique [lmap candidate [dict get $budget candidates] {dict get $candidate units}]] {
        set matching [lmap candidate [dict get $budget candidates] {expr {[dict get $candidate units] == $units ? $candidate : [continue]}}]
        set meeting [lmap candidate $matching {expr {[dict get $candidate sigma] <= [dict get $spec sigma_vref] ? $candidate : [continue]}}]
        set best [expr {[llength $meeting] ? [leastBy $meeting area sigma] : [leastBy $matching sigma area]}]
        lappend lines "| $units | [scaleWords [dict get $best scales]] | [mv [dict get $best sigma]] | [dict get $best largest] | [um2 [dict get $best parts hbt]] | [um2 [dict get $best area]] |"
    }
    lappend lines ""
    set gaveUp [dict get $budget gave_up]
    set words [dict create \
        none "It meets both the $sigmaLimit mV sigma target and the [format %.0f [dict get $spec area_um2]] um2 area target, so neither is given up." \
        sigma "No candidate meets both targets, so the sigma target is given up and the area kept, because a trim can take out an offset later but not area. Inside [format %.0f [dict get $spec area_um2]] um2 the least sigma is [mv [dict get $choice sigma]] mV." \
        both "No candidate fits [format %.0f [dict get $spec area_um2]] um2, so both targets are given up, with the least area."]
    lappend lines "Chosen: [dict get $choice units] units with [scaleWords [dict get $choice scales]], [mv [dict get $choice sigma]] mV and [um2 [dict get $choice area]] um2 by the estimate. [dict get $words $gaveUp]" ""

    # Array at the chosen count
    set units [dict get $sizes hbt units]
    set plan [hbtPlan [dict get $topology arrays hbt cell] $units]
    lappend lines "### <hbt_cell> at $units units" ""
    lappend lines "The layout generator's plan of the array at the chosen count (`klayout -zz -r layout/<hbt_cell>.py -rd plan_units=$units`), with the dummy ring and the guard ring in the outline:" ""
    lappend lines "| Grid | Dummies | Width (um) | Height (um) | Area (um2) | Aspect | <q1> offset x, y (um) | <q2> offset x, y (um) | <q3> offset x, y (um) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    lappend lines "| [dict get $plan rows] x [dict get $plan columns] | [dict get $plan dummies] | [dict get $plan width_um] | [dict get $plan height_um] | [dict get $plan area_um2] | [dict get $plan aspect] | [dict get $plan q1_offset_x_um], [dict get $plan q1_offset_y_um] | [dict get $plan q2_offset_x_um], [dict get $plan q2_offset_y_um] | [dict get $plan q3_offset_x_um], [dict get $plan q3_offset_y_um] |"
    lappend lines ""

    # Budget against the mismatch run
    lappend lines "### Budget against a mismatch run" ""
    if {[dict get $study samples] ne ""} {
        set measured [readMismatchSigma [dict get $study samples]]
        lappend lines "The run `signoff sim signoff/bgr.toml op --schematic --corner tt` on the [dict get $measured netlist] of this core gave a VREF sigma of [mv [dict get $measured sigma]] mV over [dict get $measured count] samples, against [mv [dict get $total sigma]] mV from the budget, a ratio of [format %.2f [expr {[dict get $total sigma] / [dict get $measured sigma]}]]. A 40-sample sigma is itself uncertain by about 11 %." ""
    } else {
        lappend lines "This run was not given the values of a mismatch run (option -samples), so the budget stands alone here." ""
    }
    return $lines
}

# Zero-TC fit, pass by pass, with the nine HBT and resistor corner pairs
proc ::gangmargin::fitSection {spec topology study} {
    set lines {}
    set fit [dict get $study fit]
    set names [fitNames $topology]
    if {[llength $fit]} {
        lappend lines "## Zero-TC fit" ""
        lappend lines "<output>, <upper> and <lower> are fitted on the core netlist whose resistors are series chains of the rppd unit, from temperature sweeps of -40 to 125 C in 5 C steps at the signoff corners. Each pass steps <output>, <upper> and <lower> once, fits VREF at every point as linear in <output>, <upper>/<lower> and 1/<lower>, and takes the counts with the least worst box TC that keep VREF at [dict get $spec sizing_corner] within the window of the target; the choice is then simulated." ""
        lappend lines "| Pass | <output>, <upper>, <lower> | Worst TC simulated (ppm/C) | Chosen | Worst TC predicted (ppm/C) | Worst TC of the choice, simulated (ppm/C) |"
        lappend lines "|---|---|---|---|---|---|"
        set pass 0
        foreach entry [dict get $fit passes] {
            incr pass
            set simulated [expr {[dict exists $entry simulated] ? [format %.2f [lindex [dict get $entry simulated] 0]] : "same counts"}]
            lappend lines "| $pass | [countWords [dict get $entry counts] $names] | [format %.2f [lindex [dict get $entry worst] 0]] | [countWords [dict get $entry chosen] $names] | [format %.2f [dict get $entry predicted worst]] | $simulated |"
        }
        lappend lines ""
        lappend lines "Fitted: [countWords [dict get $fit counts] $names] units[expr {[dict get $fit settled] ? "" : ", after the last allowed pass (the fit had not settled)"}]." ""
        lappend lines "| Corner | VREF at 27 C (V) | Least (V) | Most (V) | Box TC (ppm/C) |"
        lappend lines "|---|---|---|---|---|"
        dict for {corner figures} [dict get $fit curves] {
            lappend lines "| $corner | [format %.4f [dict get $figures vref27]] | [format %.4f [dict get $figures min]] | [format %.4f [dict get $figures max]] | [format %.1f [dict get $figures tc_ppm]] |"
        }
        lappend lines ""
        lappend lines "### HBT and resistor corner pairs" ""
        lappend lines "At tt MOS, 3.3 V, with the fitted counts. A pair over [dict get $spec tc_fit limit] ppm/C stands as a study:crossings row on signoff/pending." ""
        lappend lines "| HBT | RES | VREF at 27 C (V) | Box TC (ppm/C) | Over the limit |"
        lappend lines "|---|---|---|---|---|"
        dict for {corner figures} [dict get $fit crossings] {
            lassign [split $corner _] -> hbt res
            set over [expr {[dict get $figures tc_ppm] > [dict get $spec tc_fit limit] ? "yes" : "no"}]
            lappend lines "| $hbt | $res | [format %.4f [dict get $figures vref27]] | [format %.1f [dict get $figures tc_ppm]] | $over |"
        }
        lappend lines ""
        if {[llength [dict get $fit misses]]} {
            lappend lines "Unmet by the fit: [join [dict get $fit misses] {; }]." ""
        }
    }
    return $lines
}

# Phase margin of every capacitor side at every corner, and the choice
#   hand: the sentence that gives the hand UGF, the bandgap's unless given
proc ::gangmargin::loopSection {spec study {hand ""}} {
    set lines {}
    set compensation [dict get $study compensation]
    if {$hand eq ""} {
        set hand "The hand UGF is gm of the input times gm of the mirror times <ptat> over 2 pi times the capacitance on <loop>."
    }
    if {[llength $compensation]} {
        set choice [dict get $compensation choice]
        lappend lines "## Loop stability" ""
        lappend lines "The loop is broken at <loop> by a Tian probe at each signoff corner, for each square <capacitor> side of the specification. <capacitor> takes the least side whose worst phase margin is at least [format %g [dict get $choice target]] degrees, the 45 degrees of the rule plus the guard. $hand" ""
        set corners {}
        foreach row [dict get $compensation rows] {
            if {[dict get $row corner] ni $corners} {
                lappend corners [dict get $row corner]
            }
        }
        lappend lines "| <capacitor> (um) | [join $corners { | }] | Worst |"
        lappend lines "|---[string repeat {|---} [llength $corners]]|---|"
        foreach entry [dict get $choice summary] {
            set cells {}
            foreach corner $corners {
                foreach row [dict get $compensation rows] {
                    if {[dict get $row side] == [dict get $entry side] && [dict get $row corner] eq $corner} {
                        lappend cells [format %.2f [dict get $row pm]]
                    }
                }
            }
            lappend lines "| [format %g [dict get $entry side]] | [join $cells { | }] | [format %.2f [dict get $entry pm]] |"
        }
        lappend lines ""
        foreach row [dict get $compensation rows] {
            if {[dict get $row side] == [dict get $choice side] && [dict get $row corner] eq [dict get $spec sizing_corner]} {
                lappend lines "Chosen: <capacitor> of [format %g [dict get $choice side]] um, worst phase margin [format %.2f [dict get $choice pm]] degrees at [dict get $choice corner]. At [dict get $spec sizing_corner] the UGF is [format %.1f [expr {[dict get $row ugf] / 1e3}]] kHz against [format %.1f [expr {[dict get $row hand] / 1e3}]] kHz by hand." ""
            }
        }
    }
    return $lines
}

# Least margin of the sized core at the signoff corners and over the run
proc ::gangmargin::sizedMarginSection {spec study} {
    set fit [dict get $study fit]
    set lines [list "## Margins of the sized core" ""]
    lappend lines "Least VDS - VDSAT of every MOS device outside the start-up switches, from the op runs of this sizing run." ""
    lappend lines "| Corner | Least margin (mV) | Device |"
    lappend lines "|---|---|---|"
    set overall {}
    foreach result [dict get $study measured results] {
        set worst [worstMargin [dict get $result records]]
        if {[dict get $result corner] in [concat [expr {[llength $fit] ? [dict get $spec tc_fit corners] : {}}] [list [dict get $spec sizing_corner]]]} {
            lappend lines "| [dict get $result corner] | [format %.2f [dict get $worst margin]] | [recordName $worst] |"
        }
        if {![llength $overall] || [dict get $worst margin] < [dict get $overall margin]} {
            set overall $worst
        }
    }
    lappend lines "" "Over all [llength [dict get $study measured results]] corners of the run the least is [format %.2f [dict get $overall margin]] mV, in [recordName $overall] at [dict get $overall corner]." ""
    return $lines
}

proc ::gangmargin::scaleWords {scales} {
    if {![dict size $scales]} {
        return "no scaling"
    }
    return [join [lmap {group scale} $scales {string cat "$group x$scale"}] {, }]
}

proc ::gangmargin::countWords {counts names} {
    return [join [lmap key {output upper lower} {dict get $counts [dict get $names $key]}] {, }]
}
