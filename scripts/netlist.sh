#!/usr/bin/env bash
# Schematic netlists for LVS

set -euo pipefail

# Check the arguments
if (( $# == 0 )); then
    echo "usage: scripts/netlist.sh CELL..." >&2
    exit 2
fi

# Set the paths
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=${PDK:-sky130A}
rcfile=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc
out_dir=build/schematic
log=$(mktemp)
trap 'rm -f "$log"' EXIT

# Check the setup
if [[ ! -f $rcfile ]]; then
    echo "netlist: no xschemrc at $rcfile" >&2
    exit 1
fi

# Prepare the directories
# Create the xschem user directory up front; xschem can exit 1 without it under a fresh HOME.
mkdir -p "${HOME:?HOME is not set}/.xschem" "$out_dir"

# Netlist each cell
for cell in "$@"; do
    schematic=cells/$cell/$cell.sch
    netlist=$out_dir/$cell.spice
    echo "netlist: $cell from $schematic"

    # Check the schematic
    if [[ ! -f $schematic ]]; then
        echo "netlist: $schematic not found" >&2
        exit 1
    fi

    # Run xschem
    # Set lvs_netlist rather than top_is_subckt so the fets also take their lvs_format,
    # which leaves out ad, as, pd, ps, nrd, nrs, sa, sb and sd.
    rm -f "$netlist"
    : > "$log"
    status=0
    xschem -n -s -q -x --rcfile "$rcfile" \
        --tcl 'set undo_type memory; set lvs_netlist 1' \
        -o "$out_dir" -N "$cell.spice" -l "$log" "$schematic" || status=$?

    # Pass on warnings and errors
    grep -E '^(Warning|Error)' "$log" | sed "s/^/netlist: $cell: /" >&2 || true

    # Check the netlist
    # Remove a netlist that fails here; xschem still writes one when it reports shorted nets.
    if (( status != 0 )); then
        echo "netlist: xschem exited $status for $cell" >&2
        rm -f "$netlist"
        exit 1
    fi
    if [[ ! -f $netlist ]] || ! grep -qiE "^\.subckt $cell( |$)" "$netlist"; then
        echo "netlist: no .subckt $cell in $netlist" >&2
        rm -f "$netlist"
        exit 1
    fi

    echo "netlist: wrote $netlist"
done
