"""Endpoint-fit DNL and INL, and transfer error, of the 256-code sweep."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

CODES = 256
UNITS_BELOW = 29
UNITS_TOTAL = 313


class SweepError(Exception):
    pass


@dataclass
class Linearity:
    dnl: list
    inl: list
    transfer: list

    @staticmethod
    def worst(values):
        index = max(range(len(values)), key=lambda k: abs(values[k]))
        return index, values[index]


def read_code_table(path, columns, error=SweepError):
    """Rows of the named columns from a wrdata file with a header line, keyed by code."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise error(f"{path}: empty")
    names = lines[0]
    missing = [name for name in ("code", *columns) if name not in names]
    if missing:
        raise error(f"{path}: no column {', '.join(missing)} in header {' '.join(names)}")

    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise error(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = dict(zip(names, (float(field) for field in fields)))
        except ValueError:
            raise error(f"{path}:{number}: not a number: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise error(f"{path}:{number}: not finite: {' '.join(fields)}")
        code = round(values["code"])
        if abs(values["code"] - code) > 1e-3 or not 0 <= code < CODES:
            raise error(f"{path}:{number}: code {values['code']} is not one of 0..{CODES - 1}")
        if code in rows:
            raise error(f"{path}:{number}: code {code} repeated")
        rows[code] = {name: values[name] for name in columns}
    return rows


def read_all_codes(path, column, error=SweepError, what="codes"):
    """The named column and the supply for every one of the 256 codes."""
    rows = read_code_table(path, (column, "vdd"), error)
    absent = [code for code in range(CODES) if code not in rows]
    if absent:
        raise error(f"{path}: {len(absent)} {what} missing, first {absent[0]}")
    values = [rows[code][column] for code in range(CODES)]
    vdd = [rows[code]["vdd"] for code in range(CODES)]
    if min(vdd) <= 0:
        raise error(f"{path}: supply not positive")
    return values, vdd


def read_sweep(path):
    """Return (re, vdd) per code from a file with named columns code, re and vdd."""
    return read_all_codes(path, "re")


def analyse(re, vdd):
    if len(re) != CODES or len(vdd) != CODES:
        raise SweepError(f"need {CODES} codes, got {len(re)}")

    # Endpoint fit. A falling transfer keeps its sign here, so every step reads as DNL -2.
    fit_lsb = (re[-1] - re[0]) / (CODES - 1)
    if fit_lsb == 0:
        raise SweepError("full scale is zero")
    step = abs(fit_lsb)
    dnl = [0.0] + [(re[k] - re[k - 1]) / step - 1 for k in range(1, CODES)]
    inl = [(re[k] - re[0] - k * fit_lsb) / step for k in range(CODES)]

    # Against the ideal string, VDD (29 + k)/313
    transfer = [(re[k] - vdd[k] * (UNITS_BELOW + k) / UNITS_TOTAL) / (vdd[k] / UNITS_TOTAL)
                for k in range(CODES)]
    return Linearity(dnl=dnl, inl=inl, transfer=transfer)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", help="sweep file with columns code, re (or --column), vdd")
    parser.add_argument("--column", default="re", help="the swept output's column, re or the core's vdac")
    parser.add_argument("--table", help="also write code, re, dnl, inl, transfer error here")
    args = parser.parse_args(argv)
    try:
        re, vdd = read_all_codes(args.sweep, args.column)
        result = analyse(re, vdd)
    except SweepError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    for name, values in (("dnl", result.dnl), ("inl", result.inl), ("transfer_error", result.transfer)):
        code, value = Linearity.worst(values)
        print(f"{name}_max_lsb = {abs(value):.4f}")
        print(f"{name}_worst_code = {code}")
        print(f"{name}_worst_signed_lsb = {value:.4f}")

    if args.table:
        with open(args.table, "w") as out:
            out.write("code,re_v,dnl_lsb,inl_lsb,transfer_error_lsb\n")
            for code in range(CODES):
                out.write(f"{code},{re[code]:.6f},{result.dnl[code]:.5f},{result.inl[code]:.5f},"
                          f"{result.transfer[code]:.5f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
