#!/usr/bin/env bash
set -uo pipefail

out=$(realpath -m "${1:?usage: block/flow.sh OUT_DIR}")
root=$(cd "$(dirname "$0")/.." && pwd)

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "block: FLOW_HOME='${FLOW_HOME:-}' is no OpenROAD-flow-scripts flow folder"
    exit 1
fi
for tool in openroad yosys; do
    command -v "$tool" >/dev/null || { echo "block: $tool is not on PATH"; exit 1; }
done

rm -rf "$out" && mkdir -p "$out/logs"

# Each step's logs start with its number, and the last of them ends where a step failed.
number=1
for step in synth floorplan place cts route finish; do
    start=$(date +%s%N)
    # The flow's own make runs alone, because a jobserver handed down by make -j breaks its steps.
    if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/block/config.mk" \
            WORK_HOME="$out" RESULTS_DIR="$out" LOG_DIR="$out/logs" REPORTS_DIR="$out/reports" \
            OBJECTS_DIR="$out/objects" "$step" > "$out/$step.out" 2>&1; then
        log=$(ls -t "$out/logs/$number"_*.log 2>/dev/null | head -n 1)
        echo "block: step $step failed; the last lines of ${log:-$out/$step.out}:"
        tail -n 20 "${log:-$out/$step.out}" | sed 's/^/    /'
        exit 1
    fi
    echo "block: $step in $(awk -v t=$(( $(date +%s%N) - start )) 'BEGIN { printf "%.1f", t / 1e9 }') s"
    number=$(( number + 1 ))
done
