#!/bin/sh
# The CPU table sums each bench's cpu_s by corner, counts runs without one and fails on an unknown corner.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
script="$root/scripts/cpu_table.py"
run() { mkdir -p "$work/spec/$1/$2"; printf '%s\n' "$3" > "$work/spec/$1/$2/run.log"; }
run harvest tt_pin_dbm_-8.0 "cpu_s = 100.5"
run harvest tt_pin_dbm_-5.0 "cpu_s = 50
cpu_s = 200"
run harvest ss_cold_pin_dbm_-8.0 "cpu_s = 30"
run harvest ff_hot_pin_dbm_-8.0 "no figure here"
run por ss_cold "cpu_s = 7.25"
output=$(python3 "$script" "$work/spec") || { echo "good runs refused"; exit 1; }
printf '%s\n' "$output" | grep -q '^| harvest | 300 (2) | 30 (1) | - | 330 |$' || { echo "wrong harvest row"; printf '%s\n' "$output"; exit 1; }
printf '%s\n' "$output" | grep -q '^| por | - | 7 (1) | - | 7 |$' || { echo "wrong por row"; printf '%s\n' "$output"; exit 1; }
printf '%s\n' "$output" | grep -q 'sum 338 s (5.6 CPU minutes); runs that printed no cpu_s: 1$' || { echo "wrong sum"; printf '%s\n' "$output"; exit 1; }
printf '%s\n' "$output" | grep -q '^- no cpu_s: harvest/ff_hot_pin_dbm_-8.0$' || { echo "run without cpu_s not listed"; exit 1; }
run por nokit_corner "cpu_s = 1"
if python3 "$script" "$work/spec" >/dev/null 2>&1; then echo "unknown corner accepted"; exit 1; fi
if python3 "$script" "$work/none" >/dev/null 2>&1; then echo "missing folder accepted"; exit 1; fi
mkdir -p "$work/empty"
if python3 "$script" "$work/empty" >/dev/null 2>&1; then echo "empty folder accepted"; exit 1; fi
exit 0
