"""Waveform measurements shared by the command benches."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that cannot give the figure asked for."""


# TABLES

def read_table(path, names):
    """Columns of an ngspice wrdata file, with or without wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if lines and not any(_numeric([word]) for word in lines[0]):
        lines = lines[1:]
    if not lines:
        raise MeasureError(f"{path}: empty table")
    widths = {len(line) for line in lines}
    if len(widths) != 1 or not all(_numeric(line) for line in lines):
        raise MeasureError(f"{path}: garbled table")
    data = np.array(lines, dtype=float)
    width, count = widths.pop(), len(names)
    if width == count + 1:
        columns = {name: data[:, index + 1] for index, name in enumerate(names)}
    elif width == 2 * count:
        columns = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
    else:
        raise MeasureError(f"{path}: {width} columns for {count} names")
    columns["time"] = data[:, 0]
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def _numeric(words):
    try:
        [float(word) for word in words]
    except ValueError:
        return False
    return True


# EDGES

def crossings(t, v, level=0.0, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("crossings need two equal time and value arrays")
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    below, above = v[:-1] < 0, v[1:] >= 0
    rising = np.nonzero(below & above)[0]
    falling = np.nonzero(~below & ~above)[0]
    chosen = {"rise": rising, "fall": falling, "both": np.sort(np.concatenate([rising, falling]))}[edge]
    step = v[chosen + 1] - v[chosen]
    return t[chosen] - v[chosen] * (t[chosen + 1] - t[chosen]) / step


def periods(times):
    times = np.asarray(times, dtype=float)
    if times.size < 2:
        raise MeasureError("a period needs two edges")
    return np.diff(times)


def frequency(t, v, level=0.0, skip=0.0):
    """Mean frequency from the rising crossings after skip seconds."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= skip]
    if edges.size < 3:
        raise MeasureError("fewer than three rising crossings")
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycle_counts(ref_edges, osc_edges):
    """Output rising edges in each reference period [ref_edges[i], ref_edges[i+1])."""
    ref_edges, osc_edges = np.asarray(ref_edges, dtype=float), np.asarray(osc_edges, dtype=float)
    if ref_edges.size < 2:
        raise MeasureError("counting needs two reference edges")
    if osc_edges.size == 0 or osc_edges[0] > ref_edges[0] or osc_edges[-1] < ref_edges[-1]:
        raise MeasureError("output edges do not span the reference edges")
    return np.diff(np.searchsorted(osc_edges, ref_edges, side="left"))


# PHASE

def phase_error_ps(osc_edges, ref_edges, f_out):
    """Output phase against the reference at each reference edge, in ps, unwrapped; positive means early."""
    osc_edges, ref_edges = np.asarray(osc_edges, dtype=float), np.asarray(ref_edges, dtype=float)
    if f_out <= 0:
        raise MeasureError("output frequency must be positive")
    if osc_edges.size < 2 or ref_edges.size < 1:
        raise MeasureError("phase needs output and reference edges")
    if ref_edges[0] < osc_edges[0] or ref_edges[-1] >= osc_edges[-1]:
        raise MeasureError("output edges do not span the reference edges")
    index = np.searchsorted(osc_edges, ref_edges, side="right") - 1
    fraction = (ref_edges - osc_edges[index]) / (osc_edges[index + 1] - osc_edges[index])
    cycles = index + fraction
    elapsed = f_out * (ref_edges - ref_edges[0])
    return (cycles - elapsed) / f_out * 1e12


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("peak-to-peak of an empty or broken series")
    return float(values.max() - values.min())


def worst(values, sense):
    """The largest (sense "max") or smallest ("min") of several figures; a missing one is an error."""
    values = list(values)
    if not values or any(value is None or not math.isfinite(value) for value in values):
        raise MeasureError(f"worst of {values}: a figure is missing")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise MeasureError(f"unknown sense {sense!r}")


# DUTY AND SPUR

def duty_pct(t, v, level):
    """Duty cycle in percent over the whole cycles between the first and last rising crossing."""
    rises, falls = crossings(t, v, level, "rise"), crossings(t, v, level, "fall")
    if rises.size < 2:
        raise MeasureError("duty needs two rising crossings")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise MeasureError("rising and falling crossings do not alternate")
    return float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]) * 100.0)


def spur_dbc(osc_edges, f_ref, harmonics=None):
    """Largest spur at multiples of f_ref, from the deviations of the output's crossing times.

    A sinusoidal phase modulation of peak phi radians gives sidebands of 20 log10(phi / 2) dBc.
    """
    edges = np.asarray(osc_edges, dtype=float)
    if edges.size < 8 or f_ref <= 0:
        raise MeasureError("spur needs at least eight edges and a reference frequency")
    whole = math.floor((edges[-1] - edges[0]) * f_ref + 1e-9)
    if whole < 1:
        raise MeasureError("spur needs at least one whole reference period")
    mean_period = (edges[-1] - edges[0]) / (edges.size - 1)
    edges = edges[edges < edges[0] + whole / f_ref - mean_period / 2]
    count = np.arange(edges.size)
    slope, offset = np.polyfit(count, edges, 1)
    phase = -2 * math.pi * (edges - (offset + slope * count)) / slope
    highest = harmonics or max(1, int(0.5 / (slope * f_ref)))
    levels = []
    for order in range(1, highest + 1):
        carrier = np.exp(-2j * math.pi * order * f_ref * edges)
        amplitude = 2 * abs(np.mean(phase * carrier))
        levels.append(20 * math.log10(max(amplitude / 2, 1e-15)))
    return max(levels)
