# Mismatch budget of VREF and the lift options

namespace eval ::gangmargin {}

# Mismatch constants of the kit: Pelgrom coefficients of the thick-oxide MOS devices (V um and a
# fraction times um) and the area sigma of one npn13G2 instance
proc ::gangmargin::kitMismatch {} {
    set models [file join [kitPath] libs.tech ngspice models]
    set constants {}

    # Read the MOS coefficients
    set path [file join $models sg13g2_moshv_mismatch.lib]
    if {![file readable $path]} {
        error "$path: the kit's MOS mismatch parameters are missing"
    }
    set text [readFile $path]
    foreach {model key} {sg13_hv_nmos nmos sg13_hv_pmos pmos} {
        set prefix sg13g2_hv_$key
        foreach {parameter name} {delvto_mm avt factuo_mm abeta} {
            if {![regexp -line "^\\.param\\s+${prefix}_$parameter\\s*=\\s*(\\S+)" $text -> value] || [decimal $value] eq ""} {
                error "$path: no number for ${prefix}_$parameter"
            }
            dict set constants $model $name [expr {[decimal $value] * 1e-6}]
        }
    }

    # Read the HBT area sigma
    set path [file join $models sg13g2_hbt_mod_mismatch.lib]
    if {![file readable $path]} {
        error "$path: the kit's HBT mismatch parameters are missing"
    }
    if {![regexp {qarea='agauss\(1,\s*([0-9.eE+-]+)\s*,} [readFile $path] -> sigma] || [decimal $sigma] eq ""} {
        error "$path: no area sigma in the npn13G2 subcircuit"
    }
    dict set constants npn13G2 area [decimal $sigma]
    return $constants
}

# Relative current sigma of one MOS device: threshold through gm/ID, and the current factor
proc ::gangmargin::currentSigma {constants model size gmId} {
    set area [expr {[dict get $size w] * [dict get $size l]}]
    set vt [expr {[dict get $constants $model avt] / sqrt($area)}]
    set beta [expr {[dict get $constants $model abeta] / sqrt($area)}]
    return [expr {sqrt(($gmId * $vt) ** 2 + $beta ** 2)}]
}

# Threshold-referred sigma of one MOS device: threshold, and the current factor through ID/gm
proc ::gangmargin::voltageSigma {constants model size gmId} {
    return [expr {[currentSigma $constants $model $size $gmId] / $gmId}]
}

# gm/ID of the EKV interpolation at an inversion coefficient
proc ::gangmargin::handGmId {ic n ut} {
    set root [expr {sqrt($ic)}]
    return [expr {(1.0 - exp(-$root)) / ($root * $n * $ut)}]
}

# Slopes of VREF against the mirror split d = (IA - IB)/I and against a lift resistor mismatch dR/R,
# from the loop equation with dVREF = (I R2 + m VT) dI/I
#   kind: separate (RCA, RCB of rc each) or common (one resistor from the joined emitters)
proc ::gangmargin::liftSlopes {kind point} {
    dict with point {}
    set gain [expr {$current * $r2 + $multiplier * $vt}]
    set log [expr {log($ratio)}]
    switch -- $kind {
        separate {
            return [dict create mirror [expr {$gain * (1.0 / $log + 0.5 + $rc / $r1)}] resistor [expr {-$gain * $rc / $r1}]]
        }
        common {
            return [dict create mirror [expr {$gain * (1.0 / $log + 0.5)}] resistor 0.0]
        }
        default {
            error "unknown lift '$kind', expected separate or common"
        }
    }
}

# Terms of the VREF sigma, in volts, from the operating point and the device sigmas
#   point: current, r1, r2, multiplier, vbe3, vt, ratio, rc, lift (separate or common)
#   sigmas: hbt_unit, units, mirror, pair_vt, load_vt, load_ratio (gm of the load over gm of the input),
#   resistor_unit, counts (by role: ptat, output, upper and lower of the multiplier, lift)
proc ::gangmargin::budgetTerms {point sigmas} {
    dict with point {}
    set gain [expr {$current * $r2 + $multiplier * $vt}]
    set inputGain [expr {$gain / ($current * $r1)}]
    set log [expr {log($ratio)}]
    set units [dict get $sigmas units]
    set unitSigma [dict get $sigmas resistor_unit]
    set counts [dict get $sigmas counts]
    set terms {}

    # HBT areas: the pair at the input, the output HBT through the multiplier
    set hbt [dict get $sigmas hbt_unit]
    set pairHbt [expr {$vt * $hbt * sqrt(1.0 / $units + 1.0 / ($ratio * $units)) * $inputGain}]
    set outputHbt [expr {$multiplier * $vt * $hbt / sqrt($units)}]
    dict set terms hbt [expr {hypot($pairHbt, $outputHbt)}]

    # Amplifier offset: both inputs and both loads
    set offset [expr {sqrt(2.0) * hypot([dict get $sigmas pair_vt], [dict get $sigmas load_ratio] * [dict get $sigmas load_vt])}]
    dict set terms pair [expr {$offset * $inputGain}]

    # Mirror: the three branch devices each with their own error; a separate lift adds its ratio to the PTAT
    # resistor to the first two terms
    set liftRatio [expr {$lift eq "separate" ? $rc / $r1 : 0.0}]
    set coefficient [expr {sqrt((1.0 / $log + $liftRatio) ** 2 + (1.0 + 1.0 / $log + $liftRatio) ** 2 + 1.0)}]
    dict set terms mirror [expr {$gain * $coefficient * [dict get $sigmas mirror]}]

    # Resistor ratios: output over PTAT through I R2, upper over lower through the multiplier
    set ratioR2 [expr {$unitSigma * sqrt(1.0 / [dict get $counts ptat] + 1.0 / [dict get $counts output])}]
    set ratioR3 [expr {$unitSigma * sqrt(1.0 / [dict get $counts upper] + 1.0 / [dict get $counts lower])}]
    set resistor [expr {hypot($current * $r2 * $ratioR2, ($multiplier - 1.0) * $vbe3 * $ratioR3)}]

    # A separate lift adds the mismatch of its two resistors, each of the common count times two
    if {$liftRatio > 0} {
        set each [expr {$unitSigma / sqrt(2.0 * [dict get $counts lift])}]
        set resistor [expr {hypot($resistor, $gain * $rc / $r1 * sqrt(2.0) * $each)}]
    }
    dict set terms resistor $resistor
    return $terms
}

# Root sum of squares of the terms, and the largest
proc ::gangmargin::budgetTotal {terms} {
    set sum 0.0
    set largest ""
    set largestValue -1.0
    dict for {name value} $terms {
        set sum [expr {$sum + $value * $value}]
        if {$value > $largestValue} {
            set largestValue $value
            set largest $name
        }
    }
    return [dict create sigma [expr {sqrt($sum)}] largest $largest largest_sigma $largestValue]
}

namespace eval ::gangmargin {
    # Layout estimate of the cells not drawn yet: MOS gate area times a factor, rppd units at a
    # pitch with their heads, the MIM plate with its border, an allowance for the distributor and
    # a routing factor on the sum, all in metres
    variable areaEstimate {
        mos_factor 2.5
        resistor_space 0.8e-6
        resistor_heads 3.0e-6
        capacitor_border 2.0e-6
        distributor 6000e-12
        routing 1.25
    }
}

# Area of the HBT array's outline for n units of the first HBT and a total of units, in square metres
proc ::gangmargin::hbtArea {units total} {
    variable hbtOutline
    lassign [hbtGrid $units $total] rows columns
    set width [expr {[dict get $hbtOutline pitch_x] * ($columns - 1) + [dict get $hbtOutline margin_x]}]
    set height [expr {[dict get $hbtOutline pitch_y] * ($rows - 1) + [dict get $hbtOutline margin_y]}]
    return [expr {$width * $height * 1e-18}]
}

# Estimated area of the block for a set of sizes, by part, in square metres
proc ::gangmargin::estimateArea {sizes topology spec} {
    variable areaEstimate
    dict with areaEstimate {}
    set units [dict get $sizes hbt units]
    set counts [dict remove [hbtUnits $topology [dict get $spec hbt ratio] $units] [dict get $topology arrays hbt dummy]]
    set parts [dict create hbt [hbtArea $units [tcl::mathop::+ {*}[dict values $counts]]]]

    set mos 0.0
    set capacitor 0.0
    dict for {name size} [dict get $sizes devices] {
        if {[dict exists $size ng]} {
            set mos [expr {$mos + $mos_factor * [dict get $size w] * [dict get $size l]}]
        } else {
            set capacitor [expr {$capacitor + ([dict get $size w] + 2 * $capacitor_border) * ([dict get $size l] + 2 * $capacitor_border)}]
        }
    }
    dict set parts mos $mos
    dict set parts capacitor $capacitor

    set unit [dict get $sizes resistors unit]
    set count 0
    dict for {name entry} [dict get $sizes resistors] {
        if {$name ne "unit"} {
            incr count [dict get $entry units]
        }
    }
    dict set parts resistor [expr {$count * ([dict get $unit w] + $resistor_space) * ([dict get $unit l] + $resistor_heads)}]
    dict set parts distributor $distributor
    dict set parts total [expr {$routing * [tcl::mathop::+ {*}[dict values $parts]]}]
    return $parts
}

# Sizes with the groups' W and L both times their scale, so that W/L and the current density stay
proc ::gangmargin::scaledSizes {sizes spec scales} {
    dict for {group scale} $scales {
        foreach name [dict get $spec groups $group members] {
            set size [dict get $sizes devices $name]
            dict set size w [expr {[dict get $size w] * $scale}]
            dict set size l [expr {[dict get $size l] * $scale}]
            dict set size ng [fingerCount $spec [dict get $size w]]
            dict set sizes devices $name $size
        }
    }
    return $sizes
}

# Unit counts of the budget's resistors, by role
proc ::gangmargin::budgetCounts {topology sizes} {
    set counts [resistorCounts $sizes]
    lassign [bandgapRole $topology multiplier] upper lower
    return [dict create ptat [dict get $counts [bandgapRole $topology ptat]] output [dict get $counts [bandgapRole $topology output]] \
        upper [dict get $counts $upper] lower [dict get $counts $lower] lift [dict get $counts [bandgapRole $topology lift]]]
}

# Operating point of the budget at the sizing corner, from the hand model and the unit counts
proc ::gangmargin::budgetPoint {spec topology sizes model lift} {
    set ut [dict get $model ut]
    set ohms [dict get $model unit_ohms]
    set counts [budgetCounts $topology $sizes]
    set current [dict get $spec current]
    set units [dict get $sizes hbt units]

    # The output HBT carries the branch current less the divider's
    set hbt [dict get $model hbt]
    set vbe3 [handVbe $hbt [expr {$current / $units}] $ut]
    set divider [expr {[dict get $counts lower] * $ohms}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set vbe3 [handVbe $hbt [expr {($current - $vbe3 / $divider) / $units}] $ut]
    }
    set rc [expr {[dict get $counts lift] * $ohms * ($lift eq "separate" ? 2 : 1)}]
    return [dict create current $current r1 [expr {[dict get $counts ptat] * $ohms}] r2 [expr {[dict get $counts output] * $ohms}] \
        multiplier [expr {1.0 + double([dict get $counts upper]) / [dict get $counts lower]}] vbe3 $vbe3 vt $ut \
        ratio [dict get $spec hbt ratio] rc $rc lift $lift]
}

# Device sigmas of the budget for a set of sizes: gm/ID from the inversion level of the mirror, input and load groups
proc ::gangmargin::budgetSigmas {spec topology sizes model constants unitSigma} {
    set ut [dict get $model ut]
    set gmIds {}
    set geometry {}
    foreach role {mirror input load} {
        set group [dict get $topology bandgap group_$role]
        set name [lindex [dict get $spec groups $group members] 0]
        set size [dict get $sizes devices $name]
        set class [classKey [dict get $topology devices $name model] [dict get $size l]]
        if {![dict exists $model mos $class]} {
            error "no device sweep of [join $class {, l = }] for the mismatch budget"
        }
        set ic [lindex [dict get $spec groups $group ic] 0]
        dict set gmIds $group [handGmId $ic [dict get $model mos $class n] $ut]
        dict set geometry $role [list [dict get $topology devices $name model] $size [dict get $gmIds $group]]
    }
    set sigmas [dict create hbt_unit [dict get $constants npn13G2 area] units [dict get $sizes hbt units]]
    lassign [dict get $geometry mirror] deviceModel size gmId
    dict set sigmas mirror [currentSigma $constants $deviceModel $size $gmId]
    lassign [dict get $geometry input] deviceModel size inputGmId
    dict set sigmas pair_vt [voltageSigma $constants $deviceModel $size $inputGmId]
    lassign [dict get $geometry load] deviceModel size gmId
    dict set sigmas load_vt [voltageSigma $constants $deviceModel $size $gmId]
    dict set sigmas load_ratio [expr {$gmId / $inputGmId}]
    dict set sigmas resistor_unit $unitSigma
    dict set sigmas counts [budgetCounts $topology $sizes]
    dict set sigmas gm_id $gmIds
    return $sigmas
}

# Every combination of the groups' area scales
proc ::gangmargin::scaleCombinations {spec} {
    set combinations [list {}]
    dict for {group entry} [dict get $spec groups] {
        if {[llength [dict get $entry scales]] < 2 && [lindex [dict get $entry scales] 0] == 1} {
            continue
        }
        set next {}
        foreach combination $combinations {
            foreach scale [dict get $entry scales] {
                lappend next [dict merge $combination [dict create $group $scale]]
            }
        }
        set combinations $next
    }
    return $combinations
}

# Choose the HBT unit count and the group scales against the sigma and area targets
#   sizes: the core sized at unit scale; returns the choice, what it gave up, and every candidate
proc ::gangmargin::chooseBudget {spec topology sizes model constants unitSigma} {
    set candidates {}
    foreach units [dict get $spec hbt units] {
        foreach scales [scaleCombinations $spec] {
            set trial [scaledSizes $sizes $spec $scales]
            dict set trial hbt units $units
            set terms [budgetTerms [budgetPoint $spec $topology $trial $model common] \
                [budgetSigmas $spec $topology $trial $model $constants $unitSigma]]
            set total [budgetTotal $terms]
            set area [estimateArea $trial $topology $spec]
            lappend candidates [dict create units $units scales $scales terms $terms sigma [dict get $total sigma] \
                largest [dict get $total largest] area [dict get $area total] parts $area]
        }
    }

    set decision [budgetDecision $candidates [dict get $spec sigma_vref] [expr {[dict get $spec area_um2] * 1e-12}]]
    return [dict merge $decision [dict create candidates $candidates]]
}

# Choose among candidates with sigma and area: the least area that meets both targets. Else keep the area and
# take the least sigma inside it, because a trim can take out an offset later but not area; with nothing inside
# the area, the least area.
proc ::gangmargin::budgetDecision {candidates sigmaLimit areaLimit} {
    if {![llength $candidates]} {
        error "no candidate for the mismatch budget"
    }
    set both [lmap candidate $candidates {expr {[dict get $candidate sigma] <= $sigmaLimit && [dict get $candidate area] <= $areaLimit ? $candidate : [continue]}}]
    set inside [lmap candidate $candidates {expr {[dict get $candidate area] <= $areaLimit ? $candidate : [continue]}}]
    if {[llength $both]} {
        return [dict create chosen [leastBy $both area sigma] gave_up none]
    }
    if {[llength $inside]} {
        return [dict create chosen [leastBy $inside sigma area] gave_up sigma]
    }
    return [dict create chosen [leastBy $candidates area sigma] gave_up both]
}

# Candidate with the least first key, then the least second
proc ::gangmargin::leastBy {candidates first second} {
    set best {}
    foreach candidate $candidates {
        if {![llength $best]
            || [dict get $candidate $first] < [dict get $best $first] * (1 - 1e-9)
            || ([dict get $candidate $first] <= [dict get $best $first] * (1 + 1e-9) && [dict get $candidate $second] < [dict get $best $second])} {
            set best $candidate
        }
    }
    return $best
}

# Relative sigma of one rppd unit, from a run of many units at the sizing corner with the kit's
# mismatch models, because the r3_cmc mismatch terms are not a plain area law
proc ::gangmargin::measureUnitSigma {corner unit outDir count} {
    set models [file join [kitPath] libs.tech ngspice models]
    set lines [list "* gangmargin size: rppd unit mismatch at [dict get $corner name]" \
        ".lib [file join $models cornerRES.lib] res_[dict get $corner res]_mismatch" \
        ".option seed=1" ".temp [dict get $corner temp]" ""]
    set width [microns [dict get $unit w]]
    set length [microns [dict get $unit l]]
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "V$index n$index 0 1" "XR$index n$index 0 0 rppd w=$width l=$length b=0"
    }
    set currents {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend currents i(v$index)
    }

    # Save the printed currents alone, because ngspice rebuilds its table of the saved vectors for each value
    # printed, and the rppd units add internal nodes to it
    lappend lines "" ".control" "set num_threads=1" "save [join $currents]" "op" "echo gangmargin-values" \
        "print line [join $currents]" "echo gangmargin-end" ".endc" ".end" ""
    set ran [runCornerDecks [list unit_sigma [join $lines \n]] $outDir 1]
    set run [dict get $ran runs unit_sigma]
    if {[catch {
        set values [cornerValues $run]
        foreach current $currents {
            if {![dict exists $values $current]} {
                error "no value for $current"
            }
        }
        if {[dict size $values] != $count} {
            error "the unit mismatch run printed [dict size $values] currents, not $count"
        }
    } message]} {
        error "rppd unit mismatch: $message (log in [dict get $run folder])"
    }
    set resistances [lmap current $currents {expr {-1.0 / [dict get $values $current]}}]
    set mean [expr {[tcl::mathop::+ {*}$resistances] / $count}]
    set sum 0.0
    foreach value $resistances {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [dict create sigma [expr {sqrt($sum / ($count - 1)) / $mean}] mean $mean count $count]
}

# Least hand margin of the amplifier tail at each corner in mV: the spare of every stack from a
# tail device down to ground, plus the margin that the need holds
proc ::gangmargin::tailMargins {spec topology sizes models} {
    set margin [dict get $spec margin]
    set ground [portNet $topology ground]
    set result {}
    dict for {corner model} $models {
        set context [handContext $spec $topology $sizes $model]
        set least ""
        set binding 1e9
        foreach stack [handStacks $context $topology $margin] {
            if {![dict get $stack checked]} {
                continue
            }
            set spare [dict get $stack spare]
            set binding [expr {min($binding, $spare)}]
            if {[dict get $stack bottom] ne $ground} {
                continue
            }
            set tail 0
            foreach name [dict get $stack devices] {
                if {[dict get $topology devices $name role] eq "tail" && [dict get $topology devices $name d] ne [dict get $topology devices $name g]} {
                    set tail 1
                }
            }
            if {$tail && ($least eq "" || 1e3 * ($spare + $margin) < $least)} {
                set least [expr {1e3 * ($spare + $margin)}]
            }
        }
        if {$least eq ""} {
            error "no stack from a tail device to $ground"
        }
        dict set result $corner [dict create margin $least binds [expr {$least <= 1e3 * ($binding + $margin) + 1e-6}]]
    }
    return $result
}

# Ways to repair the amplifier tail, each with its tail margin, its area against no repair and its VREF sigma
#   sizes: the chosen core; budget: the chosen budget candidate; crossing: the corner named in the table
#   longer: the factor on the pair's W and L of the longer-L option
proc ::gangmargin::optionTable {spec topology sizes models constants unitSigma crossing longer} {
    set sizing [dict get $models [dict get $spec sizing_corner]]
    set lift [bandgapRole $topology lift]
    set noLift [dict replace $sizes resistors [dict replace [dict get $sizes resistors] $lift {units 0}]]
    set liftUnits [dict get $sizes resistors $lift units]

    # Draw each option
    set variants [dict create \
        none [dict create sizes $noLift lift common] \
        longer_l [dict create sizes [scaledSizes $noLift $spec [list [dict get $topology bandgap group_input] $longer]] lift common] \
        wider_tail [dict create sizes [widerGroup $noLift $spec [dict get $topology bandgap group_tail] 4] lift common] \
        separate_lift [dict create sizes $sizes lift separate] \
        common_lift [dict create sizes $sizes lift common] \
        cascoded_output [dict create sizes $noLift lift common]]

    set rows {}
    dict for {option variant} $variants {
        set trial [dict get $variant sizes]
        set margins [tailMargins $spec $topology $trial $models]
        set least ""
        dict for {corner entry} $margins {
            if {$least eq "" || [dict get $entry margin] < [lindex $least 0]} {
                set least [list [dict get $entry margin] $corner]
            }
        }
        set area [dict get [estimateArea $trial $topology $spec] total]
        if {$option eq "separate_lift"} {
            # Two lift resistors of twice the units each, against the one common resistor
            set area [expr {$area + 3 * $liftUnits * [unitArea $sizes] * [dict get $::gangmargin::areaEstimate routing]}]
        }
        if {$option in {none longer_l wider_tail}} {
            # Without the cascodes and their bias branch
            set area [expr {$area - [cascodeArea $spec $topology $sizes]}]
        }
        set terms [budgetTerms [budgetPoint $spec $topology $trial $sizing [dict get $variant lift]] \
            [budgetSigmas $spec $topology $trial $sizing $constants $unitSigma]]
        lappend rows [dict create option $option crossing [dict get $margins $crossing margin] \
            least [lindex $least 0] least_corner [lindex $least 1] area $area \
            sigma [dict get [budgetTotal $terms] sigma] terms $terms]
    }

    # Give each area against no repair
    set base [dict get [lindex $rows 0] area]
    return [lmap row $rows {dict set row area [expr {[dict get $row area] - $base}]}]
}

# Sizes with one group's width times a factor, its length kept
proc ::gangmargin::widerGroup {sizes spec group factor} {
    foreach name [dict get $spec groups $group members] {
        set size [dict get $sizes devices $name]
        dict set size w [expr {[dict get $size w] * $factor}]
        dict set size ng [fingerCount $spec [dict get $size w]]
        dict set sizes devices $name $size
    }
    return $sizes
}

# Estimated area of one rppd unit with its share of spacing and heads
proc ::gangmargin::unitArea {sizes} {
    variable areaEstimate
    set unit [dict get $sizes resistors unit]
    return [expr {([dict get $unit w] + [dict get $areaEstimate resistor_space]) * ([dict get $unit l] + [dict get $areaEstimate resistor_heads])}]
}

# Estimated area of the cascodes and their bias branch
proc ::gangmargin::cascodeArea {spec topology sizes} {
    variable areaEstimate
    set area 0.0
    dict for {name device} [dict get $topology devices] {
        if {[dict get $device role] in {cascode bias}} {
            set size [dict get $sizes devices $name]
            set area [expr {$area + [dict get $areaEstimate mos_factor] * [dict get $size w] * [dict get $size l]}]
        }
    }
    return [expr {$area * [dict get $areaEstimate routing]}]
}
