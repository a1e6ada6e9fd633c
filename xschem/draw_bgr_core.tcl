# bgr_core schematic writer

# Write bgr_core.sch beside this script, with the sizes of design/sizes.tcl
set folder [file dirname [file normalize [info script]]]
set path [file join $folder bgr_core.sch]
source [file join $folder drawing.tcl]
set sizesPath [file join [file dirname $folder] design sizes.tcl]
set sizes [::gangmargin::needDict [::gangmargin::readDictFile $sizesPath] $sizesPath bgr_core]

# Heights of the supplies and of the rows
set vdd -900
set vss 0
set mirror -800
set cascode -660
set pbBus -735
set pcBus -600
set exits -560
set upper -360
set lower -120

header
title "bgr_core, bandgap core: written by xschem/draw_bgr_core.tcl\nW, L and ng come from design/sizes.tcl, which gangmargin size writes" -240 -1120
port VDD -240 $vdd 2
port VSS -240 $vss 2

# Draw the mirror row, the cascodes and the three branches through the arrays
proc drawBranches {} {
    global vdd vss mirror cascode pbBus pcBus exits
    title "Mirror row, cascodes and the three branches" -160 -1000

    # Mirror row and cascodes
    foreach {x device cascodeDevice node} {0 M1 M1C N1 240 M2 M2C N2 480 M3 M3C N3 720 M12 {} NB} {
        mos pmos $device $x $mirror 0
        tie pmos $x $mirror
        wire VDD $x [expr {$mirror - 30}] $x $vdd
        wire PB [expr {$x - 40}] $mirror [expr {$x - 40}] $pbBus
        if {$cascodeDevice eq ""} {
            continue
        }
        mos pmos $cascodeDevice $x $cascode 0
        wire $node $x [expr {$mirror + 30}] $x [expr {$cascode - 30}]
        name $node $x [expr {$cascode - 40}]
        bulkAside VDD $x $cascode 1 -705 [expr {$x + 120}] $vdd
        wire PC [expr {$x - 40}] $cascode [expr {$x - 40}] $pcBus
    }
    rail PB $pbBus {-160 -40 200 440 680}
    label PB -160 $pbBus 0
    rail PC $pcBus {-160 -40 200 440}
    label PC -160 $pcBus 0
    wire NB 720 [expr {$mirror + 30}] 720 -700 800 -700
    label NB 800 -700 2

    # Branch A to Q1, branch B through R1 to Q2, and the output through R2 to Q3
    wire A 0 [expr {$cascode + 30}] 0 $exits 0 -240
    wire A 0 $exits -80 $exits
    label A -80 $exits 0
    wire B 240 [expr {$cascode + 30}] 240 $exits 240 -520
    wire B 240 $exits 320 $exits
    label B 320 $exits 2
    wire VREF 480 [expr {$cascode + 30}] 480 $exits 480 -520
    wire VREF 480 $exits 600 $exits
    port VREF 600 $exits 0
    emit "C {res_array.sym} 360 -420 0 0 {name=x2}"
    emit "C {hbt_array.sym} 240 -140 0 0 {name=x1}"
    wire E12 120 -320 120 -240
    name E12 120 -280
    wire D2 240 -320 240 -240
    name D2 240 -280
    wire C3 480 -320 480 -240
    name C3 480 -280

    # Q3's base, and the ground returns of both arrays
    wire B3 560 -380 610 -380 610 -160 560 -160
    name B3 610 -270
    wire VSS 560 -460 660 -460 660 $vss
    wire VSS 480 -40 480 $vss
}

# Draw the cascode bias, the amplifier with its tail, and CC
proc drawAmplifier {} {
    global vdd vss mirror upper lower
    title "Amplifier, tail and bias, and CC" 860 -1000

    # Cascode bias: M14 as a diode over M15
    mos pmos M14 960 $mirror 0
    tie pmos 960 $mirror
    wire VDD 960 [expr {$mirror - 30}] 960 $vdd
    wire PC 920 $mirror 920 -740 960 -740
    mos nmos M15 960 $upper 1
    tie nmos 960 $upper
    wire PC 960 [expr {$mirror + 30}] 960 -600 960 [expr {$upper - 30}]
    wire PC 960 -600 880 -600
    label PC 880 -600 0
    wire VSS 960 [expr {$upper + 30}] 960 $vss

    # Tail bias M13 and the NB line to M15 and M4
    mos nmos M13 1200 $lower 0
    tie nmos 1200 $lower
    wire NB 1160 $lower 1160 -190
    wire NB 1000 $upper 1040 $upper 1040 -190 1520 -190 1520 $lower
    wire NB 1200 [expr {$lower - 30}] 1200 -190 1200 -260 1120 -260
    label NB 1120 -260 0
    wire VSS 1200 [expr {$lower + 30}] 1200 $vss

    # Loads M7 and M8
    foreach {x device} {1440 M7 1680 M8} {
        mos pmos $device $x $mirror 0
        tie pmos $x $mirror
        wire VDD $x [expr {$mirror - 30}] $x $vdd
    }
    wire PL 1400 $mirror 1400 -740 1440 -740
    wire PL 1640 $mirror 1640 -740 1440 -740
    name PL 1440 -700

    # Input pair M6 and M5 on the tail M4, gates inward
    mos nmos M6 1440 $upper 1
    mos nmos M5 1680 $upper 0
    wire PL 1440 [expr {$mirror + 30}] 1440 [expr {$upper - 30}]
    wire PB 1680 [expr {$mirror + 30}] 1680 [expr {$upper - 30}]
    wire B 1480 $upper 1520 $upper
    label B 1520 $upper 2
    wire A 1640 $upper 1600 $upper
    label A 1600 $upper 0
    bulkAside VSS 1440 $upper -1 -290 1320 $vss
    bulkAside VSS 1680 $upper 1 -290 1800 $vss
    wire TAIL 1440 [expr {$upper + 30}] 1440 -250 1680 -250 1680 [expr {$upper + 30}]
    name TAIL 1620 -250
    mos nmos M4 1560 $lower 0
    tie nmos 1560 $lower
    wire TAIL 1560 -250 1560 [expr {$lower - 30}]
    wire VSS 1560 [expr {$lower + 30}] 1560 $vss

    # CC from PB to VDD
    lassign [sized CC] w l
    emit "C {sg13g2_pr/cap_cmim.sym} 1900 -660 2 0 {name=CC model=cap_cmim w=$w l=$l m=1 spiceprefix=X}"
    wire VDD 1900 -690 1900 $vdd
    wire PB 1680 -600 1900 -600 1900 -630
    wire PB 1900 -600 1980 -600
    label PB 1980 -600 2
}

# Draw the start-up: the M11 and M10 inverter on VREF, and M9 pulling PB down
proc drawStartup {} {
    global vdd vss mirror upper
    title "Start-up" 2340 -1000
    mos pmos M11 2480 $mirror 0
    tie pmos 2480 $mirror
    wire VDD 2480 [expr {$mirror - 30}] 2480 $vdd
    mos nmos M10 2480 $upper 0
    tie nmos 2480 $upper
    wire VSS 2480 [expr {$upper + 30}] 2480 $vss
    wire VREF 2440 $mirror 2400 $mirror 2400 $upper 2440 $upper
    wire VREF 2400 -580 2360 -580
    label VREF 2360 -580 0
    wire SU 2480 [expr {$mirror + 30}] 2480 -580 2480 [expr {$upper - 30}]
    wire SU 2480 -580 2680 -580 2680 $upper 2700 $upper
    name SU 2680 -480
    mos nmos M9 2740 $upper 0
    tie nmos 2740 $upper
    wire VSS 2740 [expr {$upper + 30}] 2740 $vss
    wire PB 2740 [expr {$upper - 30}] 2740 -460 2820 -460
    label PB 2820 -460 2
}

drawBranches
drawAmplifier
drawStartup

# Supplies
rail VDD $vdd {-240 0 120 240 360 480 600 720 960 1440 1680 1900 2480}
rail VSS $vss {-240 480 660 960 1200 1320 1560 1800 2480 2740}

writeSchematic $path
