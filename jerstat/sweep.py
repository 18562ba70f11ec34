"""The whole circuit's 256-code sweep with the Verilog-A model fitted at the corner beside it, and the load row
from the OTA on its fixture."""

import argparse
import math
import re
import shutil
import sys
from pathlib import Path

from jerstat.fixture import fixture, tap_volts
from jerstat.linearity import CODES, Linearity, SweepError, analyse, read_code_table
from jerstat.model_fit import (FitError, compile_model, parameter_lines, replace_once, run_blocks, run_model,
                               sweep_deck)
from jerstat.spice_run import Corner, RunError, print_cpu, run_deck

ROOT = Path(__file__).resolve().parent.parent
TOP_LEVEL = ROOT / "spice" / "jerstat.spice"
TOP_INCLUDE = re.compile(r"^\.include spice/jerstat\.spice$", re.MULTILINE)
OPTION_LINE = re.compile(r"^\.option .+$", re.MULTILINE)
TRAN_LINE = re.compile(r"^tran 0\.1u \$&stop 0 (\S+) uic$", re.MULTILINE)

# lowest unity-gain frequency of the loop into the cell, from the stability bench at each CI corner
UNITY_GAIN_HZ = {"tt": 90e3, "ss_cold": 88e3, "ss_hot": 67e3, "ff_hot": 92e3}
TIME_CONSTANTS = 4.6
HOLD_GRID = 0.1e-6

# as in the sweep deck
FIRST = 100e-6
RAMP = 10e-6
EDGE = 2e-9
BEFORE_END = 50e-9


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


def solver(text):
    """The sweep deck's .option line and the maximum step of its transient."""
    options = OPTION_LINE.findall(text)
    steps = TRAN_LINE.findall(text)
    if len(options) != 1 or len(steps) != 1:
        raise SweepError(f"sweep deck: {len(options)} .option and {len(steps)} tran lines, expected one of each")
    return options[0], steps[0]


def tap_source(vdd, hold):
    """vtap at VDD (29 + k)/313: code 0 from the supply ramp, code k from first + k hold, with 2 ns edges."""
    points = [(0.0, 0.0), (RAMP, tap_volts(vdd, 0))]
    for code in range(1, CODES):
        start = FIRST + code * hold
        points += [(start, tap_volts(vdd, code - 1)), (start + EDGE, tap_volts(vdd, code))]
    lines = ["vtap tap 0 pwl("]
    for time, volts in points:
        lines.append(f"+ {time:.10g} {volts:.10g}")
    lines.append("+ )")
    return "\n".join(lines)


FIXTURE_CONTROL = """\
.control
set num_threads=1
save v(re) v(vdd)
let light = vector(256)
let heavy = vector(256)
let supplies = vector(256)
let codes = vector(256)

foreach cell 5000000 6000
  alter rcharge = $cell
  tran 0.1u {stop:.10g} 0 {max_step} uic

  let k = 0
  while k < 256
    let when = {first:.10g} + (k + 1) * {hold:.10g} - {before_end:.10g}
    unlet level
    unlet supply
    meas tran level find v(re) at=when
    if $cell = 6000
      let heavy[k] = level
    else
      meas tran supply find v(vdd) at=when
      let light[k] = level
      let supplies[k] = supply
      let codes[k] = k
    end
    let k = k + 1
  end
end

* one row a code, for the extractor
setplot new
let code = codes
let re = light
let re_6k = heavy
let vdd = supplies
setscale code
set wr_vecnames
set wr_singlescale
wrdata shift.txt code re vdd re_6k
rusage all
.endc

.end
"""


def fixture_deck(corner, hold, sweep_text):
    """The OTA on its fixture stepped through every code into both cells, with the sweep deck's solver."""
    options, max_step = solver(sweep_text)
    return (f"jerstat load row, the OTA on its fixture, 5 Mohm cell then 6 kohm cell\n\n{fixture(corner)}\n"
            f"* tap: code 0 from power-up, code k from first + k hold\n{tap_source(corner.vdd, hold)}\n\n"
            f"{options}\n\n"
            + FIXTURE_CONTROL.format(stop=FIRST + CODES * hold, max_step=max_step, first=FIRST, hold=hold,
                                     before_end=BEFORE_END))


def read_codes(path, columns):
    """The named columns for every one of the 256 codes, with a positive supply."""
    rows = read_code_table(path, columns)
    absent = [code for code in range(CODES) if code not in rows]
    if absent:
        raise SweepError(f"{path}: {len(absent)} codes missing, first {absent[0]}")
    table = {name: [rows[code][name] for code in range(CODES)] for name in columns}
    if min(table["vdd"]) <= 0:
        raise SweepError(f"{path}: supply not positive")
    return table


def read_sweep(path):
    """RE into the 5 Mohm cell and the supply, from the whole circuit or the model."""
    return read_codes(path, ("re", "vdd"))


def read_fixture(path):
    """RE into each cell and the supply, from the fixture."""
    return read_codes(path, ("re", "vdd", "re_6k"))


def millivolts_apart(upper, lower):
    """upper - lower in mV, code by code."""
    return [(high - low) * 1e3 for high, low in zip(upper, lower)]


def report(sweep, model, loaded, hold):
    result = analyse(sweep["re"], sweep["vdd"])
    lines = [f"hold_us = {hold * 1e6:.1f}"]
    for name, values in (("dnl", result.dnl), ("inl", result.inl), ("transfer_error", result.transfer)):
        code, value = Linearity.worst(values)
        lines += [f"{name}_max_lsb = {abs(value):.4f}", f"{name}_worst_code = {code}",
                  f"{name}_worst_signed_lsb = {value:.4f}"]

    code, value = Linearity.worst(millivolts_apart(loaded["re_6k"], loaded["re"]))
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
        model = read_sweep(folder / "model" / "sweep.txt")

        text = sweep_deck(hold)
        _, cpu["fixture"] = run_deck(folder, "fixture", fixture_deck(corner, hold, text))
        shutil.copyfile(folder / "fixture" / "shift.txt", folder / "shift.txt")
        loaded = read_fixture(folder / "shift.txt")

        _, cpu["transistors"] = run_deck(folder, "transistors", transistor_deck(text, corner))
        shutil.copyfile(folder / "transistors" / "sweep.txt", folder / "sweep.txt")
        sweep = read_sweep(folder / "sweep.txt")

        lines = report(sweep, model, loaded, hold) + parameter_lines(parameters)
    except (SweepError, FitError, RunError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    print_cpu("sweep", cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
