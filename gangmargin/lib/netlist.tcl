# SPICE netlist reader

namespace eval ::gangmargin {}

# Read a SPICE netlist file into subcircuits
proc ::gangmargin::readSpice {path} {
    if {![file readable $path]} {
        error "$path: netlist not found or not readable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [parseSpice $text $path]
}

# Parse netlist text; the result maps each subcircuit name to its ports and instances
proc ::gangmargin::parseSpice {text source} {
    # Join continuation lines, keeping the number of the first line
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {;.*$} $line {}]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "$source:$number: continuation line with nothing before it"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }

    set subckts {}
    set globals {}
    set current ""
    foreach card $cards {
        lassign $card number line
        if {![string is list $line]} {
            error "$source:$number: unparsed line: $line"
        }
        set words [regsub -all {\s*=\s*} $line =]
        set first [string tolower [lindex $words 0]]

        # Dot cards
        if {[string index $first 0] eq "."} {
            switch -- $first {
                .subckt {
                    if {$current ne ""} {
                        error "$source:$number: .subckt inside subcircuit $current"
                    }
                    set current [string tolower [lindex $words 1]]
                    if {$current eq ""} {
                        error "$source:$number: .subckt without a name"
                    }
                    if {[dict exists $subckts $current]} {
                        error "$source:$number: subcircuit $current is defined twice"
                    }
                    set ports {}
                    foreach word [lrange $words 2 end] {
                        if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
                            break
                        }
                        lappend ports $word
                    }
                    dict set subckts $current [dict create name [lindex $words 1] ports $ports instances {} line $number]
                }
                .ends {
                    if {$current eq ""} {
                        error "$source:$number: .ends without .subckt"
                    }
                    set current ""
                }
                .global {
                    foreach net [lrange $words 1 end] {
                        lappend globals [string tolower $net]
                    }
                }
                .end - .param - .option - .options - .temp {}
                default {
                    error "$source:$number: $first is not read here: $line"
                }
            }
            continue
        }

        if {$current eq ""} {
            error "$source:$number: element outside any subcircuit: $line"
        }
        set element [parseElement $words $source $number]
        dict with subckts $current {
            lappend instances $element
        }
    }
    if {$current ne ""} {
        error "$source: subcircuit $current has no .ends"
    }
    return [dict create subckts $subckts globals $globals source $source]
}

# Split one element card into name, kind, nodes, model and parameters
proc ::gangmargin::parseElement {words source number} {
    set name [lindex $words 0]
    set letter [string tolower [string index $name 0]]
    set nodes {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lassign [split $word =] key value
            dict set params [string tolower $key] $value
        } elseif {[dict size $params]} {
            error "$source:$number: positional word '$word' after parameters"
        } else {
            lappend nodes $word
        }
    }
    switch -- $letter {
        x {
            if {[llength $nodes] < 2} {
                error "$source:$number: subcircuit call $name has no nodes"
            }
            set model [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
            return [dict create name $name kind call model $model nodes $nodes params $params line $number]
        }
        r - c {
            if {[llength $nodes] < 2} {
                error "$source:$number: $name needs two nodes"
            }
            return [dict create name $name kind passive model "" nodes [lrange $nodes 0 1] params $params line $number]
        }
    }
    error "$source:$number: element $name is not a kit device, a subcircuit, or a parasitic R or C"
}

# Parse a SPICE number with an optional scale suffix
proc ::gangmargin::spiceNumber {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> number suffix]} {
        return {}
    }
    set value [decimal $number]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# Strip the piece suffix that parasitic extraction adds to a net (NET__label2xt0 is NET)
proc ::gangmargin::baseNet {net} {
    set index [string first __ $net]
    if {$index > 0} {
        set net [string range $net 0 [expr {$index - 1}]]
    }
    return $net
}

# Flatten a cell into its kit devices, each with its instance path and nets at the cell's level
proc ::gangmargin::flatten {netlist cell} {
    return [lindex [flattenCell $netlist $cell] 0]
}

# Every net of a flattened cell at the cell's level, those of passive elements too
proc ::gangmargin::cellNodes {netlist cell} {
    return [lindex [flattenCell $netlist $cell] 1]
}

# Kit devices and nets of a flattened cell
proc ::gangmargin::flattenCell {netlist cell} {
    set subckts [dict get $netlist subckts]
    set key [string tolower $cell]
    if {![dict exists $subckts $key]} {
        error "[dict get $netlist source]: no subcircuit $cell"
    }
    set map {}
    foreach port [dict get $subckts $key ports] {
        dict set map [string tolower $port] $port
    }
    set devices {}
    set nodes {}
    flattenInto $netlist $key {} $map devices nodes 0
    return [list $devices [dict keys $nodes]]
}

proc ::gangmargin::flattenInto {netlist key path map devicesVar nodesVar depth} {
    upvar 1 $devicesVar devices $nodesVar nodes
    if {$depth > 20} {
        error "[dict get $netlist source]: subcircuit nesting deeper than 20 at [join $path .]"
    }
    set subckts [dict get $netlist subckts]
    set globals [dict get $netlist globals]
    foreach element [dict get $subckts $key instances] {
        # Map each node to the cell's level
        set nets {}
        foreach node [dict get $element nodes] {
            set lower [string tolower $node]
            if {[dict exists $map $lower]} {
                lappend nets [dict get $map $lower]
            } elseif {$lower in $globals || $lower eq "0"} {
                lappend nets $node
            } elseif {[llength $path]} {
                lappend nets "[join $path .].$node"
            } else {
                lappend nets $node
            }
        }
        foreach net $nets {
            dict set nodes $net 1
        }

        if {[dict get $element kind] eq "passive"} {
            continue
        }
        set instance [string tolower [dict get $element name]]
        set model [dict get $element model]
        set lowerModel [string tolower $model]

        # Descend into the project's own subcircuits
        if {[dict exists $subckts $lowerModel]} {
            set ports [dict get $subckts $lowerModel ports]
            if {[llength $ports] != [llength $nets]} {
                error "[dict get $netlist source]:[dict get $element line]: [dict get $element name] has [llength $nets] nodes, $model has [llength $ports] ports"
            }
            set inner {}
            foreach port $ports net $nets {
                dict set inner [string tolower $port] $net
            }
            flattenInto $netlist $lowerModel [concat $path [list $instance]] $inner devices nodes [expr {$depth + 1}]
            continue
        }

        # Keep a kit device
        set kind [modelKind $model]
        switch -- $kind {
            mos {
                if {[llength $nets] != 4} {
                    error "[dict get $netlist source]:[dict get $element line]: MOS device [dict get $element name] needs 4 nodes"
                }
                lassign $nets d g s b
                set terminals [dict create d $d g $g s $s b $b]
            }
            hbt {
                if {[llength $nets] != 4} {
                    error "[dict get $netlist source]:[dict get $element line]: HBT [dict get $element name] needs 4 nodes"
                }
                lassign $nets c b e bulk
                set terminals [dict create c $c b $b e $e bulk $bulk]
            }
            resistor - capacitor {
                continue
            }
            default {
                error "[dict get $netlist source]:[dict get $element line]: unknown device model $model of [dict get $element name]"
            }
        }
        lappend devices [dict create \
            path [concat $path [list $instance]] \
            name [dict get $element name] \
            model $lowerModel \
            kind $kind \
            nets $terminals \
            params [dict get $element params]]
    }
}

# Line span of a subcircuit in netlist text: the index of its .subckt line and of its .ends line
proc ::gangmargin::cellSpan {lines cell} {
    set first -1
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set word [string tolower [lindex $words 0]]
        if {$first < 0 && $word eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set first $index
        } elseif {$first >= 0 && $word eq ".ends"} {
            return [list $first $index]
        }
        incr index
    }
    error "netlist has no subcircuit $cell with its .ends"
}

# Netlist text with the element cards of every subcircuit in an order drawn from a seed, each card kept with
# its continuation lines, and every other line of the subcircuit ahead of the cards in its own order
proc ::gangmargin::shuffleNetlist {text seed} {
    if {![string is entier -strict $seed] || $seed < 1 || $seed >= 2147483647} {
        error "seed '$seed' is not a whole number from 1 to 2147483646"
    }
    set state $seed
    set lines [split $text \n]
    set out {}
    set body {}
    set cards {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set word [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {!$inside} {
            lappend out $line
            if {$word eq ".subckt"} {
                set inside 1
                set body {}
                set cards {}
            } elseif {$word eq ".ends"} {
                error "line $number: .ends without .subckt"
            }
            continue
        }
        if {$word eq ".ends"} {
            # Draw the cards in a Fisher-Yates shuffle on a Park-Miller sequence, which needs no global state
            for {set index [expr {[llength $cards] - 1}]} {$index > 0} {incr index -1} {
                set state [expr {($state * 16807) % 2147483647}]
                set other [expr {$state % ($index + 1)}]
                set card [lindex $cards $index]
                lset cards $index [lindex $cards $other]
                lset cards $other $card
            }
            lappend out {*}$body
            foreach card $cards {
                lappend out {*}$card
            }
            lappend out $line
            set inside 0
            continue
        }
        if {[string index $word 0] eq "+"} {
            if {![llength $cards]} {
                error "line $number: continuation line with no element card before it"
            }
            lset cards end [concat [lindex $cards end] [list $line]]
        } elseif {$word eq "" || [string index $word 0] in {* .}} {
            lappend body $line
        } else {
            lappend cards [list $line]
        }
    }
    if {$inside} {
        error "subcircuit without its .ends"
    }
    return [join $out \n]
}
