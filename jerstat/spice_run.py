"""Run ngspice decks for the command benches and read back what they print and write."""

import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)

# Kit decks run in the simulator mode that sign-off sets for SKY130. The model decks hold no
# kit device and run without it, so that a DC sweep starts each point from the last one.
KIT_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
PLAIN_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"


class RunError(Exception):
    pass


@dataclass
class Corner:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    temp: float
    name: str = ""

    @classmethod
    def from_environment(cls, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                     "SIGNOFF_TEMP") if not environ.get(name)]
        if missing:
            raise RunError(f"not set: {', '.join(missing)}")
        try:
            vdd = float(environ["SIGNOFF_VDD"])
            temp = float(environ["SIGNOFF_TEMP"])
        except ValueError:
            raise RunError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
        return cls(Path(environ["SIGNOFF_DIR"]), Path(environ["SIGNOFF_HEADER"]),
                   Path(environ["SIGNOFF_NETLIST"]), vdd, temp, environ.get("SIGNOFF_CORNER", ""))


def figures_in(text):
    """Every 'name = number' line of a log whose number is finite, the last of each name."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            values[match.group(1)] = value
    return values


def read_figures(text, names, source="log"):
    """The named 'name = number' lines of a log, each present and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"{source}: {match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{source}: no figure {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise RunError(f"{source}: not finite: {', '.join(bad)}")
    return found


def read_columns(path, names):
    """Named columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RunError(f"{path}: no data")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise RunError(f"{path}: no column {', '.join(missing)} in header {' '.join(header)}")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise RunError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RunError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise RunError(f"{path}:{number}: not finite")
        for name in names:
            columns[name].append(values[header.index(name)])
    return columns


def run_deck(folder, name, text, kit=True):
    """Write and run one deck in its own folder; return its log and its CPU seconds."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(KIT_INIT if kit else PLAIN_INIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise RunError(f"{log}: ngspice exited with {result.returncode}")
    errors = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))]
    if errors:
        raise RunError(f"{log}: {errors[0]}")
    times = ELAPSED.findall(text)
    if not times:
        raise RunError(f"{log}: no rusage line, so the run did not finish")
    return text, float(times[-1])


def print_cpu(bench, runs):
    """Each deck's rusage time, then the CPU time of the bench and its children, on stderr."""
    for name, seconds in runs.items():
        print(f"{bench}: {name} run {seconds:.2f} s by rusage", file=sys.stderr)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"{bench}: {sum(use.ru_utime + use.ru_stime for use in usage):.1f} CPU seconds", file=sys.stderr)
