#!/bin/sh
# Netlist one xschem schematic
set -eu
if [ $# -ne 2 ]; then
    echo "usage: netlist.sh SCHEMATIC FOLDER" >&2
    exit 2
fi
schematic=$(readlink -f "$1")
folder=$(readlink -f "$2")
root=$(cd "$(dirname "$0")/.." && pwd)
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2

# Give xschem a home of its own, because it exits with no netlist where HOME has no .xschem folder
home=$root/build/home
mkdir -p "$folder" "$home/.xschem"

# Point xschem at the schematic's own folder, then the project's symbols, because it does not
# search the folder of the schematic; a sized copy elsewhere then netlists its own sub-cells
export XSCHEM_USER_LIBRARY_PATH=$(dirname "$schematic"):$root/xschem

# Keep the undo buffer in memory, because runs that start together can otherwise write no netlist
cd "$folder"
HOME=$home PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile "$kit/libs.tech/xschem/xschemrc" -o "$folder" \
    --tcl 'set undo_type memory; set top_is_subckt 1' "$schematic"

netlist=$folder/$(basename "$schematic" .sch).spice
if [ ! -s "$netlist" ]; then
    echo "netlist.sh: xschem wrote no netlist for $1" >&2
    exit 1
fi
echo "netlist.sh: wrote $netlist"
