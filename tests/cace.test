# CACE datasheet and plain decks
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach library {dictfile corners topology oppoint ekv tcfit figures limits cace caceruns} {
    source [file join $::root gangmargin lib $library.tcl]
}

set gangmargin [file join $root gangmargin bin gangmargin]
set cacePython [file join $root build cace-venv bin python]
set limits [file join $root signoff bgr.limits.toml]
set corners [file join $root design corners.tcl]
set benchesPath [file join $root design bgr.benches.tcl]
set cell [dict get [::gangmargin::readBenches $benchesPath] cell]

# Copy of the bench description with its edits, beside the topologies and sizes files that it names
proc editedBenches {name args} {
    set path [editedCase design/bgr.benches.tcl $name {*}$args]
    foreach file {bgr_top.topology.tcl bgr.topology.tcl bias_dist.topology.tcl sizes.tcl bias_dist.sizes.tcl} {
        file copy -force [file join $::root design $file] [file dirname $path]
    }
    return $path
}

# Write the whole set of files into a scratch folder, with any option given
proc writeSet {name args} {
    set folder [scratch cace-$name]
    set status [run tclsh $::gangmargin cace -decks [file join $folder benches] -out [file join $folder cace] {*}$args]
    return [list $folder {*}$status]
}

# Files under a folder, relative to it
proc filesUnder {folder} {
    set files {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            foreach inner [filesUnder $path] {
                lappend files [file join [file tail $path] $inner]
            }
        } else {
            lappend files [file tail $path]
        }
    }
    return [lsort $files]
}

puts "cace: the committed decks and datasheet against the writer"

test cace-written {the committed decks, testbenches, corners, scripts and datasheet are what gangmargin cace writes} -body {
    lassign [writeSet written] folder status output
    if {$status} {
        error $output
    }
    set stale {}
    foreach name [filesUnder [file join $folder cace]] {
        set written [readText [file join $folder cace $name]]
        set committed [readText [file join $root cace $name]]

        # Leave out the datasheet's paths to the project, which follow where it was written
        if {$name eq "$::cell.yaml"} {
            regsub -all -line {^  (root|templates|scripts): .*$} $written {} written
            regsub -all -line {^  (root|templates|scripts): .*$} $committed {} committed
        }
        if {$written ne $committed} {
            lappend stale cace/$name
        }
    }
    foreach name [filesUnder [file join $folder benches]] {
        if {[readText [file join $folder benches $name]] ne [readText [file join $root benches $name]]} {
            lappend stale benches/$name
        }
    }
    set committed [lmap name [filesUnder [file join $root cace]] {expr {$name eq "requirements.txt" ? [continue] : $name}}]
    list $stale [expr {$committed eq [filesUnder [file join $folder cace]]}]
} -result {{} 1}

puts "cace: refusals of the writer"

test cace-limits-missing {a missing limits file fails and is named} -body {
    lassign [writeSet missing -limits [file join $root tests cases no_such_limits.toml]] folder status output
    list $status [string match "*no_such_limits.toml: limits file not found*" $output]
} -result {1 1}

test cace-limits-garbled {a garbled line of the limits file fails with its file, line and key} -body {
    set path [editedCase signoff/bgr.limits.toml garbled.toml {figure = "tc.tc_ppm"} {figure = "tc.tc_ppm}]
    lassign [writeSet garbled -limits $path] folder status output
    list $status [regexp {garbled.toml:\d+: key 'figure': string not closed} $output]
} -result {1 1}

test cace-limits-number {a limit that is not a number fails with its row and key} -body {
    set path [editedCase signoff/bgr.limits.toml number.toml {max = 40\n} "max = \"forty\"\n"]
    lassign [writeSet number -limits $path] folder status output
    list $status [regexp {number.toml:\d+: spec 'tc': key 'max' holds 'forty', which is not a number} $output]
} -result {1 1}

test cace-unknown-bench {a row whose figure names an unknown bench fails with its file, row and key} -body {
    set path [editedCase signoff/bgr.limits.toml unknown_bench.toml {figure = "psrr.psrr_1m_db"} {figure = "noise.vn_uv"}]
    lassign [writeSet unknown-bench -limits $path] folder status output
    list $status [regexp {unknown_bench.toml:\d+: spec 'psrr_1m': key 'figure' names bench 'noise'} $output]
} -result {1 1}

test cace-unknown-figure {a row whose figure its bench does not print fails} -body {
    set path [editedCase signoff/bgr.limits.toml unknown_figure.toml {figure = "op.idd_ua"} {figure = "op.idd_ma"}]
    lassign [writeSet unknown-figure -limits $path] folder status output
    list $status [regexp {unknown_figure.toml:\d+: spec 'idd': bench 'op' of \S+ has no figure 'idd_ma'} $output]
} -result {1 1}

test cace-corner-lacking {a signoff corner that the corner set lacks fails and is named} -body {
    set path [editedCase design/corners.tcl no_hot.tcl {temp \{-40 27 125\}} {temp {-40 27}}]
    lassign [writeSet corner-lacking -corners $path] folder status output
    list $status [string match "*signoff corner ss_hot is not in the tool set*no_hot.tcl*" $output]
} -result {1 1}

test cace-row-corner {a row at a corner that is not a signoff corner fails} -body {
    set path [editedCase signoff/bgr.limits.toml row_corner.toml {corners = \["tt"\]} {corners = ["typical"]}]
    lassign [writeSet row-corner -limits $path] folder status output
    list $status [regexp {row_corner.toml:\d+: spec 'vref': key 'corners' names 'typical'} $output]
} -result {1 1}

test cace-sweep-unknown {a row swept over a parameter its bench lacks fails} -body {
    set path [editedCase signoff/bgr.limits.toml sweep.toml {at = .tramp = } "at = \x7btslow = "]
    lassign [writeSet sweep -limits $path] folder status output
    list $status [regexp {sweep.toml:\d+: spec 'startup': key 'at.tslow' is not a parameter of bench 'startup'} $output]
} -result {1 1}

test cace-short-corner {a short form at a corner that is not a signoff corner fails} -body {
    lassign [writeSet short-corner -corner nokit_tt] folder status output
    list $status [string match "*no signoff corner 'nokit_tt'*" $output]
} -result {1 1}

test cace-meas-unmade {a meas figure that no meas line makes fails} -body {
    set path [editedBenches meas.tcl {meas ac psrr_1m_db find} {meas ac psrr_1meg_db find}]
    lassign [writeSet meas -benches $path] folder status output
    list $status [string match "*benches.psrr.figures.psrr_1m_db' is a meas figure, but no meas line*" $output]
} -result {1 1}

test cace-pins-order {pins out of the symbol's order fail} -body {
    set path [editedBenches pins.tcl {VSS \{0 ground\}\n    VREF \{vref signal\}} "VREF {vref signal}\n    VSS {0 ground}"]
    lassign [writeSet pins -benches $path] folder status output
    list $status [string match "*key 'pins' lists VDD VREF VSS IOUT0 * IOUT7, but *bgr_top.sym has VDD VSS VREF IOUT0 * IOUT7 in that order" $output]
} -result {1 1}

test cace-post-unknown {a post figure of a kind that gangmargin figure lacks fails} -body {
    set path [editedBenches post.tcl {post tc\}} "post noise\x7d"]
    lassign [writeSet post -benches $path] folder status output
    list $status [string match "*benches.tc.figures.tc_ppm' must be 'post KIND'*" $output]
} -result {1 1}

test cace-consumer-missing {sink pins without a consumer fail} -body {
    set path [editedBenches no_consumer.tcl {\nconsumer \{.*?\n\}\n} "\n"]
    lassign [writeSet consumer-missing -benches $path] folder status output
    list $status [string match "*no_consumer.tcl: pins IOUT0, *, IOUT7 are sinks, but there is no key 'consumer'*" $output]
} -result {1 1}

test cace-consumer-side {a consumer pin on a side other than node or rail fails} -body {
    set path [editedBenches side.tcl {G node} {G gate}]
    lassign [writeSet consumer-side -benches $path] folder status output
    list $status [string match "*side.tcl: key 'consumer.pins.G' must be node or rail, not 'gate'*" $output]
} -result {1 1}

test cace-consumer-pins {consumer pins that are not the symbol's fail} -body {
    set path [editedBenches pins_lacking.tcl { B rail\}} "\x7d"]
    lassign [writeSet consumer-pins -benches $path] folder status output
    list $status [string match "*pins_lacking.tcl: key 'consumer.pins' names D, G, S, but *sg13_lv_pmos.sym has D, G, S, B*" $output]
} -result {1 1}

test cace-consumer-attribute {an attribute that the symbol's format needs and the consumer lacks fails} -body {
    set path [editedBenches no_fingers.tcl { ng 1 m 1} { m 1}]
    lassign [writeSet consumer-attribute -benches $path] folder status output
    list $status [string match "*sg13_lv_pmos.sym: the format needs @ng, which key 'consumer.attributes' lacks*" $output]
} -result {1 1}

test cace-consumer-rail {a rail without a default in volts fails} -body {
    set path [editedBenches rail.tcl {rail \{vdd12 1.2\}} {rail {vdd12 high}}]
    lassign [writeSet consumer-rail -benches $path] folder status output
    list $status [string match "*rail.tcl: key 'consumer.rail' must be a parameter name other than vdd and seed and its default in volts, not 'vdd12 high'*" $output]
} -result {1 1}

test cace-consumer-symbol {a consumer symbol that the kit lacks fails} -body {
    set path [editedBenches symbol.tcl {sg13_lv_pmos.sym} {sg13_lv_pfet.sym}]
    lassign [writeSet consumer-symbol -benches $path] folder status output
    list $status [string match "*symbol.tcl: *sg13_lv_pfet.sym: symbol not found or not readable*" $output]
} -result {1 1}

test cace-spread-alone {a figure of several vectors beside another printed figure fails} -body {
    set path [editedBenches spread.tcl {idd_ua \{print idd_ua\}} {idd_ua {print idd_ua idd_ua}}]
    lassign [writeSet spread -benches $path] folder status output
    list $status [string match "*key 'benches.op.figures.idd_ua' prints several vectors, so it must be the only printed figure of benches.op*" $output]
} -result {1 1}

puts "cace: limits reader and units"

test limits-values {the reader takes strings, numbers, booleans, arrays and inline tables} -body {
    set path [file join [scratch limits-values] values.toml]
    writeText $path "kind = \"analog\" # a comment\n\[\[spec\]\]\nname = \"a#b\"\nmax = -3.5e-2\nsamples = 40\nstretch = true\nat = {tramp = \[\"1u\", \"1m\"\], vdd = 1.08}\n"
    set table [lindex [::gangmargin::limitsTables [::gangmargin::readLimits $path] spec] 0]
    list [dict get [::gangmargin::readLimits $path] top kind] [dict get $table name] [dict get $table max] \
        [dict get $table samples] [dict get $table stretch] [dict get $table at]
} -result {analog a#b -0.035 40 1 {tramp {1u 1m} vdd 1.08}}

test limits-twice {a key given twice in one table fails} -body {
    set path [file join [scratch limits-twice] twice.toml]
    writeText $path "\[\[spec\]\]\nname = \"a\"\nname = \"b\"\n"
    ::gangmargin::readLimits $path
} -returnCodes error -match glob -result {*twice.toml:3: key 'name' is given twice*}

test limits-array-open {an array left open on its line fails} -body {
    set path [file join [scratch limits-open] open.toml]
    writeText $path "\[\[spec\]\]\ncorners = \[\"tt\",\n"
    ::gangmargin::readLimits $path
} -returnCodes error -match glob -result {*open.toml:2: key 'corners': array not closed on its line}

test limits-inline-commas {inline table items without commas fail} -body {
    set path [file join [scratch limits-commas] commas.toml]
    writeText $path "\[\[spec\]\]\nat = {tramp = \"1u\" vdd = 1.08}\n"
    ::gangmargin::readLimits $path
} -returnCodes error -match glob -result {*commas.toml:2: key 'at': inline table items must be parted by commas}

test limits-table {a plain table, which the limits file does not use, fails} -body {
    set path [file join [scratch limits-table] table.toml]
    writeText $path "\[limits\]\nmax = 1\n"
    ::gangmargin::readLimits $path
} -returnCodes error -match glob -result {*table.toml:1: only arrays of tables are read*}

test unit-scales {each unit of the limits file scales to SI as CACE scales it} -body {
    lmap unit {V uA us ppm/C dB mV um2} {::gangmargin::unitScale $unit}
} -result {1 1e-6 1e-6 1e-6 1 1e-3 1}

test unit-unknown {a unit with no known scale fails} -body {
    ::gangmargin::unitScale furlong
} -returnCodes error -result {unit 'furlong' has no known SI scale}

puts "cace: the two forms of each bench"

# Netlist a CACE testbench as CACE does: fill in each placeholder, mark the cell's symbol primitive, run xschem
proc caceNetlist {name values} {
    set folder [scratch cace-netlist-$name]
    set text [readText [file join $::root cace templates $name.sch]]
    dict for {key value} $values {
        set text [string map [list "CACE\\{$key\\}" $value] $text]
    }
    if {[regexp {CACE\\\{[^\\]+\\\}} $text placeholder]} {
        error "$name.sch: $placeholder left unfilled"
    }
    writeText [file join $folder $name.sch] $text
    writeText [file join $folder $::cell.sym] [string map {type=subcircuit type=primitive} [readText [file join $::root xschem $::cell.sym]]]
    file mkdir [file join $::root build home .xschem]
    set here [pwd]
    cd $folder
    lassign [run env HOME=[file join $::root build home] xschem -n -s -q -x --rcfile [file join $::kit libs.tech xschem xschemrc] \
        -o $folder --tcl {set undo_type memory} [file join $folder $name.sch]] status output
    cd $here
    set netlist [file join $folder $name.spice]
    if {![file exists $netlist]} {
        error "xschem wrote no netlist of $name.sch: $output"
    }
    return [readText $netlist]
}

set fills [dict create DUT_path [file join $root build netlist $cell.spice] templates [file join $root cace templates] \
    corner tt models nominal seed 1 simpath [file join $root build tests] filename bench N 0 tramp 1u vdd12 1.2]
set benchData [::gangmargin::readBenches $benchesPath]
set caceNetlists {}
foreach name [dict keys [dict get $benchData benches]] {
    # Keep a netlisting error as the netlist, so that the tests of that bench fail and the rest still run
    if {[catch {caceNetlist $name $fills} netlist]} {
        puts "cace: $netlist"
    }
    dict set caceNetlists $name $netlist
}

foreach name [dict keys [dict get $benchData benches]] {
    test cace-forms-$name "the plain deck and the CACE testbench of $name carry the same circuit, analyses and measures" -body {
        ::gangmargin::formDifferences [readText [file join $root benches $name.sp]] [dict get $caceNetlists $name] \
            [dict get $benchData benches $name parameters]
    } -result {}
}

test cace-forms-measure-changed {a measure changed in the CACE testbench alone is found} -body {
    set netlist [string map {at=10k at=100k} [dict get $caceNetlists psrr]]
    ::gangmargin::formDifferences [readText [file join $root benches psrr.sp]] $netlist [dict get $benchData benches psrr parameters]
} -result {{line 32: deck 'meas ac psrr_10k_db find psrr_db at=10k', CACE 'meas ac psrr_10k_db find psrr_db at=100k'}}

test cace-forms-analysis-changed {an analysis changed in the plain deck alone is found} -body {
    set deck [string map {{dc temp 30 125 5} {dc temp 30 125 10}} [readText [file join $root benches tc.sp]]]
    ::gangmargin::formDifferences $deck [dict get $caceNetlists tc] [dict get $benchData benches tc parameters]
} -result {{line 32: deck 'dc temp 30 125 10', CACE 'dc temp 30 125 5'}}

test cace-forms-line-dropped {an analysis dropped from the CACE testbench is found} -body {
    set netlist [string map [list "wrdata ref.txt v(vref)\n" ""] [dict get $caceNetlists tc]]
    set differences [::gangmargin::formDifferences [readText [file join $root benches tc.sp]] $netlist \
        [dict get $benchData benches tc parameters]]
    list [llength $differences] [lindex $differences 0] [lindex $differences end]
} -match glob -result {3 {line 35: deck 'wrdata ref.txt v(vref)', CACE 'let nodeset_nodes = v(xdut.xcore.pl) + *'} {line 37: deck '.endc', CACE ''}}

test cace-forms-source-changed {a source changed in the CACE testbench alone is found} -body {
    set netlist [string map {{dc {vdd} ac 1} {dc {vdd} ac 2}} [dict get $caceNetlists psrr]]
    ::gangmargin::formDifferences [readText [file join $root benches psrr.sp]] $netlist [dict get $benchData benches psrr parameters]
} -result {{line 2: deck 'Vdd vdd 0 dc {vdd} ac 1', CACE 'Vdd vdd 0 dc {vdd} ac 2'}}

test cace-forms-consumer-changed {a consumer changed in the CACE testbench alone is found} -body {
    set netlist [string map {{XMiout3 iout3_consumer iout3_consumer vdd12 vdd12 sg13_lv_pmos w=10u l=1u}
        {XMiout3 iout3_consumer iout3_consumer vdd12 vdd12 sg13_lv_pmos w=20u l=1u}} [dict get $caceNetlists dist]]
    ::gangmargin::formDifferences [readText [file join $root benches dist.sp]] $netlist [dict get $benchData benches dist parameters]
} -result {{line 11: deck 'XMiout3 iout3_consumer iout3_consumer vdd12 vdd12 sg13_lv_pmos w=10u l=1u ng=1 m=1', CACE 'XMiout3 iout3_consumer iout3_consumer vdd12 vdd12 sg13_lv_pmos w=20u l=1u ng=1 m=1'}}

test cace-forms-rail-parameter {the rail's .param is a bench parameter in both forms, and no other .param is} -body {
    list [dict get $benchData benches dist parameters] [dict get $benchData benches startup parameters] \
        [::gangmargin::formDifferences ".title\n.param vdd12=1.2\n" ".title\n.param vdd12=1.08\n" {vdd12}] \
        [::gangmargin::formDifferences ".title\n.param other=1.2\n" ".title\n.param other=1.08\n" {vdd12}]
} -result {vdd12 {tramp vdd12} {} {{line 1: deck '.param other=1.2', CACE '.param other=1.08'}}}

test cace-deck-prints {each plain deck prints a print figure once for each of its vectors, and leaves meas figures to meas} -body {
    lmap name {op psrr dist} {
        set echoes [regexp -all -inline -line {^echo "([a-z0-9_]+) = } [readText [file join $root benches $name.sp]]]
        list $name [lmap {- figure} $echoes {set figure}]
    }
} -result {{op {vref idd_ua}} {psrr {}} {dist {iout_ua iout_ua iout_ua iout_ua iout_ua iout_ua iout_ua iout_ua}}}

test cace-forms-sense {each output's zero-volt source runs from its consumer's node into the pin, so i(v...) is what the pin sinks} -body {
    set lines [split [dict get $caceNetlists dist] \n]
    lmap pin {0 7} {lsearch -inline $lines "Viout$pin *"}
} -result {{Viout0 iout0_consumer iout0 dc 0} {Viout7 iout7_consumer iout7 dc 0}}

puts "cace: the datasheet through CACE's own loader"

# Load a datasheet with CACE's own loader, in a process of its own because the loader changes folder
proc caceLoad {path} {
    set script {
import sys
from cace.parameter.parameter_manager import ParameterManager
manager = ParameterManager()
if manager.load_datasheet(sys.argv[1], init_run_dir=False):
    sys.exit(1)
datasheet = manager.get_datasheet()
print("parameters", " ".join(datasheet["parameters"]))
print("outside", " ".join(datasheet["rows_outside_cace"]))
print("corners", " ".join(datasheet["default_conditions"]["corner"]["enumerate"]))
}
    return [run env HOME=[file join $::root build home] $::cacePython -c $script $path]
}

test cace-loader {CACE's own loader reads the committed datasheet, with every row of the specification} -body {
    lassign [caceLoad [file join $root cace $cell.yaml]] status output
    list $status [lrange [split [string trim $output] \n] end-2 end]
} -result {0 {{parameters vref tc psrr_10k idd startup iout iout_mc sigma_vref psrr_1m} {outside margin area} {corners tt ss_cold ss_hot ff_cold ff_hot ss_hot_bcs}}}

test cace-loader-short {CACE's own loader reads the short form at tt} -body {
    set folder [scratch cace-short]
    lassign [run tclsh $gangmargin cace -corner tt -datasheet [file join $folder $cell.yaml] -build build/tests/cace-short] status output
    if {$status} {
        error $output
    }
    lassign [caceLoad [file join $folder $cell.yaml]] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {corners tt}}

test cace-loader-refuses {CACE's own loader refuses a datasheet with no PDK, so the loader test can fail} -body {
    set path [editedCase cace/$cell.yaml no_pdk.yaml {PDK: ihp-sg13g2\n} ""]
    lindex [caceLoad $path] 0
} -result 1

puts "cace: reading a CACE run"

# Run folder of one row as CACE leaves it, with conditions and a data line or a figure file
proc caceRun {runs row index conditions {data ""} {figure ""}} {
    set folder [file join $runs RUN_test parameters $row run_$index]
    file mkdir $folder
    set lines {}
    dict for {key value} $conditions {
        lappend lines "$key: '$value'"
    }
    writeText [file join $folder conditions.yaml] [join [lsort $lines] \n]\n
    if {$data ne ""} {
        writeText [file join $folder [lindex $data 0]_[dict get $conditions N].data] "[lindex $data 1]\n"
    }
    if {$figure ne ""} {
        writeText [file join $folder figure.txt] "$figure\n"
    }
    return $folder
}

lassign [::gangmargin::caceSources $benchesPath $limits $corners] benchData rows

test cace-run-figures {figures come back from a run in each row's unit, with the sweep in signoff's words} -body {
    set runs [scratch cace-run]
    caceRun $runs idd 0 {N 0 corner tt} {op "1.18488 2.85875E-05"}
    caceRun $runs startup 1 {N 1 corner ss_cold tramp 1m} "" "t_start_us = 0.25"
    lmap figure [::gangmargin::caceFigures [::gangmargin::caceRunFolder $runs] $benchData $rows {idd startup}] {
        lreplace $figure 2 2 [format %.6g [lindex $figure 2]]
    }
} -result {{idd tt 28.5875} {startup {ss_cold tramp=1m} 0.25}}

test cace-run-columns {a data line with a column missing fails} -body {
    set runs [scratch cace-run-columns]
    caceRun $runs vref 0 {N 0 corner tt} {op 1.18488}
    ::gangmargin::caceFigures [::gangmargin::caceRunFolder $runs] $benchData $rows vref
} -returnCodes error -match glob -result {row vref: *op_0.data: not one line of 2 values (vref, idd_ua)}

test cace-run-garbled {a data value that is not a number fails} -body {
    set runs [scratch cace-run-garbled]
    caceRun $runs vref 0 {N 0 corner tt} {op "nan 2.8e-05"}
    ::gangmargin::caceFigures [::gangmargin::caceRunFolder $runs] $benchData $rows vref
} -returnCodes error -match glob -result {row vref: *the vref column holds 'nan', not a number}

test cace-run-no-figure {a post row whose script left no figure file fails} -body {
    set runs [scratch cace-run-no-figure]
    caceRun $runs tc 0 {N 0 corner tt}
    ::gangmargin::caceFigures [::gangmargin::caceRunFolder $runs] $benchData $rows tc
} -returnCodes error -match glob -result {row tc: *figure.txt: no figure file, so the CACE script did not run}

test cace-run-none {a row with no runs fails} -body {
    set runs [scratch cace-run-none]
    caceRun $runs vref 0 {N 0 corner tt} {op "1.18 2.8e-05"}
    ::gangmargin::caceFigures [::gangmargin::caceRunFolder $runs] $benchData $rows psrr_10k
} -returnCodes error -match glob -result {*psrr_10k: no CACE runs of row psrr_10k}

# Data lines of the dist bench for eight outputs, in A
proc distLines {currents} {
    return [join [lmap current $currents {format %g [expr {$current * 1e-6}]}] \n]
}

test cace-run-spread {a figure of eight values comes back with all eight, at each vdd12, in uA} -body {
    set runs [scratch cace-run-spread]
    caceRun $runs iout 0 {N 0 corner tt vdd12 1.08} [list dist [distLines {9.97 9.96 9.98 9.97 9.97 9.95 9.99 9.97}]]
    caceRun $runs iout 1 {N 1 corner tt vdd12 1.32} [list dist [distLines {9.98 9.97 9.97 9.97 9.97 9.97 9.97 9.96}]]
    set figures [::gangmargin::caceFigures [::gangmargin::caceRunFolder $runs] $benchData $rows iout]
    list [llength $figures] [lsort -unique [lmap figure $figures {lindex $figure 1}]] \
        [format %.6g [tcl::mathfunc::min {*}[lmap figure $figures {lindex $figure 2}]]] \
        [format %.6g [tcl::mathfunc::max {*}[lmap figure $figures {lindex $figure 2}]]]
} -result {16 {{tt vdd12=1.08} {tt vdd12=1.32}} 9.95 9.99}

test cace-run-spread-short {a data file with seven of the eight values fails} -body {
    set runs [scratch cace-run-spread-short]
    caceRun $runs iout 0 {N 0 corner tt vdd12 1.08} [list dist [distLines {9.97 9.96 9.98 9.97 9.97 9.95 9.99}]]
    ::gangmargin::caceFigures [::gangmargin::caceRunFolder $runs] $benchData $rows iout
} -returnCodes error -match glob -result {row iout: *dist_0.data: not 8 lines of one value (iout_ua)}

test cace-run-spread-garbled {a value of the eight that is not a number fails} -body {
    set runs [scratch cace-run-spread-garbled]
    caceRun $runs iout 0 {N 0 corner tt vdd12 1.08} [list dist "[distLines {9.97 9.96 9.98 9.97 9.97 9.95 9.99}]\nnan"]
    ::gangmargin::caceFigures [::gangmargin::caceRunFolder $runs] $benchData $rows iout
} -returnCodes error -match glob -result {row iout: *the iout_ua column holds 'nan', not a number}

test cace-run-sweep-missing {a run of a swept row whose conditions lack the swept parameter fails} -body {
    set runs [scratch cace-run-sweep-missing]
    caceRun $runs iout 0 {N 0 corner tt} [list dist [distLines {9.97 9.96 9.98 9.97 9.97 9.95 9.99 9.97}]]
    ::gangmargin::caceFigures [::gangmargin::caceRunFolder $runs] $benchData $rows iout
} -returnCodes error -result {row iout: no vdd12 among the conditions}

test cace-run-two {a runs folder with two CACE runs fails} -body {
    set runs [scratch cace-run-two]
    file mkdir [file join $runs RUN_a] [file join $runs RUN_b]
    ::gangmargin::caceRunFolder $runs
} -returnCodes error -match glob -result {*2 CACE runs, not one*}

puts "cace: signoff's values"

test signoff-values {signoff's values.csv is read with quoted places} -body {
    set path [file join [scratch signoff-values] values.csv]
    writeText $path "row,where,value,unit,netlist\nvref,tt,1.18488,V,schematic\nsigma_vref,\"tt, sigma of 40 samples\",0.0086,V,schematic\n"
    ::gangmargin::signoffFigures $path
} -result {{vref tt 1.18488} {sigma_vref {tt, sigma of 40 samples} 0.0086}}

# A values.csv of a whole signoff run, with the corners in the given order
proc wholeRunValues {name order} {
    set path [file join [scratch $name] values.csv]
    set lines [list row,where,value,unit,netlist]
    foreach corner $order {
        lappend lines "vref,$corner,1.18488,V,schematic" "startup,$corner tramp=1u,1.314,us,schematic" \
            "sigma_vref,\"$corner, sigma of 40 samples\",0.0078,V,schematic"
    }
    writeText $path [join $lines \n]\n
    return $path
}

test signoff-values-corner {given a corner, only its figures are kept, whichever corner comes first} -body {
    list [::gangmargin::signoffFigures [wholeRunValues signoff-values-tt-first {tt ss_cold tt_x}] tt] \
        [::gangmargin::signoffFigures [wholeRunValues signoff-values-tt-last {tt_x ss_cold tt}] tt]
} -result [lrepeat 2 {{vref tt 1.18488} {startup {tt tramp=1u} 1.314} {sigma_vref {tt, sigma of 40 samples} 0.0078}}]

test signoff-values-corner-none {a corner with no figure fails} -body {
    ::gangmargin::signoffFigures [wholeRunValues signoff-values-no-tt {ss_cold tt_x}] tt
} -returnCodes error -match glob -result {*values.csv: no figure at corner tt}

test signoff-values-corner-extracted {an extracted row at another corner is left aside, and at the corner refused} -body {
    set path [file join [scratch signoff-values-corner-extracted] values.csv]
    writeText $path "row,where,value,unit,netlist\nvref,tt,1.18488,V,schematic\nvref,ss_cold,1.18,V,magic\n"
    list [::gangmargin::signoffFigures $path tt] [catch {::gangmargin::signoffFigures $path ss_cold} message] $message
} -match glob -result {{{vref tt 1.18488}} 1 {*values.csv:3: row vref was judged on the magic netlist, not the schematic}}

test signoff-values-extracted {a row judged on an extracted netlist is refused} -body {
    set path [file join [scratch signoff-extracted] values.csv]
    writeText $path "row,where,value,unit,netlist\nvref,tt,1.18488,V,magic\n"
    ::gangmargin::signoffFigures $path
} -returnCodes error -match glob -result {*values.csv:2: row vref was judged on the magic netlist, not the schematic}

test signoff-values-garbled {a garbled line of values.csv fails} -body {
    set path [file join [scratch signoff-garbled] values.csv]
    writeText $path "row,where,value,unit,netlist\nvref,tt,,V,schematic\n"
    ::gangmargin::signoffFigures $path
} -returnCodes error -match glob -result {*values.csv:2: unparsed line 'vref,tt,,V,schematic'}

test signoff-values-missing {a missing values.csv fails} -body {
    ::gangmargin::signoffFigures [file join $root build tests no_such_values.csv]
} -returnCodes error -match glob -result {*no_such_values.csv: signoff values missing}

puts "cace: the comparison, each way past each tolerance"

set tolerances [dict get $benchData tolerances]

# Verdict of one CACE figure against one signoff figure of a row
proc verdict {row cace signoff {where tt}} {
    set results [::gangmargin::compareFigures [list [list $row $where $cace]] [list [list $row $where $signoff]] \
        [dict filter $::tolerances key $row]]
    return [dict get [lindex $results 0] verdict]
}

foreach {row reference step} {vref 1.18488 0.0005 tc 21.67 0.5 psrr_10k -65.2 0.5 psrr_1m -31.24 0.5 iout 9.97258 0.01} {
    test compare-$row-inside "a CACE $row just inside its tolerance agrees, above and below signoff" -body {
        list [verdict $row [expr {$reference + 0.99 * $step}] $reference] [verdict $row [expr {$reference - 0.99 * $step}] $reference]
    } -result {agrees agrees}
    test compare-$row-outside "a CACE $row just outside its tolerance differs, above and below signoff" -body {
        list [verdict $row [expr {$reference + 1.01 * $step}] $reference] [verdict $row [expr {$reference - 1.01 * $step}] $reference]
    } -result {differs differs}
}

test compare-startup-relative {start-up agrees within 5 % of signoff's time and differs past it, both ways} -body {
    list [verdict startup 1.374 1.309 {tt tramp=1u}] [verdict startup 1.244 1.309 {tt tramp=1u}] \
        [verdict startup 1.376 1.309 {tt tramp=1u}] [verdict startup 1.242 1.309 {tt tramp=1u}]
} -result {agrees agrees differs differs}

test compare-startup-floor {a start-up time of 0 allows the 0.01 us floor, both ways} -body {
    list [verdict startup 0.0099 0 {tt tramp=1m}] [verdict startup 0 0.0099 {tt tramp=1m}] \
        [verdict startup 0.0101 0 {tt tramp=1m}] [verdict startup 0 0.0101 {tt tramp=1m}]
} -result {agrees agrees differs differs}

test compare-swapped-edge {start-up measured from the start of a 1 ms ramp differs} -body {
    verdict startup 1000.0 0 {tt tramp=1m}
} -result differs

test compare-factor-two {a VREF figure off by a factor of 2 differs} -body {
    verdict vref [expr {2 * 1.18488}] 1.18488
} -result differs

test compare-sign {a PSRR figure of the other sign differs} -body {
    verdict psrr_10k 65.2 -65.2
} -result differs

test compare-missing {a figure that either side lacks fails the comparison} -body {
    set results [::gangmargin::compareFigures {{vref tt 1.18} {tc ss_hot 21.0}} {{vref tt 1.18} {psrr_10k tt -65.2}} $tolerances]
    lsort [lmap result $results {list [dict get $result row] [dict get $result verdict]}]
} -result {{iout {missing from both}} {psrr_10k {missing from CACE}} {psrr_1m {missing from both}} {startup {missing from both}} {tc {missing from signoff}} {vref agrees}}

set spread [::gangmargin::spreadRows $benchData $rows]

test compare-spread-rows {iout and iout_mc are the rows whose figure has several values in a run} -body {
    set spread
} -result {iout iout_mc}

test compare-spread-order {the least and greatest of a place do not follow the order of its values} -body {
    list [::gangmargin::figureSpans {{iout tt 9.9} {iout tt 10.1} {iout tt 10.0} {vref tt 1.18}} iout] \
        [::gangmargin::figureSpans {{iout tt 10.1} {iout tt 9.9} {iout tt 10.0} {vref tt 1.18}} iout]
} -result {{{vref tt 1.18} {iout {tt, least} 9.9} {iout {tt, greatest} 10.1}} {{vref tt 1.18} {iout {tt, least} 9.9} {iout {tt, greatest} 10.1}}}

# CACE's eight values at both vdd12 values against signoff's distinct ones, with every CACE value at 1.32 V
# moved by shift and its greatest by lone besides
proc spreadVerdicts {shift {lone 0}} {
    set cace {}
    foreach {where values} {{tt vdd12=1.08} {9.96 9.97 9.97 9.98 9.97 9.97 9.97 9.97} {tt vdd12=1.32} {9.97 9.97 9.98 9.97 9.97 9.97 9.97 9.96}} {
        foreach value $values {
            set moved [expr {[string match *1.32 $where] ? $value + $shift + ($value == 9.98 ? $lone : 0) : $value}]
            lappend cace [list iout $where $moved]
        }
    }
    set signoff {{iout {tt vdd12=1.08} 9.97} {iout {tt vdd12=1.08} 9.96} {iout {tt vdd12=1.08} 9.98} {iout {tt vdd12=1.32} 9.98} {iout {tt vdd12=1.32} 9.97} {iout {tt vdd12=1.32} 9.96}}
    set results [::gangmargin::compareFigures $cace $signoff [dict filter $::tolerances key iout] $::spread]
    lmap result $results {list [dict get $result where] [dict get $result verdict]}
}

test compare-spread-inside {iout at both vdd12 values agrees by its least and greatest just inside the tolerance, both ways} -body {
    list [spreadVerdicts 0.0099] [lmap entry [spreadVerdicts -0.0099] {lindex $entry 1}]
} -result {{{{tt vdd12=1.08, least} agrees} {{tt vdd12=1.08, greatest} agrees} {{tt vdd12=1.32, least} agrees} {{tt vdd12=1.32, greatest} agrees}} {agrees agrees agrees agrees}}

test compare-spread-outside {iout at 1.32 V just outside the tolerance differs, both ways, and 1.08 V still agrees} -body {
    list [lmap entry [spreadVerdicts 0.0101] {lindex $entry 1}] [lmap entry [spreadVerdicts -0.0101] {lindex $entry 1}]
} -result {{agrees agrees differs differs} {agrees agrees differs differs}}

test compare-spread-greatest {one output of eight past the tolerance moves the greatest alone} -body {
    lmap entry [spreadVerdicts 0 0.0101] {lindex $entry 1}
} -result {agrees agrees agrees differs}

test compare-twice {a figure that CACE gives twice for one place fails} -body {
    ::gangmargin::compareFigures {{vref tt 1.18} {vref tt 1.19}} {{vref tt 1.18}} $tolerances
} -returnCodes error -result {CACE gives row vref at tt twice}

test compare-tolerance-garbled {a tolerance that is neither absolute nor relative with a floor fails} -body {
    ::gangmargin::checkTolerance {relative 0.05} "tolerances.startup"
} -returnCodes error -match glob -result {tolerances.startup must be 'absolute X' or 'relative X floor Y'*}

puts "cace: the CACE scripts"

# Call a script's postprocess as CACE does, and print what it returns
proc callScript {path results conditions} {
    set script {
import json, sys
from importlib.machinery import SourceFileLoader
module = SourceFileLoader("user_script", sys.argv[1]).load_module()
print(json.dumps(module.postprocess(json.loads(sys.argv[2]), json.loads(sys.argv[3]))))
}
    return [run env CACE_ROOT=$::root $::cacePython -c $script $path $results $conditions]
}

test script-sigma {the sigma script gives the sample standard deviation} -body {
    lassign [callScript [file join $root cace scripts sigma_vref.py] {{"vref": [1.0, 2.0, 3.0, 4.0]}} {{}}] status output
    list $status [format %.7f [lindex [regexp -inline {[0-9.]+} [lindex [split $output \n] end]] 0]]
} -result {0 1.2909944}

test script-sigma-one {the sigma script refuses a single sample} -body {
    lindex [callScript [file join $root cace scripts sigma_vref.py] {{"vref": [1.0]}} {{}}] 0
} -result 1

# Folder of the tc bench's files for a straight line of the given box TC, as figures.test writes them
proc lineFolder {name slope} {
    set folder [scratch cace-$name]
    foreach {file start stop step} {cold 25 -40 -5 hot 30 125 5 ref 27 27 1} {
        set lines {}
        for {set temp $start} {$step > 0 ? $temp <= $stop : $temp >= $stop} {incr temp $step} {
            lappend lines [format "% .10e % .10e " $temp [expr {1.2 * (1.0 + $slope * 1e-6 * ($temp - 27.0))}]]
        }
        writeText [file join $folder $file.txt] [join $lines \n]\n
    }
    return $folder
}

test script-tc {the post script hands CACE the tool's box TC in SI units, which the reader rounds up, and keeps the reader's output} -body {
    set folder [lineFolder script-tc 20.0]
    lassign [callScript [file join $root cace scripts figure.py] {{}} "{\"filename\": \"tc\", \"simpath\": \"$folder\"}"] status output
    list $status [lindex [split $output \n] end] [lindex [split [string trim [readText [file join $folder figure.txt]]] \n] end]
} -result {0 {{"tc_ppm": [2.001e-05]}} {tc_ppm = 20.01}}

test script-tc-failed {the post script fails where the reader fails} -body {
    set folder [scratch cace-script-tc-failed]
    lindex [callScript [file join $root cace scripts figure.py] {{}} "{\"filename\": \"tc\", \"simpath\": \"$folder\"}"] 0
} -result 1

test script-bench-unknown {the post script refuses a bench that it has no figures for} -body {
    set folder [lineFolder script-bench-unknown 20.0]
    lassign [callScript [file join $root cace scripts figure.py] {{}} "{\"filename\": \"op\", \"simpath\": \"$folder\"}"] status output
    list $status [string match "*no post figures for the bench op*" $output]
} -result {1 1}

cleanupTests
