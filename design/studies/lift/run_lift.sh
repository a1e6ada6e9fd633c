#!/bin/sh
# Lift mismatch study runner

set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
build=$root/build/studies/lift

# Set the kit here, because a shell left on another PDK would copy that kit's .spiceinit.
export PDK_ROOT=/opt/pdk
export PDK=ihp-sg13g2
spiceinit=$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit

# run each deck in its own folder
for variant in separate common; do
    run=$build/$variant
    deck=${variant}_lift.sp
    echo "lift: running $deck in $run"
    mkdir -p "$run"
    cp "$spiceinit" "$run/.spiceinit"
    cp "$here/$deck" "$run/$deck"
    (cd "$run" && ngspice -b "$deck" > ngspice.out 2>&1) || {
        echo "lift: ngspice failed, see $run/ngspice.out"
        exit 1
    }
    grep "^$variant " "$run/ngspice.out" > "$run/figures.txt" || true
    echo "lift: $(wc -l < "$run/figures.txt") figures from $deck"
done

# check that every loop found the 5 uA state and every sweep ended
# A run that lands in the zero-current state still exits 0, so the currents are checked here.
status=0
for variant in separate common; do
    awk -v variant="$variant" '
        $2 ~ /^iref/ { seen++; if ($3 < 3 || $3 > 8) { print "lift: " variant " " $2 " = " $3 " uA is off the 5 uA state"; bad = 1 } }
        $2 == "temp_end_m40" && $3 != -40 { print "lift: " variant " cold sweep stopped at " $3 " C"; bad = 1 }
        $2 == "temp_end_125" && $3 != 125 { print "lift: " variant " hot sweep stopped at " $3 " C"; bad = 1 }
        END { if (seen != 3) { print "lift: " variant " has " seen + 0 " of 3 current figures"; bad = 1 } exit bad }
    ' "$build/$variant/figures.txt" || status=1
done
[ "$status" -eq 0 ] || exit 1
echo "lift: every run is on the 5 uA state"

# print the figures beside the hand numbers
cat "$build/separate/figures.txt" "$build/common/figures.txt" | awk '
    { value[$1, $2] = $3; high[$1, $2] = $5 }
    function cell(x) { return x == "" ? "-" : sprintf("%.4f", x) }
    function row(label, a, b, hand) { printf "%-28s %10s %10s %12s\n", label, cell(a), cell(b), hand }
    function both(label, figure, hand) { row(label, value["separate", figure], value["common", figure], hand) }
    function ratio(label, simulated, hand) { printf "%-28s %10.3f %10.2f %10.2f\n", label, simulated, hand, simulated / hand }
    END {
        sd = value["separate", "dvref_dd"]; cd = value["common", "dvref_dd"]; sr = value["separate", "dvref_drr"]
        printf "\n%-28s %10s %10s %12s\n", "figure", "separate", "common", "hand"
        both("VREF at d = 0 (V)", "vref_d0", "1.2")
        both("VREF at d = -1 % (V)", "vref_d", "")
        row("VREF at d = +1 % (V)", high["separate", "vref_d"], high["common", "vref_d"], "")
        row("VREF at RCB -1 % (V)", value["separate", "vref_rcb"], "", "")
        row("VREF at RCB +1 % (V)", high["separate", "vref_rcb"], "", "")
        both("I at 27 C (uA)", "iref_ua", "5")
        both("lift at -40 C (V)", "lift_m40", "")
        both("lift at 27 C (V)", "lift_27", "0.35")
        both("lift at 125 C (V)", "lift_125", "")
        both("input CM at -40 C (V)", "cm_m40", "")
        both("input CM at 27 C (V)", "cm_27", "VBE + 0.35")
        both("input CM at 125 C (V)", "cm_125", "")
        both("I at -40 C (uA)", "iref_m40_ua", "")
        both("I at 125 C (uA)", "iref_125_ua", "")
        both("VREF at -40 C (V)", "vref_m40", "")
        both("VREF at 125 C (V)", "vref_125", "")
        both("dVREF/dd (V)", "dvref_dd", "2.8 / 0.56")
        both("dVREF/d(dR/R) (V)", "dvref_drr", "2.45")
        printf "\n%-28s %10s %10s %10s\n", "slope against the case", "simulated", "hand", "ratio"
        ratio("separate, dVREF/dd (V)", sd, 2.8)
        ratio("separate, -dVREF/d(dR/R) (V)", -sr, 2.45)
        ratio("common, dVREF/dd (V)", cd, 0.56)
        ratio("separate over common, d", sd / cd, 2.8 / 0.56)
    }
'
