#!/bin/sh
# The crossings document lists every row of every run, counts the unmet ones and a run without a table.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
script="$root/scripts/crossings.py"
for corner in ss_cold_rc_typical ff_hot_1v6 tt_rc_high tt_rc_low; do
    for bench in rectifier_rf startup clamp_standby clamp_loop por bias_startup welldac hold comparator fsm_gates; do
        mkdir -p "$work/out/$corner/$bench/spec"
        cat > "$work/out/$corner/$bench/spec/table.md" <<'MD'
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| a row | at most 1 | 0.5 | V | here | 0.5 | 0.5 | met on the schematic |
MD
    done
done
# one missed row, one garbled table and one missing table
sed -i 's/| 0.5 | V | here | 0.5 | 0.5 | met on the schematic |/| 1.5 | V | here | 1.5 | 1.5 | missed on the schematic |/' "$work/out/tt_rc_low/por/spec/table.md"
printf 'garbage\n' > "$work/out/ff_hot_1v6/hold/spec/table.md"
rm "$work/out/tt_rc_high/comparator/spec/table.md"
python3 "$script" doc "$work/out" "$work/crossings.md" >/dev/null || { echo "doc refused"; exit 1; }
grep -q '^Rows not met or without a table: 3\.$' "$work/crossings.md" || { echo "wrong count"; cat "$work/crossings.md"; exit 1; }
grep -q '^| por | por | a row | at most 1 | 1.5 | V | here | missed on the schematic |$' "$work/crossings.md" || { echo "missed row not listed"; exit 1; }
[ "$(grep -c '| no table' "$work/crossings.md")" -eq 2 ] || { echo "runs without a table not listed"; exit 1; }
[ "$(grep -c '| met on the schematic |$' "$work/crossings.md")" -eq 37 ] || { echo "met rows not all listed"; exit 1; }
if python3 "$script" doc "$work/none" "$work/x.md" 2>/dev/null; then echo "missing run folder accepted"; exit 1; fi
exit 0
