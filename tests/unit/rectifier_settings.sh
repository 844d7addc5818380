#!/bin/sh
# The settings table reads every case's figures, gives the spread in mV and fails on a missing or garbled log.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
script="$root/scripts/rectifier_settings.py"

# six cases; vout differs by 3 mV between the first and the last, well 6 by 7 mV between the second and the fifth
n=0
for case in step20ps_reltol1e-3_well0 step20ps_reltol1e-3_well0.4 step10ps_reltol1e-3_well0 step10ps_reltol1e-3_well0.4 step5ps_reltol1e-4_well0 step5ps_reltol1e-4_well0.4; do
    n=$((n + 1))
    dir="$work/out/$case/spec/rectifier_rf/tt"
    mkdir -p "$dir"
    vout=1.000
    well6=0.900
    [ "$n" -eq 6 ] && vout=1.003
    [ "$n" -eq 2 ] && well6=0.907
    [ "$n" -eq 5 ] && well6=0.900
    {
        echo "vout_v = $vout"
        for k in 1 2 3 4 5; do echo "well${k}_v = 0.$k"; done
        echo "well6_v = $well6"
    } > "$dir/run.log"
done
output=$(python3 "$script" table "$work/out") || { echo "good runs refused"; exit 1; }
printf '%s\n' "$output" | grep -q '^| spread, mV | | | | 3.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 7.0 |$' || { echo "wrong spread"; printf '%s\n' "$output"; exit 1; }
printf '%s\n' "$output" | grep -q 'worst spread 7.0 mV: the cases do not agree within 5 mV' || { echo "wrong verdict"; exit 1; }

# the same spread with the order of the two wells reversed
sed -i 's/^well6_v = .*/well6_v = 0.893/' "$work/out/step20ps_reltol1e-3_well0.4/spec/rectifier_rf/tt/run.log"
output=$(python3 "$script" table "$work/out") || { echo "good runs refused"; exit 1; }
printf '%s\n' "$output" | grep -q '| 3.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 7.0 |$' || { echo "spread depends on order"; printf '%s\n' "$output"; exit 1; }

# a non-finite, a garbled and a missing figure fail
sed -i "s/^vout_v = .*/vout_v = nan/" "$work/out/step5ps_reltol1e-4_well0.4/spec/rectifier_rf/tt/run.log"
if python3 "$script" table "$work/out" >/dev/null 2>&1; then echo "nan accepted"; exit 1; fi
sed -i "s/^vout_v = .*/vout_v = 1.003/" "$work/out/step5ps_reltol1e-4_well0.4/spec/rectifier_rf/tt/run.log"
sed -i 's/^well3_v = .*/well3_v = nan-ish/' "$work/out/step10ps_reltol1e-3_well0/spec/rectifier_rf/tt/run.log"
if python3 "$script" table "$work/out" >/dev/null 2>&1; then echo "garbled figure accepted"; exit 1; fi
sed -i '/^well3_v/d' "$work/out/step10ps_reltol1e-3_well0/spec/rectifier_rf/tt/run.log"
if python3 "$script" table "$work/out" >/dev/null 2>&1; then echo "missing figure accepted"; exit 1; fi
rm -r "$work/out/step5ps_reltol1e-4_well0"
if python3 "$script" table "$work/out" >/dev/null 2>&1; then echo "missing case accepted"; exit 1; fi
exit 0
