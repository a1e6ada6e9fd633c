# Readers of signoff's limits and values files

namespace eval ::gangmargin {}

# Read a signoff limits file: its top-level keys and each array of tables
#   Takes the subset of TOML that the file uses: strings, numbers, booleans, one-line arrays and inline tables.
#   Returns {top DICT tables {KIND {TABLE ...}}}, each table holding its keys and its line number under ":line".
proc ::gangmargin::readLimits {path} {
    if {![file readable $path]} {
        error "$path: limits file not found or not readable"
    }
    set top {}
    set tables {}
    set kind ""
    set number 0
    foreach line [split [readFile $path] \n] {
        incr number
        set line [string trim [tomlStripComment $line]]
        if {$line eq ""} {
            continue
        }

        # Open a table of an array
        if {[regexp {^\[\[\s*([A-Za-z_][\w-]*)\s*\]\]$} $line -> kind]} {
            dict lappend tables $kind [dict create :line $number]
            continue
        }
        if {[string index $line 0] eq "\["} {
            error "$path:$number: only arrays of tables are read, not '$line'"
        }

        # Read one key and its value
        if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(.+)$} $line -> key text]} {
            error "$path:$number: unparsed line '$line'"
        }
        if {[catch {tomlValue $text} parsed]} {
            error "$path:$number: key '$key': $parsed"
        }
        lassign $parsed value rest
        if {[string trim $rest] ne ""} {
            error "$path:$number: key '$key': '[string trim $rest]' follows the value"
        }
        if {$kind eq ""} {
            if {[dict exists $top $key]} {
                error "$path:$number: key '$key' is given twice"
            }
            dict set top $key $value
        } else {
            set list [dict get $tables $kind]
            set table [lindex $list end]
            if {[dict exists $table $key]} {
                error "$path:$number: key '$key' is given twice in this \[\[$kind\]\]"
            }
            dict set table $key $value
            lset list end $table
            dict set tables $kind $list
        }
    }
    return [dict create top $top tables $tables]
}

# Line without its comment, keeping a # inside a string
proc ::gangmargin::tomlStripComment {line} {
    set quoted 0
    for {set k 0} {$k < [string length $line]} {incr k} {
        set char [string index $line $k]
        if {$quoted && $char eq "\\"} {
            incr k
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 $k-1]
        }
    }
    return $line
}

# Parse one value from the front of a text: returns the value and the rest
proc ::gangmargin::tomlValue {text} {
    set text [string trimleft $text]
    set first [string index $text 0]

    # Read a basic string
    if {$first eq "\""} {
        set value ""
        for {set k 1} {$k < [string length $text]} {incr k} {
            set char [string index $text $k]
            if {$char eq "\\"} {
                incr k
                set escaped [string index $text $k]
                switch -- $escaped {
                    \" - \\ {append value $escaped}
                    n {append value \n}
                    t {append value \t}
                    default {error "unknown escape '\\$escaped' in a string"}
                }
            } elseif {$char eq "\""} {
                return [list $value [string range $text $k+1 end]]
            } else {
                append value $char
            }
        }
        error "string not closed"
    }

    # Read an array or an inline table, whose items are parted by commas
    if {$first in [list "\[" "\{"]} {
        set table [expr {$first eq "\{"}]
        set close [expr {$table ? "\}" : "\]"}]
        set noun [expr {$table ? "inline table" : "array"}]
        set items {}
        set rest [string trimleft [string range $text 1 end]]
        while {[string index $rest 0] ne $close} {
            if {$rest eq ""} {
                error "$noun not closed on its line"
            }
            if {$table} {
                if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(.*)$} $rest -> key rest]} {
                    error "inline table entry '$rest' is not key = value"
                }
                if {[dict exists $items $key]} {
                    error "inline table key '$key' is given twice"
                }
            }
            lassign [tomlValue $rest] value rest
            if {$table} {
                dict set items $key $value
            } else {
                lappend items $value
            }
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq ","} {
                set rest [string trimleft [string range $rest 1 end]]
            } elseif {[string index $rest 0] ne $close} {
                error "$noun items must be parted by commas"
            }
        }
        return [list $items [string range $rest 1 end]]
    }

    # Read a boolean or a number
    if {[regexp {^(true|false)(.*)$} $text -> word rest]} {
        return [list [expr {$word eq "true"}] $rest]
    }
    if {[regexp {^([-+]?\d+)([^.eE\d].*)?$} $text -> word rest]} {
        return [list [scan $word %d] $rest]
    }
    if {[regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(.*)$} $text -> word rest]} {
        return [list [decimal $word] $rest]
    }
    error "'$text' is not a string, number, boolean, array or inline table"
}

# Tables of one kind in a limits file read by readLimits
proc ::gangmargin::limitsTables {limits kind} {
    if {![dict exists $limits tables $kind]} {
        return {}
    }
    return [dict get $limits tables $kind]
}

# Signoff corners of a limits file, as name and tool corner pairs
#   hbt, res and cap default to typ, and the tool corner must match all six of mos, hbt, res, cap, vdd and temp
proc ::gangmargin::signoffCorners {limitsPath cornersPath} {
    set tables [limitsTables [readLimits $limitsPath] corner]
    if {![llength $tables]} {
        error "$limitsPath: no \[\[corner\]\] tables"
    }

    set toolCorners [readCorners $cornersPath]
    set pairs {}
    foreach table $tables {
        set table [dict merge {hbt typ res typ cap typ} $table]
        foreach key {name process vdd temp} {
            if {![dict exists $table $key]} {
                error "$limitsPath:[dict get $table :line]: a corner has no $key"
            }
        }
        set match ""
        foreach corner $toolCorners {
            if {[dict get $corner mos] eq [dict get $table process] && [dict get $corner hbt] eq [dict get $table hbt]
                    && [dict get $corner res] eq [dict get $table res] && [dict get $corner cap] eq [dict get $table cap]
                    && [decimal [dict get $corner vdd]] == [decimal [dict get $table vdd]]
                    && [decimal [dict get $corner temp]] == [decimal [dict get $table temp]]} {
                set match $corner
                break
            }
        }
        if {$match eq ""} {
            error "$limitsPath: signoff corner [dict get $table name] is not in the tool set $cornersPath"
        }
        lappend pairs [dict get $table name] $match
    }
    return $pairs
}

# Rows of a values.csv that signoff leaves, one dict each: row, where, value, unit, netlist and line
proc ::gangmargin::readSignoffValues {path} {
    if {![file readable $path]} {
        error "$path: signoff values missing"
    }
    set lines [split [string trimright [readFile $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: header '[lindex $lines 0]' is not row,where,value,unit,netlist"
    }
    set entries {}
    set number 1
    foreach text [lrange $lines 1 end] {
        incr number
        if {[catch {csvFields $text} fields] || [llength $fields] != 5 || [decimal [lindex $fields 2]] eq ""} {
            error "$path:$number: unparsed line '$text'"
        }
        lassign $fields row where value unit netlist
        lappend entries [dict create row $row where $where value [decimal $value] unit $unit netlist $netlist line $number]
    }
    return $entries
}

# Fields of one CSV line, with double-quoted fields
proc ::gangmargin::csvFields {line} {
    set fields {}
    set field ""
    set quoted 0
    for {set k 0} {$k < [string length $line]} {incr k} {
        set char [string index $line $k]
        if {$quoted} {
            if {$char eq "\"" && [string index $line $k+1] eq "\""} {
                append field \"
                incr k
            } elseif {$char eq "\""} {
                set quoted 0
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unclosed quote in '$line'"
    }
    lappend fields $field
    return $fields
}
