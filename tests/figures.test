# Bench figure readers
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach library {dictfile oppoint ekv tcfit figures} {
    source [file join $::root gangmargin lib $library.tcl]
}

set gangmargin [file join $root gangmargin bin gangmargin]

# One line of two columns as ngspice's wrdata writes it
proc wrdataLine {x y} {
    return [format "% .10e % .10e " $x $y]
}

# Folder of the tc bench's files for a curve, which is called with the temperature appended
proc tcFolder {name curve {reference 27.0}} {
    set folder [scratch figures-$name]
    set cold {}
    for {set temp 25} {$temp >= -40} {incr temp -5} {
        lappend cold [wrdataLine $temp [{*}$curve $temp]]
    }
    set hot {}
    for {set temp 30} {$temp <= 125} {incr temp 5} {
        lappend hot [wrdataLine $temp [{*}$curve $temp]]
    }
    writeText [file join $folder cold.txt] [join $cold \n]\n
    writeText [file join $folder hot.txt] [join $hot \n]\n
    writeText [file join $folder ref.txt] [wrdataLine $reference [{*}$curve $reference]]\n
    return $folder
}

# Straight line of 1.2 V at 27 C whose box TC is slope ppm/C
proc line {slope temp} {
    return [expr {1.2 * (1.0 + $slope * 1e-6 * ($temp - 27.0))}]
}

# Bent curve about 1.2 V at 27 C, falling with temperature for a sign of 1 and rising for -1
proc bent {sign temp} {
    set offset [expr {$temp - 27.0}]
    return [expr {1.2 + $sign * (-2e-5 * $offset + 1e-7 * $offset ** 2)}]
}

# Replace one line of a file, or delete it when no text is given
proc editLine {path index {text ""}} {
    set lines [split [string trimright [readText $path] \n] \n]
    if {$text eq ""} {
        set lines [lreplace $lines $index $index]
    } else {
        lset lines $index $text
    }
    writeText $path [join $lines \n]\n
}

proc tcFigure {folder} {
    format %.3f [dict get [::gangmargin::tcBenchFigures $folder] tc_ppm]
}

proc figureLine {output name} {
    regexp -line -- "^$name = .*\$" $output line
    return $line
}

# Folder of the startup bench's files: a ramp of 10 us and a stop at 110 us, sampled every 0.1 us.
# The curve is called with the time in us appended.
proc startupFolder {name final curve {stop 110.0}} {
    set folder [scratch figures-$name]
    writeText [file join $folder op.txt] [format "%g %g %g\n" $final 10e-6 110e-6]
    set lines {}
    for {set step 0} {$step <= round($stop * 10)} {incr step} {
        set time [expr {$step * 0.1}]
        lappend lines [wrdataLine [expr {$time * 1e-6}] [{*}$curve $time]]
    }
    writeText [file join $folder startup.txt] [join $lines \n]\n
    return $folder
}

# VREF that follows the ramp up to start at 10 us, then settles on target with tau in us
proc settling {start target tau time} {
    if {$time <= 10.0} {
        return [expr {$start * $time / 10.0}]
    }
    return [expr {$target + ($start - $target) * exp(-($time - 10.0) / $tau)}]
}

proc startupTime {folder} {
    return [expr {[::gangmargin::startupBenchTime $folder] * 1e6}]
}

# Sine on 1.18 V over an uneven time grid that starts 0.37 of a period in
proc sineWave {amplitude phase frequency periods} {
    set period [expr {1.0 / $frequency}]
    set end [expr {(0.37 + $periods) * $period}]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set time [expr {0.37 * $period}]
    set times {}
    set values {}
    for {set step 0} {$time <= $end} {incr step} {
        lappend times $time
        lappend values [expr {1.18 + $amplitude * sin($omega * $time + $phase)}]
        set time [expr {$time + $period / 60.0 * (1.0 + 0.6 * sin(1.7 * $step))}]
    }
    return [list $times $values]
}

puts "figures: tc bench"

test tc-bench-hand {box TC of a parabola worked out by hand, with VREF at 27 C from ref.txt} -body {
    # VREF = 1.19 - 1.5e-6 (T - 45)^2: most 1.19 at 45 C, least 1.19 - 1.5e-6 x 85^2 = 1.1791625 at -40 C,
    # VREF at 27 C = 1.19 - 1.5e-6 x 18^2 = 1.189514, so TC = 1e6 x 0.0108375 / (1.189514 x 165) = 55.217 ppm/C.
    # Interpolating between 25 and 30 C would give 1.189505 V instead.
    set folder [tcFolder tc-hand {apply {temp {expr {1.19 - 1.5e-6 * ($temp - 45.0) ** 2}}}}]
    set figures [::gangmargin::tcBenchFigures $folder]
    list [format %.3f [dict get $figures tc_ppm]] [format %.6f [dict get $figures vref27]] \
        [format %.7f [dict get $figures min]] [format %.7f [dict get $figures max]]
} -result {55.217 1.189514 1.1791625 1.1900000}

test tc-bench-inside {a true 39.996 ppm/C prints 40.00} -body {
    lassign [run tclsh $gangmargin figure tc -dir [tcFolder tc-inside {line 39.996}]] status output
    list $status [figureLine $output tc_ppm]
} -result {0 {tc_ppm = 40.00}}

test tc-bench-past {a true 40.004 ppm/C prints 40.01} -body {
    lassign [run tclsh $gangmargin figure tc -dir [tcFolder tc-past {line 40.004}]] status output
    list $status [figureLine $output tc_ppm]
} -result {0 {tc_ppm = 40.01}}

test tc-bench-order {highest cold and lowest hot give the same figure as the mirror curve} -body {
    # Offsets from 1.2 V are +1.7889 mV at -40 C and -0.9996 mV at 125 C, monotonic between,
    # so TC = 1e6 x 2.7885e-3 / (1.2 x 165) = 14.083 ppm/C either way up
    list [tcFigure [tcFolder tc-falling {bent 1}]] [tcFigure [tcFolder tc-rising {bent -1}]]
} -result {14.083 14.083}

test tc-bench-gap {a sweep with the 60 C point deleted from hot.txt fails} -body {
    set folder [tcFolder tc-gap {line 10}]
    editLine [file join $folder hot.txt] 6
    catch {::gangmargin::tcBenchFigures $folder} message
    set message
} -match glob -result {*steps from 55.0 to 65.0 C*}

test tc-bench-reference-temp {ref.txt at 30 C fails} -body {
    catch {::gangmargin::tcBenchFigures [tcFolder tc-ref30 {line 10} 30.0]} message
    set message
} -match glob -result {*ref.txt: the reference point is at 30.0 C, not 27.0 C*}

test tc-bench-no-reference {a missing ref.txt fails} -body {
    set folder [tcFolder tc-no-ref {line 10}]
    file delete [file join $folder ref.txt]
    catch {::gangmargin::tcBenchFigures $folder} message
    set message
} -match glob -result {*ref.txt: output missing*}

test tc-bench-no-cold {a missing cold.txt fails} -body {
    set folder [tcFolder tc-no-cold {line 10}]
    file delete [file join $folder cold.txt]
    catch {::gangmargin::tcBenchFigures $folder} message
    set message
} -match glob -result {*cold.txt: sweep output missing*}

test tc-bench-garbled {a nan in hot.txt fails} -body {
    set folder [tcFolder tc-garbled {line 10}]
    editLine [file join $folder hot.txt] 2 " 4.0000000000e+01  nan "
    catch {::gangmargin::tcBenchFigures $folder} message
    set message
} -match glob -result {*hot.txt: line 3 is not 2 numbers*}

puts "figures: startup bench"

# Each crossing below is interpolated between samples 0.1 us apart on an exponential with tau of at
# least 5 us. The chord's time error is at most h^2 / (8 tau) = 0.00025 us, so 0.001 us is allowed.

test startup-settle {settling from 0.6 V to 1.2 V with tau 5 us enters the band 19.560 us after the ramp} -body {
    # 0.6 exp(-x / 5 us) = 0.012 at x = 5 ln(50) = 19.5601 us
    set time [startupTime [startupFolder start-settle 1.2 {settling 0.6 1.2 5.0}]]
    expr {abs($time - 19.5601) < 0.001}
} -result 1

test startup-end-inside {VREF that ends 0.99 % under the .op value passes} -body {
    string is double -strict [startupTime [startupFolder start-end-inside 1.2 {settling 0.6 1.18812 5.0}]]
} -result 1

test startup-end-outside {VREF that ends 1.01 % under the .op value fails} -body {
    catch {startupTime [startupFolder start-end-outside 1.2 {settling 0.6 1.18788 5.0}]} message
    set message
} -match glob -result {*VREF ends at 1.18788 V, more than 1 % from the .op value of 1.20000 V*}

test startup-dead {VREF that stays near 0 V fails as a core that did not start} -body {
    catch {startupTime [startupFolder start-dead 1.2 {settling 0.02 0.02 5.0}]} message
    set message
} -match glob -result {*VREF ends at 0.0200 V, under 1.0 V, so the core did not start*}

test startup-wrong-level {VREF that settles on 1.1 V against an .op value of 1.2 V fails} -body {
    catch {startupTime [startupFolder start-wrong-level 1.2 {settling 0.6 1.1 5.0}]} message
    set message
} -match glob -result {*more than 1 % from the .op value*}

test startup-low-op {an .op value of 0.3 V fails} -body {
    catch {startupTime [startupFolder start-low-op 0.3 {settling 0.3 0.3 5.0}]} message
    set message
} -match glob -result {*the .op gives VREF = 0.3000 V, under 1.0 V*}

test startup-from-above {overshoot to 1.35 V that decays with tau 5 us enters the band after 12.629 us} -body {
    # 0.15 exp(-x / 5 us) = 0.012 at x = 5 ln(12.5) = 12.6286 us
    set time [startupTime [startupFolder start-above 1.2 {settling 1.35 1.2 5.0}]]
    expr {abs($time - 12.6286) < 0.001}
} -result 1

test startup-from-below {undershoot to 1.14 V that recovers with tau 8 us enters the band after 12.876 us} -body {
    # 0.06 exp(-x / 8 us) = 0.012 at x = 8 ln(5) = 12.8755 us
    set time [startupTime [startupFolder start-below 1.2 {settling 1.14 1.2 8.0}]]
    expr {abs($time - 12.8755) < 0.001}
} -result 1

test startup-reentry {VREF that enters the band, drops out at 50 us and recovers gives the last entry} -body {
    # The first entry is 19.56 us after the ramp. The drop to 1.0 V comes 40 us after the ramp and
    # recovers as 0.2 exp(-(x - 40 us) / 5 us), which reaches 0.012 at x = 40 + 5 ln(16.667) = 54.0671 us.
    set curve {apply {time {
        if {$time < 50.0} {
            return [settling 0.6 1.2 5.0 $time]
        }
        return [expr {1.2 - 0.2 * exp(-($time - 50.0) / 5.0)}]
    }}}
    set time [startupTime [startupFolder start-reentry 1.2 $curve]]
    expr {abs($time - 54.0671) < 0.001}
} -result 1

test startup-early {VREF settled within the ramp gives 0} -body {
    startupTime [startupFolder start-early 1.2 {apply {time {expr {1.2 * min(1.0, $time / 5.0)}}}}]
} -result 0.0

test startup-short {a transient that ends at 80 us, short of its 110 us stop, fails} -body {
    catch {startupTime [startupFolder start-short 1.2 {settling 0.6 1.2 5.0} 80.0]} message
    set message
} -match glob -result {*the transient ends at 8e-05 s, not at its stop time of 0.00011 s*}

test startup-garbled {a nan in startup.txt fails} -body {
    set folder [startupFolder start-garbled 1.2 {settling 0.6 1.2 5.0}]
    editLine [file join $folder startup.txt] 300 " 3.0000000000e-05  nan "
    catch {startupTime $folder} message
    set message
} -match glob -result {*startup.txt: line 301 is not 2 numbers*}

test startup-time-falls {a time that runs back in startup.txt fails} -body {
    set folder [startupFolder start-time-falls 1.2 {settling 0.6 1.2 5.0}]
    editLine [file join $folder startup.txt] 300 " 2.9000000000e-05  1.1 "
    catch {startupTime $folder} message
    set message
} -match glob -result {*transient's scale falls from 2.99e-5 to 2.9e-5}

test startup-no-op {a missing op.txt fails} -body {
    set folder [startupFolder start-no-op 1.2 {settling 0.6 1.2 5.0}]
    file delete [file join $folder op.txt]
    catch {startupTime $folder} message
    set message
} -match glob -result {*op.txt: output missing*}

test startup-command {the command prints the settling time rounded up to 0.001 us} -body {
    # 19.5601 us from below, and the chord on a concave rise can only cross late, so never above 19.561
    lassign [run tclsh $gangmargin figure startup -dir [startupFolder start-command 1.2 {settling 0.6 1.2 5.0}]] status output
    list $status [figureLine $output t_start_us]
} -result {0 {t_start_us = 19.561}}

test startup-command-dead {the command exits 1 on a dead core} -body {
    lassign [run tclsh $gangmargin figure startup -dir [startupFolder start-command-dead 1.2 {settling 0.02 0.02 5.0}]] status output
    list $status [string match {*startup: *did not start*} $output] [string match *t_start_us* $output]
} -result {1 1 0}

puts "figures: sine amplitude"

test sine-amplitude {2 mV on 1.18 V over 5 periods, in sine and cosine phase, reads within 1 %} -body {
    set found {}
    foreach phase [list 0.0 [expr {acos(0.0)}]] {
        lassign [sineWave 2e-3 $phase 10e3 6.4] times values
        lappend found [expr {abs([::gangmargin::sineAmplitude $times $values 10e3 5] / 2e-3 - 1.0) < 0.01}]
    }
    set found
} -result {1 1}

test sine-short {a waveform of 3.5 periods fails when 5 are asked for} -body {
    lassign [sineWave 2e-3 0.0 10e3 3.5] times values
    catch {::gangmargin::sineAmplitude $times $values 10e3 5} message
    set message
} -match glob -result {*less than 5 periods*}

test sine-garbled {a nan in the waveform fails} -body {
    lassign [sineWave 2e-3 0.0 10e3 6.4] times values
    lset values 100 nan
    catch {::gangmargin::sineAmplitude $times $values 10e3 5} message
    set message
} -match glob -result {*holds 'nan', which is not a number*}

test sine-time-falls {a waveform whose time runs back fails} -body {
    lassign [sineWave 2e-3 0.0 10e3 6.4] times values
    lset times 100 [lindex $times 98]
    catch {::gangmargin::sineAmplitude $times $values 10e3 5} message
    set message
} -match glob -result {*waveform's scale falls from*}

puts "figures: command line"

test figure-no-bench {figure without a bench prints the usage} -body {
    lassign [run tclsh $gangmargin figure] status output
    list $status [string match {*usage: gangmargin*} $output]
} -result {2 1}

test figure-unknown-bench {figure with an unknown bench prints the usage} -body {
    lassign [run tclsh $gangmargin figure psrr -dir [scratch figures-unknown]] status output
    list $status [string match {*usage: gangmargin*} $output]
} -result {2 1}

test figure-no-dir {figure tc with neither -dir nor SIGNOFF_DIR fails} -body {
    lassign [run env -u SIGNOFF_DIR tclsh $gangmargin figure tc] status output
    list $status [string match {*give -dir*SIGNOFF_DIR*} $output]
} -result {1 1}

test figure-signoff-dir {figure tc reads SIGNOFF_DIR when no -dir is given} -body {
    set folder [tcFolder tc-signoff-dir {line 19.5}]
    lassign [run env SIGNOFF_DIR=$folder tclsh $gangmargin figure tc] status output
    list $status [figureLine $output tc_ppm]
} -result {0 {tc_ppm = 19.50}}

puts "figures: rounding up"

test ceiling-exact {40.0 gives 40.00} -body {
    ::gangmargin::ceilingFigure 40.0
} -result 40.00

test ceiling-past {40.001 gives 40.01} -body {
    ::gangmargin::ceilingFigure 40.001
} -result 40.01

cleanupTests
