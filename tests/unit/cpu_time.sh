#!/bin/sh
# cpu_time reports the CPU seconds of the nearest process named ngspice above it.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# known answer: a parent named ngspice that burns 0.6 s of CPU first
python=$(python3 -c "import sys; print(sys.executable)")
cp "$(readlink -f "$python")" "$work/ngspice"
cat > "$work/burn.py" <<'PY'
import subprocess, sys, time
start = time.process_time()
while time.process_time() - start < 0.6:
    pass
sys.stdout.write(subprocess.run(["sh", sys.argv[1]], capture_output=True, text=True).stdout)
PY
line=$("$work/ngspice" "$work/burn.py" "$root/scripts/cpu_time")
value=$(printf '%s\n' "$line" | sed -n 's/^cpu_s = \([0-9.]*\)$/\1/p')
[ -n "$value" ] || { echo "cpu_time printed '$line'"; exit 1; }
awk -v v="$value" 'BEGIN { exit !(v >= 0.5 && v <= 0.9) }' || { echo "cpu_time gave $value s for 0.6 s of work"; exit 1; }

# no ngspice above it: must fail
if sh "$root/scripts/cpu_time" >/dev/null 2>&1; then
    echo "cpu_time succeeded with no ngspice process above it"
    exit 1
fi
exit 0
