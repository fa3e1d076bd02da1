#!/usr/bin/env bash
# ============================================================================
# run.sh  sequencer testbench in Icarus, then its figures
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
rm -f "$work/sequencer_tb.vvp" "$work/logic.log"

iverilog -g2012 -Wall -o "$work/sequencer_tb.vvp" tb/sequencer_tb.sv rtl/sequencer.sv

if ! vvp -n "$work/sequencer_tb.vvp" > "$work/logic.log" 2>&1; then
    echo "logic: the simulation failed; see $work/logic.log" >&2
    tail -n 20 "$work/logic.log" >&2
    exit 1
fi

python3 -m measure.logic "$work/logic.log"
