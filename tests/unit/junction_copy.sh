#!/bin/sh
# The junction copies in the main and start-up rectifiers must match the kit's subcircuits within 0.5%
# in forward current and in capacitance, at the typical, slow and fast corners.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice
[ -f "$lib" ] || { echo "junction_copy: $lib is missing"; exit 1; }
status=0
for block in rectifier startup; do
    for corner in tt ss ff; do
        {
            echo "$block junction copy at $corner"
            echo ".lib $lib $corner"
            echo ".include $root/circuits/$block.spice"
            tail -n +2 "$root/tests/cases/junction_copy.sp" | sed "s/rectifier_/${block}_/g"
        } > "$work/$block-$corner.sp"
        ngspice -b "$work/$block-$corner.sp" > "$work/$block-$corner.log" 2>&1 || { echo "junction_copy: ngspice failed for $block at $corner"; cat "$work/$block-$corner.log"; exit 1; }
        for figure in worst_iv_pct worst_cv_pct worst_terminal_pct; do
            value=$(sed -n "s/^$figure = \([-0-9.eE+]*\)$/\1/p" "$work/$block-$corner.log")
            [ -n "$value" ] || { echo "junction_copy: no $figure for $block at $corner"; exit 1; }
            echo "$block $corner $figure = $value"
            awk -v v="$value" 'BEGIN { exit !(v < 0.5) }' || status=1
        done
    done
done
exit $status
