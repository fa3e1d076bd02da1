#!/usr/bin/env bash
# ============================================================================
# run.sh  sequencer through the stock OpenROAD flow, then its figures
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

export TMPDIR=/tmp
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Each run starts from nothing, so an old report is never read
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
    FLOW_VARIANT=base NUM_CORES=1 finish > "$work/flow.log" 2>&1 || {
    echo "flow: the stock flow failed; see $work/flow.log" >&2
    tail -n 20 "$work/flow.log" >&2
    exit 1
}

python3 -m measure.flow "$work"
