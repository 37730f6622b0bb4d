#!/usr/bin/env bash
# Netlist xschem/CELL.sch as a .subckt CELL in FOLDER/CELL.spice (FOLDER is netlist/ unless given).
set -euo pipefail

if [ $# -lt 1 ] || [ $# -gt 2 ] || [ -z "$1" ]; then
    echo "usage: xschem/netlist.sh CELL [FOLDER]" >&2
    exit 2
fi
cell=$1
folder=${2:-netlist}

root=$(cd "$(dirname "$0")/.." && pwd -P)
cd "$root"

schematic=xschem/$cell.sch
work=build/xschem/$cell
log=$work/xschem.log
raw=$work/$cell.spice
target=$folder/$cell.spice

fail() {
    echo "netlist.sh: $cell: $*" >&2
    exit 1
}

[ -f "$schematic" ] || fail "no $schematic"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

# xschem will not start without a user folder
mkdir -p "$HOME/.xschem"

rm -rf "$work"
mkdir -p "$work" "$folder"

# -r keeps stdout and stderr open, so errors reach the log
status=0
xschem -q -x -r -n -s \
    --rcfile xschem/xschemrc \
    --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 0' \
    -o "$work" -N "$cell.spice" \
    "$schematic" </dev/null >"$log" 2>&1 || status=$?

[ "$status" -eq 0 ] || { cat "$log" >&2; fail "xschem exited with $status"; }

# xschem exits 0 on a missing symbol or a broken rc file, so read its log too
if grep -Eiq 'error|not found|unable to|can ?not|missing' "$log"; then
    cat "$log" >&2
    fail "xschem reported a problem (log in $log)"
fi

[ -s "$raw" ] || fail "xschem wrote no netlist"

[ "$(head -n 1 "$raw")" = "** sch_path: $root/$schematic" ] \
    || fail "first line of the netlist is not xschem's sch_path for $schematic"

grep -Eq "^\.subckt $cell( |\$)" "$raw" || fail "no .subckt $cell line"

if grep -Ei 'missing' "$raw" >&2; then
    fail "the netlist has missing parts"
fi

grep -Evq '^[[:space:]]*([*.+]|$)' "$raw" || fail "the netlist has no instance"

# ngspice can drop m= on a subcircuit without a word
if grep -Evi '^[[:space:]]*(\*|$)' "$raw" | grep -Ei '(^|[[:space:]])m[[:space:]]*=' >&2; then
    fail "m= on an instance line"
fi

{
    echo "* $cell, written by xschem from $schematic"
    tail -n +2 "$raw"
} >"$target.tmp"
mv "$target.tmp" "$target"
echo "$target"
