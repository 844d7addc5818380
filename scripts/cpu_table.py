#!/usr/bin/env python3
"""Tabulates the CPU seconds that every bench printed in a sign-off run, by bench and corner.

usage: cpu_table.py SPEC_DIR
SPEC_DIR is the spec folder of a signoff run (build/signoff/harvester/spec). Each run folder is
BENCH/CORNER_..., and its run.log holds the "cpu_s = N" line of scripts/cpu_time. A run without
one is counted apart, never as zero. Prints a markdown table, the sum and the count of such runs.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]
CPU_LINE = re.compile(r"cpu_s = ([0-9]+(?:\.[0-9]*)?)")


def corner_of(case):
    for corner in sorted(CORNERS, key=len, reverse=True):
        if case == corner or case.startswith(corner + "_"):
            return corner
    raise ValueError(f"run folder {case} names no known corner")


def cpu_of(log_text):
    """The last cpu_s line of a run, or None when it printed none."""
    found = [float(match.group(1)) for match in CPU_LINE.finditer(log_text)]
    return found[-1] if found else None


def collect(spec_dir):
    seconds = defaultdict(float)
    runs = defaultdict(int)
    missing = []
    for log in sorted(spec_dir.glob("*/*/run.log")):
        bench, case = log.parent.parent.name, log.parent.name
        corner = corner_of(case)
        value = cpu_of(log.read_text(errors="replace"))
        if value is None:
            missing.append(f"{bench}/{case}")
            continue
        seconds[bench, corner] += value
        runs[bench, corner] += 1
    if not seconds and not missing:
        raise ValueError(f"{spec_dir} holds no run.log")
    return seconds, runs, missing


def table(seconds, runs, missing):
    benches = sorted({bench for bench, _corner in seconds})
    out = ["| bench | " + " | ".join(CORNERS) + " | sum |", "|---|" + "---|"*(len(CORNERS) + 1)]
    for bench in benches:
        cells = []
        for corner in CORNERS:
            if (bench, corner) in seconds:
                cells.append(f"{seconds[bench, corner]:.0f} ({runs[bench, corner]})")
            else:
                cells.append("-")
        total = sum(seconds[bench, corner] for corner in CORNERS if (bench, corner) in seconds)
        out.append(f"| {bench} | " + " | ".join(cells) + f" | {total:.0f} |")
    grand = sum(seconds.values())
    out += ["", f"CPU seconds (runs) by bench and corner; sum {grand:.0f} s ({grand/60:.1f} CPU minutes); "
                f"runs that printed no cpu_s: {len(missing)}"]
    out += [f"- no cpu_s: {name}" for name in missing]
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__.strip())
    spec_dir = Path(argv[1])
    if not spec_dir.is_dir():
        raise SystemExit(f"cpu_table: {spec_dir} is missing")
    try:
        print(table(*collect(spec_dir)), end="")
    except ValueError as error:
        raise SystemExit(f"cpu_table: {error}")


if __name__ == "__main__":
    main(sys.argv)
