# CACE runs against signoff

namespace eval ::gangmargin {}

# Conditions of one CACE run folder, from the conditions.yaml that CACE writes
proc ::gangmargin::caceConditions {folder} {
    set path [file join $folder conditions.yaml]
    if {![file readable $path]} {
        error "$path: conditions missing"
    }
    set conditions {}
    foreach line [split [readFile $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_]\w*):\s*(.*)$} $line -> key value]} {
            error "$path: unparsed line '$line'"
        }
        dict set conditions $key [string trim $value "'\""]
    }
    return $conditions
}

# Where a run stands, as signoff writes it: the corner, then each swept parameter as key=value
proc ::gangmargin::caceWhere {row conditions} {
    if {![dict exists $conditions corner]} {
        error "no corner among the conditions"
    }
    set where [dict get $conditions corner]
    if {[dict exists $row at]} {
        foreach key [dict keys [dict get $row at]] {
            if {![dict exists $conditions $key]} {
                error "no $key among the conditions"
            }
            append where " $key=[dict get $conditions $key]"
        }
    }
    return $where
}

# Values of one figure in a CACE run folder, in the row's unit: where the run stands, then each value
proc ::gangmargin::caceRunFigure {folder benches row units} {
    set bench [dict get $row bench]
    set figure [dict get $row result]
    set how [dict get $benches benches $bench figures $figure]
    set conditions [caceConditions $folder]

    # Read a figure that the tool's reader printed beside the run
    if {[lindex $how 0] eq "post"} {
        set path [file join $folder figure.txt]
        if {![file readable $path]} {
            error "$path: no figure file, so the CACE script did not run"
        }
        if {![regexp -line "^$figure = (\\S+)$" [readFile $path] -> value] || [decimal $value] eq ""} {
            error "$path: no figure $figure"
        }
        return [list [caceWhere $row $conditions] [decimal $value]]
    }

    # Read a figure from its column of the data file, a line for each of its values, and take it back from SI
    if {![dict exists $conditions N]} {
        error "[file join $folder conditions.yaml]: no run number N"
    }
    set path [file join $folder $bench\_[dict get $conditions N].data]
    if {![file readable $path]} {
        error "$path: data file missing"
    }
    set lines [lsearch -all -inline -not [split [readFile $path] \n] {}]
    set benchData [dict get $benches benches $bench]
    set columns [printedFigures $benchData]
    set count [llength [figureVectors $benchData $figure]]
    if {[llength $lines] != $count || [llength [lsearch -all -exact -not [lmap line $lines {llength $line}] [llength $columns]]]} {
        set shape [expr {$count == 1 ? "one line" : "$count lines"}]
        set width [expr {[llength $columns] == 1 ? "one value" : "[llength $columns] values"}]
        error "$path: not $shape of $width ([join $columns {, }])"
    }
    set column [lsearch -exact $columns $figure]
    set values {}
    foreach line $lines {
        set value [decimal [string tolower [lindex $line $column]]]
        if {$value eq ""} {
            error "$path: the $figure column holds '[lindex $line $column]', not a number"
        }
        lappend values [expr {$value / [figureScale $units $bench $figure]}]
    }
    return [list [caceWhere $row $conditions] {*}$values]
}

# Figures of the given rows from a CACE run: row, where and value, in the row's unit, one entry a value
proc ::gangmargin::caceFigures {runDir benches rows names} {
    set units [figureUnits $rows]
    set figures {}
    foreach name $names {
        set matches [lmap row $rows {expr {[dict get $row name] eq $name ? $row : [continue]}}]
        if {[llength $matches] != 1 || [dict get [lindex $matches 0] kind] ne "cace"} {
            error "row '$name' is not a CACE row of the datasheet"
        }
        set row [lindex $matches 0]
        set folder [file join $runDir parameters $name]
        set runs [lsort [glob -nocomplain -types d -directory $folder run_*]]
        if {![llength $runs]} {
            error "$folder: no CACE runs of row $name"
        }
        foreach run $runs {
            if {[catch {caceRunFigure $run $benches $row $units} found]} {
                error "row $name: $found"
            }
            foreach value [lrange $found 1 end] {
                lappend figures [list $name [lindex $found 0] $value]
            }
        }
    }
    return $figures
}

# Rows whose figure has several values in a run
proc ::gangmargin::spreadRows {benches rows} {
    set names {}
    foreach row $rows {
        if {[dict get $row kind] eq "cace"} {
            set bench [dict get $benches benches [dict get $row bench]]
            if {[llength [figureVectors $bench [dict get $row result]]] > 1} {
                lappend names [dict get $row name]
            }
        }
    }
    return $names
}

# Figures with the values of each spread row at one place taken as their least and greatest
#   signoff keeps each distinct value of a run once and CACE keeps them all, so the two sides are compared
#   by their extremes. The place becomes WHERE, least and WHERE, greatest.
proc ::gangmargin::figureSpans {figures spread} {
    set kept {}
    set groups {}
    foreach entry $figures {
        lassign $entry row where value
        if {$row in $spread} {
            dict lappend groups [list $row $where] $value
        } else {
            lappend kept $entry
        }
    }
    dict for {key values} $groups {
        lassign $key row where
        lappend kept [list $row "$where, least" [tcl::mathfunc::min {*}$values]] \
            [list $row "$where, greatest" [tcl::mathfunc::max {*}$values]]
    }
    return $kept
}

# Figures from a values.csv that signoff sim or signoff run leaves: row, where and value, on the schematic only
#   Given a corner, only the figures of that corner, the first word of their place, which must hold one at least.
proc ::gangmargin::signoffFigures {path {corner ""}} {
    set figures {}
    foreach entry [readSignoffValues $path] {
        dict with entry {}
        if {$corner ne "" && [lindex [split $where " ,"] 0] ne $corner} {
            continue
        }
        if {$netlist ne "schematic"} {
            error "$path:$line: row $row was judged on the $netlist netlist, not the schematic"
        }
        lappend figures [list $row $where $value]
    }
    if {$corner ne "" && ![llength $figures]} {
        error "$path: no figure at corner $corner"
    }
    return $figures
}

# Allowed difference of one figure from signoff's
proc ::gangmargin::allowedDifference {tolerance reference} {
    if {[lindex $tolerance 0] eq "absolute"} {
        return [lindex $tolerance 1]
    }
    return [expr {max([lindex $tolerance 1] * abs($reference), [lindex $tolerance 3])}]
}

# CACE's figures against signoff's, row by row, for the rows that have a tolerance
#   Returns one dict a comparison: row, where, cace, signoff, allowed and verdict (agrees, differs, or
#   missing from one side, which fails as a difference does)
#   Rows in spread are compared by the least and greatest of their values at each place.
proc ::gangmargin::compareFigures {caceList signoffList tolerances {spread {}}} {
    set caceList [figureSpans $caceList $spread]
    set signoffList [figureSpans $signoffList $spread]
    set results {}
    set seen {}
    foreach entry $signoffList {
        lassign $entry row where reference
        if {![dict exists $tolerances $row]} {
            continue
        }
        set key [list $row $where]
        if {$key in $seen} {
            error "signoff gives row $row at $where twice"
        }
        lappend seen $key
        set matches [lsearch -all -inline -exact -index 1 [lsearch -all -inline -exact -index 0 $caceList $row] $where]
        if {[llength $matches] > 1} {
            error "CACE gives row $row at $where twice"
        }
        set allowed [allowedDifference [dict get $tolerances $row] $reference]
        set result [dict create row $row where $where signoff $reference allowed $allowed]
        if {![llength $matches]} {
            dict set result cace ""
            dict set result verdict "missing from CACE"
        } else {
            set value [lindex $matches 0 2]
            dict set result cace $value
            dict set result verdict [expr {abs($value - $reference) <= $allowed ? "agrees" : "differs"}]
        }
        lappend results $result
    }

    # Every CACE figure of a compared row needs its signoff figure, and every compared row a figure
    foreach entry $caceList {
        lassign $entry row where value
        if {[dict exists $tolerances $row] && [list $row $where] ni $seen} {
            lappend results [dict create row $row where $where cace $value signoff "" allowed "" verdict "missing from signoff"]
        }
    }
    foreach row [dict keys $tolerances] {
        if {![llength [lsearch -all -exact -index 0 $caceList $row]] && ![llength [lsearch -all -exact -index 0 $signoffList $row]]} {
            lappend results [dict create row $row where "" cace "" signoff "" allowed "" verdict "missing from both"]
        }
    }
    return $results
}

# Table of a comparison, in Markdown
proc ::gangmargin::comparisonTable {results} {
    set lines [list "| Row | Where | CACE | signoff | Difference | Allowed | Verdict |" "|---|---|---|---|---|---|---|"]
    foreach result $results {
        dict with result {}
        set difference [expr {$cace ne "" && $signoff ne "" ? [format %.6g [expr {$cace - $signoff}]] : ""}]
        set shown [lmap value [list $cace $signoff $allowed] {expr {$value eq "" ? "" : [format %.6g $value]}}]
        lappend lines "| $row | $where | [lindex $shown 0] | [lindex $shown 1] | $difference | [lindex $shown 2] | $verdict |"
    }
    return [join $lines \n]
}

# The one run folder that CACE left under a runs folder
proc ::gangmargin::caceRunFolder {runs} {
    set found [glob -nocomplain -types d -directory $runs RUN_*]
    if {[llength $found] != 1} {
        error "$runs: [llength $found] CACE runs, not one; empty the folder before CACE runs"
    }
    return [lindex $found 0]
}

# Rows and benches that a comparison or report reads, from the same files that the writer reads
proc ::gangmargin::caceSources {benchesPath limitsPath cornersPath} {
    set benches [readBenches $benchesPath]
    set limits [readLimits $limitsPath]
    set names [dict keys [signoffCorners $limitsPath $cornersPath]]
    return [list $benches [caceRows $limitsPath $limits $benches $benchesPath $names]]
}

# Verdict of each parameter in CACE's summary.md: Pass, Fail, Error or another of CACE's words
proc ::gangmargin::caceVerdicts {runDir} {
    set path [file join $runDir summary.md]
    if {![file readable $path]} {
        error "$path: CACE summary missing"
    }
    set verdicts {}
    foreach line [split [readFile $path] \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim [string map [list \u200b ""] $cell]}]
        if {[llength $cells] != 10 || [lindex $cells 0] in {Parameter ""} || [string match :-* [lindex $cells 0]]} {
            continue
        }
        regexp {^(\w+)} [lindex $cells 9] -> word
        dict set verdicts [lindex $cells 0] $word
    }
    if {![dict size $verdicts]} {
        error "$path: no parameter rows"
    }
    return $verdicts
}

# Statistic of a row with samples, as CACE's simulation summary gives it, back in the row's unit, with the
# corner of its samples
proc ::gangmargin::caceStatistic {runDir row} {
    set name [dict get $row name]
    set samples [glob -nocomplain -types d [file join $runDir parameters $name run_* run_*]]
    if {![llength $samples]} {
        error "[file join $runDir parameters $name]: no sample runs"
    }
    set corners [lsort -unique [lmap folder $samples {dict get [caceConditions $folder] corner}]]
    if {[llength $corners] != 1} {
        error "[file join $runDir parameters $name]: samples at [llength $corners] corners, not one"
    }
    set path [file join $runDir parameters $name simulation_summary.csv]
    if {![file readable $path]} {
        error "$path: simulation summary missing"
    }
    set lines [split [string trim [readFile $path]] \n]
    set column [lsearch -exact [csvFields [lindex $lines 0]] $name]
    if {$column < 0 || [llength $lines] != 2} {
        error "$path: no single $name figure"
    }
    set value [decimal [lindex [csvFields [lindex $lines 1]] $column]]
    if {$value eq ""} {
        error "$path: $name is not a number"
    }
    return [list [lindex $corners 0] [expr {$value / [unitScale [dict get $row unit]]}]]
}

# Values of a row with samples but no statistic, from every sample run, in the row's unit, with the corner
# of its samples
proc ::gangmargin::caceSamples {runDir benches rows row} {
    set name [dict get $row name]
    set samples [lsort [glob -nocomplain -types d [file join $runDir parameters $name run_* run_*]]]
    if {![llength $samples]} {
        error "[file join $runDir parameters $name]: no sample runs"
    }
    set units [figureUnits $rows]
    set corners {}
    set values {}
    foreach folder $samples {
        if {[catch {caceRunFigure $folder $benches $row $units} found]} {
            error "row $name: $found"
        }
        lappend corners [lindex $found 0]
        lappend values {*}[lrange $found 1 end]
    }
    set corners [lsort -unique $corners]
    if {[llength $corners] != 1} {
        error "[file join $runDir parameters $name]: samples at [llength $corners] corners, not one"
    }
    return [list [lindex $corners 0] $values]
}

# One value, or the least and greatest of several, for a table
proc ::gangmargin::valueSpan {values} {
    set least [format %.6g [tcl::mathfunc::min {*}$values]]
    set greatest [format %.6g [tcl::mathfunc::max {*}$values]]
    return [expr {$least eq $greatest ? $least : "$least to $greatest"}]
}

# Limit of a row in words
proc ::gangmargin::limitWords {row} {
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]"
    }
    if {[dict exists $row min]} {
        return "at least [dict get $row min]"
    }
    return "at most [dict get $row max]"
}

# Report of a whole CACE run: the figures at every corner, CACE's verdicts, the comparison with signoff and
# the rows that CACE does not run
proc ::gangmargin::caceReport {runDir benches rows cornerNames comparison run seconds} {
    set verdicts [caceVerdicts $runDir]
    set cell [dict get $benches cell]
    lassign $seconds caceSeconds signoffSeconds
    set lines [list "# CACE datasheet of $cell" ""]
    lappend lines "CACE ran the datasheet `cace/$cell.yaml` on the schematic of $cell at the signoff corners ([join $cornerNames {, }]). $run" \
        "CACE took $caceSeconds s of wall time, and `signoff sim signoff/bgr.toml [join [dict keys [dict get $benches benches]]] --schematic` took $signoffSeconds s on the same corners, on [coreCount] cores." ""
    lappend lines "Each figure below is the one that CACE judged, in the unit of its row, with the least and greatest where a run gives several. A row with a statistic gives it over its samples at its corner, rounded as CACE's own summary rounds it, and a row with samples but no statistic gives the least and greatest of every sample." ""

    # Tabulate the figures by corner
    lappend lines "## Figures" ""
    lappend lines "| Row | Limit | Unit | Sweep | [join $cornerNames { | }] | CACE |"
    lappend lines "|---|---|---|---|[string repeat ---| [llength $cornerNames]]---|"
    foreach row $rows {
        if {[dict get $row kind] ne "cace"} {
            continue
        }
        set name [dict get $row name]
        set verdict [expr {[dict exists $verdicts $name] ? [dict get $verdicts $name] : "not run"}]
        set stretch [expr {[isStretch $row] ? " (stretch)" : ""}]
        if {[dict exists $row statistic]} {
            lassign [caceStatistic $runDir $row] at value
            set cells [lmap corner $cornerNames {expr {$corner eq $at ? [format %.4g $value] : ""}}]
            lappend lines "| $name$stretch | [limitWords $row] | [dict get $row unit] | [dict get $row statistic] of [dict get $row samples] | [join $cells { | }] | $verdict |"
            continue
        }
        if {[dict exists $row samples]} {
            lassign [caceSamples $runDir $benches $rows $row] at values
            set span [valueSpan $values]
            set cells [lmap corner $cornerNames {expr {$corner eq $at ? $span : ""}}]
            lappend lines "| $name$stretch | [limitWords $row] | [dict get $row unit] | [llength $values] values of [dict get $row samples] samples | [join $cells { | }] | $verdict |"
            continue
        }
        set figures [caceFigures $runDir $benches $rows [list $name]]
        set sweeps {}
        foreach figure $figures {
            lassign $figure - where value
            set corner [lindex $where 0]
            set sweep [join [lrange $where 1 end]]
            dict update sweeps $sweep values {
                dict lappend values $corner $value
            }
        }
        dict for {sweep values} $sweeps {
            set cells [lmap corner $cornerNames {expr {[dict exists $values $corner] ? [valueSpan [dict get $values $corner]] : ""}}]
            lappend lines "| $name$stretch | [limitWords $row] | [dict get $row unit] | $sweep | [join $cells { | }] | $verdict |"
        }
    }

    # Give the comparison and the rows outside CACE
    lappend lines "" "## Against signoff" "" "The same schematic at the same corners, with the tolerances of the bench description." "" $comparison
    lappend lines "" "## Rows outside CACE" "" "| Row | Figure | Limit | Unit | Reason |" "|---|---|---|---|---|"
    foreach row $rows {
        if {[dict get $row kind] ne "cace"} {
            lappend lines "| [dict get $row name] | [dict get $row figure] | [limitWords $row] | [dict get $row unit] | [dict get $row why] |"
        }
    }
    return "[join $lines \n]\n"
}

# Version of one package pinned in a requirements file
proc ::gangmargin::pinnedVersion {path package} {
    if {![file readable $path]} {
        error "$path: requirements file missing"
    }
    if {![regexp -line -nocase "^$package==(\\S+)$" [readFile $path] -> version]} {
        error "$path: no pinned version of $package"
    }
    return $version
}
