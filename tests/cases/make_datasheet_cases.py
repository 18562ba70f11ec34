#!/usr/bin/env python3
"""Writes the run folders of known answer that tests/test_plot_datasheet.py reads, into a folder it gives."""

import cmath
import math
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent / "datasheet"
VDD = 1.8
LOW_VDD = 1.62
TAU_US = 2.0
LOOP_GAIN = 1e4
FIRST_POLE = 10.0
SECOND_POLE = 200e3
NETLIST = """* The cells of bench {bench}
* ota, extracted by Magic
.subckt ota vdd vss
.ends ota
* dac
.subckt dac vdd vss
.ends dac
"""


def run_folder(out, bench, corner, figures, conditions, post=None):
    folder = HERE / out / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"Circuit: * run at {conditions}", ""]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    lines.append("Total elapsed time (seconds) = 1.000")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text(NETLIST.format(bench=bench))
    if post:
        (folder / "post.log").write_text("\n".join(f"{name} = {value}" for name, value in post.items()) + "\n")
    return folder


def command_folder(out, bench, corner, figures, vdd, temp):
    folder = HERE / out / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"{name} = {value}" for name, value in figures.items()] + [f"{bench}: 1.0 CPU seconds"]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    (folder / "header.spice").write_text(f"* {corner}\n.option seed=1\n.temp {temp}\n.param vdd={vdd}\n")
    (folder / "cells.spice").write_text(NETLIST.format(bench=bench))
    return folder


def table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def ideal(code, vdd=VDD):
    return vdd * (29 + code) / 313


def sweep():
    # 5 Mohm cell 0.25 LSB high at code 100, and the fixture's 6 kohm cell 0.5 LSB low at code 200
    lsb = VDD / 313
    whole, fixture = [], []
    for code in range(256):
        light = ideal(code) + (0.25 * lsb if code == 100 else 0)
        heavy = ideal(code) - (0.5 * lsb if code == 200 else 0)
        whole.append((code, code, light, VDD))
        fixture.append((code, code, ideal(code), VDD, heavy))
    folder = command_folder("sweep", "sweep", "tt", {"dnl_max_lsb": 0.25, "inl_max_lsb": 0.25}, VDD, 27)
    table(folder / "sweep.txt", ["code", "code", "re", "vdd"], whole)
    table(folder / "shift.txt", ["code", "code", "re", "vdd", "re_6k"], fixture)

    # a run without the fixture's file
    shutil.copytree(HERE / "sweep", HERE / "sweep_no_shift", dirs_exist_ok=True)
    (HERE / "sweep_no_shift" / "spec" / "sweep" / "tt" / "shift.txt").unlink()

    # a command that stopped before printing its time
    shutil.copytree(HERE / "sweep", HERE / "sweep_unfinished", dirs_exist_ok=True)
    log = HERE / "sweep_unfinished" / "spec" / "sweep" / "tt" / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "CPU seconds" not in line) + "\n")


def step():
    # code 255 to 239 at 200 us into the 6 kohm cell, one pole of 2 us
    settle_us = TAU_US * math.log(32)
    start, target = ideal(255, LOW_VDD), ideal(239, LOW_VDD)
    times = [0.0, 59.0] + [195 + index * 0.1 for index in range(251)]
    rows = []
    for time in times:
        volts = start if time <= 200 else target + (start - target) * math.exp(-(time - 200) / TAU_US)
        rows.append((time * 1e-6, volts, LOW_VDD))
    figures = {"t_settle_us_rct5000000_at60": 3.1, "t_settle_us_rct6000_at180": 5.2,
               "t_settle_us_rct6000_at200": round(settle_us, 4), "t_settle_us": round(settle_us, 4)}
    conditions = "ss, 1.62 v, 125 c, res high, cap high"
    folder = run_folder("step", "step", "ss_hot", figures, conditions)
    table(folder / "step_rct6000.txt", ["time", "v(re)", "v(vdd)"], rows)

    shutil.copytree(HERE / "step", HERE / "step_garbled", dirs_exist_ok=True)
    garbled = HERE / "step_garbled" / "spec" / "step" / "ss_hot" / "step_rct6000.txt"
    lines = garbled.read_text().splitlines()
    lines[40] = lines[40].replace("e-04", "e-O4", 1)
    garbled.write_text("\n".join(lines) + "\n")

    shutil.copytree(HERE / "step", HERE / "step_missing", dirs_exist_ok=True)
    (HERE / "step_missing" / "spec" / "step" / "ss_hot" / "step_rct6000.txt").unlink()

    # a log whose worst edge the waveform does not give back
    shutil.copytree(HERE / "step", HERE / "step_disagrees", dirs_exist_ok=True)
    log = HERE / "step_disagrees" / "spec" / "step" / "ss_hot" / "run.log"
    log.write_text(log.read_text().replace(f"= {round(settle_us, 4)}", "= 7.5"))


def loop_gain():
    frequencies = [10 * 10 ** (index / 20) for index in range(141)]
    gains = [LOOP_GAIN / ((1 + 1j * f / FIRST_POLE) * (1 + 1j * f / SECOND_POLE)) for f in frequencies]
    magnitudes = [abs(gain) for gain in gains]
    phases = [math.degrees(cmath.phase(gain)) for gain in gains]

    # unity-gain frequency and phase margin of the two poles, solved in closed form
    square = (-(FIRST_POLE ** 2 + SECOND_POLE ** 2)
              + math.sqrt((FIRST_POLE ** 2 + SECOND_POLE ** 2) ** 2
                          + 4 * (LOOP_GAIN ** 2 - 1) * FIRST_POLE ** 2 * SECOND_POLE ** 2)) / 2
    unity = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(unity / FIRST_POLE) + math.atan(unity / SECOND_POLE))

    figures = {"pm_deg_cell1_code0": 75.0, "fu_khz_cell1_code0": 90.0,
               "pm_deg_cell1_code128": round(margin, 4), "fu_khz_cell1_code128": round(unity / 1000, 4),
               "pm_deg_cell2_code255": 80.0, "fu_khz_cell2_code255": 70.0,
               "pm_min_deg": round(margin, 4), "fu_cell_min_khz": 70.0}
    folder = run_folder("loop_gain", "loop_gain", "ss_cold", figures, "ss, 1.62 v, -40 c, res high, cap high")
    table(folder / "loop_cell1_code128.txt", ["frequency", "loop_mag", "loop_phase"],
          zip(frequencies, magnitudes, phases))

    # one operating point was not the regulated one, so no pm_min_deg
    shutil.copytree(HERE / "loop_gain", HERE / "loop_gain_unregulated", dirs_exist_ok=True)
    log = HERE / "loop_gain_unregulated" / "spec" / "loop_gain" / "ss_cold" / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("pm_min_deg")) + "\n")


def electrode():
    figures = {}
    for resistance, margins in ((54, (70.0, 66.0, 58.5)), (1000, (64.0, 50.0, 21.25))):
        for picofarads, margin in zip((100, 432, 10000), margins):
            figures[f"pm_deg_rs{resistance}_cdl{picofarads}"] = margin
            figures[f"fu_khz_rs{resistance}_cdl{picofarads}"] = 100.0 + picofarads / 1000
    run_folder("electrode", "electrode", "tt", figures, "tt, 1.8 v, 27 c")


def noise():
    frequencies = [10 ** (index / 10) for index in range(61)]
    densities = [math.sqrt(100e-9 ** 2 + (100e-9 ** 2) * 1000 / f) for f in frequencies]
    post = {"vn_xota_nv": 120.0, "vn_string_nv": 40.0}
    folder = run_folder("noise", "noise_density", "tt", {"vn_1k_nv": 141.42}, "tt, 1.8 v, 27 c", post)
    table(folder / "noise_density.txt", ["frequency", "onoise_spectrum"], zip(frequencies, densities))


def main(out=HERE):
    global HERE
    HERE = Path(out)
    shutil.rmtree(HERE, ignore_errors=True)
    sweep()
    step()
    loop_gain()
    electrode()
    noise()


if __name__ == "__main__":
    main(*sys.argv[1:2])
