# Shared test helpers

set ::root [file dirname [file dirname [file normalize [info script]]]]
set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set ::env(PDK) ihp-sg13g2
set ::kit [file join $::env(PDK_ROOT) ihp-sg13g2]

# Python that carries the klayout module
set ::python /opt/eda/bin/python3
if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set ::python $::env(PYTHON_EXE)
}

# Run a command, returning its exit status and everything it printed
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status [lindex $code 2]}
            NONE {set status 0}
            default {error "cannot run [lindex $args 0]: $output"}
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Run KLayout in batch with the kit's PCells
proc klayout {script args} {
    set command [list env KLAYOUT_PATH=[file join $::kit libs.tech klayout] klayout -zz -r $script]
    foreach {name value} $args {
        lappend command -rd $name=$value
    }
    return [run {*}$command]
}

# Netlist a schematic with xschem into a folder
proc netlist {schematic folder} {
    return [run sh [file join $::root xschem netlist.sh] $schematic $folder]
}

# Fresh scratch folder under build/tests
proc scratch {name} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc writeText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Copy a committed file with its edits into a scratch folder under a case's file name
proc editedCase {base name args} {
    if {[llength $args] == 0 || [llength $args] % 2} {
        error "case $name: edits must come as pattern and replacement pairs"
    }
    set text [readText [file join $::root $base]]
    foreach {pattern replacement} $args {
        # Refuse an edit that matches nowhere or in several places, because the case would then read the wrong file
        set places [regexp -all -- $pattern $text]
        if {$places != 1} {
            error "case $name: edit '$pattern' matches $places places of $base, not one"
        }
        regsub -- $pattern $text $replacement text
    }

    # Name the folder after the test file too, because files that run side by side edit inputs of the same name
    set test [file rootname [file tail [info script]]]
    set path [file join [scratch case-$test-[file rootname $name]] $name]
    writeText $path $text
    return $path
}
