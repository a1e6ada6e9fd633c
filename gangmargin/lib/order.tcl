# Operating point in any device order

namespace eval ::gangmargin {
    # Largest difference from the netlist's own order, in mV of a margin or of a started net, for a shuffle to
    # count as the same state
    variable orderTolerance 0.1
}

# Run the op of a cell in its netlist's own order and in seeded shuffles of it, and hold every shuffle to
# the own order
#   runs: corner name and header pairs; seeds: shuffle seeds; gives the outcomes of each order, keyed
#   "drawn" and seedN, the differences and every failure
proc ::gangmargin::orderRuns {topology netlistPath runs seeds outDir jobs} {
    set netlistPath [file normalize $netlistPath]
    file mkdir [file join $outDir netlists]
    set orders [list drawn $netlistPath]
    foreach seed $seeds {
        set shuffled [file join [file normalize $outDir] netlists seed$seed.spice]
        writeFile $shuffled [shuffleNetlist [readFile $netlistPath] $seed]
        lappend orders seed$seed $shuffled
    }

    set outcomes {}
    set seconds 0.0
    foreach {order path} $orders {
        puts "gangmargin: [expr {[llength $runs] / 2}] op runs of [dict get $topology cell] in the $order order"
        lassign [readMatched $topology $path] netlist devices
        set measured [measureEach $topology $netlist $devices $runs [file join $outDir $order] $jobs {} "order $order"]
        dict set outcomes $order [dict get $measured outcomes]
        set seconds [expr {$seconds + [dict get $measured seconds]}]
    }

    # Hold each shuffle to the drawn order, corner by corner
    set failures {}
    set differences {}
    dict for {order byCorner} $outcomes {
        dict for {corner outcome} $byCorner {
            if {[dict exists $outcome error]} {
                lappend failures "$order order, $corner: [dict get $outcome error] (log in [dict get $outcome folder])"
                continue
            }
            if {$order eq "drawn"} {
                continue
            }
            set drawn [dict get $outcomes drawn $corner]
            if {[dict exists $drawn error]} {
                continue
            }
            set difference [orderDifference [dict get $drawn results] [dict get $outcome results]]
            dict set differences $order $corner $difference
            if {![sameState $difference]} {
                lappend failures "$order order, $corner: [dict get $difference what] differs by\
                    [format %.3f [dict get $difference mv]] mV from the drawn order, so it is another state"
            }
        }
    }
    return [dict create orders $orders outcomes $outcomes differences $differences failures $failures seconds $seconds]
}

# Whether a shuffle's largest difference from the own order leaves it in the same state
proc ::gangmargin::sameState {difference} {
    variable orderTolerance
    return [expr {[dict get $difference mv] <= $orderTolerance}]
}

# Largest difference between two runs of one corner: over every rail, each started net and the margin of each
# MOS device, matched by instance path; gives the mV and what differs
proc ::gangmargin::orderDifference {reference results} {
    if {[llength $reference] != [llength $results]} {
        error "[llength $results] load rails against [llength $reference] in the drawn order"
    }
    set largest [dict create mv -1.0 what none]
    foreach first $reference second $results {
        set rail [expr {[dict get $first rail] eq "" ? "" : " at the [dict get $first rail] V rail"}]
        dict for {net voltage} [dict get $first nets] {
            if {![dict exists $second nets $net]} {
                error "no voltage of $net"
            }
            set difference [expr {1e3 * abs([dict get $second nets $net] - $voltage)}]
            if {$difference > [dict get $largest mv]} {
                set largest [dict create mv $difference what "$net$rail"]
            }
        }
        set margins {}
        foreach record [dict get $second records] {
            if {[dict get $record kind] eq "mos"} {
                dict set margins [dict get $record path] [dict get $record margin]
            }
        }
        foreach record [dict get $first records] {
            if {[dict get $record kind] ne "mos"} {
                continue
            }
            set path [dict get $record path]
            if {![dict exists $margins $path]} {
                error "no device $path"
            }
            set difference [expr {abs([dict get $margins $path] - [dict get $record margin])}]
            if {$difference > [dict get $largest mv]} {
                set largest [dict create mv $difference what "margin of $path$rail"]
            }
        }
    }
    return $largest
}

# Write the report of an order run
proc ::gangmargin::writeOrderReport {checked topology netlistPath seeds outDir count} {
    set outcomes [dict get $checked outcomes]
    set text [list "# Device order of [dict get $topology cell]" ""]
    lappend text "Written by gangmargin order at [runCommit] from the netlist `$netlistPath` and the topology\
        `[dict get $topology source]`, at $count corners in the netlist's own order and in the shuffles of seeds\
        [join $seeds {, }], [format %.1f [dict get $checked seconds]] s of wall time. A shuffle holds when its op\
        converges in the started window and every started net and the margin of every MOS device lies within\
        [format %g $::gangmargin::orderTolerance] mV of the own order's." ""
    lappend text "| Order | Corners | Failed | Second attempts | Largest difference (mV) | Where |" "|---|---|---|---|---|---|"
    dict for {order byCorner} $outcomes {
        set failed 0
        set again {}
        dict for {corner outcome} $byCorner {
            if {[dict exists $outcome error]} {
                incr failed
            }
            if {[dict get $outcome attempt] > 1} {
                lappend again $corner
            }
        }
        set largest "none"
        set where ""
        if {[dict exists $checked differences $order]} {
            set most -1.0
            dict for {corner difference} [dict get $checked differences $order] {
                if {[dict get $difference mv] > $most} {
                    set most [dict get $difference mv]
                    set largest [format %.4f $most]
                    set where "[dict get $difference what], $corner"
                }
            }
        }
        lappend text "| $order | [dict size $byCorner] | $failed | [expr {[llength $again] ? [join $again {, }] : "none"}] | $largest | $where |"
    }

    # Rank the corners by the wall time of the own order's run
    set times {}
    dict for {corner outcome} [dict get $outcomes drawn] {
        lappend times [list $corner [dict get $outcome seconds]]
    }
    lappend text "" "## Slowest corners in the own order" "" "| Corner | Wall time (s) |" "|---|---|"
    foreach entry [lrange [lsort -real -decreasing -index 1 $times] 0 11] {
        lappend text "| [lindex $entry 0] | [format %.2f [lindex $entry 1]] |"
    }
    lappend text "" "## Failures" ""
    if {[llength [dict get $checked failures]]} {
        foreach failure [dict get $checked failures] {
            lappend text "- $failure"
        }
    } else {
        lappend text "None."
    }
    set path [file join $outDir order.md]
    writeFile $path "[join $text \n]\n"
    return $path
}
