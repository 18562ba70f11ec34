#!/usr/bin/env python3
"""Resistance of one path through the DAC tree over the tap range, at every corner, for the sizes in gen_arrays."""

import argparse
import importlib.util
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


gmid = load("gmid")
gen_arrays = load("gen_arrays")

# 1 uA through the path keeps the drop under a millivolt
PROBE_A = 1e-6
# the simulator mode of sign-off, which picks a MOS model bin by the width of one finger
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^(r_max_kohm|r_mid_kohm)\s*=\s*(\S+)", re.MULTILINE)


def deck(corner):
    vdd = corner["vdd"]
    lines = ["jerstat tree path"] + gmid.header(corner)
    node = "tap"
    for level, sizes in enumerate(gen_arrays.LEVELS):
        after = gen_arrays.tree_node(level, 0)
        lines.append(sizes.nfet.line(f"xn{level}", node, "vdd", after, "vss", "nfet_01v8_lvt"))
        lines.append(sizes.pfet.line(f"xp{level}", node, "vss", after, "vdd", "pfet_01v8_lvt"))
        node = after
    middle = vdd * (gen_arrays.UNITS_BELOW + 128) / gen_arrays.UNITS
    lines += [
        f"vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "vtap tap 0 0",
        f"iload vdac 0 {PROBE_A}",
        ".control",
        "set num_threads=1",
        f"dc vtap 0.14 {vdd - 0.14:.4f} 0.005",
        f"let path = (v(tap) - v(vdac)) / {PROBE_A} / 1000",
        "let r_max_kohm = vecmax(path)",
        f"meas dc r_mid_kohm find path at={middle:.4f}",
        "print r_max_kohm r_mid_kohm",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def path_resistance(corner):
    with tempfile.TemporaryDirectory() as folder:
        spice = Path(folder) / "path.sp"
        spice.write_text(deck(corner))
        (Path(folder) / ".spiceinit").write_text(SPICE_INIT)
        run = subprocess.run(["ngspice", "-b", spice.name], cwd=folder, capture_output=True, text=True)
    figures = dict(FIGURE.findall(run.stdout))
    if run.returncode != 0 or len(figures) != 2:
        sys.exit(f"tree_path: ngspice failed at {corner['name']}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return float(figures["r_max_kohm"]), float(figures["r_mid_kohm"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="corner name; default all")
    args = parser.parse_args()
    table_of = gmid.corners()
    print("corner,r_max_kohm,r_mid_scale_kohm")
    for name in args.corner or list(table_of):
        if name not in table_of:
            sys.exit(f"tree_path: no corner {name}")
        worst, middle = path_resistance(table_of[name])
        print(f"{name},{worst:.2f},{middle:.2f}")


if __name__ == "__main__":
    main()
