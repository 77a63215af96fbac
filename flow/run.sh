#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_DIR" >&2
    exit 2
fi

source_dir=$(cd "$(dirname "$0")" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
mkdir -p "$1"
work=$(cd "$1" && pwd)

# the project's build folder is allowed, since sign-off runs its benches there
project=$(dirname "$source_dir")
case "$work/" in
    "$FLOW_HOME"/*)
        echo "flow/run.sh: the work folder must lie outside the flow" >&2
        exit 2 ;;
    "$project"/build/*) ;;
    "$project"/*)
        echo "flow/run.sh: the work folder must lie outside the project's sources" >&2
        exit 2 ;;
esac

# Yosys's abc pass hung in synthesis in every sign-off run made with TERM unset or dumb, and in none
# made with TERM=xterm, so the flow gets that terminal type
export TERM=xterm

# abc and klayout write scratch files under TMPDIR
export TMPDIR=$work/tmp
mkdir -p "$TMPDIR"

# Yosys's abc pass can hang for good ("ABC pass hangs for an indefinite time", YosysHQ/yosys issue 5495),
# as it did once in about ten runs of this flow here, so a run that outlasts 15 minutes is stopped and
# started once more from the beginning, and a second stop fails.
for attempt in 1 2; do
    # a stale result would survive a change of the configuration, so every attempt starts afresh
    for folder in logs objects reports results; do
        rm -rf "${work:?}/$folder/sky130hd/sh_seq"
    done
    status=0
    timeout --kill-after=30 900 make -C "$FLOW_HOME" --no-print-directory \
        DESIGN_CONFIG="$source_dir/config.mk" WORK_HOME="$work" \
        NUM_CORES="${FLOW_CORES:-2}" finish drc > "$work/flow.log" 2>&1 || status=$?
    [ "$status" -eq 0 ] && break
    if [ "$status" -ne 124 ] && [ "$status" -ne 137 ]; then
        tail -30 "$work/flow.log" >&2
        echo "flow/run.sh: the flow failed, see $work/flow.log" >&2
        exit 1
    fi
    echo "flow/run.sh: attempt $attempt stopped after 15 minutes, see $work/flow.log" >&2
    cp "$work/flow.log" "$work/flow.stopped$attempt.log"
done
[ "$status" -eq 0 ] || { echo "flow/run.sh: the flow hung twice" >&2; exit 1; }

results=$work/results/sky130hd/sh_seq/base
reports=$work/reports/sky130hd/sh_seq/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/6_drc.lyrdb"; do
    [ -s "$file" ] || { echo "flow/run.sh: $file is missing" >&2; exit 1; }
done
echo "flow/run.sh: routed sh_seq in $results"
