"""Runs the sequencer's Icarus benches and prints their failures and unknown output bits."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "jerstat_seq.sv"
BENCHES = ROOT / "benches"

# bench, the count it prints, and the figure it becomes
RUNS = [
    ("seq_tb", "failures", "failures"),
    ("seq_reset_tb", "unknowns", "unknowns_after_reset"),
]


class SeqError(Exception):
    pass


def read_count(text, bench, name):
    """The count that BENCH printed as 'BENCH NAME = N', once and before its end marker."""
    lines = [line.strip() for line in text.splitlines()]
    if f"{bench} end" not in lines:
        raise SeqError(f"{bench} did not reach its end")
    end = lines.index(f"{bench} end")
    found = [number for number, line in enumerate(lines) if line.startswith(f"{bench} {name}")]
    if not found:
        raise SeqError(f"{bench} printed no {name}")
    if len(found) > 1:
        raise SeqError(f"{bench} printed {name} {len(found)} times")
    if found[0] > end:
        raise SeqError(f"{bench} printed {name} after its end")
    match = re.fullmatch(rf"{bench} {name} = (\d+)", lines[found[0]])
    if not match:
        raise SeqError(f"{bench}: garbled line: {lines[found[0]]}")
    return int(match.group(1))


def read_transcript(text, bench, name):
    # Icarus reports some run-time faults and carries on, so any such line voids the run
    for line in text.splitlines():
        if line.startswith(("ERROR", "FATAL", "VVP error")):
            raise SeqError(f"{bench}: {line.strip()}")
    if read_count(text, bench, "checks") < 1:
        raise SeqError(f"{bench} checked nothing")
    return read_count(text, bench, name)


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SeqError(f"{' '.join(map(str, command))} exited {result.returncode}, see {log}")
    return result.stdout


def run_bench(bench, rtl, folder):
    image = folder / f"{bench}.vvp"
    run(["iverilog", "-g2012", "-o", image, rtl, BENCHES / f"{bench}.sv"], folder / f"{bench}.compile.log")
    return run(["vvp", "-n", image], folder / f"{bench}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq")))
    parser.add_argument("--rtl", type=Path, default=RTL)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    figures = []
    try:
        for bench, name, figure in RUNS:
            transcript = run_bench(bench, args.rtl, args.out)
            figures.append((figure, read_transcript(transcript, bench, name)))
    except (SeqError, OSError) as error:
        print(f"seq: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"seq: {usage.ru_utime + usage.ru_stime:.1f} CPU seconds", file=sys.stderr)
    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
