#!/usr/bin/env python3
"""gm/ID tables for the devices jerstat uses, built in ngspice on the kit's models."""

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "jerstat.limits.toml"

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1, 2, 4, 8]),
    "pfet_01v8": ("p", [0.15, 0.2, 0.5, 1, 2, 4, 8]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1, 2, 4, 8]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1, 2, 4, 8]),
}
WIDTH_UM = 5.0
VDS_V = 0.6
STEP_V = 0.01
COLUMNS = ["vgs", "id", "gm", "gds", "cgg", "vth"]


def corners():
    limits = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def header(corner):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    combined = kit / "libs.tech" / "combined"
    if not combined.is_dir():
        sys.exit(f"gmid: no combined models under {combined}")
    process = corner["process"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", "parameters_res_nom", "parameters_cap_nom",
                 "models_global", "models_fet"):
        lines.append(f".include {combined}/continuous/{name}.spice")
    lines.append(f".include {combined}/corners/{process}.spice")
    lines.append(f".temp {corner['temp']}")
    return lines


def deck(corner, device, length, out):
    polarity, _ = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    vdd = corner["vdd"]
    probe = f"@m.xm1.msky130_fd_pr__{device}"
    saved = " ".join(f"{probe}[{name}]" for name in COLUMNS[1:])
    lines = [f"gm/ID table {device} L={length}"] + header(corner) + [
        f"xm1 d g 0 0 sky130_fd_pr__{device} w={WIDTH_UM} l={length} nf=1",
        f"vd d 0 {sign * VDS_V}",
        "vg g 0 0",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"dc vg 0 {sign * vdd} {sign * STEP_V}",
        f"wrdata {out} {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def table(corner, device, folder):
    rows = []
    for length in DEVICES[device][1]:
        raw = folder / f"{device}_L{length}.txt"
        spice = folder / f"{device}_L{length}.sp"
        spice.write_text(deck(corner, device, length, raw.name))
        run = subprocess.run(["ngspice", "-b", spice.name], cwd=folder, capture_output=True, text=True)
        if run.returncode != 0 or not raw.exists():
            sys.exit(f"gmid: ngspice failed on {spice}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        for line in raw.read_text().split("\n"):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * (len(COLUMNS) - 1):
                sys.exit(f"gmid: unexpected line in {raw}: {line}")
            values = [abs(float(fields[0]))] + [float(x) for x in fields[1::2]]
            rows.append((length, values))
        raw.unlink()
    return rows


def write(rows, path):
    with path.open("w") as out:
        out.write("l_um,vgs_v,id_per_um_a,gm_id_per_v,gm_gds,ft_hz,vth_v\n")
        for length, (vgs, current, gm, gds, cgg, vth) in rows:
            current = abs(current)
            if current < 1e-15 or gds <= 0 or cgg <= 0:
                continue
            out.write(f"{length},{vgs:.3f},{current / WIDTH_UM:.4e},{gm / current:.3f},"
                      f"{gm / gds:.1f},{gm / (2 * 3.141592653589793 * cgg):.4e},{abs(vth):.4f}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gmid"))
    parser.add_argument("--corner", action="append", help="corner name; default all")
    args = parser.parse_args()
    table_of = corners()
    chosen = args.corner or list(table_of)
    for name in chosen:
        if name not in table_of:
            sys.exit(f"gmid: no corner {name} in {LIMITS}")
        folder = Path(args.out) / name
        folder.mkdir(parents=True, exist_ok=True)
        for device in DEVICES:
            write(table(table_of[name], device, folder), folder / f"{device}.csv")
        print(f"gmid: {folder}")


if __name__ == "__main__":
    main()
