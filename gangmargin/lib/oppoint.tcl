# Operating-point reader and margin report

namespace eval ::gangmargin {
    variable mosQuantities {vds vgs vdss vth ids gm gds}
    variable hbtQuantities {ic vbe vbc}
}

# Match key of a MOS device: model, gate and the unordered drain-source pair
proc ::gangmargin::mosKey {model gate drain source} {
    set pair [lsort [list [string tolower [baseNet $drain]] [string tolower [baseNet $source]]]]
    return [list [string tolower $model] [string tolower [baseNet $gate]] {*}$pair]
}

proc ::gangmargin::hbtKey {model collector base emitter} {
    return [list [string tolower $model] [string tolower [baseNet $collector]] \
        [string tolower [baseNet $base]] [string tolower [baseNet $emitter]]]
}

# Give each flattened device its topology device, or none
proc ::gangmargin::matchDevices {devices topology} {
    set keys {}
    dict for {name device} [dict get $topology devices] {
        set model [dict get $device model]
        switch -- [modelKind $model] {
            mos {dict set keys [mosKey $model [dict get $device g] [dict get $device d] [dict get $device s]] $name}
            hbt {dict set keys [hbtKey $model [dict get $device c] [dict get $device b] [dict get $device e]] $name}
        }
    }

    set matched {}
    foreach device $devices {
        set nets [dict get $device nets]
        set model [dict get $device model]
        if {[dict get $device kind] eq "mos"} {
            set key [mosKey $model [dict get $nets g] [dict get $nets d] [dict get $nets s]]
        } else {
            set key [hbtKey $model [dict get $nets c] [dict get $nets b] [dict get $nets e]]
        }
        set match ""
        set role ""
        set dummy 0
        if {[dict exists $keys $key]} {
            set match [dict get $keys $key]
            set role [dict get $topology devices $match role]
        } elseif {[dict get $device kind] eq "hbt" && [llength [lsort -unique [lrange $key 1 end]]] == 1} {
            set dummy 1
        }
        dict set device match $match
        dict set device role $role
        dict set device dummy $dummy
        lappend matched $device
    }
    return $matched
}

# List the topology's MOS and HBT devices that no netlist device matched
proc ::gangmargin::missingDevices {matched topology} {
    set found {}
    foreach device $matched {
        dict set found [dict get $device match] 1
    }
    set missing {}
    dict for {name device} [dict get $topology devices] {
        if {[modelKind [dict get $device model]] in {mos hbt} && ![dict exists $found $name]} {
            lappend missing $name
        }
    }
    return $missing
}

# Name of an operating-point vector of a device under the bench instance xdut
proc ::gangmargin::opVector {device quantity} {
    set path [join [concat xdut [dict get $device path]] .]
    set model [dict get $device model]
    if {[dict get $device kind] eq "mos"} {
        return "@n.$path.n$model\[$quantity\]"
    }
    return "@q.$path.q$model\[$quantity\]"
}

# Node name of a cell net in the bench
proc ::gangmargin::benchNode {net ports} {
    foreach {port kind} $ports {
        if {[string equal -nocase $port $net]} {
            return [expr {$kind eq "ground" ? "0" : [string tolower $port]}]
        }
    }
    return "xdut.[string tolower $net]"
}

# First lines of a deck of the cell: title, corner header, netlist and solver options
proc ::gangmargin::deckPreamble {title header netlistPath} {
    # Shunt every node with 10 Tohm, because the rppd units leave the matrix singular in gmin stepping
    # at some corners, where the op then takes a minute and fails; the shunt moves VREF by under 10 uV.
    # Tighten reltol too, because the default 1e-3 leaves VREF up to 0.3 mV off its converged value.
    return [list "* $title" $header ".include $netlistPath" ".option rshunt=1e13 reltol=1e-5" ""]
}

# Supply source and cell instance of a bench
proc ::gangmargin::benchLines {topology netlist} {
    set cell [dict get $topology cell]
    set ports [dict get $topology ports]
    set subckt [dict get $netlist subckts [string tolower $cell]]

    # Connect each port of the cell
    set nodes {}
    set supply ""
    foreach port [dict get $subckt ports] {
        set kind ""
        foreach {name portKind} $ports {
            if {[string equal -nocase $name $port]} {
                set kind $portKind
            }
        }
        switch -- $kind {
            supply {set supply [string tolower $port]}
            ground - output - input {}
            default {error "port $port of $cell is not in the topology's ports"}
        }
        lappend nodes [benchNode $port $ports]
    }
    set lines [list "Vsupply $supply 0 {vdd}"]

    # Drive each input: a voltage to ground, or a current from the supply into the port
    dict for {net drive} [expr {[dict exists $topology drives] ? [dict get $topology drives] : {}}] {
        lassign $drive kind value
        set node [benchNode $net $ports]
        if {$kind eq "voltage"} {
            lappend lines "Vdrive_$node $node 0 $value"
        } else {
            lappend lines "Idrive_$node $supply $node $value"
        }
    }
    # Load each listed output with its diode-connected device from the load rail
    if {[dict exists $topology loads] && [dict size [dict get $topology loads]]} {
        set loads [dict get $topology loads]
        lappend lines "Vload vload 0 [dict get $loads rail]"
        foreach port [dict get $loads ports] {
            set node [benchNode $port $ports]
            lappend lines "Xload_$node $node $node vload vload [dict get $loads device model] w=[dict get $loads device w] l=[dict get $loads device l] ng=1 m=1"
        }
    }
    lappend lines "xdut [join $nodes] $cell"
    return $lines
}

# Text of the op deck of one corner
#   nets: further cell nets whose voltages are printed
proc ::gangmargin::opDeck {topology netlist devices header netlistPath title {nets {}}} {
    variable mosQuantities
    variable hbtQuantities
    set ports [dict get $topology ports]
    set lines [deckPreamble $title $header $netlistPath]

    # Go straight to gmin stepping, because a first Newton run from zero ran bgr_top into NaN at sf_wcs_wcs_3v6_125
    # with the consumers on a 1.08 V rail, and ngspice then aborts instead of stepping
    lappend lines ".option noopiter"
    lappend lines {*}[benchLines $topology $netlist]

    # List the device quantities, then the nets and the supply current
    set vectors {}
    foreach device $devices {
        if {[dict get $device dummy]} {
            continue
        }
        set quantities [expr {[dict get $device kind] eq "mos" ? $mosQuantities : $hbtQuantities}]
        foreach quantity $quantities {
            lappend vectors [opVector $device $quantity]
        }
    }
    set saved {}
    if {[dict exists $topology started]} {
        set nets [concat [dict keys [dict get $topology started]] $nets]
    }
    foreach net $nets {
        set vector "v([benchNode $net $ports])"
        if {$vector ni $saved} {
            lappend saved $vector
        }
    }
    lappend saved i(vsupply)

    # Save the printed nodes alone. Each device query adds a vector to the op plot, and ngspice then rebuilds
    # its lookup table of the whole plot, which without a save holds every node of the resistor arrays.
    lappend lines "" ".control" "set num_threads=1" "save [join $saved]" "op" "echo gangmargin-values"
    lappend lines "print line [join [concat $vectors $saved]]" "echo gangmargin-end" ".endc" ".end" ""
    return [join $lines \n]
}

# Fail on any sign that ngspice found no true operating point
proc ::gangmargin::checkLog {output errors status} {
    if {$status != 0} {
        error "ngspice exited with status $status"
    }
    foreach line [split "$output\n$errors" \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice: [string trim $line]"
        }
        if {[string match -nocase {*simulation(s) aborted*} $line]} {
            error "ngspice: [string trim $line]"
        }
        if {[string match -nocase {*transient op started*} $line]} {
            error "ngspice did not converge: gmin and source stepping failed and it fell back on a transient op, which is no DC solution"
        }
    }
}

# Read the printed values between the markers; every line there must parse to a finite number
proc ::gangmargin::parseValues {output} {
    if {![regexp -line -indices {^[ \t]*gangmargin-values[ \t]*\r?$} $output begin]
            || ![regexp -line -indices -start [lindex $begin 1] {^[ \t]*gangmargin-end[ \t]*\r?$} $output end]} {
        error "no complete block of values in the ngspice output (the run stopped early)"
    }
    set block [string tolower [string range $output [lindex $begin 1]+1 [lindex $end 0]-1]]

    # Scan each line as name = value, because a regexp over the block takes about eight times as long in Tcl
    set values {}
    foreach line [split $block \n] {
        switch -- [scan $line " %s = %s %s" name value extra] {
            -1 {}
            2 {
                if {![string is double -strict $value]} {
                    error "unparsed line in the values: $name = $value"
                }
                if {$value != $value || abs($value) > 1e308} {
                    error "unparsed line in the values: $name = $value, not a finite number"
                }
                dict set values $name $value
            }
            default {
                error "unparsed line in the values: [string trim $line]"
            }
        }
    }
    return $values
}

proc ::gangmargin::marginMv {vds vdss} {
    return [expr {(abs($vds) - $vdss) * 1000.0}]
}

# Operating points of one corner from its values
proc ::gangmargin::cornerResult {devices topology values corner {nets {}}} {
    variable mosQuantities
    variable hbtQuantities
    set records {}
    foreach device $devices {
        if {[dict get $device dummy]} {
            continue
        }
        set kind [dict get $device kind]
        set quantities [expr {$kind eq "mos" ? $mosQuantities : $hbtQuantities}]
        set record [dict create corner $corner path [join [dict get $device path] .] \
            device [dict get $device match] role [dict get $device role] kind $kind]
        foreach quantity $quantities {
            set vector [string tolower [opVector $device $quantity]]
            if {![dict exists $values $vector]} {
                error "$corner: no value for $vector"
            }
            dict set record $quantity [dict get $values $vector]
        }
        if {$kind eq "mos"} {
            dict set record margin [marginMv [dict get $record vds] [dict get $record vdss]]
            dict set record exempt [expr {[dict get $device role] eq "switch"}]
        } else {
            dict set record vce [expr {[dict get $record vbe] - [dict get $record vbc]}]
        }
        lappend records $record
    }

    # Check the started window
    set started {}
    if {[dict exists $topology started]} {
        dict for {net window} [dict get $topology started] {
            set vector "v([benchNode $net [dict get $topology ports]])"
            if {![dict exists $values $vector]} {
                error "$corner: no value for $vector"
            }
            set voltage [dict get $values $vector]
            lassign $window low high
            if {$voltage < $low || $voltage > $high} {
                error "$corner: $net is [format %.4f $voltage] V, outside the started window $low to $high V, so the operating point is not the started core"
            }
            dict set started $net $voltage
        }
    }
    if {![dict exists $values i(vsupply)]} {
        error "$corner: no value for i(vsupply)"
    }
    set supplyCurrent [expr {-[dict get $values i(vsupply)]}]

    # Read the further nets
    set voltages {}
    foreach net $nets {
        set vector "v([benchNode $net [dict get $topology ports]])"
        if {![dict exists $values $vector]} {
            error "$corner: no value for $vector"
        }
        dict set voltages $net [dict get $values $vector]
    }
    return [dict create corner $corner records $records nets $started supply_current $supplyCurrent voltages $voltages]
}

# Least margin over every MOS record that is not exempt
proc ::gangmargin::worstMargin {records} {
    set worst {}
    foreach record $records {
        if {[dict get $record kind] ne "mos" || [dict get $record exempt]} {
            continue
        }
        if {![llength $worst] || [dict get $record margin] < [dict get $worst margin]} {
            set worst $record
        }
    }
    if {![llength $worst]} {
        error "no MOS device outside the switches, so there is no margin to report"
    }
    return $worst
}

# Every MOS record under the limit, exempt switches left out
proc ::gangmargin::belowLimit {records limit} {
    set below {}
    foreach record $records {
        if {[dict get $record kind] eq "mos" && ![dict get $record exempt] && [dict get $record margin] < $limit} {
            lappend below $record
        }
    }
    return $below
}

# Margin as printed for signoff, rounded down to 10 uV so that rounding can never lift a miss over a limit
proc ::gangmargin::marginFigure {margin} {
    return [format %.2f [expr {floor($margin * 100.0) / 100.0}]]
}

# Number of cores, for the run count at a time
proc ::gangmargin::coreCount {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# Run ngspice in each folder, at most jobs at a time
proc ::gangmargin::runDecks {folders jobs} {
    variable running
    variable status
    set running 0
    array unset status
    set queue $folders
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            set queue [lassign $queue folder]
            set channel [open [list | sh -c {cd "$1" && exec ngspice -b deck.sp >ngspice.out 2>ngspice.err} sh $folder] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::gangmargin::deckDone $channel $folder]
            incr running
        }
        vwait ::gangmargin::running
    }
    set result {}
    foreach folder $folders {
        lappend result $folder $status($folder)
    }
    return $result
}

proc ::gangmargin::deckDone {channel folder} {
    variable running
    variable status
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set errorCode [dict get $options -errorcode]
        set code [expr {[lindex $errorCode 0] eq "CHILDSTATUS" ? [lindex $errorCode 2] : 1}]
    }
    set status($folder) $code
    incr running -1
}

proc ::gangmargin::readFile {path} {
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::gangmargin::writeFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Simulate every corner and read its operating points
#   runs: list of corner name and header text pairs
#   nets: further cell nets whose voltages each result holds
proc ::gangmargin::measure {topology netlistPath runs outDir jobs {nets {}}} {
    set netlistPath [file normalize $netlistPath]
    set netlist [readSpice $netlistPath]
    set cell [dict get $topology cell]
    set devices [matchDevices [flatten $netlist $cell] $topology]
    set missing [missingDevices $devices $topology]
    if {[llength $missing]} {
        set keys [join [lmap name $missing {string cat 'devices.$name'}] {, }]
        set source [expr {[dict exists $topology source] ? " of [dict get $topology source]" : ""}]
        error "$netlistPath: no device of $cell matches key $keys$source (by model, gate and drain-source nets)"
    }

    set decks {}
    foreach {corner header} $runs {
        lappend decks $corner [opDeck $topology $netlist $devices $header $netlistPath "gangmargin margins: $cell at $corner" $nets]
    }
    set ran [runCornerDecks $decks $outDir $jobs]

    set results {}
    dict for {corner run} [dict get $ran runs] {
        if {[catch {
            lappend results [cornerResult $devices $topology [cornerValues $run] $corner $nets]
        } message]} {
            error "$corner: $message (log in [dict get $run folder])"
        }
    }
    return [dict create devices $devices results $results seconds [dict get $ran seconds] runs [dict size [dict get $ran runs]] jobs $jobs]
}

# Run each named deck in a folder of its own beside the kit's ngspice set-up, jobs at a time
#   decks: name and deck text pairs; gives each run's folder and exit status, and the wall time
proc ::gangmargin::runCornerDecks {decks outDir jobs} {
    set kit [kitPath]
    set spiceinit [file join $kit libs.tech ngspice .spiceinit]
    if {![file exists $spiceinit]} {
        error "$spiceinit: the kit's ngspice set-up is missing"
    }
    set ::env(PDK) ihp-sg13g2
    set ::env(PDK_ROOT) [file dirname $kit]

    set folders {}
    foreach {name text} $decks {
        set folder [file join $outDir $name]
        file delete -force $folder
        file mkdir $folder
        file copy -force $spiceinit [file join $folder .spiceinit]
        writeFile [file join $folder deck.sp] $text
        lappend folders $folder
    }

    set started [clock milliseconds]
    set statuses [runDecks $folders $jobs]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set runs {}
    foreach {name text} $decks {folder status} $statuses {
        dict set runs $name [dict create folder $folder status $status]
    }
    return [dict create runs $runs seconds $seconds]
}

# Values of one run, after its log shows a true solution
proc ::gangmargin::cornerValues {run} {
    set folder [dict get $run folder]
    set output [readFile [file join $folder ngspice.out]]
    set errors [readFile [file join $folder ngspice.err]]

    # Name a missing vector first, because a print line that holds one prints no value at all
    if {[regexp {vector (\S+) is not available} $errors -> vector]} {
        error "no value for [string tolower $vector]: ngspice has no such vector"
    }
    checkLog $output $errors [dict get $run status]
    return [parseValues $output]
}

# Name of a record in the tables: its topology device, or its instance path
proc ::gangmargin::recordName {record} {
    if {[dict get $record device] ne ""} {
        return [dict get $record device]
    }
    return "unmatched [dict get $record path]"
}

# Least margin of each device name over its fingers, by corner
proc ::gangmargin::deviceMargins {results} {
    set table {}
    foreach result $results {
        set corner [dict get $result corner]
        foreach record [dict get $result records] {
            if {[dict get $record kind] ne "mos"} {
                continue
            }
            set name [recordName $record]
            if {![dict exists $table $name $corner]
                    || [dict get $record margin] < [dict get $table $name $corner margin]} {
                dict set table $name $corner $record
            }
        }
    }
    return $table
}

proc ::gangmargin::csvLine {fields} {
    set quoted {}
    foreach field $fields {
        if {[regexp {[,"]} $field]} {
            set field "\"[string map {\" \"\"} $field]\""
        }
        lappend quoted $field
    }
    return [join $quoted ,]
}

# Write the margin tables and the summary
proc ::gangmargin::writeReport {measured topology netlistPath outDir worst limit} {
    set results [dict get $measured results]
    set corners {}
    foreach result $results {
        lappend corners [dict get $result corner]
    }

    # Write every value of every device
    set lines [list [csvLine {corner device path role vds vgs vdss vth ids gm gds margin_mv exempt}]]
    set hbtLines [list [csvLine {corner device path ic vbe vbc vce}]]
    foreach result $results {
        foreach record [dict get $result records] {
            if {[dict get $record kind] eq "mos"} {
                set fields [list [dict get $record corner] [recordName $record] [dict get $record path] [dict get $record role]]
                foreach quantity {vds vgs vdss vth ids gm gds} {
                    lappend fields [dict get $record $quantity]
                }
                lappend fields [format %.1f [dict get $record margin]] [dict get $record exempt]
                lappend lines [csvLine $fields]
            } else {
                set fields [list [dict get $record corner] [recordName $record] [dict get $record path]]
                foreach quantity {ic vbe vbc vce} {
                    lappend fields [dict get $record $quantity]
                }
                lappend hbtLines [csvLine $fields]
            }
        }
    }
    writeFile [file join $outDir margins.csv] "[join $lines \n]\n"
    writeFile [file join $outDir hbt.csv] "[join $hbtLines \n]\n"

    # Write the device by corner table
    set table [deviceMargins $results]
    set lines [list [csvLine [concat device $corners]]]
    dict for {name byCorner} $table {
        set fields [list $name]
        foreach corner $corners {
            lappend fields [format %.1f [dict get $byCorner $corner margin]]
        }
        lappend lines [csvLine $fields]
    }
    writeFile [file join $outDir margin_table.csv] "[join $lines \n]\n"

    # Write the summary
    set cell [dict get $topology cell]
    set text {}
    lappend text "# Margins of $cell" ""
    lappend text "Written by gangmargin margins at [runCommit] from the netlist `$netlistPath` and the topology `[dict get $topology source]`, [dict get $measured runs] ngspice runs, [dict get $measured jobs] at a time, [format %.1f [dict get $measured seconds]] s of wall time."
    lappend text "The margin of a MOS device is |vds| - vdss, from PSP's operating-point outputs."
    lappend text "" "Worst margin: [marginFigure [dict get $worst margin]] mV, [recordName $worst] ([dict get $worst path]) at [dict get $worst corner], with |vds| [format %.4f [expr {abs([dict get $worst vds])}]] V and vdss [format %.4f [dict get $worst vdss]] V." ""
    lappend text "## Least margin of each device" ""
    lappend text "| Device | Role | Least margin (mV) | Corner | \\|vds\\| (V) | vdss (V) | Exempt |"
    lappend text "|---|---|---|---|---|---|---|"
    dict for {name byCorner} $table {
        set least {}
        dict for {corner record} $byCorner {
            if {![llength $least] || [dict get $record margin] < [dict get $least margin]} {
                set least $record
            }
        }
        set role [expr {[dict get $least role] eq "" ? "none" : [dict get $least role]}]
        set exempt [expr {[dict get $least exempt] ? "switch" : "no"}]
        lappend text "| $name | $role | [format %.1f [dict get $least margin]] | [dict get $least corner] | [format %.4f [expr {abs([dict get $least vds])}]] | [format %.4f [dict get $least vdss]] | $exempt |"
    }
    set started {}
    if {[dict exists $topology started]} {
        set started [dict keys [dict get $topology started]]
    }
    lappend text "" "## Least margin at each corner" ""
    set header "| Corner | Least margin (mV) | Device |"
    set rule "|---|---|---|"
    foreach net $started {
        append header " $net (V) |"
        append rule "---|"
    }
    lappend text "$header Supply current (uA) |" "$rule---|"
    foreach result $results {
        set least [worstMargin [dict get $result records]]
        set row "| [dict get $result corner] | [format %.1f [dict get $least margin]] | [recordName $least] |"
        foreach net $started {
            append row " [format %.4f [dict get $result nets $net]] |"
        }
        lappend text "$row [format %.2f [expr {[dict get $result supply_current] * 1e6}]] |"
    }
    set records {}
    foreach result $results {
        lappend records {*}[dict get $result records]
    }
    set below [belowLimit $records $limit]
    lappend text "" "## Below the $limit mV limit" ""
    if {[llength $below]} {
        lappend text "| Device | Corner | Margin (mV) |" "|---|---|---|"
        foreach record $below {
            lappend text "| [recordName $record] | [dict get $record corner] | [format %.1f [dict get $record margin]] |"
        }
    } else {
        lappend text "None."
    }

    set unmatched {}
    foreach device [dict get $measured devices] {
        if {[dict get $device match] eq "" && ![dict get $device dummy]} {
            lappend unmatched "[join [dict get $device path] .] ([dict get $device model])"
        }
    }
    lappend text "" "## Devices that match no topology device" ""
    if {[llength $unmatched]} {
        lappend text "These are not exempt, and their margins count." ""
        foreach name $unmatched {
            lappend text "- $name"
        }
    } else {
        lappend text "None."
    }
    writeFile [file join $outDir margins.md] "[join $text \n]\n"
    return [file join $outDir margins.md]
}
