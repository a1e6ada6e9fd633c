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
