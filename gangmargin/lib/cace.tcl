# Bench writer for signoff and CACE

namespace eval ::gangmargin {
    # Figures that gangmargin figure computes from the files a run leaves
    variable postKinds {tc startup}

    # Keys of a specification row that the datasheet carries
    variable rowKeys {name figure min max unit about corners reason at samples statistic stretch cell out_of_reach}

    # Statistics over samples that a CACE script can compute
    variable statistics {sigma mean}

    # Unit prefixes by which CACE scales a limit to SI
    variable unitPrefixes {p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 M 1e6 G 1e9}

    # Base units that the limits file may give after a prefix
    variable baseUnits {V A s Hz dB ohm F um2 %}
}

# Lines of a block as written in a description, trimmed, with runs of blank lines kept as one
proc ::gangmargin::blockLines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" && ([llength $lines] == 0 || [lindex $lines end] eq "")} {
            continue
        }
        lappend lines $line
    }
    if {[llength $lines] && [lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    return $lines
}

# Pin names of an xschem symbol in the order xschem netlists them
proc ::gangmargin::symbolPins {path} {
    if {![file readable $path]} {
        error "$path: symbol not found or not readable"
    }
    set pins {}
    foreach line [split [readFile $path] \n] {
        if {[regexp {^B 5 \S+ \S+ \S+ \S+ \{.*\mname=(\S+)} $line -> name]} {
            lappend pins $name
        }
    }
    if {![llength $pins]} {
        error "$path: no pins"
    }
    return $pins
}

# Read and check a bench description
proc ::gangmargin::readBenches {path} {
    set data [needDict [readDictFile $path] $path]
    refuseUnknown $data $path {cell description pins consumer topology benches elsewhere tolerances}
    foreach key {cell description} {
        if {[need $data $path $key] eq ""} {
            error "$path: key '$key' is empty"
        }
    }

    # Check the pins: a net and a kind each
    set pins [needDict $data $path pins]
    if {![dict size $pins]} {
        error "$path: key 'pins' is empty"
    }
    dict for {pin entry} $pins {
        if {[llength $entry] != 2 || [lindex $entry 1] ni {power ground signal sink}} {
            error "$path: key 'pins.$pin' must be a net and one of power, ground, signal or sink, not '$entry'"
        }
    }

    # Check the consumer, which sink pins need and nothing else takes
    set sinks [sinkPins $data]
    if {[llength $sinks] && ![dict exists $data consumer]} {
        error "$path: pins [join $sinks {, }] are sinks, but there is no key 'consumer'"
    }
    if {![llength $sinks] && [dict exists $data consumer]} {
        error "$path: key 'consumer' is given, but no pin is a sink"
    }
    set railParameters {}
    if {[dict exists $data consumer]} {
        set railParameters [list [checkConsumer $data $path]]
    }

    # Check each bench
    set benches [needDict $data $path benches]
    if {![dict size $benches]} {
        error "$path: key 'benches' is empty"
    }
    dict for {name bench} $benches {
        dict set benches $name [checkBench $benches $path $name $railParameters]
    }
    dict set data benches $benches

    # Check the benches that are not CACE testbenches, and the tolerances
    if {![dict exists $data elsewhere]} {
        dict set data elsewhere {}
    }
    dict for {name reason} [needDict $data $path elsewhere] {
        if {[dict exists $benches $name]} {
            error "$path: bench '$name' is both described and listed under elsewhere"
        }
        if {$reason eq ""} {
            error "$path: key 'elsewhere.$name' gives no reason"
        }
    }
    if {![dict exists $data tolerances]} {
        dict set data tolerances {}
    }
    dict for {row tolerance} [needDict $data $path tolerances] {
        checkTolerance $tolerance "$path: key 'tolerances.$row'"
    }
    dict set data nodeset [benchNodeset $data $path]
    return $data
}

# Nodes and values of the nodeset of the cell's topology, at the bench's level: a port by the net of its pin,
# an inner net under the instance Xdut
proc ::gangmargin::benchNodeset {data path} {
    if {![dict exists $data topology]} {
        return {}
    }
    set topologyPath [file join [file dirname $path] [dict get $data topology]]
    set topology [readTopology $topologyPath]
    set cell [dict get $data cell]
    if {[dict get $topology cell] ne $cell} {
        error "$path: key 'topology' names $topologyPath, the topology of [dict get $topology cell], not of $cell"
    }
    set supply [portNet $topology supply]
    set nodeset {}
    dict for {net entry} [dict get $topology nodeset] {
        lassign $entry rail volts
        if {[dict exists $topology ports $net]} {
            if {![dict exists $data pins $net]} {
                error "$path: the nodeset of $topologyPath names port $net, which is no pin of $cell here"
            }
            set node [lindex [dict get $data pins $net] 0]
        } else {
            set node xdut.[string tolower $net]
        }
        if {$rail eq $supply} {
            lappend nodeset $node [format "{vdd%+.4f}" $volts]
        } else {
            lappend nodeset $node [format %.4f $volts]
        }
    }
    return $nodeset
}

# Nodeset cards of a bench, with the comment that gives their reason
proc ::gangmargin::nodesetCards {benches} {
    if {![llength [dict get $benches nodeset]]} {
        return {}
    }
    set lines [list "* Start from the tool's hand voltages of the nets, so that the operating point does not hang on" \
        "* the order of the devices in the netlist"]
    foreach {node value} [dict get $benches nodeset] {
        lappend lines ".nodeset v($node)=$value"
    }
    return $lines
}

# Control lines that void the run where the netlist lacks a node of the nodeset, because ngspice only
# warns of such a nodeset and then solves from zero
proc ::gangmargin::nodesetCheck {benches} {
    if {![llength [dict get $benches nodeset]]} {
        return {}
    }
    set nodes [lmap {node value} [dict get $benches nodeset] {string cat v( $node )}]
    return [list "" "* Fail where the netlist lacks a node of the nodeset" "let nodeset_nodes = [join $nodes { + }]"]
}

# Pins that take a consumer in every bench
proc ::gangmargin::sinkPins {benches} {
    set sinks {}
    dict for {pin entry} [dict get $benches pins] {
        if {[lindex $entry 1] eq "sink"} {
            lappend sinks $pin
        }
    }
    return $sinks
}

# Check the consumer of the sink pins, returning the name of its rail, which every bench takes as a parameter
proc ::gangmargin::checkConsumer {data path} {
    set consumer [needDict $data $path consumer]
    refuseUnknown $consumer $path {symbol attributes pins rail} consumer
    if {![regexp {^[\w.-]+(/[\w.-]+)*\.sym$} [need $consumer $path symbol]]} {
        error "$path: key 'consumer.symbol' must be the path of a kit symbol, not '[dict get $consumer symbol]'"
    }
    dict for {key value} [needDict $consumer $path attributes] {
        if {![regexp {^[a-z]\w*$} $key] || $key eq "name" || [llength $value] != 1 || [string first \" $value] >= 0} {
            error "$path: key 'consumer.attributes.$key' must be an attribute other than name with one plain word, not '$value'"
        }
    }
    set pins [needDict $consumer $path pins]
    if {![dict size $pins]} {
        error "$path: key 'consumer.pins' is empty"
    }
    dict for {pin side} $pins {
        if {$side ni {node rail}} {
            error "$path: key 'consumer.pins.$pin' must be node or rail, not '$side'"
        }
    }
    set rail [need $consumer $path rail]
    lassign $rail name default
    if {[llength $rail] != 2 || ![regexp {^[a-z]\w*$} $name] || $name in {vdd seed} || [decimal $default] eq ""} {
        error "$path: key 'consumer.rail' must be a parameter name other than vdd and seed and its default in volts, not '$rail'"
    }
    return $name
}

# Vectors of a printed figure, in order
proc ::gangmargin::figureVectors {bench figure} {
    set how [dict get $bench figures $figure]
    if {[lindex $how 0] eq "print"} {
        return [lrange $how 1 end]
    }
    return [list $figure]
}

# Check one bench of a description: its keys, parameters, sources and figures; returns the bench with its
# parameters, the rail's among them, and its netlist lines filled in
proc ::gangmargin::checkBench {benches path name railParameters} {
    variable postKinds
    set bench [needDict $benches $path $name]
    refuseUnknown $bench $path {title parameters sources netlist control figures} benches $name
    foreach key {title sources control figures} {
        if {[string trim [need $bench $path $key]] eq ""} {
            error "$path: key 'benches.$name.$key' is empty"
        }
    }
    if {![dict exists $bench parameters]} {
        dict set bench parameters {}
    }
    if {![dict exists $bench netlist]} {
        dict set bench netlist {}
    }
    foreach parameter [dict get $bench parameters] {
        if {![regexp {^[A-Za-z_]\w*$} $parameter] || $parameter in [list vdd seed {*}$railParameters]} {
            error "$path: key 'benches.$name.parameters' holds '$parameter', which is not a free parameter name"
        }
    }
    dict set bench parameters [list {*}[dict get $bench parameters] {*}$railParameters]

    # Check the sources: two nets, a value and an optional comment
    dict for {source entry} [needDict $bench $path sources] {
        if {![regexp {^[Vv]\w+$} $source] || [llength $entry] ni {3 4}} {
            error "$path: key 'benches.$name.sources.$source' must name a voltage source and hold two nets, a value and an optional comment"
        }
    }

    # Check the figures against the control lines
    set control [blockLines [dict get $bench control]]
    dict for {figure how} [needDict $bench $path figures] {
        if {![regexp {^[a-z][a-z0-9_]*$} $figure]} {
            error "$path: key 'benches.$name.figures.$figure' is not a figure name of lower-case letters, digits and _"
        }
        switch -- [lindex $how 0] {
            print {
                if {[llength $how] < 2} {
                    error "$path: key 'benches.$name.figures.$figure' must be 'print VECTOR ?VECTOR ...?'"
                }
            }
            meas {
                if {[llength $how] != 1} {
                    error "$path: key 'benches.$name.figures.$figure' must be 'meas' alone"
                }
                if {![llength [lsearch -all -regexp $control "^meas\\s+\\S+\\s+$figure\\s"]]} {
                    error "$path: key 'benches.$name.figures.$figure' is a meas figure, but no meas line in benches.$name.control makes it"
                }
            }
            post {
                if {[llength $how] != 2 || [lindex $how 1] ni $postKinds} {
                    error "$path: key 'benches.$name.figures.$figure' must be 'post KIND', KIND one of $postKinds"
                }
            }
            default {
                error "$path: key 'benches.$name.figures.$figure' holds '$how', which is not print, meas or post"
            }
        }
    }

    # Refuse a figure of several values beside another printed figure, because CACE reads its data file by columns
    set printed [printedFigures $bench]
    foreach figure $printed {
        if {[llength [figureVectors $bench $figure]] > 1 && [llength $printed] > 1} {
            error "$path: key 'benches.$name.figures.$figure' prints several vectors, so it must be the only printed figure of benches.$name, not one of [join $printed {, }]"
        }
    }
    return $bench
}

# Check one tolerance: {absolute X} or {relative X floor Y}
proc ::gangmargin::checkTolerance {tolerance where} {
    set kind [lindex $tolerance 0]
    if {$kind eq "absolute" && [llength $tolerance] == 2} {
        set numbers [list [lindex $tolerance 1]]
    } elseif {$kind eq "relative" && [llength $tolerance] == 4 && [lindex $tolerance 2] eq "floor"} {
        set numbers [list [lindex $tolerance 1] [lindex $tolerance 3]]
    } else {
        error "$where must be 'absolute X' or 'relative X floor Y', not '$tolerance'"
    }
    foreach number $numbers {
        set value [decimal $number]
        if {$value eq "" || !($value > 0)} {
            error "$where holds '$number', which is not a number above 0"
        }
    }
}

# Scale from a limits unit to SI, as CACE applies it to a limit
proc ::gangmargin::unitScale {unit} {
    variable unitPrefixes
    variable baseUnits
    if {$unit eq ""} {
        return 1
    }
    if {[regexp {^ppm(/.+)?$} $unit]} {
        return 1e-6
    }
    set base [lindex [split $unit /] 0]
    if {$base in $baseUnits} {
        return 1
    }
    set prefix [string index $base 0]
    if {[dict exists $unitPrefixes $prefix] && [string range $base 1 end] in $baseUnits} {
        return [dict get $unitPrefixes $prefix]
    }
    error "unit '$unit' has no known SI scale"
}

# SI unit that a unit scales to
proc ::gangmargin::siUnit {unit} {
    if {[regexp {^ppm(/.+)?$} $unit -> per]} {
        return [expr {$per eq "" ? "1" : "1$per"}]
    }
    if {[unitScale $unit] == 1} {
        return $unit
    }
    return [string range $unit 1 end]
}

# Rows of a limits file, checked against the signoff corners and the bench description
#   Returns one dict a row: its keys, with bench, result and kind (cace or elsewhere) added
proc ::gangmargin::caceRows {limitsPath limits benches benchesPath cornerNames} {
    variable rowKeys
    variable statistics
    set rows {}
    foreach table [limitsTables $limits spec] {
        set where "$limitsPath:[dict get $table :line]"
        set table [dict remove $table :line]
        if {![dict exists $table name]} {
            error "$where: a \[\[spec\]\] has no name"
        }
        set name [dict get $table name]
        foreach key [dict keys $table] {
            if {$key ni $rowKeys} {
                error "$where: spec '$name': key '$key' is unknown, allowed are $rowKeys"
            }
        }
        foreach key {figure unit} {
            if {![dict exists $table $key]} {
                error "$where: spec '$name' has no $key"
            }
        }
        if {![dict exists $table min] && ![dict exists $table max]} {
            error "$where: spec '$name' has neither min nor max"
        }
        foreach key {min max} {
            if {[dict exists $table $key] && [decimal [dict get $table $key]] eq ""} {
                error "$where: spec '$name': key '$key' holds '[dict get $table $key]', which is not a number"
            }
        }
        if {[catch {unitScale [dict get $table unit]} message]} {
            error "$where: spec '$name': $message"
        }
        if {[dict exists $table corners]} {
            foreach corner [dict get $table corners] {
                if {$corner ni $cornerNames} {
                    error "$where: spec '$name': key 'corners' names '$corner', which is not a signoff corner"
                }
            }
        }

        # Find the bench and figure
        set figure [dict get $table figure]
        if {![regexp {^([A-Za-z_]\w*)\.([a-z][a-z0-9_]*)$} $figure -> bench result]} {
            error "$where: spec '$name': key 'figure' holds '$figure', which is not BENCH.NAME"
        }
        dict set table bench $bench
        dict set table result $result
        if {[dict exists $benches benches $bench]} {
            if {![dict exists $benches benches $bench figures $result]} {
                error "$where: spec '$name': bench '$bench' of $benchesPath has no figure '$result'"
            }
            dict set table kind cace
        } elseif {[dict exists $benches elsewhere $bench]} {
            dict set table kind elsewhere
            dict set table why [dict get $benches elsewhere $bench]
        } elseif {$result eq "area_um2"} {
            dict set table kind elsewhere
            dict set table why "Not a CACE testbench, but a layout figure of $bench, which signoff measures from its layout"
        } else {
            error "$where: spec '$name': key 'figure' names bench '$bench', which $benchesPath neither describes nor lists under elsewhere"
        }

        # Check the sweeps and samples that CACE must carry
        if {[dict get $table kind] eq "cace"} {
            set parameters [dict get $benches benches $bench parameters]
            if {[dict exists $table at]} {
                dict for {key values} [dict get $table at] {
                    if {$key ni $parameters} {
                        error "$where: spec '$name': key 'at.$key' is not a parameter of bench '$bench' in $benchesPath"
                    }
                }
            }
            if {[dict exists $table statistic]} {
                if {![dict exists $table samples]} {
                    error "$where: spec '$name' has a statistic but no samples"
                }
                if {[dict get $table statistic] ni $statistics} {
                    error "$where: spec '$name': statistic '[dict get $table statistic]' has no CACE form, only $statistics"
                }
            }
            if {[dict exists $table samples]} {
                set samples [dict get $table samples]
                if {![string is entier -strict $samples] || $samples < 2} {
                    error "$where: spec '$name': key 'samples' must be a whole number of 2 or more, not '$samples'"
                }
            }
        }
        lappend rows $table
    }
    if {![llength $rows]} {
        error "$limitsPath: no \[\[spec\]\] rows"
    }
    return $rows
}

# Unit of each figure, from the rows that read it
proc ::gangmargin::figureUnits {rows} {
    set units {}
    foreach row $rows {
        set figure [dict get $row figure]
        set unit [dict get $row unit]
        if {[dict exists $units $figure] && [dict get $units $figure] ne $unit} {
            error "figure $figure is read in [dict get $units $figure] by one row and in $unit by spec '[dict get $row name]'"
        }
        dict set units $figure $unit
    }
    return $units
}

# Scale of one bench figure to SI, 1 where no row reads it
proc ::gangmargin::figureScale {units bench figure} {
    if {[dict exists $units $bench.$figure]} {
        return [unitScale [dict get $units $bench.$figure]]
    }
    return 1
}

# Figures of a bench that the deck itself prints, in order
proc ::gangmargin::printedFigures {bench} {
    set names {}
    dict for {figure how} [dict get $bench figures] {
        if {[lindex $how 0] ne "post"} {
            lappend names $figure
        }
    }
    return $names
}

# Xdut, source and consumer lines of a bench, shared by both forms
proc ::gangmargin::benchInstances {benches bench parts} {
    set nets [lmap {pin entry} [dict get $benches pins] {lindex $entry 0}]
    set lines [list "Xdut [join $nets] [dict get $benches cell]"]
    dict for {source entry} [dict get $bench sources] {
        lassign $entry plus minus value comment
        if {$comment ne ""} {
            lappend lines "" "* $comment"
        }
        lappend lines "$source $plus $minus $value"
    }
    lappend lines {*}[consumerLines $benches $parts]
    return $lines
}

# Rail source and the consumer of each sink pin, with the source that reads the current it sinks
proc ::gangmargin::consumerLines {benches parts} {
    if {![llength $parts]} {
        return {}
    }
    set rail [lindex [dict get $benches consumer rail] 0]
    set lines [list "" "* [consumerWords $benches]" "V$rail $rail 0 dc \{$rail\}"]
    foreach part $parts {
        dict with part {}
        lappend lines "$source $node $net dc 0" $line
    }
    return $lines
}

# Default of the consumers' rail in a plain deck
proc ::gangmargin::railLines {benches} {
    if {![dict exists $benches consumer]} {
        return {}
    }
    lassign [dict get $benches consumer rail] rail default
    return [list "" "* Hold $rail at $default V where no row sets it. signoff writes its own .param lines again after" \
        "* the deck, so that a row's at = \{$rail = ...\} overrides this one." ".param $rail=$default"]
}

# Path of the consumer's symbol in the kit
proc ::gangmargin::consumerSymbolPath {benches} {
    return [file join [kitPath] libs.tech xschem [dict get $benches consumer symbol]]
}

# Words on the consumers, for the comment of the deck and the text of the testbench
proc ::gangmargin::consumerWords {benches} {
    set device [file rootname [file tail [dict get $benches consumer symbol]]]
    set rail [lindex [dict get $benches consumer rail] 0]
    return "Consumer on each sink pin: $device from the rail $rail, in series with a zero-volt source whose current is what the pin sinks"
}

# Consumer of each sink pin: its node, the source that reads its current, and its device by the kit symbol
#   Returns one dict a sink pin: pin, net, node, source, device (the instance name), nets (the device's nets
#   in the symbol's pin order) and line, the device's netlist line as xschem writes it from the symbol.
proc ::gangmargin::consumerParts {benches symbolPath} {
    if {![llength [sinkPins $benches]]} {
        return {}
    }
    set consumer [dict get $benches consumer]
    set rail [lindex [dict get $consumer rail] 0]
    set symbolPins [symbolPins $symbolPath]
    set described [dict keys [dict get $consumer pins]]
    if {[lsort $symbolPins] ne [lsort $described]} {
        error "key 'consumer.pins' names [join $described {, }], but $symbolPath has [join $symbolPins {, }]"
    }
    set format [symbolFormat $symbolPath]
    set parts {}
    foreach pin [sinkPins $benches] {
        set net [lindex [dict get $benches pins $pin] 0]
        set node ${net}_consumer
        set nets [lmap symbolPin $symbolPins {expr {[dict get $consumer pins $symbolPin] eq "node" ? $node : $rail}}]
        set attributes [dict merge [dict get $consumer attributes] [dict create name M$net]]
        set line [formatInstance $format $attributes $nets $symbolPath]
        lappend parts [dict create pin $pin net $net node $node source V$net device M$net nets $nets line $line]
    }
    return $parts
}

# Netlist format of an xschem symbol
proc ::gangmargin::symbolFormat {path} {
    if {![regexp -line {^format="([^"]*)"$} [readFile $path] -> format]} {
        error "$path: no format line"
    }
    return $format
}

# Netlist line of an instance by its symbol's format, as xschem writes it
proc ::gangmargin::formatInstance {format attributes nets symbolPath} {
    set line ""
    set rest $format
    while {[regexp -indices {@(\w+)} $rest match token]} {
        append line [string range $rest 0 [expr {[lindex $match 0] - 1}]]
        set key [string range $rest {*}$token]
        if {$key eq "pinlist"} {
            append line [join $nets]
        } elseif {[dict exists $attributes $key]} {
            append line [dict get $attributes $key]
        } else {
            error "$symbolPath: the format needs @$key, which key 'consumer.attributes' lacks"
        }
        set rest [string range $rest [expr {[lindex $match 1] + 1}] end]
    }
    return $line$rest
}

# Control lines of a bench, set off from the thread setting when they open with a comment
proc ::gangmargin::controlLines {bench} {
    set lines [blockLines [dict get $bench control]]
    if {[string index [lindex $lines 0] 0] eq "*"} {
        set lines [linsert $lines 0 ""]
    }
    return $lines
}

# Plain ngspice deck of one bench, as signoff runs it
proc ::gangmargin::deckText {benches name benchesPath parts} {
    set bench [dict get $benches benches $name]
    set lines [list "* [dict get $bench title]" \
        "* Written by gangmargin cace from $benchesPath, with the CACE testbench cace/templates/$name.sch"]
    lappend lines {*}[benchInstances $benches $bench $parts] {*}[railLines $benches]
    set netlist [blockLines [dict get $bench netlist]]
    if {[llength $netlist]} {
        lappend lines "" {*}$netlist
    }
    set cards [nodesetCards $benches]
    if {[llength $cards]} {
        lappend lines "" {*}$cards
    }
    lappend lines "" ".control" "set num_threads=1" {*}[controlLines $bench] {*}[nodesetCheck $benches]
    dict for {figure how} [dict get $bench figures] {
        if {[lindex $how 0] eq "print"} {
            foreach vector [figureVectors $bench $figure] {
                lappend lines "echo \"$figure = \$&$vector\""
            }
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Control lines that hand CACE the printed figures, in SI units, in the run's data file
#   Figures of one value share one line, a column each. A figure of several values is the only column, with
#   a line for each value.
proc ::gangmargin::caceOutputLines {bench name units} {
    set rows {}
    set lines {}
    foreach figure [printedFigures $bench] {
        set vectors [figureVectors $bench $figure]
        set scale [figureScale $units $name $figure]
        set index 0
        foreach vector $vectors {
            if {$scale != 1} {
                set scaled [expr {[llength $vectors] > 1 ? "cace_${figure}_$index" : "cace_$figure"}]
                lappend lines "let $scaled = $vector * $scale"
                set vector $scaled
            }
            lappend rows $index "\$&$vector"
            incr index
        }
    }
    set target "CACE{simpath}/CACE{filename}_CACE{N}.data"
    if {![llength $rows]} {
        return [list "* Leave CACE an empty data file, because its script reads the figures from the run folder" "echo > $target"]
    }
    set words {}
    foreach {index word} $rows {
        dict lappend words $index $word
    }
    set redirect >
    foreach {index line} $words {
        lappend lines "echo \"[join $line]\" $redirect $target"
        set redirect >>
    }
    return [list "* Hand the figures to CACE, in SI units" {*}$lines]
}

# Netlist text of the CACE testbench's code block, before xschem escaping
proc ::gangmargin::caceCode {benches bench name units} {
    set lines [list "* Cell, corner and seed, which CACE fills in" ".include CACE{DUT_path}" \
        ".include CACE{templates}/../corners/CACE{corner}_CACE{models}.spice" ".option seed=CACE{seed}"]
    foreach parameter [dict get $bench parameters] {
        lappend lines ".param $parameter=CACE{$parameter}"
    }
    set netlist [blockLines [dict get $bench netlist]]
    if {[llength $netlist]} {
        lappend lines "" {*}$netlist
    }
    set cards [nodesetCards $benches]
    if {[llength $cards]} {
        lappend lines "" {*}$cards
    }
    lappend lines "" ".control" "set num_threads=1" {*}[controlLines $bench] {*}[nodesetCheck $benches] ""
    lappend lines {*}[caceOutputLines $bench $name $units] ".endc"
    return [join $lines \n]
}

# Text escaped for a quoted xschem attribute value
proc ::gangmargin::xschemQuoted {text} {
    return [string map [list \\ \\\\\\\\ \" \\\\\" \{ \\\{ \} \\\}] $text]
}

# Pin positions of an xschem symbol, by name
proc ::gangmargin::symbolPinPlaces {path} {
    set places {}
    foreach line [split [readFile $path] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{.*\mname=(\S+)} $line -> x1 y1 x2 y2 name]} {
            dict set places $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    return $places
}

# xschem lines of one consumer at x, y with wires: its rail pins joined and labelled above it, its node pins joined
# below it, and the node run down by a wire into the zero-volt source that reads its current, whose other end is
# labelled with the pin's net. labelVar counts the labels.
proc ::gangmargin::consumerDrawing {consumer pinPlaces x y device source node net rail labelVar} {
    upvar 1 $labelVar label
    set attributes [lmap {key value} [dict get $consumer attributes] {format %s=%s $key $value}]
    set lines [list "C {[dict get $consumer symbol]} $x $y 0 0 {name=$device [join $attributes]}"]

    # Sort the pins by side, the rail's highest first and the node's lowest first
    set sides {node {} rail {}}
    dict for {pin side} [dict get $consumer pins] {
        lassign [dict get $pinPlaces $pin] dx dy
        dict lappend sides $side [list [expr {round($x + $dx)}] [expr {round($y + $dy)}]]
    }
    set railPins [lsort -integer -index 1 [dict get $sides rail]]
    set nodePins [lsort -integer -decreasing -index 1 [dict get $sides node]]

    # Join the rail pins and run the rail up to its label
    lassign [lindex $railPins 0] railX railY
    foreach place [lrange $railPins 1 end] {
        lassign $place px py
        if {$px != $railX} {
            lappend lines "N $px $py $railX $py {lab=$rail}"
        }
        lappend lines "N $railX $py $railX $railY {lab=$rail}"
    }
    lappend lines "N $railX $railY $railX [expr {$railY - 40}] {lab=$rail}"
    lappend lines "C {devices/lab_pin.sym} $railX [expr {$railY - 40}] 2 0 {name=l[incr label] lab=$rail}"

    # Join the node pins under the device, left of it for a pin on its left
    lassign [lindex $nodePins 0] nodeX nodeY
    set joinY [expr {$nodeY + 30}]
    lappend lines "N $nodeX $nodeY $nodeX $joinY {lab=$node}"
    foreach place [lrange $nodePins 1 end] {
        lassign $place px py
        set sideX [expr {$px < $nodeX ? $px - 20 : $px + 20}]
        lappend lines "N $px $py $sideX $py {lab=$node}" "N $sideX $py $sideX $joinY {lab=$node}" "N $sideX $joinY $nodeX $joinY {lab=$node}"
    }

    # Run the node down into the source, and label the pin's net under it
    set sourceY [expr {$joinY + 150}]
    lappend lines "N $nodeX $joinY $nodeX [expr {$sourceY - 30}] {lab=$node}"
    lappend lines "C {devices/lab_wire.sym} $nodeX [expr {$joinY + 60}] 0 0 {name=l[incr label] lab=$node}"
    lappend lines "C {devices/lab_pin.sym} $nodeX [expr {$sourceY + 30}] 2 0 {name=l[incr label] lab=$net}"

    # Put the source first, because xschem netlists instances in the order of the file, and the deck reads so
    return [linsert $lines 0 "C {devices/vsource.sym} $nodeX $sourceY 0 0 {name=$source value=\"dc 0\"}"]
}

# xschem testbench of one bench for CACE: the cell by its symbol, the sources, the consumers and the code block
proc ::gangmargin::testbenchText {benches name units symbolPath benchesPath parts consumerSymbolPath} {
    set bench [dict get $benches benches $name]
    set cell [dict get $benches cell]
    set lines [list "v {xschem version=3.4.4 file_version=1.2" "}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines "T {[xschemText [dict get $bench title]]} -400 -300 0 0 0.4 0.4 {}"
    lappend lines "T {[xschemText "Written by gangmargin cace from $benchesPath, with the plain deck benches/$name.sp. CACE fills in each CACE placeholder before xschem netlists the testbench."]} -400 -260 0 0 0.25 0.25 {}"

    # Place the cell and a label on each of its pins
    lappend lines "C {$cell.sym} 0 0 0 0 {name=Xdut}"
    set places [symbolPinPlaces $symbolPath]
    set label 0
    dict for {pin entry} [dict get $benches pins] {
        if {![dict exists $places $pin]} {
            error "$symbolPath: no pin $pin"
        }
        lassign [dict get $places $pin] x y
        set rotation [expr {$x < 0 ? 0 : 2}]
        lappend lines "C {devices/lab_pin.sym} [format %g $x] [format %g $y] $rotation 0 {name=l[incr label] lab=[lindex $entry 0]}"
    }

    # Place each source left of the cell, with its nets
    set x -400
    dict for {source entry} [dict get $bench sources] {
        lassign $entry plus minus value comment
        if {$comment ne ""} {
            lappend lines "T {[xschemText $comment]} [expr {$x - 80}] -90 0 0 0.2 0.2 {}"
        }
        lappend lines "C {devices/vsource.sym} $x 0 0 0 {name=$source value=\"[xschemQuoted $value]\"}"
        lappend lines "C {devices/lab_pin.sym} $x -30 0 0 {name=l[incr label] lab=$plus}"
        lappend lines "C {devices/lab_pin.sym} $x 30 0 0 {name=l[incr label] lab=$minus}"
        incr x -200
    }

    # Place the rail's source beside the others, and each consumer right of the cell with its source under it
    if {[llength $parts]} {
        set consumer [dict get $benches consumer]
        set rail [lindex [dict get $consumer rail] 0]
        lappend lines "C {devices/vsource.sym} $x 0 0 0 {name=V$rail value=\"[xschemQuoted "dc \{$rail\}"]\"}"
        lappend lines "C {devices/lab_pin.sym} $x -30 0 0 {name=l[incr label] lab=$rail}"
        lappend lines "C {devices/lab_pin.sym} $x 30 0 0 {name=l[incr label] lab=0}"
        set pinPlaces [symbolPinPlaces $consumerSymbolPath]
        set x 560
        lappend lines "T {[xschemText [consumerWords $benches]]} 300 -380 0 0 0.2 0.2 {}"
        foreach part $parts {
            dict with part {}
            lappend lines {*}[consumerDrawing $consumer $pinPlaces $x -200 $device $source $node $net $rail label]
            incr x 240
        }
    }

    # Place the code block under the cell, clear of its lowest pin
    set lowest [tcl::mathfunc::max 0 {*}[lmap {pin place} $places {lindex $place 1}]]
    set codeY [expr {max(150, int($lowest) + 100)}]
    lappend lines "C {devices/code_shown.sym} -400 $codeY 0 0 {name=bench only_toplevel=false value=\"[xschemQuoted [caceCode $benches $bench $name $units]]\"}"
    return "[join $lines \n]\n"
}

# Text for an xschem T line, whose braces must be escaped
proc ::gangmargin::xschemText {text} {
    return [string map [list \{ \\\{ \} \\\}] $text]
}

# YAML double-quoted string
proc ::gangmargin::yamlString {text} {
    return "\"[string map [list \\ \\\\ \" \\\" \n \\n] $text]\""
}

# YAML flow list of plain words or numbers
proc ::gangmargin::yamlList {items {quote 0}} {
    if {$quote} {
        set items [lmap item $items {yamlString $item}]
    }
    return "\[[join $items {, }]\]"
}

# Relative path from one folder to another
proc ::gangmargin::relativePath {from to} {
    set from [file split [file normalize $from]]
    set to [file split [file normalize $to]]
    set common 0
    while {$common < [llength $from] && $common < [llength $to] && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    lappend parts {*}[lrange $to $common end]
    if {![llength $parts]} {
        return .
    }
    return [file join {*}$parts]
}

# Include file of one signoff corner for the CACE testbenches, with nominal or mismatch models
#   The library names are bare, because the kit's .spiceinit, which CACE copies into each run, puts the
#   model folder on the source path.
proc ::gangmargin::cornerFileText {name corner mismatch sources} {
    set models [expr {$mismatch ? "mismatch" : "nominal"}]
    set lines [list "* Signoff corner $name, $models models: mos [dict get $corner mos], hbt [dict get $corner hbt],\
res [dict get $corner res], cap [dict get $corner cap], [dict get $corner vdd] V, [dict get $corner temp] C" \
        "* Written by gangmargin cace from $sources"]
    foreach {library section} [cornerLibraries $corner $mismatch] {
        lappend lines ".lib $library $section"
    }
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return "[join $lines \n]\n"
}

# CACE script that runs the tool's own figure reader on a run's folder
#   posts maps each bench to its post kinds, and each kind to its figures and their scales to SI. CACE
#   passes the testbench's name, which is the bench's, as the condition filename.
proc ::gangmargin::postScriptText {posts benchesPath} {
    set entries {}
    dict for {bench kinds} $posts {
        set kindEntries {}
        dict for {kind scales} $kinds {
            set figures [lmap {figure scale} $scales {format {"%s": %s} $figure $scale}]
            lappend kindEntries [format {"%s": {%s}} $kind [join $figures {, }]]
        }
        lappend entries [format {    "%s": {%s},} $bench [join $kindEntries {, }]]
    }
    return [string map [list @POSTS@ [join $entries \n] @SOURCE@ $benchesPath] {# CACE post-processing of the benches whose figures gangmargin figure reads
# Written by gangmargin cace from @SOURCE@. It runs gangmargin figure on the run folder, as signoff's post
# script does, and hands CACE each figure in SI units.
import os
import re
import subprocess

POSTS = {
@POSTS@
}


def postprocess(results, conditions):
    bench = conditions["filename"]
    if bench not in POSTS:
        raise RuntimeError(f"no post figures for the bench {bench}")
    folder = conditions["simpath"]
    tool = os.path.join(os.environ["CACE_ROOT"], "gangmargin", "bin", "gangmargin")
    values = {}
    for kind, figures in POSTS[bench].items():
        run = subprocess.run(["tclsh", tool, "figure", kind, "-dir", folder], capture_output=True, text=True)

        # Keep what the reader printed beside the run
        with open(os.path.join(folder, "figure.txt"), "a") as output:
            output.write(run.stdout + run.stderr)
        if run.returncode != 0:
            raise RuntimeError(f"gangmargin figure {kind} failed in {folder}: {run.stderr.strip()}")

        for name, scale in figures.items():
            match = re.search(rf"^{name} = (\S+)$", run.stdout, re.MULTILINE)
            if not match:
                raise RuntimeError(f"gangmargin figure {kind} printed no {name} in {folder}")
            values[name] = [float(match.group(1)) * scale]
    return values
}]
}

# CACE script for a statistic over the collated samples of one figure
proc ::gangmargin::statisticScriptText {row figure statistic benchesPath} {
    set formula [dict get {sigma "statistics.stdev(values)" mean "statistics.fmean(values)"} $statistic]
    return [string map [list @ROW@ $row @FIGURE@ $figure @STATISTIC@ $statistic @FORMULA@ $formula @SOURCE@ $benchesPath] {# CACE post-processing of the @ROW@ row: the @STATISTIC@ of @FIGURE@ over its samples
# Written by gangmargin cace from @SOURCE@. The sigma is the sample standard deviation, with n - 1.
import statistics


def postprocess(results, conditions):
    values = results.get("@FIGURE@", [])
    if len(values) < 2:
        raise RuntimeError(f"@ROW@ needs two samples of @FIGURE@ or more, not {len(values)}")
    return {"@ROW@": [@FORMULA@]}
}]
}

# Signoff corners of a row on the CACE datasheet
proc ::gangmargin::rowCorners {row typical all} {
    if {[dict exists $row corners]} {
        return [dict get $row corners]
    }
    if {[dict exists $row samples]} {
        return $typical
    }
    return $all
}

# Spec entry of one result: its limits, unit and stretch flag
#   A stretch limit still fails in CACE, so that its summary shows a miss as one. signoff alone decides
#   what gates.
proc ::gangmargin::specLines {row result indent} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$result:"]
    lappend lines "$pad  display: [yamlString [dict get $row name]]"
    lappend lines "$pad  unit: [yamlString [dict get $row unit]]"
    lappend lines "$pad  stretch: [expr {[isStretch $row] ? "true" : "false"}]"
    foreach {key entry} {min minimum max maximum} {
        if {[dict exists $row $key]} {
            lappend lines "$pad  $entry: {value: [dict get $row $key], fail: true}"
        }
    }
    return $lines
}

# Whether a row is a stretch row
proc ::gangmargin::isStretch {row} {
    return [expr {[dict exists $row stretch] && [dict get $row stretch]}]
}

# Words on a row for its description
proc ::gangmargin::rowDescription {row} {
    set text [expr {[dict exists $row about] ? [dict get $row about] : [dict get $row name]}]
    if {[dict exists $row reason]} {
        append text ". At [join [dict get $row corners] {, }] only, because [dict get $row reason]"
    }
    if {[dict exists $row samples]} {
        append text ". [dict get $row samples] mismatch samples, seeds 1 to [dict get $row samples]"
    }
    if {[isStretch $row]} {
        append text ". Stretch row, which gates nothing in signoff"
    }
    return $text
}

# Datasheet lines of one CACE row at the kept corners
proc ::gangmargin::parameterLines {row benches kept names} {
    set name [dict get $row name]
    set benchName [dict get $row bench]
    set bench [dict get $benches benches $benchName]
    set result [dict get $row result]
    set lines [list "  $name:" "    display: [yamlString $name]" "    description: [yamlString [rowDescription $row]]"]

    # Write the limits on the figure, or on the statistic that a script computes
    lappend lines "    spec:"
    set statistic [expr {[dict exists $row statistic] ? [dict get $row statistic] : ""}]
    lappend lines {*}[specLines $row [expr {$statistic ne "" ? $name : $result}] 6]

    # Write the testbench, what its data file holds, and the scripts
    lappend lines "    tool:" "      ngspice:" "        template: $benchName.sch" "        format: ascii" \
        "        suffix: .data" "        variables: [yamlList [printedFigures $bench]]"
    if {[dict exists $row samples]} {
        lappend lines "        collate: seed"
    }
    set posts [lmap {figure entry} [dict get $bench figures] {expr {[lindex $entry 0] eq "post" ? $figure : [continue]}}]
    if {$statistic ne ""} {
        lappend lines "        script: $name.py" "        script_variables: \[$name\]"
    } elseif {[llength $posts]} {
        lappend lines "        script: figure.py" \
            "        script_variables: [yamlList $posts]"
    }

    # Write the conditions that differ from the defaults
    lappend lines "    conditions:"
    if {$kept ne $names} {
        lappend lines "      corner:" "        enumerate: [yamlList $kept]"
    }
    if {[dict exists $row samples]} {
        set seeds {}
        for {set seed 1} {$seed <= [dict get $row samples]} {incr seed} {
            lappend seeds $seed
        }
        lappend lines "      models:" "        enumerate: \[mismatch\]" "      seed:" "        enumerate: [yamlList $seeds]"
    }
    if {[dict exists $row at]} {
        dict for {key values} [dict get $row at] {
            lappend lines "      $key:" "        display: $key" "        enumerate: [yamlList $values 1]"
        }
    }
    if {[lindex $lines end] eq "    conditions:"} {
        set lines [lreplace $lines end end "    conditions: {}"]
    }

    # Plot the samples as a histogram, and the values of a figure with several in a run, or else the figure
    # against the corner
    #   CACE plots the SI values that it holds, so the axis takes the SI unit. Its xyplot takes one value a
    #   run, and stops with an error on more.
    set plotted [list "    variables:" "      $result:" "        display: $result" "        unit: [yamlString [siUnit [dict get $row unit]]]"]
    if {[dict exists $row samples]} {
        lappend lines {*}$plotted "    plot:" "      ${name}_samples:" "        type: histogram" "        xaxis: $result"
    } elseif {[llength [figureVectors $bench $result]] > 1} {
        lappend lines {*}$plotted "    plot:" "      ${name}_values:" "        type: histogram" "        xaxis: $result"
    } elseif {[llength $kept] > 1} {
        lappend lines {*}$plotted "    plot:" "      ${name}_corners:" "        type: xyplot" "        xaxis: corner" "        yaxis: $result"
    }
    return $lines
}

# CACE datasheet text
proc ::gangmargin::datasheetText {benches rows corners typical sources rootPath casePath buildPath} {
    set cell [dict get $benches cell]
    set lines [list "# CACE datasheet of $cell" "# Written by gangmargin cace from $sources." \
        "# Rows that no CACE testbench makes stand under rows_outside_cace, which CACE does not read." ""]
    lappend lines "name: $cell" "description: [yamlString [dict get $benches description]]" "PDK: ihp-sg13g2" \
        "cace_format: 5.2" "authorship: {}" ""
    lappend lines "paths:" "  root: [yamlString $rootPath]" "  schematic: xschem" \
        "  netlist: [yamlString $buildPath/netlist]" "  runs: [yamlString $buildPath/runs]" \
        "  templates: [yamlString $casePath/templates]" "  scripts: [yamlString $casePath/scripts]" ""

    # Write the pins
    lappend lines "pins:"
    dict for {pin entry} [dict get $benches pins] {
        lassign $entry net kind
        set words "net $net in every testbench"
        if {$kind eq "sink"} {
            set kind signal
            append words ", which sinks the current of its consumer on [lindex [dict get $benches consumer rail] 0]"
        }
        lappend lines "  $pin:" "    display: $pin" "    direction: inout" "    type: $kind" "    description: [yamlString $words]"
    }

    # Write the conditions every testbench shares
    set names [dict keys $corners]
    set described [lmap {name corner} $corners {
        format "%s (mos %s, hbt %s, res %s, cap %s, %s V, %s C)" $name [dict get $corner mos] [dict get $corner hbt] \
            [dict get $corner res] [dict get $corner cap] [dict get $corner vdd] [dict get $corner temp]
    }]
    lappend lines "" "default_conditions:"
    lappend lines "  corner:" "    display: Corner" "    description: [yamlString "Signoff corners: [join $described {, }]"]" \
        "    enumerate: [yamlList $names]"
    lappend lines "  models:" "    display: Models" "    description: \"nominal, or with the kit's mismatch sections\"" \
        "    enumerate: \[nominal\]"
    lappend lines "  seed:" "    display: Seed" "    description: \"ngspice seed of the mismatch draw\"" "    typical: 1"
    if {[dict exists $benches consumer]} {
        lassign [dict get $benches consumer rail] rail default
        lappend lines "  $rail:" "    display: $rail" "    description: [yamlString "Rail of the consumers on the sink pins, in V"]" \
            "    typical: [yamlString $default]"
    }

    # Write one parameter a row
    lappend lines "" "parameters:"
    set outside {}
    foreach row $rows {
        set name [dict get $row name]
        if {[dict get $row kind] ne "cace"} {
            lappend outside $row
            continue
        }
        set rowNames [rowCorners $row $typical $names]
        set kept [lmap corner $rowNames {expr {$corner in $names ? $corner : [continue]}}]
        if {![llength $kept]} {
            lappend lines "  # $name is left out, because none of its corners ([join $rowNames {, }]) is in this form" ""
            continue
        }
        lappend lines {*}[parameterLines $row $benches $kept $names] ""
    }

    # List the rows that CACE does not run
    lappend lines "rows_outside_cace:"
    foreach row $outside {
        lappend lines "  [dict get $row name]:" "    figure: [dict get $row figure]" "    description: [yamlString [rowDescription $row]]"
        foreach {key entry} {min minimum max maximum} {
            if {[dict exists $row $key]} {
                lappend lines "    $entry: [dict get $row $key]"
            }
        }
        lappend lines "    unit: [yamlString [dict get $row unit]]" \
            "    stretch: [expr {[isStretch $row] ? "true" : "false"}]" \
            "    reason: [yamlString [dict get $row why]]"
    }
    if {![llength $outside]} {
        set lines [lreplace $lines end end "rows_outside_cace: {}"]
    }
    return "[join $lines \n]\n"
}

# Write the plain decks, and the CACE datasheet with its testbenches, corner files and scripts
#   root is the project's folder, and every path is absolute. buildPath, relative to root, holds CACE's
#   netlists and runs. cornerFilter keeps some signoff corners, and a datasheet path writes that datasheet
#   alone, on the testbenches already in caceDir: both make the short form.
proc ::gangmargin::writeCace {root benchesPath limitsPath cornersPath symbolDir decksDir caceDir buildPath cornerFilter datasheetPath} {
    set benches [readBenches $benchesPath]
    set limits [readLimits $limitsPath]
    set benchesName [relativePath $root $benchesPath]
    set sources "[relativePath $root $limitsPath], [relativePath $root $cornersPath] and $benchesName"
    set pairs [signoffCorners $limitsPath $cornersPath]
    set names [dict keys $pairs]

    # Keep the asked corners
    if {[llength $cornerFilter]} {
        foreach name $cornerFilter {
            if {$name ni $names} {
                error "$limitsPath: no signoff corner '$name', the corners are $names"
            }
        }
        set corners [dict filter $pairs script {name -} {expr {$name in $cornerFilter}}]
    } else {
        set corners $pairs
    }

    # Typical corners, where rows with samples run
    set typical {}
    foreach table [limitsTables $limits corner] {
        if {[dict get $table process] eq "tt"} {
            lappend typical [dict get $table name]
        }
    }

    # Check the rows, and the pins against the cell's symbol
    set rows [caceRows $limitsPath $limits $benches $benchesPath $names]
    set units [figureUnits $rows]
    set cell [dict get $benches cell]
    set symbolPath [file join $symbolDir $cell.sym]
    set pins [dict keys [dict get $benches pins]]
    if {[symbolPins $symbolPath] ne $pins} {
        error "$benchesPath: key 'pins' lists $pins, but $symbolPath has [symbolPins $symbolPath] in that order"
    }

    # Find the consumer's symbol in the kit
    set consumerSymbolPath ""
    set parts {}
    if {[dict exists $benches consumer]} {
        set consumerSymbolPath [consumerSymbolPath $benches]
        if {[catch {consumerParts $benches $consumerSymbolPath} parts]} {
            error "$benchesPath: $parts"
        }
    }

    # Write the short form's datasheet alone
    set casePath [relativePath $root $caceDir]
    if {$datasheetPath ne ""} {
        file mkdir [file dirname $datasheetPath]
        writeFile $datasheetPath [datasheetText $benches $rows $corners $typical $sources \
            [relativePath [file dirname $datasheetPath] $root] $casePath $buildPath]
        return [list $datasheetPath]
    }

    set written {}
    foreach folder [list $decksDir [file join $caceDir templates] [file join $caceDir corners] [file join $caceDir scripts]] {
        file mkdir $folder
    }

    # Write both forms of each bench
    set posts {}
    dict for {name bench} [dict get $benches benches] {
        set path [file join $decksDir $name.sp]
        writeFile $path [deckText $benches $name $benchesName $parts]
        lappend written $path
        set path [file join $caceDir templates $name.sch]
        writeFile $path [testbenchText $benches $name $units $symbolPath $benchesName $parts $consumerSymbolPath]
        lappend written $path

        # Gather the figures that the post script reads
        dict for {figure how} [dict get $bench figures] {
            if {[lindex $how 0] eq "post"} {
                dict update posts $name kinds {
                    dict lappend kinds [lindex $how 1] $figure [figureScale $units $name $figure]
                }
            }
        }
    }
    if {[dict size $posts]} {
        set path [file join $caceDir scripts figure.py]
        writeFile $path [postScriptText $posts $benchesName]
        lappend written $path
    }

    # Write the statistic scripts
    foreach row $rows {
        if {[dict get $row kind] eq "cace" && [dict exists $row statistic]} {
            set path [file join $caceDir scripts [dict get $row name].py]
            writeFile $path [statisticScriptText [dict get $row name] [dict get $row result] [dict get $row statistic] $benchesName]
            lappend written $path
        }
    }

    # Write each corner with nominal and with mismatch models
    dict for {name corner} $corners {
        foreach mismatch {0 1} {
            set path [file join $caceDir corners ${name}_[expr {$mismatch ? "mismatch" : "nominal"}].spice]
            writeFile $path [cornerFileText $name $corner $mismatch "[relativePath $root $limitsPath] and [relativePath $root $cornersPath]"]
            lappend written $path
        }
    }

    # Write the datasheet
    set path [file join $caceDir $cell.yaml]
    writeFile $path [datasheetText $benches $rows $corners $typical $sources \
        [relativePath $caceDir $root] $casePath $buildPath]
    lappend written $path
    return $written
}

# Lines of one form of a bench that carry its circuit, analyses and measures, in order
#   Comments, the title, the thread setting and .end are left out, and so are the lines by which each
#   form takes its corner and parameters and hands over its figures: .param of a bench parameter in both,
#   echo NAME = ... in the deck, and .include, .option seed, let cace_... and echo ... > FILE.data in CACE's.
proc ::gangmargin::benchSubstance {text form parameters} {
    set lines {}
    foreach line [lrange [split $text \n] 1 end] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*" || $line in {.end "set num_threads=1"}} {
            continue
        }
        if {[regexp {^\.param (\w+)=\S+$} $line -> name] && $name in $parameters} {
            continue
        }
        switch -- $form {
            deck {
                if {[regexp {^echo "[a-z][a-z0-9_]* = \$&\S+"$} $line]} {
                    continue
                }
            }
            cace {
                if {[regexp {^\.include\s} $line] || [regexp {^\.option seed=\S+$} $line]
                        || [regexp {^let cace_\w+ = } $line] || [regexp {^echo( .*)? >>? \S+\.data$} $line]} {
                    continue
                }
            }
            default {
                error "form '$form' is not deck or cace"
            }
        }
        lappend lines $line
    }
    return $lines
}

# Where the plain deck and the netlisted CACE testbench of a bench differ, as lines of text; none if alike
proc ::gangmargin::formDifferences {deckText caceText parameters} {
    set deck [benchSubstance $deckText deck $parameters]
    set cace [benchSubstance $caceText cace $parameters]
    set differences {}
    set count [expr {max([llength $deck], [llength $cace])}]
    for {set k 0} {$k < $count} {incr k} {
        set left [lindex $deck $k]
        set right [lindex $cace $k]
        if {$left ne $right} {
            lappend differences "line [expr {$k + 1}]: deck '$left', CACE '$right'"
        }
    }
    return $differences
}
