#!/usr/bin/env bash
set -euo pipefail

if { [ $# -ne 1 ] && [ $# -ne 3 ]; } || [ -z "$1" ]; then
    echo "usage: scripts/netlist.sh CELL [SCHEMATIC_FOLDER NETLIST_FOLDER]" >&2
    exit 2
fi
cell=$1
source_folder=${2:-xschem}
target_folder=${3:-build/netlist}
cd "$(dirname "$0")/.."

fail() {
    echo "netlist.sh: $cell: $*" >&2
    exit 1
}

schematic=$source_folder/$cell.sch
symbol=$source_folder/$cell.sym
target=$target_folder/$cell.spice
[ -f "$schematic" ] || fail "no schematic $schematic"
[ -f "$symbol" ] || fail "no symbol $symbol, which sets the port order"
command -v xschem >/dev/null || fail "xschem is not installed"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
rcfile=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
[ -f "$rcfile" ] || fail "no xschemrc in \$PDK_ROOT/sky130A/libs.tech/xschem"

# xschem in batch stops without its folder in HOME.
if [ -z "${HOME:-}" ]; then
    export HOME=$PWD/build/home
fi
mkdir -p "$HOME/.xschem" "$target_folder"

# EXPORT
# Each export works in its own folder and drops the bespice listener of the kit's xschemrc, whose
# fixed TCP port would clash between exports started at once. The library's own symbols (imvt_fet
# and the cells) are found through xschem/, and imvt_fet names its kit device through the
# template's imvt::drawn_type.
work=$(mktemp -d "$target_folder/.$cell.XXXXXX")
trap 'rm -rf "$work"' EXIT
status=0
xschem -n -s -q -x -r --rcfile "$rcfile" \
    --tcl "source {$PWD/tech/template.tcl}; set undo_type memory; set top_is_subckt 1; set bespice_listen_port {}; append XSCHEM_LIBRARY_PATH {:$PWD/xschem}" \
    -o "$work" -N "$cell.spice" "$schematic" </dev/null >"$work/xschem.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    grep -E '^(Error|Warning)' "$work/xschem.log" >&2 || tail -n 5 "$work/xschem.log" >&2
    fail "xschem failed with status $status on $schematic"
fi
netlist=$work/$cell.spice
[ -s "$netlist" ] || fail "xschem wrote no netlist for $schematic"

# xschem leaves out an instance whose symbol it cannot find and still exits with 0.
if grep -E '^(Error|Warning)|not found' "$work/xschem.log" >&2 || grep -q 'IS MISSING' "$netlist"; then
    grep 'IS MISSING' "$netlist" >&2 || true
    fail "xschem reported problems in $schematic"
fi

# CHECKS
ports=$(sed -n 's/^B 5 .*{name=\([^ }]*\).*/\1/p' "$symbol" | tr '\n' ' ')
subckt=$(grep -E "^\.subckt $cell( |\$)" "$netlist" || true)
[ -n "$subckt" ] || fail "the netlist has no .subckt $cell"
[ "$(echo "$subckt" | wc -l)" -eq 1 ] || fail "the netlist has more than one .subckt $cell"
expected=".subckt $cell ${ports% }"
[ "$subckt" = "$expected" ] || fail "ports are '${subckt#.subckt $cell}', the symbol gives '${ports% }'"
grep -q '^\.ends' "$netlist" || fail "the netlist has no .ends"

# The first line names the schematic by its path on this machine.
sed -i "1s|^\*\* sch_path: .*|** sch_path: $schematic|" "$netlist"
mv -f "$netlist" "$target"
