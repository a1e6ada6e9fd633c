# Tool corner set reader
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root gangmargin lib dictfile.tcl]
source [file join $::root gangmargin lib corners.tcl]

set cornerFile [file join $root design corners.tcl]
set limitsFile [file join $root signoff bgr.limits.toml]
set models [file join [file normalize $kit] libs.tech ngspice models]
testConstraint defaultKit [file isdirectory /opt/pdk/ihp-sg13g2]

# Find a case file
proc casePath {name} {
    return [file join $::root tests cases $name]
}

# The committed corner set with one edit for each bad case
# The point cases also rename the nominal point to nominal, the name that their expected messages give.
proc cornersCase {name} {
    set file corners_$name.tcl
    switch -- $name {
        garbled {set edits [list {\}\s*$} ""]}
        unknown_key {set edits [list {\}\s*$} "\}\n\nseeds {1 2 3}\n"]}
        no_temp {set edits [list {\n    temp \{[^\}]*\}} ""]}
        grid_unknown {set edits [list {(\n    res \{[^\}]*\})} "\\1\n    cap {typ}"]}
        empty_list {set edits [list {(\n    hbt \{)[^\}]*} {\1}]}
        mos_value {set edits [list {(\n    mos \{[^\}]*)} {\1 xx}]}
        hbt_value {set edits [list {(\n    hbt \{[^\}]*)} {\1 fast}]}
        res_value {set edits [list {(\n    res \{[^\}]*)} {\1 ss}]}
        vdd_word {set edits [list {(\n    vdd \{[^\}]*)} {\1 high}]}
        temp_word {set edits [list {(\n    temp \{[^\}]*)} {\1 hot}]}
        repeated_value {set edits [list {(\n    mos \{)[^\}]*} {\1tt ss tt}]}
        same_supply {set edits [list {(\n    vdd \{)[^\}]*} {\13 3.6 3.0}]}
        point_missing {set edits [list {(\npoints \{\n    )\S+( \{[^\}]*) temp [^\s\}]+} {\1nominal\2}]}
        point_unknown {set edits [list {(\npoints \{\n    )\S+( \{[^\}]*)} {\1nominal\2 cap bcs}]}
        point_value {set edits [list {(\npoints \{\n    )\S+( \{[^\}]* vdd) [^\s\}]+} {\1nominal\2 5.5}]}
        point_grid_name {set edits [list {(\npoints \{\n    )\S+} {\1ss_wcs_typ_3v0_m40}]}
        point_twice {set edits [list {(\npoints \{\n    )\S+( \{[^\}]*\})} "\\1nominal\\2\n    nominal\\2"]}
        follow_missing {set edits [list {\n    lvmos \S+} ""]}
        follow_unknown {set edits [list {(\n    lvmos \S+)} "\\1\n    hbt res"]}
        follow_source {set edits [list {(\n    cap )\S+} {\1mos}]}
        default {error "no corners case named $name"}
    }
    editedCase design/corners.tcl $file {*}$edits
}

# Write a one-point grid at a supply and a temperature
proc boundFile {name vdd temp} {
    set path [file join [scratch corners-$name] corners.tcl]
    writeText $path "grid {\n    mos tt\n    hbt typ\n    res typ\n    vdd $vdd\n    temp $temp\n}\n\nfollow {cap res lvmos mos}\n"
    return $path
}

# Read the [[corner]] tables of a limits file, where hbt, res and cap default to typ
proc limitCorners {path} {
    set corners {}
    set inside 0
    foreach line [split [readText $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend corners $corner
            }
            set inside [expr {$line eq {[[corner]]}}]
            set corner {hbt typ res typ cap typ}
        } elseif {$inside && [regexp {^(\w+)\s*=\s*(?:"([^"]*)"|([-+.0-9eE]+))$} $line -> key text number]} {
            dict set corner $key [expr {$number ne "" ? $number : $text}]
        }
    }
    if {$inside} {
        lappend corners $corner
    }
    return $corners
}

# List the limit corners that no tool corner matches on the full tuple
proc missingCorners {limits corners} {
    set missing {}
    foreach limit $limits {
        set found 0
        foreach corner $corners {
            if {[dict get $corner mos] eq [dict get $limit process]
                    && [dict get $corner hbt] eq [dict get $limit hbt]
                    && [dict get $corner res] eq [dict get $limit res]
                    && [dict get $corner cap] eq [dict get $limit cap]
                    && [dict get $corner vdd] == [dict get $limit vdd]
                    && [dict get $corner temp] == [dict get $limit temp]} {
                set found 1
                break
            }
        }
        if {!$found} {
            lappend missing [dict get $limit name]
        }
    }
    return $missing
}

test corners-real-count {the real file gives 270 grid points and the nominal point} -body {
    puts "corners: reading design/corners.tcl"
    set corners [::gangmargin::readCorners $cornerFile]
    list [llength $corners] [dict get [lindex $corners 0] name] [dict get [lindex $corners end-1] name]
} -result {271 tt_typ_typ_3v0_m40 fs_wcs_wcs_3v6_125}

test corners-real-nominal {the last corner is the nominal point with its followers set} -body {
    puts "corners: nominal point"
    lindex [::gangmargin::readCorners $cornerFile] end
} -result {name tt_typ_typ_3v3_27 mos tt hbt typ res typ cap typ lvmos tt vdd 3.3 temp 27}

test corners-real-order {grid points run temp fastest, then vdd, res, hbt and mos} -body {
    puts "corners: grid order"
    set names {}
    foreach corner [lrange [::gangmargin::readCorners $cornerFile] 0 6] {
        lappend names [dict get $corner name]
    }
    set names
} -result {tt_typ_typ_3v0_m40 tt_typ_typ_3v0_27 tt_typ_typ_3v0_125 tt_typ_typ_3v6_m40 tt_typ_typ_3v6_27 tt_typ_typ_3v6_125 tt_typ_bcs_3v0_m40}

test corners-real-follow {every corner has cap from res and lvmos from mos, and the eight keys in order} -body {
    puts "corners: followers and keys"
    set wrong 0
    foreach corner [::gangmargin::readCorners $cornerFile] {
        if {[dict keys $corner] ne {name mos hbt res cap lvmos vdd temp}
                || [dict get $corner cap] ne [dict get $corner res]
                || [dict get $corner lvmos] ne [dict get $corner mos]} {
            incr wrong
        }
    }
    set wrong
} -result 0

test corners-name {grid names write vdd with v and a negative temperature with m} -body {
    puts "corners: corner names"
    list [::gangmargin::cornerName ss wcs wcs 3.0 -40] \
        [::gangmargin::cornerName ff bcs typ 3.6 125] \
        [::gangmargin::cornerName tt typ typ 3.3 27] \
        [::gangmargin::cornerName tt typ typ 3 0]
} -result {ss_wcs_wcs_3v0_m40 ff_bcs_typ_3v6_125 tt_typ_typ_3v3_27 tt_typ_typ_3v0_0}

# Refuse each bad case, naming its file and key
foreach {name about expected} {
    garbled {a file with an unbalanced brace is not a dict} {*corners_garbled.tcl: not a Tcl dict*}
    unknown_key {an unknown top-level key} {*corners_unknown_key.tcl: key 'seeds' is unknown*}
    no_temp {a grid without temp} {*corners_no_temp.tcl: missing key 'grid.temp'}
    grid_unknown {an unknown grid key} {*corners_grid_unknown.tcl: key 'grid.cap' is unknown*}
    empty_list {an empty grid list} {*corners_empty_list.tcl: key 'grid.hbt' is empty*}
    mos_value {a MOS corner outside the kit} {*corners_mos_value.tcl: key 'grid.mos' holds 'xx', which is not one of tt ss ff sf fs}
    hbt_value {an HBT corner outside the kit} {*corners_hbt_value.tcl: key 'grid.hbt' holds 'fast', which is not one of typ bcs wcs}
    res_value {a resistor corner outside the kit} {*corners_res_value.tcl: key 'grid.res' holds 'ss', which is not one of typ bcs wcs}
    vdd_word {a supply that is not a number} {*corners_vdd_word.tcl: key 'grid.vdd' holds 'high'*}
    temp_word {a temperature that is not a number} {*corners_temp_word.tcl: key 'grid.temp' holds 'hot'*}
    repeated_value {a grid value given twice} {*corners_repeated_value.tcl: key 'grid.mos' holds 'tt' twice}
    same_supply {a supply given as 3 and 3.0} {*corners_same_supply.tcl: key 'grid.vdd' holds '3' and '3.0', which are the same corner}
    point_missing {a point without temp} {*corners_point_missing.tcl: missing key 'points.nominal.temp'}
    point_unknown {a point with its own cap} {*corners_point_unknown.tcl: key 'points.nominal.cap' is unknown*}
    point_value {a point with a supply above 5 V} {*corners_point_value.tcl: key 'points.nominal.vdd' holds '5.5'*}
    point_grid_name {a point named as a grid corner} {*corners_point_grid_name.tcl: corner name 'ss_wcs_typ_3v0_m40' is given twice, by the grid and by key 'points.ss_wcs_typ_3v0_m40'}
    point_twice {a point given twice} {*corners_point_twice.tcl: key 'points.nominal' is given twice}
    follow_missing {followers without lvmos} {*corners_follow_missing.tcl: missing key 'follow.lvmos'}
    follow_unknown {an unknown follower} {*corners_follow_unknown.tcl: key 'follow.hbt' is unknown*}
    follow_source {cap that follows mos} {*corners_follow_source.tcl: key 'follow.cap' holds 'mos', which is not res}
} {
    test corners-refuse-$name "$about is refused" -setup {
        set path [cornersCase $name]
    } -body {
        puts "corners: refusing $name"
        ::gangmargin::readCorners $path
    } -returnCodes error -match glob -result $expected
}

test corners-refuse-missing {a missing file is refused and named} -body {
    puts "corners: refusing a missing file"
    ::gangmargin::readCorners [casePath corners_no_such_file.tcl]
} -returnCodes error -match glob -result {*corners_no_such_file.tcl: file not found or not readable}

# Try each bound, just inside and just past
foreach {name vdd temp accepted} {
    cold_edge 3.3 -55 1
    cold_past 3.3 -55.1 0
    hot_edge 3.3 175 1
    hot_past 3.3 175.1 0
    supply_edge 5 27 1
    supply_past 5.1 27 0
    supply_low_edge 0.1 27 1
    supply_zero 0 27 0
} {
    test corners-bound-$name "vdd $vdd and temp $temp [expr {$accepted ? {are accepted} : {are refused}}]" -body {
        puts "corners: bound $name"
        set status [catch {::gangmargin::readCorners [boundFile $name $vdd $temp]} result]
        if {$status} {
            list refused [regexp {key 'grid\.(vdd|temp)' holds} $result]
        } else {
            list accepted [llength $result]
        }
    } -result [expr {$accepted ? {accepted 1} : {refused 1}}]
}

test corners-bound-names {edge corners are named with m and p} -body {
    puts "corners: names at the edges"
    list [dict get [lindex [::gangmargin::readCorners [boundFile cold_edge 3.3 -55]] 0] name] \
        [::gangmargin::cornerName tt typ typ 3.3 -55.5]
} -result {tt_typ_typ_3v3_m55 tt_typ_typ_3v3_m55p5}

test corners-header {the header of ss_wcs_wcs_3v0_m40 in full} -body {
    puts "corners: header of ss_wcs_wcs_3v0_m40"
    set corner [lsearch -inline -index 1 [::gangmargin::readCorners $cornerFile] ss_wcs_wcs_3v0_m40]
    ::gangmargin::cornerHeader $corner
} -result "* corner ss_wcs_wcs_3v0_m40
.lib $models/cornerMOShv.lib mos_ss
.lib $models/cornerMOSlv.lib mos_ss
.lib $models/cornerHBT.lib hbt_wcs
.lib $models/cornerRES.lib res_wcs
.lib $models/cornerCAP.lib cap_wcs
.option seed=1
.temp -40
.param vdd=3.0
"

test corners-header-sections {each library line takes its section from its own key} -body {
    puts "corners: header sections"
    set corner {name mixed mos sf hbt bcs res wcs cap typ lvmos fs vdd 3.3 temp 27}
    lmap line [lrange [split [::gangmargin::cornerHeader $corner] \n] 1 5] {lindex $line end}
} -result {mos_sf mos_fs hbt_bcs res_wcs cap_typ}

test corners-header-seed {a given seed goes into the option line} -body {
    puts "corners: header with seed 17"
    set corner [lindex [::gangmargin::readCorners $cornerFile] end]
    lindex [split [::gangmargin::cornerHeader $corner 17] \n] 6
} -result {.option seed=17}

test corners-header-bad-seed {a seed of 0 is refused} -body {
    puts "corners: header with seed 0"
    ::gangmargin::cornerHeader [lindex [::gangmargin::readCorners $cornerFile] end] 0
} -returnCodes error -match glob -result {corner tt_typ_typ_3v3_27: seed must be a whole number*}

test corners-header-default-kit {without PDK_ROOT the header points into /opt/pdk} -constraints defaultKit -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    puts "corners: header without PDK_ROOT"
    lindex [split [::gangmargin::cornerHeader [lindex [::gangmargin::readCorners $cornerFile] end]] \n] 1
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt}

test corners-header-no-kit {a kit without the model libraries fails and names the file} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [scratch corners-no-kit]
} -body {
    puts "corners: header with an empty kit"
    ::gangmargin::cornerHeader [lindex [::gangmargin::readCorners $cornerFile] end]
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {corner tt_typ_typ_3v3_27: model library */corners-no-kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib not found*}

test corners-limits-read {the locked limits file gives six corners, with typ for what it leaves out} -body {
    puts "corners: reading signoff/bgr.limits.toml"
    set limits [limitCorners $limitsFile]
    list [llength $limits] [lindex $limits 0]
} -result {6 {hbt typ res typ cap typ name tt process tt vdd 3.3 temp 27}}

test corners-limits-covered {every signoff corner is a tool corner on the full tuple} -body {
    puts "corners: signoff corners against the tool set"
    missingCorners [limitCorners $limitsFile] [::gangmargin::readCorners $cornerFile]
} -result {}

test corners-limits-outside {a signoff corner outside the tool set is reported} -body {
    puts "corners: corner outside the tool set"
    missingCorners [limitCorners [casePath corners_limits_outside.toml]] [::gangmargin::readCorners $cornerFile]
} -result {sf_bcs_3v3}

test corners-limits-cap {a corner that differs in cap alone is reported} -body {
    puts "corners: corner with another cap"
    missingCorners [limitCorners [casePath corners_limits_cap.toml]] [::gangmargin::readCorners $cornerFile]
} -result {ss_cold_cap}

cleanupTests
