#!/usr/bin/env python3
"""Tuning curves and lock transient for the datasheet, from a loop and a line bench run.

Usage: plots.py LOOP_RUN_FOLDER LINE_RUN_FOLDER OUTPUT_FOLDER
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

FIGURE = re.compile(r"^\s*f_b(\d)_v(\d+)_mhz\s*=\s*(\S+)")


def tuning_table(log_text):
    """{band: [(vctrl, MHz), ...]} from the line bench's printed table, f_b<band>_v<millivolts>_mhz."""
    bands = {}
    for line in log_text.splitlines():
        if match := FIGURE.match(line):
            bands.setdefault(int(match[1]), []).append((int(match[2]) / 1000, float(match[3])))
    if not bands:
        raise ValueError("the line bench's log holds no tuning table")
    return {band: sorted(points) for band, points in bands.items()}


def plot_tuning(line_folder, output):
    table = tuning_table((line_folder / "run.log").read_text())
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for band, points in sorted(table.items()):
        volts, mhz = zip(*points)
        axes.plot(volts, mhz, marker=".", label=f"band {band}")
    axes.axhspan(400, 800, color="0.92", zorder=0)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Tuning curves, schematic, tt 27 C 1.8 V")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "tuning.png")


def plot_lock(loop_folder, output):
    vctrl = numpy.loadtxt(loop_folder / "vctrl.csv", delimiter=",", skiprows=1)
    error = numpy.loadtxt(loop_folder / "phase_error.csv", delimiter=",", skiprows=1)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.2), dpi=100)
    top.plot(vctrl[:, 0] * 1e9, vctrl[:, 1], lw=0.8)
    top.set_ylabel("VCTRL (V)")
    top.grid(alpha=0.3)
    bottom.plot(error[:, 0] * 1e9, error[:, 1] * 1e12, marker=".", lw=0.8)
    bottom.axhspan(-50, 50, color="0.92", zorder=0)
    bottom.set_ylabel("FB - FBREF (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    top.set_title("Settling run at N = 8, ring and divider fitted, tt 27 C 1.8 V", fontsize=10)
    figure.tight_layout()
    figure.savefig(output / "lock.png")


def main():
    loop_folder, line_folder, output = map(Path, sys.argv[1:4])
    output.mkdir(parents=True, exist_ok=True)
    plot_lock(loop_folder, output)
    plot_tuning(line_folder, output)


if __name__ == "__main__":
    main()
