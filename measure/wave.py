# ==========================================================================
#  wave.py   wrdata loading, crossings and sampling
# ==========================================================================

import json
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


class Waves:
    """Vectors of one ngspice wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, columns):
        if "time" not in columns:
            raise MeasureError("no time column")
        self.columns = columns
        self.time = columns["time"]
        if len(self.time) < 2 or np.any(np.diff(self.time) < 0):
            raise MeasureError("time is not increasing")

    def __contains__(self, name):
        return name.lower() in self.columns

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise MeasureError(f"vector {name} was not written")
        return self.columns[key]

    def at(self, name, when):
        """Linear interpolation of a vector at one time or an array of times."""
        if np.any(np.asarray(when) < self.time[0]) or np.any(np.asarray(when) > self.time[-1]):
            raise MeasureError(f"{name} asked for outside the simulated time")
        return np.interp(when, self.time, self[name])

    def crossings(self, name, level, edge="rise", start=None, stop=None):
        """Times at which a vector crosses level, rising or falling, linearly interpolated."""
        values = self[name] - level
        above = values > 0
        if edge == "rise":
            index = np.nonzero(~above[:-1] & above[1:])[0]
        elif edge == "fall":
            index = np.nonzero(above[:-1] & ~above[1:])[0]
        else:
            index = np.nonzero(above[:-1] != above[1:])[0]
        t0, t1 = self.time[index], self.time[index + 1]
        v0, v1 = values[index], values[index + 1]
        times = t0 + (t1 - t0) * (-v0) / (v1 - v0)
        if start is not None:
            times = times[times >= start]
        if stop is not None:
            times = times[times < stop]
        return times

    def mean(self, values, start, stop):
        """Time average of an array over a window, by the trapezoid rule on the simulator's own points."""
        if start < self.time[0] or stop > self.time[-1] or stop <= start:
            raise MeasureError("averaging window outside the simulated time")
        grid = np.concatenate(([start], self.time[(self.time > start) & (self.time < stop)], [stop]))
        samples = np.interp(grid, self.time, values)
        return np.trapezoid(samples, grid) / (stop - start)


def name_of(header_word):
    """v(xdut.q0) and xdut.q0 both give xdut.q0; i(vdd) stays i(vdd)."""
    word = header_word.strip().lower()
    if word.startswith("v(") and word.endswith(")"):
        return word[2:-1]
    return word


def load(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0].lower() != "time":
            raise MeasureError(f"{path} has no wr_vecnames header")
        try:
            rows = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path} holds a line that is not numbers: {error}") from error
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path} has {rows.shape[1] if rows.size else 0} columns for {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return Waves({name_of(word): rows[:, index] for index, word in enumerate(header)})


def data_path(file_name, folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set and no folder was given")
    return os.path.join(folder, file_name)


def report(figures):
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def measure_case(script, analyse, arguments):
    """Load a case file and its waveforms, analyse them and print the figures."""
    if len(arguments) not in (1, 2):
        raise MeasureError(f"usage: {script} CASE.json [DATA_FOLDER]")
    with open(arguments[0]) as handle:
        case = json.load(handle)
    waves = load(data_path(case["data"], arguments[1] if len(arguments) > 1 else None))
    report(analyse(waves, case))


def run(script, analyse):
    """Run a measurement from the command line, turning a MeasureError into a non-zero exit."""
    try:
        measure_case(script, analyse, sys.argv[1:])
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)


def ready_time(waves, threshold, by=None, before="the end of the run"):
    """When READY first rose; an error if it never did, or not by the given time."""
    ready = waves.crossings("ready", threshold, "rise")
    if len(ready) == 0 or (by is not None and ready[0] > by):
        raise MeasureError(f"READY did not rise before {before}")
    return float(ready[0])


def bus(waves, names, when, threshold):
    """The integer that a group of logic vectors (LSB first) holds at each time."""
    when = np.atleast_1d(np.asarray(when, dtype=float))
    value = np.zeros(len(when), dtype=int)
    for bit, name in enumerate(names):
        value |= (waves.at(name, when) > threshold).astype(int) << bit
    return value


def supply(waves, name="vdd"):
    """The supply level of the run, from its own vector."""
    level = float(np.median(waves[name]))
    if level < 0.5:
        raise MeasureError(f"supply {name} reads {level:.3f} V")
    return level


def reads(waves, period, start, threshold, clock="rclk", address=("a0", "a1", "a2", "a3"),
          data=tuple(f"q{bit}" for bit in range(8))):
    """Every read after start: clock edge, address at the edge, and the data held just before the next edge.

    The last read is sampled one period after its edge, so the run must last that long.
    """
    edges = waves.crossings(clock, threshold, "rise", start=start)
    edges = edges[edges + period <= waves.time[-1]]
    if len(edges) == 0:
        raise MeasureError("no complete read after the start time")
    sample = np.minimum(np.append(edges[1:], edges[-1] + period), edges + period) - 0.1e-9
    words = bus(waves, address, edges, threshold)
    values = bus(waves, data, sample, threshold)
    return [{"edge": float(edge), "sample": float(when), "word": int(word), "value": int(value)}
            for edge, when, word, value in zip(edges, sample, words, values)]


def first_change(waves, data, edge, sample, threshold):
    """Earliest 50 % crossing of any data bit between a read's edge and its sample time (None if none)."""
    earliest = None
    for name in data:
        times = waves.crossings(name, threshold, "both", start=edge, stop=sample)
        if len(times):
            earliest = float(times[0]) if earliest is None else min(earliest, float(times[0]))
    return earliest


def settle_time(waves, data, edge, sample, threshold):
    """Latest 50 % crossing of any data bit between a read's edge and its sample time (the edge if none)."""
    latest = edge
    for name in data:
        times = waves.crossings(name, threshold, "both", start=edge, stop=sample)
        if len(times):
            latest = max(latest, float(times[-1]))
    return latest
