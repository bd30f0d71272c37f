"""Reference spur from the zero crossings of the tank, and the tracking step that sets the detuning."""

import math
from pathlib import Path

import numpy as np

RATIO = 24
LEAST_PERIODS = 3
SLIP = 0.25                    # a crossing interval this far off half a carrier period is a missing crossing


class SpurError(ValueError):
    """Crossings or waveforms that cannot give the figure asked for."""


# CROSSINGS

def write_crossings(path, times, directions):
    lines = ["# time_s direction"]
    lines += [f"{time:.15e} {int(direction):d}" for time, direction in zip(times, directions)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_crossings(path):
    """Times and directions (+1 rising, -1 falling) of a crossing file, checked to alternate in time order."""
    path = Path(path)
    if not path.is_file():
        raise SpurError(f"{path}: no crossing file")
    times, directions = [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) != 2:
                raise ValueError
            time, direction = float(words[0]), int(words[1])
        except ValueError:
            raise SpurError(f"{path}:{number}: unreadable line {line!r}") from None
        if not math.isfinite(time) or direction not in (-1, 1):
            raise SpurError(f"{path}:{number}: unreadable line {line!r}")
        times.append(time)
        directions.append(direction)
    if not times:
        raise SpurError(f"{path}: no crossings")
    times, directions = np.array(times), np.array(directions)
    if np.any(np.diff(times) <= 0):
        raise SpurError(f"{path}: crossing times do not increase")
    if np.any(directions[1:] == directions[:-1]):
        raise SpurError(f"{path}: rising and falling crossings do not alternate")
    return times, directions


def waveform_crossings(time, value):
    """Zero crossings of a differential waveform with their directions, linearly interpolated."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise SpurError("crossings need equal time and value arrays")
    below = value < 0
    index = np.nonzero(below[:-1] != below[1:])[0]
    fraction = value[index] / (value[index] - value[index + 1])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(below[index], 1, -1)


# PHASE

def phase_by_period(times, f_ref, start, periods, ratio=RATIO):
    """Phase error in rad at each crossing over whole reference periods from start, one row a period.

    The crossings are compared with an ideal grid at ratio x f_ref with two crossings a carrier period, begun at
    the first crossing after start. Positive is early. The grid's origin adds the same phase to every crossing,
    which no sideband sees.
    """
    times = np.asarray(times, dtype=float)
    if f_ref <= 0 or not math.isfinite(f_ref):
        raise SpurError("the reference frequency must be positive")
    if periods < LEAST_PERIODS:
        raise SpurError(f"{periods} reference periods, at least {LEAST_PERIODS} needed")
    per_period = 2 * ratio
    count = periods * per_period
    chosen = times[times >= start][:count]
    if chosen.size < count:
        raise SpurError(f"{chosen.size} crossings after {start:.4g} s, {count} needed for {periods} periods")
    spacing = 1 / (per_period * f_ref)
    intervals = np.diff(chosen) / spacing
    if np.any(np.abs(intervals - 1) > SLIP):
        raise SpurError("a crossing is missing or extra: intervals from "
                        f"{intervals.min():.3f} to {intervals.max():.3f} half periods")
    grid = chosen[0] + np.arange(count) * spacing
    phase = -2 * math.pi * ratio * f_ref * (chosen - grid)
    return phase.reshape(periods, per_period)


def drift_per_period(phase):
    """Least-squares slope of the periods' mean phase, in rad a reference period."""
    means = np.asarray(phase, dtype=float).mean(axis=1)
    index = np.arange(means.size)
    return float(np.polyfit(index, means, 1)[0])


def between_pulses_hz(times, f_ref, pulses, recovery, guard, ratio=RATIO):
    """Frequency of the oscillator between injection pulses less ratio x f_ref, in Hz, the detuning that each
    pulse must correct. Each interval from recovery after a pulse to guard before the next gives the slope of
    the crossings' phase against the grid, and the intervals are averaged."""
    times, pulses = np.asarray(times, dtype=float), np.asarray(pulses, dtype=float)
    spacing = 1 / (2 * ratio * f_ref)
    slopes = []
    for first, second in zip(pulses, pulses[1:]):
        chosen = times[(times >= first + recovery) & (times <= second - guard)]
        if chosen.size < 4:
            raise SpurError(f"{chosen.size} crossings between the pulses at {first:.4g} and {second:.4g} s")
        count = np.round((chosen - chosen[0]) / spacing)
        phase = -2 * math.pi * ratio * f_ref * (chosen - chosen[0] - count * spacing)
        slopes.append(np.polyfit(chosen - chosen[0], phase, 1)[0])
    if not slopes:
        raise SpurError("the detuning needs two pulses")
    return float(np.mean(slopes)) / (2 * math.pi)


# SIDEBANDS

def sidebands(phase):
    """Sidebands in dBc at k x f_ref either side of the carrier, from the periods' phase errors.

    A limiter passes only the phase, so its output at the carrier is exp(i (w t + phi(t))). A phi periodic at
    f_ref puts a line at f_carrier + k f_ref whose amplitude is the Fourier coefficient c_k of exp(i phi), and
    the sideband is |c_k / c_0|. This is exact for any modulation: a sine of peak P gives J_k(P) / J_0(P),
    which is P/2 at k = 1 for small P. The crossings sample phi twice a carrier period, so k runs to one less
    than ratio, and the line at k = ratio, which a duty error alone sets, is no sideband near the carrier.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 2 or phase.shape[1] < 4 or not np.all(np.isfinite(phase)):
        raise SpurError("sidebands need whole periods of finite phase errors")
    mean = phase.mean(axis=0)
    coefficients = np.fft.fft(np.exp(1j * mean)) / mean.size
    carrier = abs(coefficients[0])
    half = mean.size // 2
    levels = {}
    for order in range(1, half):
        for side in (order, -order):
            level = abs(coefficients[side]) / carrier
            levels[side] = 20 * math.log10(max(level, 1e-15))
    return levels


def worst_sideband(levels):
    """The largest sideband as (k, dBc), k negative below the carrier."""
    if not levels:
        raise SpurError("no sidebands")
    side = max(levels, key=lambda order: (levels[order], -abs(order), order))
    return side, levels[side]


def spur_dbc(path, f_ref, start, periods, ratio=RATIO):
    """Largest reference spur and its side, with the phase drift, from a crossing file."""
    times, _ = read_crossings(path)
    phase = phase_by_period(times, f_ref, start, periods, ratio)
    side, level = worst_sideband(sidebands(phase))
    return {"dbc": level, "order": side, "drift_rad": drift_per_period(phase),
            "peak_rad": float(np.ptp(phase.mean(axis=0)))}


# TRACKING STEP

def window_mean(time, value, start, stop):
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise SpurError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def line_at(time, value, start, stop, instant):
    """Value at instant of the straight line fitted to value over a window, so that a steady drift drops out."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise SpurError(f"no samples between {start:.4g} and {stop:.4g} s")
    slope, offset = np.polyfit(time[inside] - instant, value[inside], 1)
    return float(offset)


def vtune_steps(time, vtune, windows, instants):
    """Change of vtune at each step instant, between lines fitted over the windows either side of it."""
    if len(windows) != len(instants) + 1 or not instants:
        raise SpurError("each step needs a window on either side")
    steps = []
    for index, instant in enumerate(instants):
        before, after = windows[index], windows[index + 1]
        if not before[1] <= instant <= after[0]:
            raise SpurError(f"step at {instant:.4g} s is not between its windows")
        steps.append(line_at(time, vtune, *after, instant) - line_at(time, vtune, *before, instant))
    return steps


def step_hz(steps_v, gain_hz_per_v):
    """One tracking step in Hz: the larger of the up and down vtune steps times the oscillator's gain."""
    if len(steps_v) != 2 or not steps_v[0] > 0 or not steps_v[1] < 0:
        raise SpurError(f"expected one step up and one down, got {steps_v} V")
    if not math.isfinite(gain_hz_per_v) or gain_hz_per_v == 0:
        raise SpurError(f"oscillator gain {gain_hz_per_v} Hz/V")
    return max(abs(step) for step in steps_v) * abs(gain_hz_per_v)


def gain_hz_per_v(f_low, f_high, v_low, v_high):
    if not v_high > v_low:
        raise SpurError("the gain needs two different vtunes in order")
    return (f_high - f_low) / (v_high - v_low)



# SNAPSHOT

def snapshot(path, coil_ohms, left_out=(), tank=("tank_p", "tank_n"), coil="l.xcoil.ls#branch", depth=2):
    """Node voltages at the first instant of a wrdata table (wr_vecnames, wr_singlescale) where the tank's
    differential voltage is positive and equals the coil's series resistance times its current, as the time and a
    dict. A start from .ic holds the coil at the current that its series resistance gives, so only there does the
    snapshot's coil current survive into the next run. Nodes deeper than depth instances, inside the kit's own
    devices and cells, are left to the operating point: forcing the varactor model's inner nodes overflowed it."""
    path = Path(path)
    if not path.is_file():
        raise SpurError(f"{path}: no snapshot table")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise SpurError(f"{path}: too few rows for a snapshot")
    names = lines[0]
    # "all" holds the scale as a vector too, so time can head two columns
    others = [name for name in names if name != "time"]
    if names[0] != "time" or len(set(others)) != len(others):
        raise SpurError(f"{path}: no header of unique vector names")
    try:
        values = np.array(lines[1:], dtype=float)
    except ValueError:
        raise SpurError(f"{path}: garbled snapshot table") from None
    if values.ndim != 2 or values.shape[1] != len(names) or not np.all(np.isfinite(values)):
        raise SpurError(f"{path}: garbled snapshot table")
    column = {name: series for name, series in zip(names, values.T) if name != "time"}
    column["time"] = values[:, 0]
    for name in (*tank, coil):
        if name not in column:
            raise SpurError(f"{path}: no vector {name}")
    difference = column[tank[0]] - column[tank[1]]
    mismatch = difference - coil_ohms * column[coil]
    found = np.nonzero((mismatch[:-1] > 0) & (mismatch[1:] <= 0) & (difference[:-1] > 0))[0]
    if found.size == 0:
        raise SpurError(f"{path}: the tank voltage never meets the coil's resistive drop")
    index = found[0]
    fraction = mismatch[index] / (mismatch[index] - mismatch[index + 1])
    state = {name: float(series[index] + fraction * (series[index + 1] - series[index]))
             for name, series in column.items()
             if name != "time" and "#" not in name and name.count(".") < depth and name not in left_out}
    instant = float(column["time"][index] + fraction * (column["time"][index + 1] - column["time"][index]))
    return instant, state
