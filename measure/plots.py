# ==========================================================================
#  plots.py   datasheet plots from recorded runs
# ==========================================================================
"""Draws the datasheet's plots as small PNG files from the folders of recorded runs.

Usage: python3 -m measure.plots [--sweep CSV] [--offset FOLDER] [--wake FOLDER] [--access CSV] --out DIR
--offset is a bench folder holding one run folder a mismatch sample (spec/offset of a run),
--wake one run folder of the wake bench, --access the output folder of a signoff run or sim that
holds model and read runs.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.wave import MeasureError, load  # noqa: E402

SIZE = (5.6, 3.2)
DPI = 90


class PlotError(Exception):
    pass


def figures_of(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return figures


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# --------------------------------------------------------------------------
#  Capture error against event phase
# --------------------------------------------------------------------------

def capture_error(table, path):
    rows = [row for row in csv.DictReader(line for line in open(table) if not line.startswith("#"))
            if row["word"] != ""]
    if not rows:
        raise PlotError(f"{table} holds no word")
    figure, axes = plt.subplots(figsize=SIZE)
    corners = sorted({row["corner"] for row in rows})
    for index, corner in enumerate(corners):
        mine = [row for row in rows if row["corner"] == corner]
        phase = np.array([float(row["phase_ns"]) for row in mine])
        error = np.array([int(row["error"]) for row in mine])
        axes.plot(phase, error + 0.05 * (index - (len(corners) - 1) / 2), "o", markersize=3, label=corner)
    axes.axhspan(-1, 1, color="0.92", zorder=0)
    axes.set_xlabel("event phase after the last G edge (ns)")
    axes.set_ylabel("stored code less count")
    axes.set_yticks([-2, -1, 0, 1, 2])
    axes.legend(fontsize=7, ncol=5)
    finish(figure, path)


# --------------------------------------------------------------------------
#  Offset before and after trim
# --------------------------------------------------------------------------

def offsets(bench_folder, path):
    samples = sorted(Path(bench_folder).glob("*/post.log"))
    if not samples:
        raise PlotError(f"no offset run under {bench_folder}")
    figure, axes = plt.subplots(figsize=SIZE)
    for index, log in enumerate(samples):
        figures = figures_of(log)
        try:
            raw = [figures[f"raw{column}_mv"] for column in range(8)]
            residual = [figures[f"residual{column}_mv"] for column in range(8)]
        except KeyError as error:
            raise PlotError(f"{log} lacks {error}") from None
        columns = np.arange(8) + (index - len(samples) / 2) * 0.06
        axes.plot(columns, raw, "x", color="tab:red", markersize=4, label="latch offset (trip point less its tap)" if index == 0 else None)
        axes.plot(columns, residual, "o", color="tab:blue", markersize=3, label="after trim (trip point less TM)" if index == 0 else None)
    axes.axhspan(-12, 12, color="0.92", zorder=0)
    axes.set_xlabel("column")
    axes.set_ylabel("mV")
    axes.legend(fontsize=7)
    finish(figure, path)


# --------------------------------------------------------------------------
#  Wake-up waveform
# --------------------------------------------------------------------------

def wake(run_folder, path):
    try:
        waves = load(Path(run_folder) / "wake.dat")
        time = waves.time * 1e9
        traces = [("EN", waves["en"]), ("VDDP", waves["vddp"]), ("ISO", waves["iso"]),
                  ("RESET_N", waves["reset_n"]), ("READY", waves["ready"])]
    except MeasureError as error:
        raise PlotError(str(error)) from None
    figure, axes = plt.subplots(figsize=SIZE)
    for offset, (name, trace) in enumerate(traces):
        axes.plot(time, trace + 1.5 * (len(traces) - 1 - offset), linewidth=0.9)
        axes.text(time[-1] * 1.01, 1.5 * (len(traces) - 1 - offset) + 0.3, name, fontsize=7)
    axes.set_yticks([])
    axes.set_xlabel("time after the start (ns)")
    finish(figure, path)


# --------------------------------------------------------------------------
#  Read access against corner and temperature
# --------------------------------------------------------------------------

def corner_temperatures(limits):
    with open(limits, "rb") as stream:
        corners = tomllib.load(stream)["corner"]
    return {corner["name"]: corner["temp"] for corner in corners}


def access_points(run_folder, temperatures):
    """(corner, temperature, access, source) of the model bench and the read bench of one run."""
    spec = Path(run_folder) / "spec"
    points = []
    for log in sorted(spec.glob("model/*/command.log")):
        corner = log.parent.name
        figures = figures_of(log)
        if "access_ns" not in figures or "reference_access_ns" not in figures:
            raise PlotError(f"{log} lacks the model or the reference access")
        points.append((corner, temperatures[corner], figures["reference_access_ns"], "extracted, model bench"))
        points.append((corner, temperatures[corner], figures["access_ns"], "model"))
    for log in sorted(spec.glob("read/*/post.log")):
        corner, _, temperature = log.parent.name.partition("_temp_")
        figures = figures_of(log)
        if "access_ns" not in figures:
            raise PlotError(f"{log} lacks the access time")
        points.append((corner, float(temperature or temperatures[corner]), figures["access_ns"],
                       "extracted, read bench"))
    if not points:
        raise PlotError(f"no model or read run under {spec}")
    return points


def access(run_folder, path, limits="signoff/dongram.limits.toml"):
    points = access_points(run_folder, corner_temperatures(limits))
    order = ["ff", "tt", "fs", "sf", "ss"]
    figure, axes = plt.subplots(figsize=SIZE)
    for marker, source in zip("os^", sorted({point[3] for point in points})):
        mine = [point for point in points if point[3] == source]
        axes.plot([order.index(point[0]) + point[1] / 400 for point in mine], [point[2] for point in mine],
                  marker, markersize=4, linestyle="none", label=source)
    axes.axhline(4.0, color="tab:red", linewidth=0.8)
    labels = [f"{corner}, {corner_temperatures(limits)[corner]:g} C" for corner in order]
    axes.set_xticks(range(len(order)), labels, fontsize=7)
    axes.set_ylabel("RCLK to valid Q (ns)")
    axes.legend(fontsize=7)
    finish(figure, path)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("--sweep")
    parser.add_argument("--offset")
    parser.add_argument("--wake")
    parser.add_argument("--access")
    parser.add_argument("--out", required=True)
    options = parser.parse_args()
    out = Path(options.out)
    jobs = [(options.sweep, capture_error, "capture_error.png"), (options.offset, offsets, "offset_trim.png"),
            (options.wake, wake, "wake_up.png"), (options.access, access, "read_access.png")]
    try:
        for source, draw, name in jobs:
            if source:
                draw(source, out / name)
    except (PlotError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"plot failed: {error}")
