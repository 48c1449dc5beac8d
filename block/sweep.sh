#!/usr/bin/env bash
# Period sweep of the routed block
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

if [ $# -eq 0 ]; then
    echo "usage: block/sweep.sh PERIOD..." >&2
    exit 2
fi
for period in "$@"; do
    [[ $period =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "sweep: $period is not a period in ns" >&2; exit 2; }
done
# The flow repairs setup to BLOCK_MARGIN's share of each period (block/config.mk); set it as make block does
export BLOCK_MARGIN=${BLOCK_MARGIN:-0}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=${PDK:-sky130A}

# Bring the synthesised netlist and the platform up to date
make --no-print-directory build/block/secded_decoder_synth.v
tclsh block/platform.tcl

for period in "$@"; do
    work=$root/build/sweep/$period
    results=$work/results/pusheet/secded_decoder/base
    rm -rf "$work"
    mkdir -p "$work"

    # Write the block's constraints with the period changed
    sed "s/^set clk_period .*\$/set clk_period $period/" block/secded_decoder.sdc > "$work/secded_decoder.sdc"
    grep -q "^set clk_period $period\$" "$work/secded_decoder.sdc" || { echo "sweep: the SDC sets no clk_period" >&2; exit 1; }

    # Place and route at that period
    echo "sweep: $period ns with setup repaired to $BLOCK_MARGIN of it, flow log in ${work#$root/}/flow.log"
    if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/block/config.mk" BLOCK_ROOT="$root" \
            WORK_HOME="$work" SDC_FILE="$work/secded_decoder.sdc" > "$work/flow.log" 2>&1; then
        echo "sweep: the flow failed at $period ns" >&2
        exit 1
    fi

    # Time the routed netlist at every corner; a negative slack is a result here, not an error
    for corner in ss_100C_1v60 tt_025C_1v80 ff_n40C_1v95; do
        BLOCK_CORNER=$corner BLOCK_MARGIN=0 BLOCK_RESULTS=$results BLOCK_SDC="$work/secded_decoder.sdc" \
            sta -no_splash -exit block/sta.tcl > "$work/sta_$corner.log" 2>&1 || true
        grep -q "^sta: $corner worst setup slack " "$work/sta_$corner.log" || { cat "$work/sta_$corner.log"; exit 1; }
        grep "^sta: $corner worst setup slack " "$work/sta_$corner.log"
    done
done
