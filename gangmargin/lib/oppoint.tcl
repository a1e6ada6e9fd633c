# Operating-point reader and margin report

namespace eval ::gangmargin {
    variable mosQuantities {vds vgs vdss vth ids gm gds}
    variable hbtQuantities {ic vbe vbc}

    # Options of each attempt at a corner's op, where the attempt before found no DC solution: dynamic gmin
    # stepping three times finer than ngspice's default, then the default. With the default first, the cold
    # corners of bgr_top took 10 to 16 s against 2 to 3.5 s. In a study of 1084 runs of bgr_top in four device
    # orders, each setting alone left a different few without a solution, and no run failed both.
    variable opAttempts {gminfactor=3 {}}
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
        lappend lines "Vload vload 0 [lindex [dict get $loads rail] 0]"
        foreach port [dict get $loads ports] {
            set node [benchNode $port $ports]
            lappend lines "Xload_$node $node $node vload vload [dict get $loads device model] w=[dict get $loads device w] l=[dict get $loads device l] ng=1 m=1"
        }
    }
    lappend lines "xdut [join $nodes] $cell"

    # Start from the hand voltages, because the op of bgr_top at tt_bcs_wcs_3v6_125 found no solution from
    # zero with the core's devices in one netlist order
    if {[dict exists $topology nodeset] && [dict size [dict get $topology nodeset]]} {
        checkNetsInNetlist [cellNodes $netlist $cell] [dict keys [dict get $topology nodeset]] \
            "nodeset of $cell" [dict get $netlist source]
        lappend lines {*}[nodesetLines $topology]
    }
    return $lines
}

# Nodeset cards of a bench of the cell, where the supply is the parameter vdd
proc ::gangmargin::nodesetLines {topology} {
    if {![dict exists $topology nodeset] || ![dict size [dict get $topology nodeset]]} {
        return {}
    }
    set ports [dict get $topology ports]
    set supply [portNet $topology supply]
    set lines {}
    dict for {net entry} [dict get $topology nodeset] {
        lassign $entry rail volts
        if {$rail eq $supply} {
            set value [format "{vdd%+.4f}" $volts]
        } else {
            set value [format %.4f $volts]
        }
        lappend lines ".nodeset v([benchNode $net $ports])=$value"
    }
    return $lines
}

# Refuse a nodeset or saved net that the flattened netlist lacks, because ngspice only warns of such a
# nodeset and then solves from zero, and prints no value for such a saved net
#   nodes: the netlist's nets at the cell's level; nets: cell nets, with the kind of each in what
proc ::gangmargin::checkNetsInNetlist {nodes nets what source} {
    set known {}
    foreach node $nodes {
        dict set known [string tolower $node] 1
    }
    set missing {}
    foreach net $nets {
        if {![dict exists $known [string tolower $net]]} {
            lappend missing $net
        }
    }
    if {[llength $missing]} {
        error "$source: no net [join $missing {, }] for the $what"
    }
}

# Text of the op deck of one corner
#   nets: further cell nets whose voltages are printed
#   options: further solver options, as gminfactor=3
proc ::gangmargin::opDeck {topology netlist devices header netlistPath title {nets {}} {options {}}} {
    variable mosQuantities
    variable hbtQuantities
    set ports [dict get $topology ports]
    set lines [deckPreamble $title $header $netlistPath]

    # Go straight to gmin stepping, because a first Newton run from zero ran bgr_top into NaN at sf_wcs_wcs_3v6_125
    # with the consumers on a 1.08 V rail, and ngspice then aborts instead of stepping
    lappend lines [join [concat .option noopiter $options]]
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
    checkNetsInNetlist [cellNodes $netlist [dict get $topology cell]] $nets "saved nodes" [dict get $netlist source]
    foreach net $nets {
        set vector "v([benchNode $net $ports])"
        if {$vector ni $saved} {
            lappend saved $vector
        }
    }
    lappend saved i(vsupply)

    # Save the printed nodes alone. Each device query adds a vector to the op plot, and ngspice then rebuilds
    # its lookup table of the whole plot, which without a save holds every node of the resistor arrays.
    # Leave out the transient op that ngspice runs where gmin and source stepping fail, because its answer is
    # no DC solution and a failed one took over 100 s.
    lappend lines "" ".control" "set num_threads=1" "optran 0 1 1 0 0 0" "save [join $saved]"

    # Run one op for each rail in the one deck, which reads the netlist once. A DC sweep of the rail cost as
    # much, because a third of the corners took gmin stepping again at the second rail, at -40 C up to 50 s.
    set rails [loadRails $topology]
    foreach rail [expr {[llength $rails] ? $rails : {{}}}] {
        if {$rail ne [lindex $rails 0]} {
            lappend lines "alter vload dc=$rail"
        }
        lappend lines op "echo gangmargin-values" "print line [join [concat $vectors $saved]]" "echo gangmargin-end"
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# Voltages of the load rail, one for each op of a run, or none without loads
proc ::gangmargin::loadRails {topology} {
    if {![dict exists $topology loads] || ![dict size [dict get $topology loads]]} {
        return {}
    }
    return [dict get $topology loads rail]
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
        if {[regexp -nocase {nodeset on non-existent node - ([^\s,]+)} $line -> node]} {
            error "ngspice has no node $node for its nodeset, so the run started from zero"
        }
    }
}

# Read the printed values between the first pair of markers; every line there must parse to a finite number
proc ::gangmargin::parseValues {output} {
    set blocks [parseBlocks $output]
    if {![llength $blocks]} {
        error "no complete block of values in the ngspice output (the run stopped early)"
    }
    return [lindex $blocks 0]
}

# Values of each block between the markers, in the order printed
proc ::gangmargin::parseBlocks {output} {
    set blocks {}
    set start 0
    while {[regexp -line -indices -start $start {^[ \t]*gangmargin-values[ \t]*\r?$} $output begin]} {
        if {![regexp -line -indices -start [lindex $begin 1] {^[ \t]*gangmargin-end[ \t]*\r?$} $output end]} {
            error "no complete block of values in the ngspice output (the run stopped early)"
        }
        set block [string tolower [string range $output [lindex $begin 1]+1 [lindex $end 0]-1]]
        set start [lindex $end 1]

        # Scan each line as name = value, because a regexp over the block takes about eight times as long in Tcl
        set values {}
        foreach line [split $block \n] {
            switch -- [scan $line " %s = %s %s" name value extra] {
                -1 {}
                2 {
                    finiteValue $name $value
                    dict set values $name $value
                }
                default {
                    error "unparsed line in the values: [string trim $line]"
                }
            }
        }
        lappend blocks $values
    }
    return $blocks
}

# Refuse a printed value that is no finite number
proc ::gangmargin::finiteValue {name value} {
    if {![string is double -strict $value]} {
        error "unparsed line in the values: $name = $value"
    }
    if {$value != $value || abs($value) > 1e308} {
        error "unparsed line in the values: $name = $value, not a finite number"
    }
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
            dict set record $quantity [printedValue $values $vector $corner]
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
            set voltage [printedValue $values "v([benchNode $net [dict get $topology ports]])" $corner]
            lassign $window low high
            if {$voltage < $low || $voltage > $high} {
                error "$corner: $net is [format %.4f $voltage] V, outside the started window $low to $high V, so the operating point is not the started core"
            }
            dict set started $net $voltage
        }
    }
    set supplyCurrent [expr {-[printedValue $values i(vsupply) $corner]}]

    # Read the further nets
    set voltages {}
    foreach net $nets {
        dict set voltages $net [printedValue $values "v([benchNode $net [dict get $topology ports]])" $corner]
    }
    return [dict create corner $corner records $records nets $started supply_current $supplyCurrent voltages $voltages]
}

# Mark a result and its records with the load rail of their op, empty for a cell without loads
proc ::gangmargin::railResult {result rail} {
    dict set result rail $rail
    dict set result records [lmap record [dict get $result records] {dict replace $record rail $rail}]
    return $result
}

# Printed value of a vector, which must be there
proc ::gangmargin::printedValue {values vector corner} {
    if {![dict exists $values $vector]} {
        error "$corner: no value for $vector"
    }
    return [dict get $values $vector]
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

# Run ngspice in each folder, at most jobs at a time; gives each folder's exit status, wall time in seconds and
# start in milliseconds
#   label: where there are more than 20 runs, a line "LABEL: N of M corners, F failed so far" at each tenth of
#   them, a run counted as failed where its log shows an error or no solution
proc ::gangmargin::runDecks {folders jobs {label ""}} {
    variable running
    variable status
    variable began
    variable progress
    set running 0
    array unset status
    array unset began
    set progress [dict create label $label total [llength $folders] done 0 failed 0]
    set queue $folders
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            set queue [lassign $queue folder]
            set began($folder) [clock milliseconds]
            # Keep the shell as ngspice's parent, so that the pipe ends when ngspice does. With exec, the pipe
            # ended at once, and closing it then waited for the run and held back every later start.
            set channel [open [list | sh -c {cd "$1" && ngspice -b deck.sp >ngspice.out 2>ngspice.err} sh $folder] r]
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
    variable began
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
    set status($folder) [list $code [expr {([clock milliseconds] - $began($folder)) / 1000.0}] $began($folder)]
    countRun $folder $code
    incr running -1
}

# Count a finished run, and print the count at each tenth of a long batch
proc ::gangmargin::countRun {folder code} {
    variable progress
    dict with progress {
        incr done
        if {$code != 0 || [runFailed $folder]} {
            incr failed
        }
        if {$label ne "" && $total > 20 && $done * 10 / $total > ($done - 1) * 10 / $total} {
            puts "$label: $done of $total corners, $failed failed so far"
            flush stdout
        }
    }
}

# Whether a run's log shows an error line, an aborted analysis or no DC solution
proc ::gangmargin::runFailed {folder} {
    set errors [readFile [file join $folder ngspice.err]]
    return [regexp -nocase -line {^\s*error|simulation\(s\) aborted|transient op started|operating point could not be simulated} $errors]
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
#   nets: further cell nets whose voltages each result holds; label: the name in the count of a long batch
proc ::gangmargin::measure {topology netlistPath runs outDir jobs {nets {}} {label margins}} {
    lassign [readMatched $topology $netlistPath] netlist devices

    set measured [measureEach $topology $netlist $devices $runs $outDir $jobs $nets $label]
    set results {}
    dict for {corner outcome} [dict get $measured outcomes] {
        if {[dict exists $outcome error]} {
            error "$corner: [dict get $outcome error] (log in [dict get $outcome folder])"
        }
        lappend results {*}[dict get $outcome results]
    }
    dict set measured results $results
    return $measured
}

# Simulate every corner and read each one's operating points, or the error that stopped it
#   gives the devices, each corner's outcome (its folder, the run's wall time, and its results, one for each
#   load rail, or its error), the wall time and the run count
#   A corner whose op finds no DC solution runs again with the next options of opAttempts, in a folder
#   CORNER.2, and its outcome names the attempt that gave it.
proc ::gangmargin::measureEach {topology netlist devices runs outDir jobs nets {label margins}} {
    variable opAttempts
    set netlistPath [dict get $netlist source]
    set cell [dict get $topology cell]
    set rails [loadRails $topology]
    set outcomes {}
    set seconds 0.0
    set count 0
    set retried {}
    set pending $runs
    set attempt 0
    foreach options $opAttempts {
        incr attempt
        if {![llength $pending]} {
            break
        }
        set decks {}
        foreach {corner header} $pending {
            set name [expr {$attempt == 1 ? $corner : "$corner.$attempt"}]
            lappend decks $name [opDeck $topology $netlist $devices $header $netlistPath "gangmargin margins: $cell at $corner" \
                $nets $options]
        }
        set ran [runCornerDecks $decks $outDir $jobs [expr {$attempt == 1 ? $label : "$label, second attempt"}]]
        set seconds [expr {$seconds + [dict get $ran seconds]}]
        incr count [dict size [dict get $ran runs]]

        set again {}
        foreach {corner header} $pending {
            set run [dict get $ran runs [expr {$attempt == 1 ? $corner : "$corner.$attempt"}]]
            set spent [expr {[dict get $run seconds] + ($attempt > 1 ? [dict get $outcomes $corner seconds] : 0.0)}]
            set outcome [dict create folder [dict get $run folder] seconds $spent attempt $attempt]
            if {[catch {
                set results {}
                foreach values [cornerBlocks $run [expr {max(1, [llength $rails])}]] rail [lrange $rails 0 end] {
                    lappend results [railResult [cornerResult $devices $topology $values $corner $nets] $rail]
                }
                dict set outcome results $results
            } message]} {
                dict set outcome error $message
                if {$attempt < [llength $opAttempts] && [foundNoSolution $run]} {
                    lappend again $corner $header
                    lappend retried $corner
                }
            }
            dict set outcomes $corner $outcome
        }
        set pending $again
    }
    return [dict create devices $devices outcomes $outcomes seconds $seconds runs $count jobs $jobs retried $retried]
}

# Whether a run's log shows that gmin or source stepping failed, so that another attempt may find the solution
proc ::gangmargin::foundNoSolution {run} {
    set log [readFile [file join [dict get $run folder] ngspice.err]]
    return [regexp -nocase {stepping failed|transient op started|operating point could not be simulated} $log]
}

# Read a netlist and match its devices to the topology's, every topology device found
proc ::gangmargin::readMatched {topology netlistPath} {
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
    return [list $netlist $devices]
}

# Run each named deck in a folder of its own beside the kit's ngspice set-up, jobs at a time
#   decks: name and deck text pairs; gives each run's folder and exit status, and the wall time
proc ::gangmargin::runCornerDecks {decks outDir jobs {label ""}} {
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
    set statuses [runDecks $folders $jobs $label]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set runs {}
    foreach {name text} $decks {folder outcome} $statuses {
        lassign $outcome status elapsed began
        dict set runs $name [dict create folder $folder status $status seconds $elapsed started $began]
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

# Values of each op of a run, one block for each load rail, after its log shows true solutions
proc ::gangmargin::cornerBlocks {run count} {
    cornerValues $run
    set blocks [parseBlocks [readFile [file join [dict get $run folder] ngspice.out]]]
    if {[llength $blocks] != $count} {
        error "[llength $blocks] blocks of values in the ngspice output, not $count (the run stopped early)"
    }
    return $blocks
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

    # Write the voltage of every net the runs printed beside the started ones
    set lines [list [csvLine {corner net volts}]]
    foreach result $results {
        dict for {net volts} [dict get $result voltages] {
            lappend lines [csvLine [list [dict get $result corner] $net $volts]]
        }
    }
    writeFile [file join $outDir nets.csv] "[join $lines \n]\n"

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
    set rail [dict get [lindex $results 0] rail]
    if {$rail ne ""} {
        lappend text "This report holds the op of each run with the load rail at $rail V."
    }
    if {[dict exists $measured retried] && [llength [dict get $measured retried]]} {
        set second [expr {[lindex $::gangmargin::opAttempts 1] eq "" ? "ngspice's default gmin stepping" : [lindex $::gangmargin::opAttempts 1]}]
        lappend text "The op of [join [dict get $measured retried] {, }] found no DC solution at the first attempt ([lindex $::gangmargin::opAttempts 0]) and was run again with $second."
    }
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
