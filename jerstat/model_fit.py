"""Fit the jerstat Verilog-A model from block runs at one corner, and sweep it through every code."""

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass, fields
from pathlib import Path

from jerstat.spice_run import Corner, RunError, print_cpu, read_columns, read_figures, run_deck

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "jerstat.va"
SWEEP_DECK = ROOT / "benches" / "sweep.sp"

CODES = 256
UNITS_BELOW = 29
UNITS_TOTAL = 313

HOLD_LINE = re.compile(r"^\.param hold = \S+$", re.MULTILINE)
TOP_INCLUDE = re.compile(r"^\.include spice/jerstat\.spice\n", re.MULTILINE)
DUT_LINE = re.compile(r"^xdut (.+) jerstat$", re.MULTILINE)


class FitError(Exception):
    pass


@dataclass
class Parameters:
    n_low: float
    n_total: float
    vos_p: float
    vos_n: float
    n_on: float
    n_width: float
    p_off: float
    p_width: float
    share_mid: float
    gain: float
    f_unity: float
    slew_rate: float
    i_source: float
    i_sink: float

    def model_card(self, name="jerstat_model"):
        values = " ".join(f"{field.name}={getattr(self, field.name):.10g}" for field in fields(self))
        return f".model {name} jerstat {values}\n"


# String and tree

def fit_string(tap_low, tap_high, supply):
    """n_low and n_total from the taps of codes 0 and 255: tap(k) = VDD (n_low + k)/n_total."""
    if supply <= 0:
        raise FitError(f"supply {supply} V is not positive")
    span = tap_high - tap_low
    if span <= 0:
        raise FitError(f"tap 255 ({tap_high} V) is not above tap 0 ({tap_low} V)")
    n_total = (CODES - 1) * supply / span
    n_low = tap_low / supply * n_total
    return n_low, n_total


# Crossover of the input pairs

def threshold(level, width):
    """The model's smooth step, 0.5 (1 + tanh(level / width))."""
    return 0.5 * (1 + math.tanh(level / width))


def share_model(level, n_on, n_width, p_half, p_width, share_mid):
    """The n-pair's share of the input gm: on_n (1 - (1 - share_mid) on_p)."""
    return threshold(level - n_on, n_width) * (1 - (1 - share_mid) * threshold(p_half - level, p_width))


def crossing(x, y, level, last=False):
    """x where y first (or last) rises through level, interpolated linearly; None if it never does."""
    order = range(len(y) - 1, 0, -1) if last else range(1, len(y))
    for index in order:
        before, after = y[index - 1], y[index]
        if before < level <= after:
            return x[index - 1] + (level - before) / (after - before) * (x[index] - x[index - 1])
    return None


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[row]) + [vector[row]] for row in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise FitError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in range(size - 1, -1, -1):
        result[row] = (rows[row][size] - sum(rows[row][index] * result[index]
                                             for index in range(row + 1, size))) / rows[row][row]
    return result


def least_squares(residuals, start, iterations=200):
    """Levenberg-Marquardt with a forward-difference Jacobian."""
    theta = list(start)
    errors = residuals(theta)
    cost = sum(error * error for error in errors)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = []
        for index in range(len(theta)):
            step = 1e-6 * max(1.0, abs(theta[index]))
            moved = list(theta)
            moved[index] += step
            jacobian.append([(after - before) / step for after, before in zip(residuals(moved), errors)])
        normal = [[sum(a * b for a, b in zip(jacobian[i], jacobian[j])) for j in range(len(theta))]
                  for i in range(len(theta))]
        gradient = [sum(a * b for a, b in zip(jacobian[i], errors)) for i in range(len(theta))]
        while True:
            damped = [[normal[i][j] + (damping * normal[i][i] + 1e-12 if i == j else 0.0)
                       for j in range(len(theta))] for i in range(len(theta))]
            trial = [value + delta for value, delta in zip(theta, solve(damped, [-g for g in gradient]))]
            trial_errors = residuals(trial)
            trial_cost = sum(error * error for error in trial_errors)
            if trial_cost < cost:
                break
            damping *= 4
            if damping > 1e12:
                return theta, cost
        improvement = cost - trial_cost
        theta, errors, cost = trial, trial_errors, trial_cost
        damping = max(damping / 3, 1e-9)
        if improvement < 1e-12 * max(cost, 1e-30):
            break
    return theta, cost


def fit_crossover(common, n_current, p_current, supply):
    """Crossover of the model's share_n = on_n (1 - (1 - share_mid) on_p), each 'on' a tanh step.

    share_n is the n-pair's share of the two pairs' currents, each normalised to its own largest
    value, over a common-mode ramp from code 0 to code 255. Where a transition lies partly beyond
    the ramp (the p-pair still conducts at code 255 at ff_hot), the least-squares fit places it
    from the part that is seen.
    """
    if len(common) < 10 or not len(common) == len(n_current) == len(p_current):
        raise FitError("too few or unequal crossover points")
    n_top, p_top = max(n_current), max(p_current)
    if n_top <= 0 or p_top <= 0:
        raise FitError("a pair never conducts on the ramp")
    share = []
    for n_value, p_value in zip(n_current, p_current):
        n_part, p_part = n_value / n_top, p_value / p_top
        if n_part + p_part <= 0:
            raise FitError("neither pair conducts at one point of the ramp")
        share.append(n_part / (n_part + p_part))
    if share[-1] - share[0] < 0.3:
        raise FitError(f"no crossover on the ramp (share {share[0]:.2f} to {share[-1]:.2f})")

    # start from the half points where they are seen
    middle = min(range(len(common)), key=lambda index: abs(common[index] - supply / 2))
    share_mid = min(max(share[middle], 0.05), 0.95)
    n_on = crossing(common, share, 0.5 * share_mid)
    p_half = crossing(common, share, 1 - 0.5 * (1 - share_mid), last=True)
    start = [common[0] if n_on is None else n_on, math.log(0.05),
             common[-1] + 0.1 if p_half is None else p_half, math.log(0.05), share_mid]

    stride = max(1, len(common) // 400)
    points = list(zip(common[::stride], share[::stride]))

    def residuals(theta):
        n_on, log_n_width, p_half, log_p_width, share_mid = theta
        n_width, p_width = math.exp(min(log_n_width, 5)), math.exp(min(log_p_width, 5))
        return [share_model(level, n_on, n_width, p_half, p_width, share_mid) - value for level, value in points]

    theta, cost = least_squares(residuals, start)
    rms = math.sqrt(cost / len(points))
    if rms > 0.05:
        raise FitError(f"crossover fit misses the pair shares by {rms:.3f} rms")
    n_on, log_n_width, p_half, log_p_width, share_mid = theta
    if not 0 < share_mid < 1:
        raise FitError(f"fitted share at mid-supply {share_mid:.3f} is not between 0 and 1")
    return {"n_on": n_on, "n_width": math.exp(log_n_width), "p_off": supply - p_half,
            "p_width": math.exp(log_p_width), "share_mid": share_mid}


def end_offsets(vos_low, vos_high, share_low, share_high):
    """Each pair's own offset from the loop offsets at codes 0 and 255, where the n-pair's share
    of the input gm is share_low and share_high."""
    spread = share_high - share_low
    if spread < 0.3:
        raise FitError(f"the n-pair's share moves only {spread:.2f} from code 0 to code 255")
    vos_p = (vos_low * share_high - vos_high * share_low) / spread
    vos_n = ((1 - share_low) * vos_high - (1 - share_high) * vos_low) / spread
    return vos_p, vos_n


# Decks

STRING_DECK = """\
jerstat string and tree at codes 0 and 255

.include {header}
.include {netlist}

xbuffer vdd vss code0 code1 code2 code3 code4 code5 code6 code7 test_en b0 b1 b2 b3 b4 b5 b6 b7 bn0
+ bn1 bn2 bn3 bn4 bn5 bn6 bn7 test test_n codebuf
xdac vdd vss b0 b1 b2 b3 b4 b5 b6 b7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 vdac dac

vvdd vdd 0 {{vdd}}
vvss vss 0 0
vcode code 0 0
bcode0 code0 0 v = v(code)
bcode1 code1 0 v = v(code)
bcode2 code2 0 v = v(code)
bcode3 code3 0 v = v(code)
bcode4 code4 0 v = v(code)
bcode5 code5 0 v = v(code)
bcode6 code6 0 v = v(code)
bcode7 code7 0 v = v(code)
vtest test_en 0 0

.control
set num_threads=1
op
let tap_low = v(vdac)
let supply = v(vdd)
print tap_low supply
alter vcode dc = $&supply
op
let tap_high = v(vdac)
print tap_high
rusage all
.endc

.end
"""

# The pair currents come from copies of the schematic's pair devices driven from the OTA's own
# nets, as in the overlap bench, because the extracted OTA's devices cannot be probed.
FOLLOWER = """\
.include {header}
.include {netlist}

.param low = {{vdd * 29 / 313}}
.param mid = {{vdd * 157 / 313}}
.param high = {{vdd * 284 / 313}}

xbias vdd vss ibias tail_n tail_p fold_p cascode_p cascode_n classab_p classab_n bias
xota vdd vss inp inn ce tail_n tail_p fold_p cascode_p cascode_n classab_p classab_n ota

* cell
rsolution ce re 54
cline re vss 85f
cdouble re we 432p
rcharge re we 5meg
"""

STEP_DECK = """\
jerstat OTA as a follower in the cell: offsets, crossover, slew and current limits

""" + FOLLOWER + """\
rsense re inn 1m

* supply and bias ramp, then code 0 until 60 us, a ramp to code 255 until 260 us, steps down
* at 300 us and up at 330 us, and a 10 ohm load from 360 us: sourcing, then sinking from 380 us
vvdd vdd 0 pwl(0 0 10u {{vdd}})
vvss vss 0 0
ibias vdd ibias pwl(0 0 10u 1u)
rbias vdd ibias 1g
vwe we 0 pwl(0 0 10u {{vdd/2}})
vsource source 0 pwl(0 0 10u {{low}} 60u {{low}} 260u {{high}} 300u {{high}} 300.01u {{low}}
+ 330u {{low}} 330.01u {{high}} 380u {{high}} 380.01u {{low}} 400u {{low}})
rpath source inp 60k
cpath inp vss 0.5p
vcontrol control 0 pwl(0 0 360u 0 360.01u 1)
sload ce load control 0 load_switch
vload load we 0
.model load_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)

bcopy_inp copy_inp 0 v = v(inp)
bcopy_inn copy_inn 0 v = v(inn)
bcopy_common_n copy_common_n 0 v = v(xota.common_n)
bcopy_common_p copy_common_p 0 v = v(xota.common_p)
bcopy_top_right copy_top_right 0 v = v(xota.fold_top_right)
bcopy_top_left copy_top_left 0 v = v(xota.fold_top_left)
bcopy_bottom_right copy_bottom_right 0 v = v(xota.fold_bottom_right)
bcopy_bottom_left copy_bottom_left 0 v = v(xota.fold_bottom_left)
vmeter_n_plus copy_top_right meter_n_plus 0
vmeter_n_minus copy_top_left meter_n_minus 0
vmeter_p_plus copy_bottom_right meter_p_plus 0
vmeter_p_minus copy_bottom_left meter_p_minus 0
xcopy_n_plus meter_n_plus copy_inp copy_common_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcopy_n_minus meter_n_minus copy_inn copy_common_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcopy_p_plus meter_p_plus copy_inp copy_common_p copy_common_p sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcopy_p_minus meter_p_minus copy_inn copy_common_p copy_common_p sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

.option klu reltol=1e-4 trtol=70

.control
set num_threads=1
save v(inp) v(inn) v(vdd) i(vload) i(vmeter_n_plus) i(vmeter_n_minus) i(vmeter_p_plus) i(vmeter_p_minus)
tran 0.1u 400u 0 0.2u uic

* the offsets are measured as differences, because a measure keeps only 7 digits
let offset = v(inn) - v(inp)
meas tran vos_low find offset at=59.9u
meas tran vos_high find offset at=299.9u
meas tran inp_low find v(inp) at=59.9u
meas tran inp_high find v(inp) at=299.9u
let swing = inp_high - inp_low
let upper = inp_low + 0.9 * swing
let lower = inp_low + 0.1 * swing
meas tran fall_time trig v(inn) val=upper fall=1 td=300u targ v(inn) val=lower fall=1 td=300u
meas tran rise_time trig v(inn) val=lower rise=1 td=330u targ v(inn) val=upper rise=1 td=330u
let slew_fall = 0.8 * swing / fall_time
let slew_rise = 0.8 * swing / rise_time
meas tran i_source find i(vload) at=379.9u
meas tran i_sink find i(vload) at=399.9u
let i_source = abs(i_source)
let i_sink = abs(i_sink)
print vos_low vos_high inp_low inp_high slew_fall slew_rise i_source i_sink

linearize v(inp) v(inn) v(vdd) i(vmeter_n_plus) i(vmeter_n_minus) i(vmeter_p_plus) i(vmeter_p_minus)
let common = (v(inp) + v(inn)) / 2
let npair = abs(i(vmeter_n_plus)) + abs(i(vmeter_n_minus))
let ppair = abs(i(vmeter_p_plus)) + abs(i(vmeter_p_minus))
set wr_vecnames
set wr_singlescale
wrdata ramp.txt common npair ppair
rusage all
.endc

.end
"""

# The loop is broken at inn by a Tian probe. The DC solver can land on the unstable class-AB
# state with both output devices on, so the operating point is checked against the input.
LOOP_DECK = """\
jerstat OTA loop gain as a follower in the cell at code 128

""" + FOLLOWER + """\
vprobe inn re dc 0 ac 1
iprobe 0 inn dc 0 ac 0

vvdd vdd 0 {{vdd}}
vvss vss 0 0
ibias vdd ibias 1u
rbias vdd ibias 1g
vwe we 0 {{vdd/2}}
vinp inp 0 {{mid}}

.option keepopinfo

.control
set num_threads=1
ac dec 10 1m 100meg
let tv = -v(re) / v(inn)
set voltage_plot = $curplot
setplot previous
let regulation_mv = abs(v(inn) - v(inp)) * 1000
print regulation_mv
setplot $voltage_plot
reset
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 10 1m 100meg
let ti = i(vprobe) / (1 - i(vprobe))
let tv = {{$voltage_plot}}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
let gain = loop_mag[0]
let phase_low = loop_phase[0]
meas ac f_unity when loop_mag=1 fall=1
print gain phase_low f_unity
rusage all
.endc

.end
"""

# The model steps through the codes with the sweep bench's own deck

def replace_once(pattern, replacement, text, what):
    text, count = pattern.subn(lambda match: match.expand(replacement), text)
    if count != 1:
        raise FitError(f"{SWEEP_DECK.name}: {count} {what} lines, expected one")
    return text


def sweep_deck(hold=None):
    """The sweep bench's deck, with each code held hold seconds in place of its own default."""
    text = SWEEP_DECK.read_text()
    if hold is not None:
        text = replace_once(HOLD_LINE, f".param hold = {hold * 1e6:.6g}u", text, "hold")
    return text


def model_deck(text, parameters, osdi, corner):
    """The sweep deck with the fitted model in place of the circuit, at the corner's supply and temperature."""
    text = replace_once(TOP_INCLUDE, "", text, "top-level include")
    text = replace_once(DUT_LINE, r"nmodel \1 jerstat_model", text, "circuit")
    title, rest = text.split("\n", 1)
    return (f"{title}, Verilog-A model\n\n{parameters.model_card()}.param vdd = {corner.vdd:.10g}\n"
            f".option temp={corner.temp:g}\n\n.control\npre_osdi {osdi}\n.endc\n{rest}")


# Block runs and the fit

def run_blocks(corner, folder, cpu):
    kit = {"header": corner.header, "netlist": corner.netlist}

    log, cpu["string"] = run_deck(folder, "string", STRING_DECK.format(**kit))
    string = read_figures(log, ("tap_low", "tap_high", "supply"), "string run")
    n_low, n_total = fit_string(string["tap_low"], string["tap_high"], string["supply"])

    log, cpu["follower"] = run_deck(folder, "follower", STEP_DECK.format(**kit))
    step = read_figures(log, ("vos_low", "vos_high", "inp_low", "inp_high", "slew_fall", "slew_rise",
                              "i_source", "i_sink"), "follower run")
    ramp = read_columns(folder / "follower" / "ramp.txt", ("time", "common", "npair", "ppair"))
    on_ramp = [index for index, time in enumerate(ramp["time"]) if 60e-6 <= time <= 260e-6]
    crossover = fit_crossover([ramp["common"][index] for index in on_ramp],
                              [ramp["npair"][index] for index in on_ramp],
                              [ramp["ppair"][index] for index in on_ramp], corner.vdd)
    shares = [share_model(level, crossover["n_on"], crossover["n_width"], corner.vdd - crossover["p_off"],
                          crossover["p_width"], crossover["share_mid"]) for level in (step["inp_low"], step["inp_high"])]
    vos_p, vos_n = end_offsets(step["vos_low"], step["vos_high"], *shares)

    log, cpu["loop"] = run_deck(folder, "loop", LOOP_DECK.format(**kit))
    loop = read_figures(log, ("regulation_mv", "gain", "phase_low", "f_unity"), "loop run")
    if loop["regulation_mv"] > 10:
        raise FitError(f"loop run: operating point {loop['regulation_mv']:.1f} mV from its input, not regulated")
    if abs(loop["phase_low"]) > 10:
        raise FitError(f"loop run: phase {loop['phase_low']:.1f} deg at 1 mHz, so the gain there is not its DC value")

    return Parameters(n_low=n_low, n_total=n_total, vos_p=vos_p, vos_n=vos_n,
                      gain=loop["gain"], f_unity=loop["f_unity"],
                      slew_rate=min(step["slew_fall"], step["slew_rise"]),
                      i_source=step["i_source"], i_sink=step["i_sink"], **crossover)


def compile_model(folder):
    osdi = Path(folder) / "jerstat.osdi"
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise FitError(f"openvaf failed: {(result.stdout + result.stderr).strip()[-500:]}")
    return osdi


def read_sweep(path):
    columns = read_columns(path, ("code", "re", "vdd"))
    if len(columns["code"]) != CODES:
        raise FitError(f"{path}: {len(columns['code'])} codes, not {CODES}")
    if [round(code) for code in columns["code"]] != list(range(CODES)):
        raise FitError(f"{path}: codes are not 0 to {CODES - 1} in order")
    if min(columns["vdd"]) <= 0:
        raise FitError(f"{path}: supply not positive")
    return columns["re"], columns["vdd"]


def transfer_errors(re, vdd):
    """RE against VDD (29 + k)/313, in LSB of VDD/313."""
    return [(level - supply * (UNITS_BELOW + code) / UNITS_TOTAL) / (supply / UNITS_TOTAL)
            for code, (level, supply) in enumerate(zip(re, vdd))]


def worst(values):
    index = max(range(len(values)), key=lambda k: abs(values[k]))
    return index, values[index]


def run_model(corner, folder, parameters, osdi, cpu, hold=None):
    deck = model_deck(sweep_deck(hold), parameters, osdi, corner)
    _, cpu["model"] = run_deck(folder, "model", deck, kit=False)
    return read_sweep(folder / "model" / "sweep.txt")


def parameter_lines(parameters):
    return [
        f"n_low = {parameters.n_low:.5f}",
        f"n_total = {parameters.n_total:.5f}",
        f"vos_p_mv = {parameters.vos_p * 1e3:.4f}",
        f"vos_n_mv = {parameters.vos_n * 1e3:.4f}",
        f"n_on_v = {parameters.n_on:.4f}",
        f"n_width_mv = {parameters.n_width * 1e3:.2f}",
        f"p_off_v = {parameters.p_off:.4f}",
        f"p_width_mv = {parameters.p_width * 1e3:.2f}",
        f"share_mid = {parameters.share_mid:.4f}",
        f"gain_db = {20 * math.log10(parameters.gain):.2f}",
        f"f_unity_khz = {parameters.f_unity / 1e3:.2f}",
        f"slew_v_per_us = {parameters.slew_rate / 1e6:.4f}",
        f"i_source_ma = {parameters.i_source * 1e3:.4f}",
        f"i_sink_ma = {parameters.i_sink * 1e3:.4f}",
    ]


def report(parameters, model_re, model_vdd):
    code, value = worst(transfer_errors(model_re, model_vdd))
    return parameter_lines(parameters) + [f"transfer_error_max_lsb = {abs(value):.4f}",
                                          f"transfer_error_worst_code = {code}",
                                          f"transfer_error_worst_signed_lsb = {value:.4f}"]


def main(argv=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    try:
        corner = Corner.from_environment()
        folder = corner.folder
        cpu = {}
        parameters = run_blocks(corner, folder, cpu)
        (folder / "jerstat_model.params").write_text(parameters.model_card())
        osdi = compile_model(folder)
        model_re, model_vdd = run_model(corner, folder, parameters, osdi, cpu)
        lines = report(parameters, model_re, model_vdd)
    except (FitError, RunError, OSError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    print_cpu("model_fit", cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
