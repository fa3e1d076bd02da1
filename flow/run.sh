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

# The flow runs in the work folder, because some steps write to the
# current folder and $FLOW_HOME can be read-only.
config=$PWD/flow/config.mk
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" \
    FLOW_VARIANT=base NUM_CORES=1 finish) > "$work/flow.log" 2>&1 || {
    echo "flow: the stock flow failed; see $work/flow.log" >&2
    tail -n 20 "$work/flow.log" >&2
    exit 1
}

python3 -m measure.flow "$work"
