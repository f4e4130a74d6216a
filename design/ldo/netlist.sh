#!/usr/bin/env bash
# ============================================================================
# netlist.sh  SPICE subcircuit netlist of an LDO cell
# ============================================================================
set -euo pipefail

usage="usage: design/ldo/netlist.sh CELL OUTDIR"
[ $# -eq 2 ] || { echo "$usage" >&2; exit 2; }
cell=$1
outdir=$2
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
schematic=$here/$cell.sch

# Inputs and tools
[ -f "$schematic" ] || { echo "netlist.sh: schematic $cell.sch not found in design/ldo" >&2; exit 1; }
command -v xschem >/dev/null 2>&1 || { echo "netlist.sh: xschem not found on PATH" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "netlist.sh: PDK_ROOT is not set" >&2; exit 1; }
rcfile=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
[ -f "$rcfile" ] || { echo "netlist.sh: kit xschemrc missing at \$PDK_ROOT/ihp-sg13g2/libs.tech/xschem" >&2; exit 1; }

# Environment
# The kit xschemrc takes the process from PDK, so a value left over from another kit breaks it.
export PDK=ihp-sg13g2
mkdir -p "$HOME/.xschem" "$outdir"
outdir=$(cd "$outdir" && pwd)
netlist=$outdir/$cell.spice
rm -f "$netlist"

# xschem writes into a scratch folder, and the netlist is moved into place
# only once every check has passed, so a failed run leaves no netlist behind.
scratch=$(mktemp -d "$outdir/.$cell.XXXXXX")
trap 'rm -rf "$scratch"' EXIT
log=$scratch/xschem.log
written=$scratch/$cell.spice

# Netlist
# top_is_subckt wraps the top level in .subckt without the M-prefixed lvs_format device lines.
# Symbols of the cells are found next to their schematics, so xschem runs there.
status=0
cd "$here"
xschem -n -s -q -x -r \
    --rcfile "$rcfile" \
    --tcl 'set undo_type memory; set top_is_subckt 1' \
    -o "$scratch" -N "$cell.spice" \
    "$schematic" >"$log" 2>&1 || status=$?

# Checks
# xschem goes on past a schematic cut inside a brace string and can exit 0.
if [ ! -s "$written" ]; then
    cat "$log" >&2
    echo "netlist.sh: xschem wrote no netlist for $cell (exit $status)" >&2
    exit 1
fi
if [ "$status" -ne 0 ]; then
    cat "$log" >&2
    echo "netlist.sh: xschem exited with $status for $cell" >&2
    exit 1
fi
if grep -qi "malformed" "$log"; then
    cat "$log" >&2
    echo "netlist.sh: xschem read a malformed schematic for $cell" >&2
    exit 1
fi
if ! grep -qiE "^\.subckt $cell( |$)" "$written"; then
    echo "netlist.sh: the netlist of $cell lacks the .subckt $cell line" >&2
    exit 1
fi

# Drop the path comments so the netlist holds no path of this machine.
sed -i '/^\*\* s[cy][hm]_path:/d' "$written"
mv "$written" "$netlist"
echo "$netlist"
