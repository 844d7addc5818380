#!/bin/sh
# The rectifier's junction copies must match the kit's subcircuits within 0.5%
# in forward current and in capacitance, at the typical, slow and fast corners.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice
[ -f "$lib" ] || { echo "junction_copy: $lib is missing"; exit 1; }
status=0
for corner in tt ss ff; do
    {
        echo "junction copy at $corner"
        echo ".lib $lib $corner"
        echo ".include $root/circuits/rectifier.spice"
        tail -n +2 "$root/tests/cases/junction_copy.sp"
    } > "$work/$corner.sp"
    ngspice -b "$work/$corner.sp" > "$work/$corner.log" 2>&1 || { echo "junction_copy: ngspice failed at $corner"; cat "$work/$corner.log"; exit 1; }
    for figure in worst_iv_pct worst_cv_pct worst_terminal_pct; do
        value=$(sed -n "s/^$figure = \([-0-9.eE+]*\)$/\1/p" "$work/$corner.log")
        [ -n "$value" ] || { echo "junction_copy: no $figure at $corner"; exit 1; }
        echo "$corner $figure = $value"
        awk -v v="$value" 'BEGIN { exit !(v < 0.5) }' || status=1
    done
done
exit $status
