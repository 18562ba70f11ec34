"""Composite INL and the two OTA offsets from the string taps and the loop offset."""

import argparse
import re as regex
import sys
from pathlib import Path

from jerstat.linearity import CODES, UNITS_TOTAL, Linearity, SweepError, analyse, read_all_codes, read_code_table

GRID = sorted({0, CODES - 1}
              | {8 + 16 * n for n in range(16)}
              | set(range(44, 77, 4))
              | set(range(200, 237, 4)))
CHECKS = [32, 54, 66, 192, 210, 226]

# A loop code whose vdac is this far from its own tap did not select that tap
SELECT_TOLERANCE_LSB = 0.5


class CompositeError(Exception):
    pass


def read_table(path, columns):
    return read_code_table(path, columns, error=CompositeError)


def read_taps(path):
    """Tap voltage and supply of all 256 codes."""
    taps, vdd = read_all_codes(path, "tap", CompositeError, "taps")
    falling = [code for code in range(1, CODES) if taps[code] <= taps[code - 1]]
    if falling:
        raise CompositeError(f"{path}: tap {falling[0]} is not above tap {falling[0] - 1}")
    return taps, vdd


def read_loop(path, codes=GRID + CHECKS):
    """vdac and RE - vdac of each loop code; every code asked for must be there."""
    rows = read_table(path, ("vdac", "offset"))
    absent = [code for code in codes if code not in rows]
    if absent:
        raise CompositeError(f"{path}: {len(absent)} loop codes missing, first {absent[0]}")
    return rows


def interpolate(taps, offset, grid, code):
    """Offset at a code, linear in tap voltage between the grid codes either side."""
    if code in grid:
        return offset[code]
    above = min(point for point in grid if point > code)
    below = max(point for point in grid if point < code)
    share = (taps[code] - taps[below]) / (taps[above] - taps[below])
    return offset[below] + share * (offset[above] - offset[below])


def composite(taps, vdd, loop, grid=GRID, checks=CHECKS):
    lsb = vdd[0] / UNITS_TOTAL
    check_selected(taps, vdd, loop, (*grid, *checks))

    offset = {code: row["offset"] for code, row in loop.items()}
    grid = sorted(grid)
    re = [taps[code] + interpolate(taps, offset, grid, code) for code in range(CODES)]
    result = analyse(re, vdd)

    misses = {code: (offset[code] - interpolate(taps, offset, grid, code)) / lsb for code in checks}
    steps = {code: offset[after] - offset[code] for code, after in zip(grid, grid[1:])}
    return {
        "re": re,
        "inl": result.inl,
        "misses": misses,
        "vos_low": offset[grid[0]],
        "vos_high": offset[grid[-1]],
        "steps": steps,
        "tap_gap": max(abs(loop[code]["vdac"] - taps[code]) for code in (*grid, *checks)),
    }


def report(figures):
    inl_code, inl = Linearity.worst(figures["inl"])
    miss_code = max(figures["misses"], key=lambda code: abs(figures["misses"][code]))
    step_code = max(figures["steps"], key=lambda code: abs(figures["steps"][code]))
    return [
        ("inl_max_lsb", f"{abs(inl):.4f}"),
        ("inl_worst_code", f"{inl_code}"),
        ("inl_worst_signed_lsb", f"{inl:.4f}"),
        ("vos_low_mv", f"{figures['vos_low'] * 1e3:.4f}"),
        ("vos_high_mv", f"{figures['vos_high'] * 1e3:.4f}"),
        ("offset_step_mv", f"{(figures['vos_high'] - figures['vos_low']) * 1e3:.4f}"),
        ("offset_grid_step_max_mv", f"{figures['steps'][step_code] * 1e3:.4f}"),
        ("offset_grid_step_code", f"{step_code}"),
        ("interp_error_max_lsb", f"{abs(figures['misses'][miss_code]):.4f}"),
        ("interp_worst_code", f"{miss_code}"),
        ("interp_worst_signed_lsb", f"{figures['misses'][miss_code]:.4f}"),
        ("tap_vdac_max_uv", f"{figures['tap_gap'] * 1e6:.2f}"),
    ]


def check_selected(taps, vdd, loop, codes):
    """Every loop code's vdac within 0.5 LSB of its own tap."""
    lsb = vdd[0] / UNITS_TOTAL
    for code in codes:
        gap = (loop[code]["vdac"] - taps[code]) / lsb
        if abs(gap) > SELECT_TOLERANCE_LSB:
            raise CompositeError(f"code {code}: vdac is {gap:.2f} LSB from its tap, so the loop "
                                 f"did not select that code")


def full_loop_re(taps, vdd, full):
    """RE read directly at every code of a full loop on the same taps: tap plus that code's own offset."""
    check_selected(taps, vdd, full, range(CODES))
    return [taps[code] + full[code]["offset"] for code in range(CODES)]


def read_sweep_re(path):
    """RE of a whole-circuit sweep at every code, from its columns code, re and vdd."""
    re, _ = read_all_codes(path, "re", CompositeError, "codes")
    return re


def compare(figures, vdd, re_other):
    """Per code: composite INL, the other transfer's INL, their difference and the RE difference, in LSB."""
    inl_other = analyse(re_other, vdd).inl
    lsb = vdd[0] / UNITS_TOTAL
    return [(code, figures["inl"][code], inl_other[code], figures["inl"][code] - inl_other[code],
             (figures["re"][code] - re_other[code]) / lsb) for code in range(CODES)]


def compare_report(rows, against, grid=GRID):
    other_code, other = Linearity.worst([row[2] for row in rows])
    inl_code, inl_gap = Linearity.worst([row[3] for row in rows])
    re_code, re_gap = Linearity.worst([row[4] for row in rows])
    grid_code = max(grid, key=lambda code: abs(rows[code][4]))
    return [
        (f"{against}_inl_max_lsb", f"{abs(other):.4f}"),
        (f"{against}_inl_worst_code", f"{other_code}"),
        ("inl_difference_max_lsb", f"{abs(inl_gap):.4f}"),
        ("inl_difference_worst_code", f"{inl_code}"),
        ("inl_difference_worst_signed_lsb", f"{inl_gap:.4f}"),
        ("re_difference_max_lsb", f"{abs(re_gap):.4f}"),
        ("re_difference_worst_code", f"{re_code}"),
        ("re_difference_worst_signed_lsb", f"{re_gap:.4f}"),
        ("grid_re_difference_max_lsb", f"{abs(rows[grid_code][4]):.4f}"),
        ("grid_re_difference_worst_code", f"{grid_code}"),
    ]


def largest_steps(folder, count=3):
    """Seeds of the samples with the largest offset_step_mv in a mismatch run of this bench."""
    logs = {}
    for log in Path(folder).glob("*sample_*/command.log"):
        match = regex.search(r"sample_(\d+)$", log.parent.name)
        if match:
            logs[int(match.group(1))] = log
    if len(logs) < count:
        raise CompositeError(f"{folder}: {len(logs)} sample logs, need at least {count}")

    steps = {}
    for seed, log in logs.items():
        found = regex.findall(r"^offset_step_mv = (\S+)$", log.read_text(), regex.MULTILINE)
        if len(found) != 1:
            raise CompositeError(f"{log}: {len(found)} lines of offset_step_mv, need one")
        try:
            steps[seed] = float(found[0])
        except ValueError:
            raise CompositeError(f"{log}: offset_step_mv is not a number: {found[0]}") from None
    return sorted(steps, key=lambda seed: (-abs(steps[seed]), seed))[:count]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("taps", nargs="?", help="wrdata file with columns code, tap, vdd for all 256 codes")
    parser.add_argument("loop", nargs="?", help="wrdata file with columns code, vdac, offset for the loop codes")
    against = parser.add_mutually_exclusive_group()
    against.add_argument("--full", help="a full loop of the same fixture on the same taps, columns code, vdac, "
                                        "offset for all 256 codes, to print the difference per code")
    against.add_argument("--sweep", help="a whole-circuit sweep, columns code, re, vdd for all 256 codes, "
                                         "to print the difference per code")
    parser.add_argument("--largest-steps", metavar="FOLDER",
                        help="only print the seeds of the three samples with the largest offset step "
                             "in this bench's folder of a mismatch run")
    args = parser.parse_args(argv)
    if args.largest_steps:
        try:
            print(" ".join(str(seed) for seed in largest_steps(args.largest_steps)))
        except CompositeError as error:
            print(f"composite: {error}", file=sys.stderr)
            return 1
        return 0
    if not (args.taps and args.loop):
        parser.error("need a taps file and a loop file")

    try:
        taps, vdd = read_taps(args.taps)
        loop = read_loop(args.loop)
        figures = composite(taps, vdd, loop)
        lines = report(figures)
        against = "full" if args.full else "sweep" if args.sweep else None
        if args.full:
            rows = compare(figures, vdd, full_loop_re(taps, vdd, read_loop(args.full, codes=range(CODES))))
        elif args.sweep:
            rows = compare(figures, vdd, read_sweep_re(args.sweep))
        if against:
            lines += compare_report(rows, against)
    except (CompositeError, SweepError) as error:
        print(f"composite: {error}", file=sys.stderr)
        return 1

    if against:
        print(f"code composite_inl_lsb {against}_inl_lsb inl_difference_lsb re_difference_lsb")
        for row in rows:
            print(f"{row[0]} {row[1]:.4f} {row[2]:.4f} {row[3]:.4f} {row[4]:.4f}")
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
