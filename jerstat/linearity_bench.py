"""Linearity bench: every string tap of the drawn core, then the loop offset of the OTA on its fixture.

Each deck draws its own mismatch from the sample's seed, in its own netlist order, so the
fixture's OTA is not the OTA that the whole circuit would draw in this sample. The string's
and the OTA's mismatch are independent in silicon too, so each sample is still one part.
"""

import argparse
import os
import shutil
import sys

from jerstat import composite
from jerstat.fixture import fixture
from jerstat.linearity import CODES, SweepError
from jerstat.spice_run import Corner, RunError, print_cpu, run_deck

LOOP_CODES = sorted(composite.GRID + composite.CHECKS)

# The code 0 hold covers the supply ramp and the loop's start-up, so that vos_low reads a quiet loop.
START = 100e-6
# 7.4 time constants of the loop at its slowest code at tt (91 kHz), so a 16-code step settles to 0.01 LSB
HOLD = 13e-6
# 1-code steps of the full loop settle to 0.003 LSB in 10 us
FULL_HOLD = 10e-6
EDGE = 2e-9
EARLY = 50e-9
# the taps sit still within 0.1 nV from 20 us on at tt
TAPS_AT = 29.95e-6
TAPS_STOP = 30e-6

FULL_SEEDS = ("SIGNOFF_FULL_SEED1", "SIGNOFF_FULL_SEED2", "SIGNOFF_FULL_SEED3")

CORE_DECK = """\
jerstat DAC core at code 0, every string tap

.include {header}
.include {netlist}

xbuffer vdd vss code0 code1 code2 code3 code4 code5 code6 code7 test_en b0 b1 b2 b3 b4 b5 b6 b7 bn0
+ bn1 bn2 bn3 bn4 bn5 bn6 bn7 test test_n codebuf
xdac vdd vss b0 b1 b2 b3 b4 b5 b6 b7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 vdac dac

* supply
vvdd vdd 0 pwl(0 0 10u {vdd:.10g})
vvss vss 0 0

* code 0, every pin low through 1 kohm
rpin0 code0 vss 1k
rpin1 code1 vss 1k
rpin2 code2 vss 1k
rpin3 code3 vss 1k
rpin4 code4 vss 1k
rpin5 code5 vss 1k
rpin6 code6 vss 1k
rpin7 code7 vss 1k
rtest test_en vss 1k

* The DC solver fails on the extracted core as on the whole circuit, so the run starts from a
* supply ramp with uic. reltol 1e-4 because the default stops Newton up to 1 mV early, and
* trtol 70 keeps the truncation tolerance at its default. Gear, because the trapezoidal rule
* leaves the string and tree nodes ringing from one time point to the next.
.option klu reltol=1e-4 trtol=70 method=gear

.control
set num_threads=1
save v(vdd)
let k = 0
while k < 256
  save v(xdac.t$&k)
  let k = k + 1
end
tran 0.1u {stop:.9g}u 0 0.5u uic

* A measure keeps 7 digits, 1 uV at the top of the range, so each tap is measured as its
* difference from VDD (29 + k)/313 in mV. Each measure is cleared first, so that one that
* fails leaves no old value behind.
unlet supply
meas tran supply find v(vdd) at={read:.9g}u
let taps = vector(256)
let supplies = vector(256)
let k = 0
while k < 256
  let tap_error = (v(xdac.t$&k) - v(vdd) * (29 + k) / 313) * 1e3
  unlet tap_error_mv
  meas tran tap_error_mv find tap_error at={read:.9g}u
  let taps[k] = supply * (29 + k) / 313 + tap_error_mv * 1e-3
  let supplies[k] = supply
  let k = k + 1
end

set bench_plot = $curplot
set wr_vecnames
set wr_singlescale
setplot new
let code = vector(256)
let tap = {{$bench_plot}}.taps
let vdd = {{$bench_plot}}.supplies
setscale code
wrdata taps.txt code tap vdd
rusage all
.endc

.end
"""

LOOP_CONTROL = """\
.option klu reltol=1e-4 trtol=70 method=gear

.control
set num_threads=1
save v(re) v(vdac)
tran 0.1u {stop:.9g}u 0 0.5u uic

* vdac and RE - vdac at the end of each hold, the offset in mV for the measure's 7 digits
compose codes values {codes}
let count = length(codes)
let selected = vector(count)
let offsets = vector(count)
let loop_offset = (v(re) - v(vdac)) * 1e3
let i = 0
while i < count
  let when = {start:.9g}e-6 + i * {hold:.9g}e-6 - {early:.9g}e-6
  unlet level
  unlet offset_mv
  meas tran level find v(vdac) at=when
  meas tran offset_mv find loop_offset at=when
  let selected[i] = level
  let offsets[i] = offset_mv * 1e-3
  let i = i + 1
end

set bench_plot = $curplot
set wr_vecnames
set wr_singlescale
setplot new
let code = {{$bench_plot}}.codes
let vdac = {{$bench_plot}}.selected
let offset = {{$bench_plot}}.offsets
setscale code
wrdata {output} code vdac offset
rusage all
.endc

.end
"""


class BenchError(Exception):
    pass


def core_deck(corner):
    return CORE_DECK.format(header=corner.header, netlist=corner.netlist, vdd=corner.vdd,
                            stop=TAPS_STOP * 1e6, read=TAPS_AT * 1e6)


def tap_source(taps, codes, hold):
    """vtap through the codes' taps: a ramp with the supply, code 0 until START, then each code for hold."""
    if not codes or codes[0] != 0:
        raise BenchError("the loop must start at code 0, which holds through the start-up")
    points = [(0.0, 0.0), (10e-6, taps[0]), (START, taps[0])]
    for index, code in enumerate(codes[1:]):
        begin = START + index * hold
        points += [(begin + EDGE, taps[code]), (begin + hold, taps[code])]
    words = [f"{time * 1e6:.9g}u {level:.12g}" for time, level in points]
    lines = [" ".join(words[index:index + 6]) for index in range(0, len(words), 6)]
    return "vtap tap 0 pwl(" + "\n+ ".join(lines) + ")\n"


def loop_deck(corner, taps, codes, hold=HOLD, output="loop.txt"):
    """The OTA's fixture stepped through the given codes' taps, RE - vdac read at the end of each hold."""
    codes = list(codes)
    words = [str(code) for code in codes]
    code_list = "\n+ ".join(" ".join(words[index:index + 24]) for index in range(0, len(words), 24))
    title = f"jerstat OTA on its fixture, loop offset at {len(codes)} codes from the sample's own taps\n\n"
    return (title + fixture(corner) + "\n* the sample's own taps, code 0 through the start-up\n"
            + tap_source(taps, codes, hold) + "\n"
            + LOOP_CONTROL.format(stop=(START + (len(codes) - 1) * hold) * 1e6, codes=code_list,
                                  start=START * 1e6, hold=hold * 1e6, early=EARLY * 1e6, output=output))


def full_loop_asked(environ):
    """True when this sample's seed is one of the full_seed parameters that --at set (signoff writes 7.0 for 7)."""
    def number(name):
        text = environ.get(name, "")
        if not text:
            return None
        try:
            return float(text)
        except ValueError:
            raise BenchError(f"{name} is not a number: {text}") from None

    seed = number("SIGNOFF_SEED")
    return seed is not None and seed > 0 and seed in {number(name) for name in FULL_SEEDS}


def main(argv=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    cpu = {}
    try:
        corner = Corner.from_environment()
        folder = corner.folder

        _, cpu["core"] = run_deck(folder, "core", core_deck(corner))
        shutil.copyfile(folder / "core" / "taps.txt", folder / "taps.txt")
        taps, vdd = composite.read_taps(folder / "taps.txt")

        _, cpu["fixture"] = run_deck(folder, "fixture", loop_deck(corner, taps, LOOP_CODES))
        shutil.copyfile(folder / "fixture" / "loop.txt", folder / "loop.txt")
        figures = composite.composite(taps, vdd, composite.read_loop(folder / "loop.txt"))
        lines = composite.report(figures)

        # the same fixture through every code, for make linearity-check
        if full_loop_asked(os.environ):
            _, cpu["full"] = run_deck(folder, "full", loop_deck(corner, taps, range(CODES), FULL_HOLD, "full.txt"))
            shutil.copyfile(folder / "full" / "full.txt", folder / "full.txt")
            composite.read_loop(folder / "full.txt", codes=range(CODES))
    except (BenchError, composite.CompositeError, SweepError, RunError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {value}")
    print_cpu("linearity", cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
