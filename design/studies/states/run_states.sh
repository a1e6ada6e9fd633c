#!/bin/sh
# Core states study runner

set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
build=$root/build/studies/states
netlist=$root/build/netlist/bgr_core.spice

# Set the kit here, because a shell left on another PDK would copy that kit's .spiceinit.
export PDK_ROOT=/opt/pdk
export PDK=ihp-sg13g2
spiceinit=$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit

started=$(date +%s)

# build the drawn core
make -C "$root" build/netlist/bgr_core.spice
rm -rf "$build"
mkdir -p "$build"

# copy the drawn core
echo "states: writing the core variants from $netlist"
cp "$netlist" "$build/drawn.spice"

# put the cascode M12C back between M12 and NB, drawn as M1C
cascode=$(awk '$1 == "XM1C" { for (i = 6; i <= NF; i++) if ($i ~ /^(w|l|ng)=/) printf " %s", $i }' "$netlist")
awk -v size="$cascode" '
    $1 == "XM12" { $2 = "N12"; print; print "XM12C NB PC N12 VDD sg13_hv_pmos" size " m=1"; next }
    { print }
' "$netlist" > "$build/cascode.spice"

# set the loads M7 and M8 to the current density of M1: half its width at its length, for half its current
load=$(awk '$1 == "XM1" {
    for (i = 6; i <= NF; i++) {
        if ($i ~ /^w=/) { width = substr($i, 3); sub(/u$/, "", width) }
        if ($i ~ /^l=/) length_ = $i
    }
    printf " w=%gu %s ng=1", width / 2, length_
}' "$netlist")
awk -v size="$load" '
    $1 == "XM7" || $1 == "XM8" {
        line = $1 " " $2 " " $3 " " $4 " " $5 " " $6 size
        for (i = 7; i <= NF; i++) if ($i !~ /^(w|l|ng)=/) line = line " " $i
        print line; next
    }
    { print }
' "$netlist" > "$build/equal.spice"

# check that each edit took
# A change to the drawn device lines would otherwise leave a variant equal to the drawn core.
for variant in cascode equal; do
    changed=$(diff "$netlist" "$build/$variant.spice" | grep -c '^>' || true)
    if [ "$changed" -ne 2 ]; then
        echo "states: the $variant edit changed $changed lines of $netlist instead of 2"
        exit 1
    fi
done

# write the model sections of one signoff corner
corner_lines() {
    case $1 in
        tt) set -- tt typ typ 3.3 27 ;;
        ss_cold) set -- ss wcs wcs 3.0 -40 ;;
        ss_hot) set -- ss wcs wcs 3.0 125 ;;
        ff_cold) set -- ff bcs bcs 3.6 -40 ;;
        ff_hot) set -- ff bcs bcs 3.6 125 ;;
        ss_hot_bcs) set -- ss bcs bcs 3.0 125 ;;
        *) echo "states: no signoff corner $1" >&2; return 1 ;;
    esac
    echo ".lib cornerMOShv.lib mos_$1"
    echo ".lib cornerHBT.lib hbt_$2"
    echo ".lib cornerRES.lib res_$3"
    echo ".lib cornerCAP.lib cap_$3"
    echo ".temp $5"
    echo ".param vdd=$4"
}

# set up one run folder, with any further lines for run.sp
prepare() {
    name=$1
    deck=$2
    variant=$3
    corner=$4
    shift 4
    run=$build/$name
    mkdir -p "$run"
    cp "$spiceinit" "$run/.spiceinit"
    cp "$here/$deck" "$run/$deck"
    cp "$build/$variant.spice" "$run/core.spice"
    {
        echo "* $variant core at $corner"
        corner_lines "$corner"
        for line in "$@"; do
            echo "$line"
        done
    } > "$run/run.sp"
    echo "$name $deck" >> "$build/runs.txt"
}

# shorten the maximum step of one power-up to 10 ns
# Keep the step a literal, because a parameter of the same value changed whether the ss_cold power-up aborts.
shorten_step() {
    deck=$build/$1/powerup.sp
    sed 's/^\.tran 10n 100u 0 50n$/.tran 10n 100u 0 10n/' "$deck" > "$deck.new"
    mv "$deck.new" "$deck"
    if ! grep -q '^\.tran 10n 100u 0 10n$' "$deck"; then
        echo "states: no 50 ns maximum step to shorten in $deck"
        exit 1
    fi
}

# list the power-ups under the plain solver and its two fallbacks
corners="tt ss_cold ss_hot ff_cold ff_hot ss_hot_bcs"
for variant in cascode drawn; do
    if [ "$variant" = cascode ]; then
        list=ff_cold
    else
        list=$corners
    fi
    for corner in $list; do
        prepare "powerup-$variant-$corner-default" powerup.sp "$variant" "$corner"
        prepare "powerup-$variant-$corner-gear" powerup.sp "$variant" "$corner" ".option method=gear"
        prepare "powerup-$variant-$corner-step10n" powerup.sp "$variant" "$corner"
        shorten_step "powerup-$variant-$corner-step10n"
    done
done

# list the kicks and the supply steps
for corner in $corners; do
    prepare "kick-drawn-$corner" kick.sp drawn "$corner"
    prepare "kick-equal-$corner" kick.sp equal "$corner"
done
for corner in ff_cold ff_hot; do
    prepare "step-equal-$corner-up" step.sp equal "$corner" ".param dvdd=0.05"
    prepare "step-equal-$corner-down" step.sp equal "$corner" ".param dvdd=-0.05"
done

# run every other deck of the list, one after the other
# ngspice exits with 1 when a transient aborts, so the exit code is kept and the stop is judged from the figures.
# Keep stderr in a file of its own, because its lines otherwise break into the figure lines.
lane() {
    awk -v lane="$1" 'NR % 2 == lane' "$build/runs.txt" | while read -r name deck; do
        run=$build/$name
        echo "states: running $name"
        begin=$(date +%s)
        if (cd "$run" && ngspice -b "$deck" > ngspice.out 2> ngspice.err); then
            code=0
        else
            code=$?
        fi
        sed -n 's/^figure //p' "$run/ngspice.out" > "$run/figures.txt"
        echo "states: $name done in $(($(date +%s) - begin)) s, ngspice exit $code"
    done
}

# run two lanes at a time
count=$(wc -l < "$build/runs.txt")
echo "states: $count runs, two at a time"
lane 0 &
lane 1 &
wait

# check that every run found its operating point and reached its stop time
status=0
stopped=""
ended=0
while read -r name deck; do
    run=$build/$name
    if ! grep -q '^t_end' "$run/figures.txt"; then
        echo "states: $name wrote no figures, see $run/ngspice.out"
        status=1
        continue
    fi
    if [ "$deck" != powerup.sp ] && ! grep -q '^vref_op [0-9.-]' "$run/figures.txt"; then
        echo "states: $name found no operating point, so its transient did not run"
        stopped="$stopped $name"
    elif awk '$1 == "t_stop" { stop = $2 } $1 == "t_end" { end = $2 } END { exit !(end >= stop * (1 - 1e-6)) }' "$run/figures.txt"; then
        ended=$((ended + 1))
    else
        where=$(awk '$1 == "t_end" { printf "%.3f us", $2 * 1e6 }' "$run/figures.txt")
        reason=$(grep -o 'Timestep too small.*trouble with [^:]*' "$run/ngspice.err" | head -n 1 || true)
        echo "states: $name stopped at $where: ${reason:-no reason in ngspice.err}"
        stopped="$stopped $name"
    fi
done < "$build/runs.txt"
[ "$status" -eq 0 ] || exit 1
if [ -z "$stopped" ]; then
    echo "states: every run reached its end"
else
    echo "states: $ended of $count runs reached their end, and these did not:$stopped"
fi

# check that each kick and step started from its operating point
moved=$(for run in "$build"/kick-* "$build"/step-*; do
    awk -v name="${run##*/}" '
        $1 == "vref_op" { op = $2 }
        $1 == "vref_start" { start = $2 }
        END { if (op != "" && start != "" && (start - op > 1e-4 || op - start > 1e-4)) print name }
    ' "$run/figures.txt"
done)
if [ -n "$moved" ]; then
    echo "states: these transients did not start from their operating point:" $moved
    exit 1
fi
echo "states: every kick and step with an operating point started from it"

# print the figures of every run
while read -r name deck; do
    sed "s/^/$name /" "$build/$name/figures.txt"
done < "$build/runs.txt" | awk '
    !($1 in seen) { seen[$1] = 1; order[++runs] = $1 }
    { value[$1, $2] = $3 }
    function volts(x) { if (x == "") return "-"; return (x < 0.01 && x > -0.01) ? sprintf("%.2e", x) : sprintf("%.4f", x) }
    function shown(run, figure) { return value[run, "t_end"] >= value[run, "t_stop"] * (1 - 1e-6) ? volts(value[run, figure]) : "-" }
    END {
        printf "\n%-34s %10s %9s %9s %9s %9s %9s %9s %9s\n", "run", "end (us)", "VREF op", "peak", "low", "VREF end", "PC end", "PB end", "NB end"
        for (i = 1; i <= runs; i++) {
            run = order[i]
            ended = value[run, "t_end"] >= value[run, "t_stop"] * (1 - 1e-6)
            reached = sprintf("%.3f", value[run, "t_end"] * 1e6) (ended ? "" : " stop")
            if (value[run, "t_end"] == "") reached = "no op"
            printf "%-34s %10s %9s %9s %9s %9s %9s %9s %9s\n", run, reached, volts(value[run, "vref_op"]), shown(run, "vref_peak"), \
                shown(run, "vref_low"), shown(run, "vref_end"), shown(run, "pc_end"), shown(run, "pb_end"), shown(run, "nb_end")
        }
        printf "\n%-34s %9s %9s %9s %9s %9s %10s %10s\n", "operating point", "VREF", "PL", "TAIL", "M1 (uA)", "M7 (uA)", "M5 margin", "M6 margin"
        for (i = 1; i <= runs; i++) {
            run = order[i]
            if (!((run, "m7_ua") in value)) continue
            if (value[run, "vref_op"] == "") { printf "%-34s %9s\n", run, "no operating point"; continue }
            printf "%-34s %9s %9s %9s %9.2f %9.2f %10.3f %10.3f\n", run, volts(value[run, "vref_op"]), volts(value[run, "pl_op"]), \
                volts(value[run, "tail_op"]), value[run, "m1_ua"], value[run, "m7_ua"], value[run, "m5_margin"], value[run, "m6_margin"]
        }
    }
'

echo "states: $count runs in $(($(date +%s) - started)) s"
