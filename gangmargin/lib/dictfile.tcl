# Dict file reader

namespace eval ::gangmargin {}

# Read a Tcl dict file, where lines that begin with # are comments
proc ::gangmargin::readDictFile {path} {
    if {![file readable $path]} {
        error "$path: file not found or not readable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Drop comment lines
    set body {}
    foreach line [split $text \n] {
        if {[string match #* [string trim $line]]} {
            continue
        }
        append body $line \n
    }

    if {![string is list $body]} {
        error "$path: not a Tcl dict (unbalanced braces or quotes)"
    }
    if {[llength $body] % 2} {
        error "$path: not a Tcl dict (odd number of words)"
    }
    return $body
}

# Fetch a key path from a dict read from path, naming both on a miss
proc ::gangmargin::need {data path args} {
    if {![dict exists $data {*}$args]} {
        error "$path: missing key '[join $args .]'"
    }
    return [dict get $data {*}$args]
}

# Fetch a positive whole number
proc ::gangmargin::needCount {data path args} {
    set value [need $data $path {*}$args]
    if {![string is entier -strict $value] || $value < 1} {
        error "$path: key '[join $args .]' must be a whole number of 1 or more, not '$value'"
    }
    return $value
}

# Fetch a plain number, and one above zero
proc ::gangmargin::needNumber {data path args} {
    set value [need $data $path {*}$args]
    set number [decimal $value]
    if {$number eq ""} {
        error "$path: key '[join $args .]' must be a number, not '$value'"
    }
    return $number
}

proc ::gangmargin::needPositive {data path args} {
    set number [needNumber $data $path {*}$args]
    if {$number <= 0} {
        error "$path: key '[join $args .]' must be above 0, not $number"
    }
    return $number
}

# Fetch a key path that must hold a dict with no key given twice, or check the file's own dict
proc ::gangmargin::needDict {data path args} {
    if {[llength $args]} {
        set data [need $data $path {*}$args]
        if {![string is list $data] || [llength $data] % 2} {
            error "$path: key '[join $args .]' is not a dict of names and values"
        }
    }
    set seen {}
    foreach {key -} $data {
        if {$key in $seen} {
            error "$path: key '[join [list {*}$args $key] .]' is given twice"
        }
        lappend seen $key
    }
    return [dict create {*}$data]
}

# Refuse any key of a dict outside the allowed ones
proc ::gangmargin::refuseUnknown {data path allowed args} {
    foreach key [dict keys $data] {
        if {$key ni $allowed} {
            error "$path: key '[join [list {*}$args $key] .]' is unknown, allowed are $allowed"
        }
    }
}

# Read a plain decimal number
proc ::gangmargin::decimal {value} {
    # Match a plain decimal and parse it with scan, because string is double takes NaN and hex,
    # and expr reads 027 as octal.
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        return {}
    }
    scan $value %f number
    return $number
}
