"""Takes jerstat_seq through the stock OpenROAD flow on sky130hd and prints its routing and timing figures."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STAGES = Path("sky130hd") / "jerstat_seq" / "base"
CORNERS = {"slow", "fast"}

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER_READ = re.compile(r"^read_liberty -corner (\S+) ")


class FlowError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text()


def read_drc(path):
    """Violations left by the detailed router, from its metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{path}: no count of routing violations")
    return value


def sections(text):
    """Bodies of each report section by title, as ORFS writes them between rules of = and -."""
    lines = text.splitlines()
    found = {}
    number = 0
    while number < len(lines):
        if re.fullmatch(r"=+", lines[number].strip()) and number + 2 < len(lines) \
                and re.fullmatch(r"-+", lines[number + 2].strip()):
            title = lines[number + 1].strip()
            end = number + 3
            while end < len(lines) and not re.fullmatch(r"=+", lines[end].strip()):
                end += 1
            found.setdefault(title, []).append(lines[number + 3:end])
            number = end
        else:
            number += 1
    return found


def read_paths(lines):
    """(corner, slack) of each path that report_checks printed."""
    paths = []
    corner = None
    open_path = False
    for line in lines:
        stripped = line.strip()
        if stripped.startswith("Startpoint:"):
            if open_path:
                raise FlowError("a path has no slack")
            open_path, corner = True, None
        elif stripped.startswith("Corner:"):
            corner = stripped.split(":", 1)[1].strip()
        elif "slack (" in stripped:
            match = SLACK.match(line)
            if not match or not open_path:
                raise FlowError(f"garbled slack line: {stripped}")
            if corner not in CORNERS:
                raise FlowError(f"a path at corner {corner}, not one of {sorted(CORNERS)}")
            slack = float(match.group(1))
            if not math.isfinite(slack):
                raise FlowError(f"slack {slack}")
            paths.append((corner, slack))
            open_path = False
    if open_path:
        raise FlowError("the last path has no slack")
    if not paths:
        raise FlowError("no timed path")
    return paths


def read_slacks(path):
    """Worst setup and hold slack over every path group and both corners, from the final report."""
    found = sections(read_text(path))
    worst = []
    for kind in ("max", "min"):
        title = f"finish report_checks -path_delay {kind}"
        if len(found.get(title, [])) != 1:
            raise FlowError(f"{path}: {len(found.get(title, []))} sections '{title}'")
        try:
            worst.append(min(slack for corner, slack in read_paths(found[title][0])))
        except FlowError as error:
            raise FlowError(f"{path}: {title}: {error}") from None
    return tuple(worst)


def read_corners(path):
    """Corners whose Liberty the final report's session read."""
    corners = {match.group(1) for line in read_text(path).splitlines() if (match := CORNER_READ.match(line))}
    if corners != CORNERS:
        raise FlowError(f"{path}: timed at {sorted(corners) or 'no corner'}, not at {sorted(CORNERS)}")
    return corners


def read_figures(work):
    logs = Path(work) / "logs" / STAGES
    reports = Path(work) / "reports" / STAGES
    read_corners(logs / "6_report.log")
    setup, hold = read_slacks(reports / "6_finish.rpt")
    return {
        "drc_violations": read_drc(logs / "5_2_route.json"),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }


def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    environment = dict(os.environ)
    # Yosys's abc hangs with a long TMPDIR when TERM is unset, as it is under CI
    environment["TMPDIR"] = "/tmp"
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    log = work / "flow.log"
    with log.open("w") as output:
        result = subprocess.run(command, cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow exited {result.returncode}, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")))
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES") or os.cpu_count()))
    parser.add_argument("--read-only", action="store_true", help="read the figures of a finished run in --out")
    args = parser.parse_args(argv)
    work = args.out.resolve()
    try:
        if not args.read_only:
            work.mkdir(parents=True, exist_ok=True)
            run_flow(work, args.cores)
            usage = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"flow: {usage.ru_utime + usage.ru_stime:.1f} CPU seconds on {args.cores} cores", file=sys.stderr)
        figures = read_figures(work)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"drc_violations = {figures['drc_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:g}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
