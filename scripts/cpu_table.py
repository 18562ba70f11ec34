#!/usr/bin/env python3
"""CPU minutes of a full sign-off run, by bench, from the ngspice logs it left."""

import argparse
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)
COMMAND_CPU = re.compile(r"^cpu_total_s = ([0-9.eE+-]+)\s*$", re.MULTILINE)
LAYOUT_CHECKS = ("drc", "lvs", "pex")


class CpuError(Exception):
    pass


def run_seconds(log):
    """The last rusage time of one ngspice run; ngspice runs one thread, so this is its CPU time."""
    times = ELAPSED.findall(log.read_text(errors="replace"))
    if not times:
        raise CpuError(f"{log}: no 'Total elapsed time' line (the deck needs rusage all, or the run died)")
    return float(times[-1])


def command_seconds(log):
    """CPU time of a command bench's ngspice runs, which the command sums and prints."""
    times = COMMAND_CPU.findall(log.read_text(errors="replace"))
    if not times:
        raise CpuError(f"{log}: no 'cpu_total_s' line (the command failed or prints no CPU time)")
    return float(times[-1])


def bench_times(out):
    """{(group, bench): [seconds of each run]} under one signoff run folder, faults included."""
    out = Path(out)
    if not (out / "report.json").is_file():
        raise CpuError(f"{out}: no report.json, so not a finished signoff run")
    found = defaultdict(list)
    for pattern, reader in (("spec/*/*/run.log", run_seconds), ("spec/*/*/command.log", command_seconds)):
        for log in sorted(out.rglob(pattern)):
            bench = log.parent.parent.name
            group = "fault " + log.relative_to(out).parts[1] if log.relative_to(out).parts[0] == "faults" else "sign-off"
            found[(group, bench)].append(reader(log))
    if not found:
        raise CpuError(f"{out}: no bench runs")
    return found


def layout_seconds(out):
    checks = json.loads((Path(out) / "report.json").read_text())["checks"]
    return sum(checks[name]["seconds"] for name in LAYOUT_CHECKS if name in checks)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="+", help="build/signoff/NAME folders of finished runs")
    args = parser.parse_args(argv)
    try:
        rows = []
        for out in args.out:
            name = Path(out).name
            for (group, bench), seconds in sorted(bench_times(out).items()):
                rows.append((f"{name}: {bench}" + ("" if group == "sign-off" else f" ({group})"),
                             len(seconds), sum(seconds) / 60))
            layout = layout_seconds(out)
            if layout:
                rows.append((f"{name}: DRC, LVS and extraction", 1, layout / 60))
    except (CpuError, OSError, KeyError, ValueError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1

    print("| runs of | runs | CPU minutes |")
    print("|---|---|---|")
    for label, count, minutes in sorted(rows, key=lambda row: -row[2]):
        print(f"| {label} | {count} | {minutes:.1f} |")
    print(f"| total | {sum(row[1] for row in rows)} | {sum(row[2] for row in rows):.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
