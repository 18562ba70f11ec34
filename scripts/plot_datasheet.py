#!/usr/bin/env python3
"""The datasheet's curves in doc/ and the figures behind them, from the run folders of make plots."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from jerstat.spice_run import RunError, figures_in, read_columns as read_wrdata  # noqa: E402

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker

CODES = 256
UNITS_BELOW = 29
UNITS_TOTAL = 313
PM_LIMIT_DEG = 55
BENCH_CELL_PF = 432
SIZE_INCHES = (600 / 90, 400 / 90)
DPI = 90

CIRCUIT = re.compile(r"^Circuit: \* run at (.+)$", re.MULTILINE)
COMMAND_TIME = re.compile(r"^[\w.-]+: [0-9.]+ CPU seconds\b", re.MULTILINE)
HEADER_TEMP = re.compile(r"^\.temp (\S+)$", re.MULTILINE)
HEADER_VDD = re.compile(r"^\.param vdd=(\S+)$", re.MULTILINE)
EXTRACTED = re.compile(r"^\* (\w+), extracted by Magic$", re.MULTILINE)
SCHEMATIC = re.compile(r"^\* (\w+)$", re.MULTILINE)

CELL_NAMES = {"5000000": "5 Mohm cell", "6000": "6 kohm cell"}
LOOP_CELLS = {"1": "5 Mohm cell", "2": "6 kohm cell", "3": "dummy electrode, test mode"}
BLOCKS = {"xota": "ota", "string": "string", "tree": "tree", "xmux": "testmux", "xbias": "bias",
          "xbuffer": "codebuf"}

# codes before and after each edge of plots/step.sp, by edge time in us
STEP_EDGES = {60: (0, 16), 80: (16, 0), 120: (120, 136), 140: (136, 120),
              180: (239, 255), 200: (255, 239), 240: (64, 80), 260: (80, 64)}
STEP_SUPPLY_AT_US = 59
STEP_TARGET_AFTER_US = 19.9


class DatasheetError(Exception):
    pass


# Run folders

@dataclass
class Run:
    out: Path
    bench: str
    corner: str
    folder: Path
    conditions: str
    figures: dict
    log: str
    extracted: tuple
    schematics: tuple

    @property
    def command(self):
        return f"signoff sim plots/plots.toml {self.bench} --corner {self.corner} --samples 0 --out {self.out}"

    def figure(self, name):
        if name not in self.figures:
            raise DatasheetError(f"{self.folder}: no figure {name} in its logs")
        return self.figures[name]

    def matching(self, pattern, description):
        """(value, *groups) of every figure whose name matches pattern, at least one."""
        found = [(value, *match.groups()) for name, value in self.figures.items()
                 if (match := pattern.match(name))]
        if not found:
            raise DatasheetError(f"{self.folder}: no {description} figures")
        return found


def conditions_of(log):
    match = CIRCUIT.search(log)
    if not match:
        return "conditions not in the log"
    text = re.sub(r"(-?[0-9.]+) v\b", r"\1 V", match.group(1))
    return re.sub(r"(-?[0-9.]+) c\b", r"\1 C", text)


def conditions_of_header(header, corner):
    """A command bench's conditions, from the corner header that signoff gave it."""
    temp, vdd = HEADER_TEMP.search(header), HEADER_VDD.search(header)
    if not (temp and vdd):
        return "conditions not in the header"
    return f"{corner}, {float(vdd.group(1)):g} V, {float(temp.group(1)):g} C"


def find_run(out, bench):
    """The one corner folder of BENCH under a signoff sim --out folder, with the figures of its logs."""
    out = Path(out)
    bench_folder = out / "spec" / bench
    if not bench_folder.is_dir():
        raise DatasheetError(f"{out}: no run of {bench}")
    corners = sorted(path for path in bench_folder.iterdir() if path.is_dir())
    if len(corners) != 1:
        raise DatasheetError(f"{bench_folder}: {len(corners)} corner folders, expected one")
    folder = corners[0]

    # a deck leaves run.log, a command bench command.log beside the header it was given
    log_path, command_path, header = folder / "run.log", folder / "command.log", folder / "header.spice"
    if log_path.is_file():
        log = log_path.read_text(errors="replace")
        if "Total elapsed time" not in log:
            raise DatasheetError(f"{log_path}: ngspice did not finish")
        conditions = conditions_of(log)
    elif command_path.is_file():
        log = command_path.read_text(errors="replace")
        if not COMMAND_TIME.search(log):
            raise DatasheetError(f"{command_path}: the command did not finish")
        if not header.is_file():
            raise DatasheetError(f"{folder}: no header.spice, so the conditions are not known")
        conditions = conditions_of_header(header.read_text(errors="replace"), folder.name)
    else:
        raise DatasheetError(f"{folder}: no run.log or command.log")
    figures = figures_in(log)
    post = folder / "post.log"
    if post.is_file():
        figures.update(figures_in(post.read_text(errors="replace")))

    # signoff heads each cell in the run's netlist with its name and, if drawn, "extracted by Magic"
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise DatasheetError(f"{folder}: no cells.spice, so the netlist is not known")
    cards = netlist.read_text(errors="replace")
    extracted = tuple(sorted(EXTRACTED.findall(cards)))
    schematics = tuple(sorted(set(SCHEMATIC.findall(cards)) - set(extracted)))
    return Run(out, bench, folder.name, folder, conditions, figures, log, extracted, schematics)


def read_columns(path, names):
    """Named columns of a wrdata file with a header line, as lists of floats."""
    try:
        columns = read_wrdata(path, names)
    except RunError as error:
        raise DatasheetError(str(error)) from None
    if len(columns[names[0]]) < 2:
        raise DatasheetError(f"{path}: fewer than two rows")
    scale = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise DatasheetError(f"{path}: {names[0]} does not rise")
    return columns


def interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise DatasheetError(f"{x:g} lies outside {xs[0]:g} to {xs[-1]:g}")
    for index in range(1, len(xs)):
        if xs[index] >= x:
            left, right = xs[index - 1], xs[index]
            share = (x - left) / (right - left)
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    return ys[-1]


# Transfer into the 5 Mohm cell, with the load row from the OTA on its fixture

@dataclass
class Transfer:
    run: Run
    codes: list
    re: list
    vdd: list
    shift_mv: list

    def error_lsb(self, volts):
        return [(volts[k] - self.vdd[k] * (UNITS_BELOW + k) / UNITS_TOTAL) / (self.vdd[k] / UNITS_TOTAL)
                for k in self.codes]


def read_codes(path, names):
    columns = read_columns(path, ("code",) + names)
    if [round(code) for code in columns["code"]] != list(range(CODES)):
        raise DatasheetError(f"{path}: codes are not 0 to {CODES - 1} once each")
    if min(columns["vdd"]) <= 0:
        raise DatasheetError(f"{path}: supply not positive")
    return columns


def read_transfer(out):
    """The whole circuit's sweep.txt, and the fixture's shift.txt for the load row."""
    run = find_run(out, "sweep")
    sweep = read_codes(run.folder / "sweep.txt", ("re", "vdd"))
    fixture = read_codes(run.folder / "shift.txt", ("re", "vdd", "re_6k"))
    shift = [(heavy - light) * 1000 for light, heavy in zip(fixture["re"], fixture["re_6k"])]
    return Transfer(run, list(range(CODES)), sweep["re"], sweep["vdd"], shift)


def worst(values):
    index = max(range(len(values)), key=lambda k: abs(values[k]))
    return index, values[index]


def draw_transfer(transfer, picture):
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=SIZE_INCHES, sharex=True)
    ideal = [transfer.vdd[k] * (UNITS_BELOW + k) / UNITS_TOTAL for k in transfer.codes]
    upper.plot(transfer.codes, ideal, color="0.6", lw=3, label="VDD (29 + k)/313")
    upper.plot(transfer.codes, transfer.re, lw=0.9, label="RE, 5 Mohm cell")
    upper.set_ylabel("RE (V)")
    upper.legend(fontsize=8, loc="upper left")
    middle.plot(transfer.codes, transfer.error_lsb(transfer.re), lw=0.9)
    middle.set_ylabel("error (LSB)")
    lower.plot(transfer.codes, transfer.shift_mv, lw=0.9, color="C1")
    lower.set_ylabel("6 kohm - 5 Mohm\n(mV, fixture)", fontsize=8)
    lower.set_xlabel("code")
    upper.set_title(f"RE against code, {transfer.run.conditions}", fontsize=9)
    save(figure, [upper, middle, lower], picture)


def summarise_transfer(transfer):
    code, error = worst(transfer.error_lsb(transfer.re))
    lines = [f"RE from {transfer.re[0]:.4f} V at code 0 to {transfer.re[-1]:.4f} V at code 255 into the 5 Mohm cell, "
             f"worst error against VDD (29 + k)/313 {error:+.4f} LSB at code {code}"]
    code, shift = worst(transfer.shift_mv)
    lines.append(f"largest RE move from the 5 Mohm to the 6 kohm cell {shift:+.4f} mV at code {code}, "
                 f"the OTA on its fixture")
    for name, label in (("dnl_max_lsb", "DNL at most"), ("inl_max_lsb", "endpoint-fit INL at most"),
                        ("string_current_ua", "string current")):
        if name in transfer.run.figures:
            unit = "uA" if name.endswith("_ua") else "LSB"
            lines.append(f"{label} {transfer.run.figures[name]:.4g} {unit}")
    return lines


# Worst 16-LSB step

@dataclass
class Step:
    run: Run
    cell: str
    edge_us: int
    settle_us: float
    time_us: list
    re: list
    lsb: float
    target: float

    @property
    def codes(self):
        return STEP_EDGES[self.edge_us]

    def error_lsb(self):
        return [(volt - self.target) / self.lsb for volt in self.re]

    def last_exit_us(self):
        """Time after the edge of the last exit from the 0.5 LSB band, interpolated as ngspice's meas does."""
        errors = [abs(value) - 0.5 for value in self.error_lsb()]
        exit_us = None
        for index in range(1, len(errors)):
            time = self.time_us[index]
            if time <= self.edge_us or time > self.edge_us + STEP_TARGET_AFTER_US:
                continue
            if (errors[index - 1] > 0) != (errors[index] > 0):
                left, right = self.time_us[index - 1], time
                share = errors[index - 1] / (errors[index - 1] - errors[index])
                exit_us = left + share * (right - left) - self.edge_us
        return exit_us


STEP_FIGURE = re.compile(r"^t_settle_us_rct(\d+)_at(\d+)$")


def read_step(out):
    run = find_run(out, "step")
    edges = [(value, cell, int(edge)) for value, cell, edge in run.matching(STEP_FIGURE, "t_settle_us_rct*_at*")]
    settle_us, cell, edge_us = max(edges)
    if edge_us not in STEP_EDGES or cell not in CELL_NAMES:
        raise DatasheetError(f"{run.folder}: edge at {edge_us} us into {cell} ohm is not one of plots/step.sp")
    if "t_settle_us" in run.figures and abs(run.figures["t_settle_us"] - settle_us) > 1e-3:
        raise DatasheetError(f"{run.folder}: t_settle_us {run.figures['t_settle_us']} is not the worst edge")

    path = run.folder / f"step_rct{cell}.txt"
    columns = read_columns(path, ("time", "v(re)", "v(vdd)"))
    time_us = [time * 1e6 for time in columns["time"]]
    try:
        supply = interpolate(time_us, columns["v(vdd)"], STEP_SUPPLY_AT_US)
        target = interpolate(time_us, columns["v(re)"], edge_us + STEP_TARGET_AFTER_US)
    except DatasheetError as error:
        raise DatasheetError(f"{path}: {error} us") from None
    step = Step(run, cell, edge_us, settle_us, time_us, columns["v(re)"], supply / UNITS_TOTAL, target)

    # the waveform must give the log's figure back
    exit_us = step.last_exit_us()
    if exit_us is None or abs(exit_us - settle_us) > 0.05:
        raise DatasheetError(f"{path}: last exit from the band at {exit_us} us after the edge, "
                             f"the log says {settle_us} us")
    return step


def draw_step(step, picture):
    start, stop = step.edge_us - 1, step.edge_us + 14
    window = [index for index, time in enumerate(step.time_us) if start <= time <= stop]
    times = [step.time_us[index] - step.edge_us for index in window]
    errors = step.error_lsb()

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE_INCHES, sharex=True)
    upper.plot(times, [step.re[index] for index in window], lw=0.9)
    upper.axhline(step.target, color="0.5", lw=0.6, ls=":")
    upper.set_ylabel("RE (V)")
    lower.plot(times, [errors[index] for index in window], lw=0.9)
    lower.axhspan(-0.5, 0.5, color="tab:green", alpha=0.15, label="0.5 LSB band")
    lower.set_ylim(-3, 3)
    lower.set_ylabel("RE - final (LSB)")
    lower.set_xlabel("time after the code edge (us)")
    for axis in (upper, lower):
        axis.axvline(step.settle_us, color="tab:red", lw=0.8, ls="--")
    lower.annotate(f"{step.settle_us:.2f} us", (step.settle_us, -2.5), xytext=(4, 0),
                   textcoords="offset points", fontsize=8, color="tab:red")
    lower.legend(fontsize=8, loc="upper right")
    first, last = step.codes
    upper.set_title(f"code {first} to {last} into the {CELL_NAMES[step.cell]}, {step.run.conditions}", fontsize=9)
    save(figure, [upper, lower], picture)


def summarise_step(step):
    first, last = step.codes
    return [f"worst 16-LSB step {step.settle_us:.2f} us to within 0.5 LSB, code {first} to {last} into the "
            f"{CELL_NAMES[step.cell]} (the edge at {step.edge_us} us of the bench)",
            f"LSB {step.lsb * 1000:.3f} mV"]


# Loop gain of the worst stability case

LOOP_FIGURE = re.compile(r"^pm_deg_cell(\d)_code(\d+)$")


@dataclass
class LoopGain:
    run: Run
    cell: str
    code: int
    pm_deg: float
    fu_khz: float
    frequency: list
    magnitude: list
    phase: list


def read_loop_gain(out):
    run = find_run(out, "loop_gain")
    run.figure("pm_min_deg")
    cases = [(value, cell, int(code)) for value, cell, code in run.matching(LOOP_FIGURE, "pm_deg_cell*_code*")]
    pm_deg, cell, code = min(cases)
    if abs(pm_deg - run.figures["pm_min_deg"]) > 1e-3:
        raise DatasheetError(f"{run.folder}: pm_min_deg is not the smallest case")
    fu_khz = run.figure(f"fu_khz_cell{cell}_code{code}")
    path = run.folder / f"loop_cell{cell}_code{code}.txt"
    columns = read_columns(path, ("frequency", "loop_mag", "loop_phase"))
    crossing = unity_crossing(columns["frequency"], columns["loop_mag"])
    if crossing is None or abs(crossing / 1000 / fu_khz - 1) > 0.02:
        raise DatasheetError(f"{path}: loop gain falls through 1 at {crossing} Hz, the log says {fu_khz} kHz")
    return LoopGain(run, cell, code, pm_deg, fu_khz, columns["frequency"], columns["loop_mag"],
                    columns["loop_phase"])


def unity_crossing(frequency, magnitude):
    """First frequency where the magnitude falls through 1, interpolated on log scales."""
    for index in range(1, len(frequency)):
        if magnitude[index - 1] >= 1 > magnitude[index] and magnitude[index] > 0:
            left, right = math.log(magnitude[index - 1]), math.log(magnitude[index])
            share = left / (left - right)
            return math.exp(math.log(frequency[index - 1])
                            + share * (math.log(frequency[index]) - math.log(frequency[index - 1])))
    return None


def draw_loop_gain(loop, picture):
    fu = loop.fu_khz * 1000
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE_INCHES, sharex=True)
    upper.semilogx(loop.frequency, [20 * math.log10(value) for value in loop.magnitude], lw=0.9)
    upper.axhline(0, color="0.5", lw=0.6)
    upper.set_ylabel("loop gain (dB)")
    lower.semilogx(loop.frequency, loop.phase, lw=0.9)
    lower.axhline(-180, color="0.5", lw=0.6)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axis in (upper, lower):
        axis.axvline(fu, color="tab:red", lw=0.8, ls="--")
    upper.annotate(f"{loop.fu_khz:.1f} kHz", (fu, 0), xytext=(4, 6), textcoords="offset points",
                   fontsize=8, color="tab:red")
    lower.annotate("", xy=(fu, loop.pm_deg - 180), xytext=(fu, -180),
                   arrowprops={"arrowstyle": "<->", "color": "tab:red", "lw": 0.8})
    lower.annotate(f"PM {loop.pm_deg:.1f} deg", (fu, loop.pm_deg / 2 - 180), xytext=(6, 0),
                   textcoords="offset points", fontsize=8, color="tab:red", va="center")
    upper.set_title(f"code {loop.code} into the {LOOP_CELLS.get(loop.cell, 'cell ' + loop.cell)}, "
                    f"{loop.run.conditions}", fontsize=9)
    save(figure, [upper, lower], picture)


def summarise_loop_gain(loop):
    return [f"smallest phase margin {loop.pm_deg:.1f} deg at code {loop.code} into the "
            f"{LOOP_CELLS.get(loop.cell, 'cell ' + loop.cell)}, unity-gain frequency {loop.fu_khz:.1f} kHz there",
            f"lowest unity-gain frequency into either cell {loop.run.figure('fu_cell_min_khz'):.1f} kHz"]


# Noise density

@dataclass
class Noise:
    run: Run
    frequency: list
    density_nv: list
    at_1k_nv: float
    blocks: dict = field(default_factory=dict)


def read_noise(out):
    run = find_run(out, "noise_density")
    at_1k_nv = run.figure("vn_1k_nv")
    columns = read_columns(run.folder / "noise_density.txt", ("frequency", "onoise_spectrum"))
    density_nv = [value * 1e9 for value in columns["onoise_spectrum"]]
    if min(density_nv) <= 0:
        raise DatasheetError(f"{run.folder / 'noise_density.txt'}: density not positive")
    blocks = {BLOCKS[name[3:-3]]: value for name, value in run.figures.items()
              if name.startswith("vn_") and name.endswith("_nv") and name[3:-3] in BLOCKS}
    return Noise(run, columns["frequency"], density_nv, at_1k_nv, blocks)


def draw_noise(noises, picture):
    figure, axis = plt.subplots(figsize=SIZE_INCHES)
    ranks = sorted(range(len(noises)), key=lambda index: noises[index].at_1k_nv)
    for index, noise in enumerate(noises):
        line, = axis.loglog(noise.frequency, noise.density_nv, lw=0.9, label=noise.run.conditions)
        axis.plot([1000], [noise.at_1k_nv], "o", ms=4, color=line.get_color())
        rank = ranks.index(index)
        axis.annotate(f"{noise.at_1k_nv:.0f} nV/rtHz", (1000, noise.at_1k_nv),
                      xytext=(6, -12 if rank == 0 else 4 + 10 * (rank - 1)),
                      textcoords="offset points", fontsize=8, color=line.get_color())
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("RE noise (nV/rtHz)")
    axis.set_title("RE noise at code 128, 5 Mohm cell", fontsize=9)
    axis.legend(fontsize=8)
    save(figure, [axis], picture)


def summarise_noise(noise):
    blocks = ", ".join(f"{block} {value:.1f}" for block, value in
                       sorted(noise.blocks.items(), key=lambda item: -item[1]))
    lines = [f"RE noise at 1 kHz {noise.at_1k_nv:.1f} nV/rtHz"]
    if blocks:
        lines.append(f"by block at 1 kHz, nV/rtHz: {blocks}")
    return lines


# Phase margin against the double-layer capacitance

ELECTRODE_FIGURE = re.compile(r"^pm_deg_rs(\d+)_cdl(\d+)$")


@dataclass
class Electrode:
    run: Run
    points: dict

    def resistances(self):
        return sorted(self.points)


def read_electrode(out):
    run = find_run(out, "electrode")
    if "unregulated operating point" in run.log:
        raise DatasheetError(f"{run.folder}: an operating point was not the regulated one")
    points = {}
    for value, resistance, picofarads in run.matching(ELECTRODE_FIGURE, "pm_deg_rs*_cdl*"):
        fu_khz = run.figure(f"fu_khz_rs{resistance}_cdl{picofarads}")
        points.setdefault(int(resistance), {})[int(picofarads)] = (value, fu_khz)
    capacitances = {tuple(sorted(values)) for values in points.values()}
    if len(capacitances) != 1 or len(next(iter(capacitances))) < 3:
        raise DatasheetError(f"{run.folder}: each solution resistance needs the same three or more capacitances")
    return Electrode(run, points)


def draw_electrode(electrode, picture):
    figure, axis = plt.subplots(figsize=SIZE_INCHES)
    for resistance in electrode.resistances():
        points = electrode.points[resistance]
        capacitances = sorted(points)
        label = f"R_s {resistance} ohm" if resistance < 1000 else f"R_s {resistance / 1000:g} kohm"
        axis.semilogx([value / 1000 for value in capacitances], [points[value][0] for value in capacitances],
                      "o-", ms=3, lw=0.9, label=label)
    axis.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.axhline(PM_LIMIT_DEG, color="tab:red", lw=0.8, ls="--", label=f"{PM_LIMIT_DEG} deg")
    axis.axvline(BENCH_CELL_PF / 1000, color="0.5", lw=0.6, ls=":")
    axis.annotate(f"{BENCH_CELL_PF} pF bench cell", (BENCH_CELL_PF / 1000, axis.get_ylim()[0]), xytext=(3, 4),
                  textcoords="offset points", fontsize=8, color="0.4")
    axis.set_xlabel("double-layer capacitance (nF)")
    axis.set_ylabel("phase margin (deg)")
    axis.set_title(f"loop phase margin at code 128, {electrode.run.conditions}", fontsize=9)
    axis.legend(fontsize=8)
    save(figure, [axis], picture)


def capacitance_at_limit(points):
    """C_dl in pF where the margin first falls through the limit, interpolated in log C, or None."""
    capacitances = sorted(points)
    for smaller, larger in zip(capacitances, capacitances[1:]):
        above, below = points[smaller][0] - PM_LIMIT_DEG, points[larger][0] - PM_LIMIT_DEG
        if above >= 0 > below:
            share = above / (above - below)
            return math.exp(math.log(smaller) + share * (math.log(larger) - math.log(smaller)))
    return None


def summarise_electrode(electrode):
    lines = []
    for resistance in electrode.resistances():
        limit = capacitance_at_limit(electrode.points[resistance])
        if limit is None:
            lines.append(f"with R_s {resistance} ohm the margin does not cross {PM_LIMIT_DEG} deg in this range")
        else:
            lines.append(f"with R_s {resistance} ohm the margin falls to {PM_LIMIT_DEG} deg at about {limit:.0f} pF")
    lines.append("C_dl (pF) | " + " | ".join(f"R_s {resistance} ohm: PM (deg), f_u (kHz)"
                                             for resistance in electrode.resistances()))
    first = electrode.resistances()[0]
    for picofarads in sorted(electrode.points[first]):
        cells = [f"{electrode.points[resistance][picofarads][0]:6.1f}, {electrode.points[resistance][picofarads][1]:6.1f}"
                 for resistance in electrode.resistances()]
        lines.append(f"{picofarads:>9} | " + " | ".join(cells))
    return lines


# Drawing and the summary

def save(figure, axes, picture):
    for axis in axes:
        axis.grid(alpha=0.3, which="both" if axis.get_xscale() == "log" else "major")
    figure.tight_layout()
    figure.savefig(picture, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def section(title, picture, runs, lines):
    text = [title, f"  plot: {picture}"]
    for run in runs:
        text.append(f"  run: {run.command}")
        text.append(f"  corner: {run.corner} ({run.conditions}), folder {run.folder}")
    text += [f"  {line}" for line in lines]
    print(f"{picture} from " + ", ".join(str(run.folder) for run in runs))
    return "\n".join(text)


def netlist_note(runs):
    kinds = {(run.extracted, run.schematics) for run in runs}
    if len(kinds) == 1:
        extracted, schematics = kinds.pop()
        if extracted == ("ota",):
            return ("Every run simulates the whole macro at transistor level in ngspice, with the OTA extracted "
                    f"from its layout (capacitance only) and every other block as a schematic "
                    f"({', '.join(schematics)}).")
    lines = ["The runs simulate different netlists:"]
    for run in runs:
        lines.append(f"  {run.folder}: extracted {', '.join(run.extracted) or 'none'}, "
                     f"schematics {', '.join(run.schematics) or 'none'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", help="--out folder of the sweep bench")
    parser.add_argument("--step", help="--out folder of the step bench")
    parser.add_argument("--loop-gain", help="--out folder of the loop_gain bench")
    parser.add_argument("--electrode", help="--out folder of the electrode bench")
    parser.add_argument("--noise", nargs="+", default=[], help="--out folders of the noise_density bench")
    parser.add_argument("--doc", default="doc", help="folder for the PNGs")
    parser.add_argument("--summary", help="text file of the figures behind each plot")
    parser.add_argument("--run", default="", help="what made the runs, for the summary")
    args = parser.parse_args(argv)

    # every input is read and checked before anything is drawn
    try:
        transfer = read_transfer(args.sweep) if args.sweep else None
        step = read_step(args.step) if args.step else None
        loop = read_loop_gain(args.loop_gain) if args.loop_gain else None
        electrode = read_electrode(args.electrode) if args.electrode else None
        noises = [read_noise(out) for out in args.noise]
    except (DatasheetError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    if not any((transfer, step, loop, electrode, noises)):
        print("plot_datasheet: no run folders given", file=sys.stderr)
        return 1

    doc = Path(args.doc)
    doc.mkdir(parents=True, exist_ok=True)
    sections = []
    if transfer:
        picture = doc / f"transfer_{transfer.run.corner}.png"
        draw_transfer(transfer, picture)
        sections.append(section("Transfer, and the load row on the OTA's fixture", picture, [transfer.run],
                                summarise_transfer(transfer)))
    if step:
        picture = doc / f"step_{step.run.corner}.png"
        draw_step(step, picture)
        sections.append(section("Worst 16-LSB step", picture, [step.run], summarise_step(step)))
    if loop:
        picture = doc / f"loop_gain_{loop.run.corner}.png"
        draw_loop_gain(loop, picture)
        sections.append(section("Loop gain, worst case of the stability bench", picture, [loop.run],
                                summarise_loop_gain(loop)))
    if noises:
        picture = doc / "noise_density.png"
        draw_noise(noises, picture)
        lines = []
        for noise in noises:
            lines += [f"{noise.run.corner}: {line}" for line in summarise_noise(noise)]
        sections.append(section("RE noise density at code 128, 5 Mohm cell", picture,
                                [noise.run for noise in noises], lines))
    if electrode:
        picture = doc / f"phase_margin_cdl_{electrode.run.corner}.png"
        draw_electrode(electrode, picture)
        sections.append(section("Phase margin against the double-layer capacitance, code 128, cell of the "
                                "stability bench with C_dl and R_s changed", picture, [electrode.run],
                                summarise_electrode(electrode)))

    if args.summary:
        heading = "jerstat datasheet figures" + (f", from {args.run}" if args.run else "")
        runs = [run for run in (transfer and transfer.run, step and step.run, loop and loop.run,
                                electrode and electrode.run, *(noise.run for noise in noises)) if run]
        Path(args.summary).write_text("\n\n".join([heading, netlist_note(runs), *sections]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
