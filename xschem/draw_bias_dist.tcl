# bias_dist schematic writer

# Write bias_dist.sch beside this script, with the sizes of design/bias_dist.sizes.tcl where that file
# exists and the first cut given below where it does not
set folder [file dirname [file normalize [info script]]]
set path [file join $folder bias_dist.sch]
source [file join $folder drawing.tcl]
set sizesPath [file join [file dirname $folder] design bias_dist.sizes.tcl]
set sizes {}
if {[file exists $sizesPath]} {
    set sizes [dict get [::gangmargin::readDictFile $sizesPath] bias_dist]
}

# Write the header and ports
header
title "bias_dist, bias distributor: written by xschem/draw_bias_dist.tcl\nW, L and ng come from design/bias_dist.sizes.tcl, which gangmargin size writes" -320 -1020
port VDD -320 -800 2
port VSS -320 -300 2
port VREF -120 -560 2

# Heights of the upper row: supplies, PMOS, first and second NMOS
set vdd -800
set vss -300
set top -700
set middle -560
set bottom -420

# Draw the amplifier, CD, and the follower over RSET with the mirror's input
proc drawAmplifier {} {
    global vdd vss top middle bottom
    # OTA
    title "VREF across RSET: OTA and follower" -200 -900
    mos pmos ML1 0 $top 1 {4.5u 5u 1}
    mos pmos ML2 280 $top 0 {4.5u 5u 1}
    mos nmos MI1 0 $middle 0 {10u 4u 2}
    mos nmos MI2 280 $middle 1 {10u 4u 2}
    mos nmos MT 0 $bottom 0 {35u 2u 7}
    tie pmos 0 $top
    tie pmos 280 $top
    tie nmos 0 $bottom
    wire VDD 0 -730 0 $vdd
    wire VDD 280 -730 280 $vdd
    wire OD 0 -670 0 -630 0 -590
    wire OD 40 $top 80 $top 240 $top
    wire OD 80 $top 80 -630 0 -630
    wire OUT 280 -670 280 -630 280 -590
    wire VREF -120 $middle -40 $middle
    wire TAIL 0 -530 0 -480 0 -450
    wire TAIL 0 -480 280 -480 280 -530
    wire VSS 0 -390 0 $vss
    wire NG -80 $bottom -40 $bottom
    label NG -80 $bottom 0
    name OD 80 -630
    name TAIL 280 -480

    # Tie the input pair's bulks to VSS across the tail
    wire VSS 0 $middle 140 $middle
    wire VSS 280 $middle 140 $middle
    wire VSS 140 $middle 140 $vss

    # Compensation
    lassign [sized CD {20u 20u}] w l
    emit "C {sg13g2_pr/cap_cmim.sym} 460 $bottom 0 0 {name=CD model=cap_cmim w=$w l=$l m=1 spiceprefix=X}"
    wire OUT 280 -630 460 -630 560 -630 560 $middle 600 $middle
    wire OUT 460 -630 460 -450
    wire VSS 460 -390 460 $vss
    name OUT 460 -630

    # Follower, RSET and the mirror's input
    mos pmos MPD 640 $top 1 {18u 10u 4}
    mos nmos MF 640 $middle 0 {10u 2u 2}
    emit "C {rset_array.sym} 640 $bottom 0 0 {name=XRSET}"
    tie pmos 640 $top
    wire VDD 640 -730 640 $vdd
    wire PD 640 -670 640 -640 640 -590
    wire PD 680 $top 700 $top 720 $top
    wire PD 700 $top 700 -640 640 -640
    label PD 720 $top 2
    wire VS 640 -530 640 -500 640 -480
    wire VS 320 $middle 340 $middle 340 -500 640 -500
    name VS 640 -500
    wire VSS 640 -360 640 $vss
    wire VSS 640 $middle 760 $middle 760 $vss
}

# Draw the PMOS mirror and the wide-swing reference with its cascode bias
proc drawReference {} {
    global vdd vss top middle bottom
    # PMOS mirror and wide-swing reference
    title "PMOS mirror and wide-swing reference" 880 -900
    mos pmos MPR 1060 $top 1 {18u 10u 4}
    mos pmos MPB 1320 $top 0 {7.2u 10u 2}
    mos nmos MRC 1060 $middle 1 {17u 1u 4}
    mos nmos MR 1060 $bottom 0 {35u 2u 7}
    mos nmos MCB 1320 $middle 0 {3u 10u 1}
    foreach x {1060 1320} {
        tie pmos $x $top
        wire VDD $x -730 $x $vdd
    }
    tie nmos 1060 $bottom
    tie nmos 1320 $middle
    wire PD 1100 $top 1190 $top 1280 $top
    wire PD 1190 $top 1190 -660
    label PD 1190 -660 0
    wire NG 1060 -670 1060 -630 1060 -590
    wire NG 1060 -630 920 -630 920 $bottom 1020 $bottom
    wire NG 920 -630 880 -630
    label NG 880 -630 0
    wire NR 1060 -530 1060 -490 1060 -450
    name NR 1060 -490
    wire VSS 1060 -390 1060 $vss
    wire VSS 1060 $middle 950 $middle 950 $vss
    wire VCN 1320 -670 1320 -640 1320 -610 1320 -590
    wire VCN 1100 $middle 1260 $middle 1280 $middle
    wire VCN 1260 $middle 1260 -610 1320 -610
    wire VCN 1320 -640 1420 -640
    label VCN 1420 -640 2
    wire VSS 1320 -530 1320 $vss
}

# Draw the start-up
proc drawStartup {} {
    global vdd vss top middle bottom
    # Start-up
    title "Start-up" 1540 -900
    mos pmos MSP 1620 $top 0 {1u 5u 1}
    mos nmos MSN 1620 $middle 0 {0.3u 20u 1}
    mos pmos MSK 1880 $top 0 {1u 4u 1}
    foreach x {1620 1880} {
        tie pmos $x $top
        wire VDD $x -730 $x $vdd
    }
    tie nmos 1620 $middle
    wire PD 1580 $top 1540 $top
    label PD 1540 $top 0
    wire VREF 1580 $middle 1540 $middle
    label VREF 1540 $middle 0
    wire SU 1620 -670 1620 -630 1620 -590
    wire SU 1620 -630 1820 -630 1820 $top 1840 $top
    name SU 1820 -630
    wire NG 1880 -670 1880 -630
    label NG 1880 -630 2
    wire VSS 1620 -530 1620 $vss
}

# Draw the outputs and the buses that feed them
proc drawOutputs {} {
    global vdd vss top middle bottom
    # Outputs, each column a cascoded NMOS sink on the NG and VCN buses
    title "Outputs, 10 uA each" -200 -220
    set vssTaps {-320 1940}
    set ngTaps {-20}
    set vcnTaps {-20}
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {140 + 240 * $k}]
        mos nmos MOC$k $x 40 0 {34u 1u 8}
        mos nmos MO$k $x 180 0 {70u 2u 14}
        tie nmos $x 180
        wire IOUT$k $x 10 $x -40
        port IOUT$k $x -40 0
        wire NO$k $x 70 $x 110 $x 150
        name NO$k $x 110
        wire VSS $x 210 $x 280
        wire VSS $x 40 [expr {$x + 120}] 40 [expr {$x + 120}] 280
        wire VCN [expr {$x - 60}] -80 [expr {$x - 60}] 40 [expr {$x - 40}] 40
        wire NG [expr {$x - 80}] -120 [expr {$x - 80}] 180 [expr {$x - 40}] 180
        lappend vssTaps $x [expr {$x + 120}]
        lappend vcnTaps [expr {$x - 60}]
        lappend ngTaps [expr {$x - 80}]
    }
    label NG -20 -120 0
    label VCN -20 -80 0
    rail NG -120 $ngTaps
    rail VCN -80 $vcnTaps
    rail VSS 280 $vssTaps
    wire VSS -320 $vss -320 280
}

# Draw the sections
drawAmplifier
drawReference
drawStartup

# Supplies of the upper row
rail VDD $vdd {-320 0 280 640 1060 1320 1620 1880}
rail VSS $vss {-320 0 140 460 640 760 950 1060 1320 1620}

drawOutputs

# Write the file
writeSchematic $path
