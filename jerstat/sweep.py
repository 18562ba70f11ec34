"""The whole circuit's 256-code sweep into both cells, with the Verilog-A model fitted at the corner beside it."""

import argparse
import math
import re
import resource
import shutil
import sys
from pathlib import Path

from jerstat.linearity import CODES, Linearity, SweepError, analyse, read_code_table
from jerstat.model_fit import (FitError, compile_model, parameter_lines, replace_once, run_blocks, run_model,
                               sweep_deck)
from jerstat.spice_run import Corner, RunError, run_deck

ROOT = Path(__file__).resolve().parent.parent
TOP_LEVEL = ROOT / "spice" / "jerstat.spice"
TOP_INCLUDE = re.compile(r"^\.include spice/jerstat\.spice$", re.MULTILINE)

# lowest unity-gain frequency of the loop into the cell, from the stability bench at each CI corner
UNITY_GAIN_HZ = {"tt": 90e3, "ss_cold": 88e3, "ss_hot": 67e3, "ff_hot": 92e3}
TIME_CONSTANTS = 4.6
HOLD_GRID = 0.1e-6


def hold_for(corner):
    """4.6 time constants of the loop at the corner, rounded up to 0.1 us; the slowest corner's elsewhere."""
    unity_gain = UNITY_GAIN_HZ.get(corner, min(UNITY_GAIN_HZ.values()))
    steps = TIME_CONSTANTS / (2 * math.pi * unity_gain) / HOLD_GRID
    return math.ceil(steps - 1e-6) * HOLD_GRID


def transistor_deck(text, corner):
    """The sweep deck on the corner's netlist, as signoff would run it."""
    text = replace_once(TOP_INCLUDE, f".include {TOP_LEVEL}", text, "top-level include")
    title, rest = text.split("\n", 1)
    return f"{title}\n\n.include {corner.header}\n.include {corner.netlist}\n{rest}"


def read_cells(path):
    """RE into the 5 Mohm cell, the supply and RE into the 6 kohm cell, for every code."""
    rows = read_code_table(path, ("re", "vdd", "re_6k"))
    absent = [code for code in range(CODES) if code not in rows]
    if absent:
        raise SweepError(f"{path}: {len(absent)} codes missing, first {absent[0]}")
    columns = {name: [rows[code][name] for code in range(CODES)] for name in ("re", "vdd", "re_6k")}
    if min(columns["vdd"]) <= 0:
        raise SweepError(f"{path}: supply not positive")
    return columns


def millivolts_apart(upper, lower):
    """upper - lower in mV, code by code."""
    return [(high - low) * 1e3 for high, low in zip(upper, lower)]


def report(sweep, model, hold):
    result = analyse(sweep["re"], sweep["vdd"])
    lines = [f"hold_us = {hold * 1e6:.1f}"]
    for name, values in (("dnl", result.dnl), ("inl", result.inl), ("transfer_error", result.transfer)):
        code, value = Linearity.worst(values)
        lines += [f"{name}_max_lsb = {abs(value):.4f}", f"{name}_worst_code = {code}",
                  f"{name}_worst_signed_lsb = {value:.4f}"]

    code, value = Linearity.worst(millivolts_apart(sweep["re_6k"], sweep["re"]))
    lines += [f"shift_max_mv = {abs(value):.4f}", f"shift_worst_code = {code}", f"shift_worst_signed_mv = {value:.4f}"]

    code, value = Linearity.worst(millivolts_apart(model["re"], sweep["re"]))
    lines += [f"model_error_max_mv = {abs(value):.4f}", f"model_error_worst_code = {code}",
              f"model_error_worst_signed_mv = {value:.4f}"]
    return lines


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    cpu = {}
    try:
        corner = Corner.from_environment()
        folder = corner.folder
        hold = hold_for(corner.name)

        # the short fit first, so that a broken block fails in seconds
        parameters = run_blocks(corner, folder, cpu)
        (folder / "jerstat_model.params").write_text(parameters.model_card())
        osdi = compile_model(folder)
        run_model(corner, folder, parameters, osdi, cpu, hold)
        model = read_cells(folder / "model" / "sweep.txt")

        _, cpu["transistors"] = run_deck(folder, "transistors", transistor_deck(sweep_deck(hold), corner))
        shutil.copyfile(folder / "transistors" / "sweep.txt", folder / "sweep.txt")
        sweep = read_cells(folder / "sweep.txt")

        lines = report(sweep, model, hold) + parameter_lines(parameters)
    except (SweepError, FitError, RunError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    for name, seconds in cpu.items():
        print(f"sweep: {name} run {seconds:.2f} s by rusage", file=sys.stderr)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"sweep: {sum(use.ru_utime + use.ru_stime for use in usage):.1f} CPU seconds", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
