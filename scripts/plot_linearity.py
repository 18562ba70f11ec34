#!/usr/bin/env python3
"""DNL and INL against code, from the table that jerstat.linearity writes."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(table, picture):
    with open(table) as source:
        rows = list(csv.DictReader(source))
    if len(rows) != 256:
        sys.exit(f"plot_linearity: {table} has {len(rows)} codes, not 256")
    codes = [int(row["code"]) for row in rows]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    upper.plot(codes[1:], [float(row["dnl_lsb"]) for row in rows[1:]], lw=0.8)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(codes, [float(row["inl_lsb"]) for row in rows], lw=0.8)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_linearity.py TABLE PNG")
    main(sys.argv[1], sys.argv[2])
