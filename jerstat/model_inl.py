"""Endpoint-fit INL of the jerstat model over mismatch draws of the string units and both pair offsets."""

import argparse
import math
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jerstat.linearity import analyse
from jerstat.spice_run import RunError, read_columns, run_deck

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "jerstat.va"
STRING = ROOT / "spice" / "dac.spice"

CODES = 256
UNITS = 313
UNITS_BELOW = 29

# res_high_po as the kit models it: the body's sheet over l + 0.247 um, the head's 346 ohm um over
# w + 0.156 um, and their matching over the square root of each one's area (the head is 1 um long)
MATCHING_PCT_UM = 2.06
HEAD_MATCHING_PCT_UM = 6.3
SHEET_OHM = 325.0
HEAD_OHM_UM = 345.83
BODY_EXTRA_UM = 0.247
HEAD_EXTRA_UM = 0.1558
# offset sigma of each pair region over the 30 mismatch samples at tt
SIGMA_VOS_P = 1.80e-3
SIGMA_VOS_N = 1.54e-3

DRAWS_PER_DECK = 100
VDD = 1.8

UNIT_LINE = re.compile(r"^x\S*\s+top\s+bottom\s+vss\s+sky130_fd_pr__res_high_po\s+w=([0-9.]+)\s+l=([0-9.]+)\s*$",
                       re.MULTILINE)
DEFAULT = re.compile(r"^\s*parameter real (\w+) = ([-+0-9.eE]+)", re.MULTILINE)


class DrawError(Exception):
    pass


def unit_sigma(string_text, matching_pct_um=MATCHING_PCT_UM, head_pct_um=HEAD_MATCHING_PCT_UM):
    """Relative sigma of one string unit, body and head terms weighted by their share of its resistance."""
    sizes = UNIT_LINE.findall(string_text)
    if len(sizes) != 1:
        raise DrawError(f"expected one res_high_po unit in the string, found {len(sizes)}")
    width, length = (float(value) for value in sizes[0])
    length += BODY_EXTRA_UM
    head_width = width + HEAD_EXTRA_UM
    body = SHEET_OHM * length / width
    head = HEAD_OHM_UM / head_width
    body_sigma = matching_pct_um / 100 / math.sqrt(width * length) * body / (body + head)
    head_sigma = head_pct_um / 100 / math.sqrt(head_width) * head / (body + head)
    return math.hypot(body_sigma, head_sigma)


def model_defaults(source_text):
    return {name: float(value) for name, value in DEFAULT.findall(source_text)}


def tap_errors(units, n_low, n_total):
    """Per-code tap error in units, against the model's VDD (n_low + k)/n_total."""
    if len(units) != UNITS:
        raise DrawError(f"{len(units)} units, not {UNITS}")
    total = sum(units)
    below = sum(units[:UNITS_BELOW])
    errors = []
    for code in range(CODES):
        errors.append(below / total * n_total - n_low - code)
        below += units[UNITS_BELOW + code]
    return errors


def draw(generator, sigma_unit, defaults):
    units = [1 + sigma_unit * generator.gauss(0, 1) for _ in range(UNITS)]
    return {
        "tap_errors": tap_errors(units, defaults["n_low"], defaults["n_total"]),
        "vos_p": defaults["vos_p"] + SIGMA_VOS_P * generator.gauss(0, 1),
        "vos_n": defaults["vos_n"] + SIGMA_VOS_N * generator.gauss(0, 1),
    }


def model_card(name, sample):
    values = [f"vos_p={sample['vos_p']:.10g}", f"vos_n={sample['vos_n']:.10g}"]
    values += [f"tap_error_{code}={error:.10g}" for code, error in enumerate(sample["tap_errors"])]
    lines = [f".model {name} jerstat"]
    for start in range(0, len(values), 8):
        lines.append("+ " + " ".join(values[start:start + 8]))
    return "\n".join(lines) + "\n"


def deck(samples, osdi):
    parts = [f"jerstat model, {len(samples)} mismatch draws over 256 codes\n\n"]
    for index, sample in enumerate(samples):
        parts.append(model_card(f"draw{index}", sample))
        parts.append(f"n{index} vdd vss code0 code1 code2 code3 code4 code5 code6 code7 test_en ibias "
                     f"ce{index} re{index} tp{index} draw{index}\n")
        parts.append(f"rsolution{index} ce{index} re{index} 54\n"
                     f"cdouble{index} re{index} we 432p\n"
                     f"rcharge{index} re{index} we 5meg\n"
                     f"rtester{index} tp{index} vss 100meg\n\n")
    parts.append(f"""\
vvdd vdd 0 {VDD}
vvss vss 0 0
ibias vdd ibias 1u
rbias vdd ibias 1g
vwe we 0 {VDD / 2}
rtest test_en vss 1k

* code pins decoded from one swept source
vcode code 0 0
""")
    for bit in range(8):
        parts.append(f"bbit{bit} drive{bit} 0 v = v(vdd) * (floor((v(code) + 0.5) / {2 ** bit}) "
                     f"- 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))\n"
                     f"rpin{bit} drive{bit} code{bit} 1k\n")
    saved = " ".join(f"v(re{index})" for index in range(len(samples)))
    names = " ".join(f"re{index}" for index in range(len(samples)))
    lets = "\n".join(f"let re{index} = v(re{index})" for index in range(len(samples)))
    parts.append(f"""
.control
pre_osdi {osdi}
set num_threads=1
save v(code) {saved}
dc vcode 0 255 1
let code = v(code)
{lets}
set wr_vecnames
set wr_singlescale
wrdata levels.txt code {names}
rusage all
.endc

.end
""")
    return "".join(parts)


def inl_of(levels):
    result = analyse(levels, [VDD] * CODES)
    return max(abs(value) for value in result.inl)


def percentile(values, share):
    """Nearest-rank percentile."""
    ordered = sorted(values)
    rank = max(1, math.ceil(share * len(ordered)))
    return ordered[rank - 1]


def run_batch(folder, name, samples, osdi):
    _, seconds = run_deck(folder, name, deck(samples, osdi), kit=False)
    names = [f"re{index}" for index in range(len(samples))]
    columns = read_columns(Path(folder) / name / "levels.txt", ["code", *names])
    if [round(code) for code in columns["code"]] != list(range(CODES)):
        raise DrawError(f"{name}: codes are not 0 to {CODES - 1}")
    return [inl_of(columns[column]) for column in names], seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--matching", type=float, default=MATCHING_PCT_UM,
                        help="res_high_po body matching constant in %%um")
    parser.add_argument("--head-matching", type=float, default=HEAD_MATCHING_PCT_UM,
                        help="res_high_po head matching constant in %%um, 0 to leave it out")
    parser.add_argument("--out", default="build/model_inl")
    args = parser.parse_args(argv)
    try:
        if args.draws < 1:
            raise DrawError("at least one draw")
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        osdi = out / "jerstat.osdi"
        compiled = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], capture_output=True, text=True)
        if compiled.returncode != 0:
            raise DrawError(f"openvaf failed: {(compiled.stdout + compiled.stderr).strip()[-500:]}")

        sigma_unit = unit_sigma(STRING.read_text(), args.matching, args.head_matching)
        defaults = model_defaults(MODEL_SOURCE.read_text())
        generator = random.Random(args.seed)
        samples = [draw(generator, sigma_unit, defaults) for _ in range(args.draws)]
        batches = [samples[start:start + DRAWS_PER_DECK] for start in range(0, len(samples), DRAWS_PER_DECK)]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda item: run_batch(out, f"batch{item[0]}", item[1], osdi.resolve()),
                                    enumerate(batches)))
    except (DrawError, RunError, OSError) as error:
        print(f"model_inl: {error}", file=sys.stderr)
        return 1

    inl = [value for values, _ in results for value in values]
    mean = sum(inl) / len(inl)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in inl) / max(1, len(inl) - 1))
    worst = max(range(len(inl)), key=lambda index: inl[index])
    with open(out / "inl.csv", "w") as table:
        table.write("draw,inl_max_lsb,vos_p_mv,vos_n_mv\n")
        for index, (value, sample) in enumerate(zip(inl, samples)):
            table.write(f"{index},{value:.5f},{sample['vos_p'] * 1e3:.4f},{sample['vos_n'] * 1e3:.4f}\n")

    print(f"draws = {len(inl)}")
    print(f"seed = {args.seed}")
    print(f"unit_sigma_pct = {sigma_unit * 100:.4f}")
    print(f"inl_mean_lsb = {mean:.4f}")
    print(f"inl_sigma_lsb = {sigma:.4f}")
    print(f"inl_p99_lsb = {percentile(inl, 0.99):.4f}")
    print(f"inl_worst_lsb = {inl[worst]:.4f}")
    print(f"inl_worst_draw = {worst}")
    print(f"inl_over_1lsb = {sum(value > 1.0 for value in inl)}")
    print(f"cpu_s = {sum(seconds for _, seconds in results):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
