#!/bin/sh
# Synthesis must stop with a clear message when its source is missing.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/scripts" "$work/rtl"
cp "$root/scripts/fsm_synth.tcl" "$root/scripts/fsm_spice.py" "$work/scripts/"
cd "$work"
if output=$(TMPDIR=/tmp yosys -q -c scripts/fsm_synth.tcl 2>&1); then
    echo "synthesis passed with no rtl/cal_fsm.sv"
    exit 1
fi
printf '%s\n' "$output" | grep -qi "cal_fsm.sv" || { echo "no message names the missing file:"; printf '%s\n' "$output" | tail -3; exit 1; }
exit 0
