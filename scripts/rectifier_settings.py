#!/usr/bin/env python3
"""Runs rectifier_rf at three solver settings from two well states and tabulates Vout and each well mean.

usage: rectifier_settings.py run OUT_DIR [CORNER] [CODE]
       rectifier_settings.py table OUT_DIR
"run" simulates every case with signoff sim into OUT_DIR/CASE and then writes OUT_DIR/table.md;
"table" only reads the runs already there. Either fails when a case's log lacks a figure.
"""
import math
import re
import subprocess
import sys
from pathlib import Path

# step, reltol, well start above the chain nodes
SETTINGS = [("20ps", "20e-12", "1e-3"), ("10ps", "10e-12", "1e-3"), ("5ps", "5e-12", "1e-4")]
WELL_STARTS = ["0", "0.4"]
FIGURES = ["vout_v"] + [f"well{k}_v" for k in range(1, 7)]
AGREEMENT_MV = 5.0


def cases():
    for label, step, reltol in SETTINGS:
        for start in WELL_STARTS:
            yield f"step{label}_reltol{reltol}_well{start}", step, reltol, start


def figures(log_text):
    found = {}
    # printed figures read "name = value"; the wider "name   =  value from= ..." lines are ngspice's own
    for line in log_text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in FIGURES:
            try:
                number = float(value)
            except ValueError:
                raise ValueError(f"unparsed value in line: {line}")
            if not math.isfinite(number):
                raise ValueError(f"value not finite in line: {line}")
            found[name] = number
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError("missing " + ", ".join(missing))
    return found


def spread_mv(values):
    """Largest difference between any two cases, in mV."""
    return (max(values) - min(values))*1e3


def table(results):
    header = "| case | step | reltol | wells start at | " + " | ".join(FIGURES) + " |"
    out = [header, "|" + "---|"*(4 + len(FIGURES))]
    for (name, step, reltol, start), found in results:
        cells = [f"{found[figure]:.4f}" for figure in FIGURES]
        out.append(f"| {name} | {float(step)*1e12:g} ps | {reltol} | +{start} V | " + " | ".join(cells) + " |")
    spreads = [spread_mv([found[figure] for _case, found in results]) for figure in FIGURES]
    out.append("| spread, mV | | | | " + " | ".join(f"{value:.1f}" for value in spreads) + " |")
    worst = max(spreads)
    verdict = "agree" if worst <= AGREEMENT_MV else "do not agree"
    out += ["", f"worst spread {worst:.1f} mV: the cases {verdict} within {AGREEMENT_MV:.0f} mV"]
    return "\n".join(out) + "\n", worst


def log_of(case_dir):
    logs = sorted(case_dir.glob("spec/rectifier_rf/*/run.log"))
    if len(logs) != 1:
        raise ValueError(f"{case_dir}: expected one run.log, found {len(logs)}")
    return logs[0].read_text()


def main(argv):
    if len(argv) < 3 or argv[1] not in ("run", "table"):
        raise SystemExit(__doc__.strip())
    out = Path(argv[2])
    corner = argv[3] if len(argv) > 3 else "tt"
    code = argv[4] if len(argv) > 4 else "15"
    if argv[1] == "run":
        out.mkdir(parents=True, exist_ok=True)
        for name, step, reltol, start in cases():
            command = ["signoff", "sim", "signoff/harvester.toml", "rectifier_rf", "--corner", corner,
                       "--at", f"code={code}", "--at", "pin_dbm=-8", "--at", "rload=100e3",
                       "--at", "freq=2.45e9", "--at", f"tstep={step}", "--at", f"reltol_run={reltol}",
                       "--at", f"well_start={start}", "--out", str(out / name)]
            if subprocess.run(command, stdout=subprocess.DEVNULL).returncode != 0:
                raise SystemExit(f"rectifier_settings: {name} failed")
    results = []
    for case in cases():
        try:
            results.append((case, figures(log_of(out / case[0]))))
        except (OSError, ValueError) as error:
            raise SystemExit(f"rectifier_settings: {case[0]}: {error}")
    text, _worst = table(results)
    (out / "table.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main(sys.argv)
