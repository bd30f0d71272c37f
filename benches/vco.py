#!/usr/bin/env python3
"""Free-running frequency of the oscillator over bank code and vtune, its amplitude-to-phase slope and settling."""

import csv
import hashlib
import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CODES = range(32)
VTUNE_ENDS = (0.4, 0.9, 1.4)
VTUNE_KVCO = (0.8, 1.0)
VTUNE_FINE = tuple(round(0.4 + 0.1 * k, 2) for k in range(11))
BAND_GHZ = (2.352, 2.448)
TARGET_GHZ = 2.4
IREF_UA = 20.0
SLOPE_IREF_UA = (16.0, 24.0)
SLOPE_CODES = (0, 31)
SLOPE_VTUNES = (0.4, 1.4)
LEAST_SWING_V = 0.005              # amplitude change below which the slope cannot be read
MOST_DECAY = 0.1                   # largest fall of the swing over a read window of a tank that sustains
KICK_A = 2e-3                      # 200 ps across the coil at the start
LOAD_F = 25e-15                    # buffer and both sampler inputs on each side
READ = 3e-9
LONG = 150e-9
STOP = 32e-9
FIT_WINDOWS = 3
FIT_SPAN = 2e-9
SWEEP_DOC = Path("doc/vco_sweep.md")
PRESETS = Path(__file__).resolve().parent / "vco_presets.json"
FIGURE = Path("doc/vco_tuning.png")

# preset runs
SHORT = 10e-9
SHORT_READ = 4e-9
JUMP_STOP = 6e-9
JUMP_WINDOW = (2e-9, 4e-9)
JUMP_KICK = 4.5                    # times KICK_A, near the settled swing within a nanosecond
JUMP_PASSES = 3
FIRST_SWING = 0.6e-9
SETTLE_CODE = 0                    # every bank plate off, so the long run also gives their settled shift

# bank fit
FIT_CODES = (0, 1, 2, 4, 8, 16, 31)
WORST_PAIRS = 2
WORST_REACHES = 3

# The sweep reads each run of STOP as the frequency with var_q back at its t=0 value, from a line through three
# 2 ns windows of frequency against the mean of var_q, because the varactors rectify 25 to 70 mV onto their
# coupled nodes at start-up and it drains with about 12 ns. At 32 ns it came within 0.08 MHz at tt and
# 0.16 MHz at ss_hot of runs of 80 to 150 ns.
#
# The bench starts its runs from presets instead. The coupled varactor nodes, the nmos gates and the bank
# plates jump when the tank starts and settle through their bias resistors and the plates' weak pull-ups,
# the plates over 100 ns. Each preset is the node's settled value less its jump, so a run of SHORT is
# settled by about 6 ns.

PAIRS = {"var_p": ("var_p", "var_n"), "var_q": ("var_q", "var_m"), "gate": ("gate_n", "gate_p"),
         **{f"plate{bit}": (f"a{bit}", f"b{bit}") for bit in range(5)}}
BIAS_NODES = ("bias_high", "bias_low", "bias_gate")
PROBES = {
    "tank": "v(tank_p)-v(tank_n)",
    "idd": "-i(vosc)",
    "vbn": "v(vbn)",
    "var_p": "(v(xosc.var_p)+v(xosc.var_n))/2",
    "var_q": "(v(xosc.var_q)+v(xosc.var_m))/2",
    "bias_high": "v(xosc.bias_high)",
    "bias_low": "v(xosc.bias_low)",
    "gate": "(v(xosc.gate_n)+v(xosc.gate_p))/2",
    "bias_gate": "v(xosc.bias_gate)",
    **{f"plate{bit}": f"(v(xosc.a{bit})+v(xosc.b{bit}))/2" for bit in range(5)},
    "centre": "(v(tank_p)+v(tank_n))/2",
}
SAVED = ("v(tank_p)", "v(tank_n)", "vosc#branch", "v(vbn)", "v(xosc.var_p)", "v(xosc.var_n)", "v(xosc.var_q)",
         "v(xosc.var_m)", "v(xosc.bias_high)", "v(xosc.bias_low)", "v(xosc.gate_n)", "v(xosc.gate_p)",
         "v(xosc.bias_gate)", *(f"v(xosc.{side}{bit})" for bit in range(5) for side in "ab"))

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Unable to open input file|^Undefined parameter", re.M)


class BenchError(RuntimeError):
    """A simulation or a figure that failed."""


# CORNER

def site():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not started by signoff: {', '.join(missing)} unset")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    text = netlist.read_text(errors="replace")
    for name in ("vco", "coil", "injector", "bias"):
        if not re.search(rf"(?im)^\.subckt\s+{name}\s", text):
            raise BenchError(f"{netlist} defines no {name}")
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "1.8")),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": netlist,
    }


# DECK

def write_deck(place, name, code, vtune, iref_ua=IREF_UA, stop=None, start=None):
    """One transient from a current kick across the coil, with the bank, vtune and iref held.

    start, where given, presets vbn and the coupled varactor nodes and scales the kick (see preset_start).
    """
    stop = stop or STOP
    start = start or {}
    kick = KICK_A * start.get("kick", 1.0)
    presets = [f"v(vbn)={start['vbn']:.6f}"] if "vbn" in start else []
    for probe, nodes in PAIRS.items():
        if probe in start:
            presets += [f"v(xosc.{node})={start[probe]:.6f}" for node in nodes]
    presets += [f"v(xosc.{node})={start[node]:.6f}" for node in BIAS_NODES if node in start]
    lines = [
        f"Oscillator at bank code {code}, vtune {vtune:.2f} V and iref {iref_ua:.1f} uA",
        "",
        "* INCLUDE",
        f'.include "{place["header"]}"',
        f'.include "{place["netlist"]}"',
        ".option method=trap",
        ".option klu",
        "",
        "* FORCE",
        "vosc vdd 0 {vdd}",
        "vaux vaux 0 {vdd}",
        f"vtune_set vtune_set 0 {vtune:.4f}",
        "* the loop filter's C2, held through 100 ohm so that varactor rectification settles within the read",
        "rtune vtune_set vtune 100",
        "ctune vtune 0 7p",
        "* bank and pulse lines stay static, so each is a register's output resistance, not a buffer",
    ]
    for bit in range(5):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"vbank{bit} bank{bit}_set 0 {level}")
        lines.append(f"rbank{bit} bank{bit}_set bank{bit} 1k")
    lines += [
        "vpulse pulse_set 0 0",
        "rpulse pulse_set pulse 1k",
        "",
        "* TAIL",
        "* outside reference with 10 Mohm output resistance and the pad's capacitance",
        f"iref vaux iref {iref_ua:.2f}u",
        "rref vaux iref 10meg",
        "cpad iref 0 1p",
        "xbias iref vbn ib vpre vaux 0 bias",
        "cw_vbn vbn 0 10f   $ wire",
        "xinj tail pulse vbn vaux 0 injector",
        "",
        "* DUT",
        "xosc tank_p tank_n vtune bank4 bank3 bank2 bank1 bank0 tail vdd 0 vco",
        "xcoil tank_p tank_n coil",
        "",
        "* LOADS",
        f"cload_p tank_p 0 {LOAD_F:.3g}",
        f"cload_n tank_n 0 {LOAD_F:.3g}",
        "",
        "* START",
        f"ikick tank_n tank_p pulse(0 {kick:.4g} 0.1n 20p 20p 200p 1)",
        *([".ic " + " ".join(presets)] if presets else []),
        "",
        "* CONTROL",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set numdgt=12",
        "save " + " ".join(SAVED),
        f"tran 1p {stop:.4e} 0 2p",
        *(f"let {column} = {expression}" for column, expression in PROBES.items()),
        f"wrdata {name}.dat " + " ".join(PROBES),
        ".endc",
        ".end",
    ]
    path = place["dir"] / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_deck(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    errors = [line for line in log.read_text(errors="replace").splitlines() if _ERROR.search(line)]
    if status != 0 or errors:
        detail = errors[0] if errors else f"exit code {status}"
        raise BenchError(f"{deck.name}: {detail.strip()[:200]}; see {log}")
    return measure.read_table(deck.with_suffix(".dat"), tuple(PROBES))


def read_window(data, start, vdd):
    """Frequency, amplitude and supply power over the whole cycles after start."""
    t, tank = data["time"], data["tank"]
    edges = measure.crossings(t, tank, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < 4:
        raise BenchError(f"fewer than four cycles after {start * 1e9:.1f} ns: the tank does not oscillate")
    whole = (t >= edges[0]) & (t <= edges[-1])

    # A tank below start-up still rings at its own frequency, so a decaying swing must fail the read. One that
    # dies away loses about half its swing over a read, while slow nodes still settling take up to 2 % off it.
    swings = cycle_swings(t, tank, edges)
    if swings[-1] < (1 - MOST_DECAY) * swings[0]:
        raise BenchError(f"the swing fell from {swings[0]:.4f} to {swings[-1]:.4f} V over"
                         f" {(edges[-1] - edges[0]) * 1e9:.1f} ns: the oscillator does not sustain itself")
    return {
        "f_ghz": (edges.size - 1) / (edges[-1] - edges[0]) / 1e9,
        "amplitude_v": float(tank[whole].max() - tank[whole].min()) / 2,
        "power_mw": float(np.trapezoid(data["idd"][whole], t[whole]) / (edges[-1] - edges[0])) * vdd * 1e3,
    }


def settled_frequency(data, end, windows=FIT_WINDOWS, span=FIT_SPAN, least_spread=1e-4):
    """Frequency at which var_q would sit at its t=0 value, from a line through windows before end, in GHz."""
    missing = [name for name in ("time", "tank", "var_q") if name not in data]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the run")
    t, tank, var = data["time"], data["tank"], data["var_q"]
    if end > t[-1] * (1 + 1e-9) or end - windows * span < t[0]:
        raise BenchError(f"the fit windows do not fit in a run of {t[-1] * 1e9:.2f} ns")
    edges = measure.crossings(t, tank, 0.0, "rise")
    frequencies, offsets = [], []
    for index in range(windows):
        start = end - (windows - index) * span
        inside = edges[(edges >= start) & (edges <= start + span)]
        if inside.size < 4:
            raise BenchError(f"fewer than four cycles between {start * 1e9:.1f} and {(start + span) * 1e9:.1f} ns")
        whole = (t >= inside[0]) & (t <= inside[-1])
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]) / 1e9)
        offsets.append(float(np.mean(var[whole])) - var[0])
    frequencies, offsets = np.array(frequencies), np.array(offsets)
    if np.ptp(offsets) < least_spread:
        raise BenchError(f"var_q moved only {np.ptp(offsets) * 1e3:.3f} mV over the fit windows")
    return float(np.polyfit(offsets, frequencies, 1)[1])


# PRESETS

def window_means(data, start, end):
    inside = (data["time"] >= start) & (data["time"] <= end)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no samples between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return {name: float(np.mean(data[name][inside])) for name in PAIRS}


def jump_record(first, second, first_start):
    """Jump of each slow node at a fast start, from a run with no presets and a second run from first_start.

    The first run gives the operating point and a first guess of the jumps. Its nodes already drain while the
    tank grows, so its jumps come out short, and the second run, started near the settled state, measures
    them again against first_start.
    """
    for data in (first, second):
        if data["time"][-1] < JUMP_STOP * (1 - 1e-6):
            raise BenchError(f"a jump run ended at {data['time'][-1] * 1e9:.2f} ns")
    early = window_means(second, *JUMP_WINDOW)
    time, tank = second["time"], second["tank"]
    late = time >= time[-1] - 2e-9
    edges = measure.crossings(time[late], tank[late], 0.0, "rise")
    if edges.size < 3:
        raise BenchError("a jump run does not oscillate")
    return {
        "operating": {name: float(first[name][0]) for name in (*PAIRS, *BIAS_NODES, "centre") if name in first},
        "jump": {name: early[name] - first_start[name] for name in PAIRS if name in first_start},
        "amplitude": float(np.ptp(tank[late])) / 2,
        "kick": first_start["kick"] / (float(np.ptp(tank[time <= FIRST_SWING])) / 2),
        "f_ghz": (edges.size - 1) / (edges[-1] - edges[0]) / 1e9,
    }


def first_start(first):
    """Presets for the second jump run, from the first: settled value less the jump it showed."""
    time, tank = first["time"], first["tank"]
    early = window_means(first, *JUMP_WINDOW)
    start = {name: 2 * float(first[name][0]) - early[name] for name in PAIRS}
    start.update({name: float(first[name][0]) for name in BIAS_NODES})
    start["kick"] = JUMP_KICK * float(np.ptp(tank[time >= time[-1] - 2e-9])) / float(np.ptp(tank[time <= FIRST_SWING]))
    return start


def settled_shift(data, span=10e-9):
    """Amplitude and the shift of every slow node from its operating point over the last span of a long run."""
    late = window_means(data, data["time"][-1] - span, data["time"][-1])
    tank = data["tank"][data["time"] >= data["time"][-1] - span]
    return {"amplitude": float(np.ptp(tank)) / 2,
            "shift": {name: late[name] - float(data[name][0]) for name in late}}


def record_start(code, record, settled, amplitude=None):
    """Presets for code from a jump record at the same vtune and iref.

    The varactor and gate nodes settle back at their bias. Each plate of a bit that is off settles at the long
    run's shift, and both its shift and its jump are scaled with the amplitude, given or the record's own.
    """
    amplitude = amplitude or record["amplitude"]
    scale = amplitude / record["amplitude"]
    start = {"kick": record["kick"] * amplitude}
    start.update({name: record["operating"][name] for name in BIAS_NODES})
    for name in ("var_p", "var_q", "gate"):
        start[name] = record["operating"][name] - record["jump"][name]
    for bit in range(5):
        name = f"plate{bit}"
        if not (code >> bit) & 1:
            start[name] = (record["operating"][name] + settled["shift"][name] * amplitude / settled["amplitude"]
                           - record["jump"][name] * scale)
    return start


def blend(first, second, weight):
    """Presets weight of the way from first to second, over the nodes that both preset."""
    return {name: first[name] + weight * (second[name] - first[name]) for name in first if name in second}


def preset_start(code, vtune, records, settled):
    """Presets for any code and vtune from the jump records of the lowest and highest code at VTUNE_ENDS.

    Each jump grows about in proportion to the amplitude, which falls about linearly with the code, so the
    presets are taken linearly over the code, and then over vtune between the two nearest ends.
    """
    if not VTUNE_ENDS[0] <= vtune <= VTUNE_ENDS[-1]:
        raise BenchError(f"no presets for vtune {vtune} V")
    weight = (code - CODES[0]) / (CODES[-1] - CODES[0])
    by_end = {}
    for end in VTUNE_ENDS:
        low, high = records[(CODES[0], end, IREF_UA)], records[(CODES[-1], end, IREF_UA)]
        amplitude = low["amplitude"] + weight * (high["amplitude"] - low["amplitude"])
        lowest = record_start(code, low, settled, amplitude)
        highest = record_start(CODES[-1], high, settled)
        by_end[end] = {**lowest, **blend(lowest, highest, weight)}
    upper = next(end for end in VTUNE_ENDS if end >= vtune - 1e-9)
    lower = max((end for end in VTUNE_ENDS if end <= vtune + 1e-9), default=upper)
    if upper == lower:
        return by_end[upper]
    return {**by_end[lower], **blend(by_end[lower], by_end[upper], (vtune - lower) / (upper - lower))}


def simulate(place, name, code, vtune, iref_ua=IREF_UA, stop=None, start=None, fit=False):
    """One run read over its last READ (SHORT_READ after a preset start), or fitted as the sweep reads it."""
    stop = stop or STOP
    data = run_deck(write_deck(place, name, code, vtune, iref_ua, stop, start))
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: the run ended at {data['time'][-1] * 1e9:.2f} ns")
    point = read_window(data, stop - (SHORT_READ if start else READ), place["vdd"])
    point["raw_ghz"] = point["f_ghz"]
    if fit:
        point["f_ghz"] = settled_frequency(data, stop)
    point.update(code=code, vtune=vtune, iref_ua=iref_ua)
    return point


def jump_runs(place, code, vtune, iref_ua):
    """The jump runs of one code, vtune and iref, one after the other, and the record of the last."""
    tag = f"jump{code}_v{vtune:.2f}_i{iref_ua:.0f}"
    first = run_deck(write_deck(place, f"{tag}_0", code, vtune, iref_ua, JUMP_STOP, {"kick": JUMP_KICK}))
    start = first_start(first)
    for index in range(1, JUMP_PASSES):
        if index > 1:
            start = corrected_start(code, record)
        data = run_deck(write_deck(place, f"{tag}_{index}", code, vtune, iref_ua, JUMP_STOP, start))
        record = jump_record(first, data, start)
    return record


def corrected_start(code, record):
    """Presets for the next jump run, with every node aimed at its operating point."""
    start = record_start(code, record, {"amplitude": record["amplitude"], "shift": dict.fromkeys(PAIRS, 0.0)})
    return {name: value for name, value in start.items() if name in (*PAIRS, *BIAS_NODES, "kick")}


# FIGURES

def code_range(points, code):
    ends = [points[(code, vtune)]["f_ghz"] for vtune in (VTUNE_ENDS[0], VTUNE_ENDS[-1])]
    return min(ends), max(ends)


def measured(points, code, vtunes=(VTUNE_ENDS[0], VTUNE_ENDS[-1])):
    return all((code, vtune) in points for vtune in vtunes)


def pair_overlaps(points):
    """Overlap in MHz of each pair (code, code + 1) run at both vtune ends, where either code reaches the band."""
    low, high = BAND_GHZ
    overlaps = {}
    for code in CODES[:-1]:
        if not (measured(points, code) and measured(points, code + 1)):
            continue
        upper, lower = code_range(points, code), code_range(points, code + 1)
        if any(bottom <= high and top >= low for bottom, top in (upper, lower)):
            overlaps[code] = (min(upper[1], lower[1]) - max(upper[0], lower[0])) * 1e3
    return overlaps


def code_reaches(points):
    """Reach in local bank steps of each code run at every vtune end whose neighbours were run at 0.9 V, the
    smaller of its reach down and up from its frequency at 0.9 V."""
    reaches = {}
    for code in CODES:
        neighbours = [other for other in (code - 1, code + 1) if other in CODES]
        if not measured(points, code, VTUNE_ENDS) or not all((other, 0.9) in points for other in neighbours):
            continue
        middle = points[(code, 0.9)]["f_ghz"]
        step = float(np.mean([abs(middle - points[(other, 0.9)]["f_ghz"]) for other in neighbours]))
        if step <= 0:
            raise BenchError(f"code {code} has no bank step")
        bottom, top = code_range(points, code)
        reaches[code] = min(middle - bottom, top - middle) / step
    return reaches


def overlap_mhz(points):
    """Least overlap of neighbouring codes, over every pair run in which either code reaches the band."""
    return measure.worst(pair_overlaps(points).values(), "min")


def reach_steps(points):
    """Least reach of any code either side of its frequency at vtune 0.9 V, in local bank steps."""
    return measure.worst(code_reaches(points).values(), "min")


def bank_fit(points, vtune):
    """1/f^2 at vtune as a constant and one term a bank bit, fitted by least squares to the codes run there.

    The tank's capacitance is the fixed part and varactors plus one MIM branch a bit that is on, so 1/f^2 is
    linear in the bits while the coil and the varactor bias hold.
    """
    codes = sorted(code for code, at in points if at == vtune)
    matrix = np.array([[1.0] + [float((code >> bit) & 1) for bit in range(5)] for code in codes])
    if len(codes) < 6 or np.linalg.matrix_rank(matrix) < 6:
        raise BenchError(f"codes {codes} at {vtune} V do not fix every bank bit")
    values = np.array([points[(code, vtune)]["f_ghz"] ** -2 for code in codes])
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


def bank_predict(coefficients, code):
    bits = np.array([1.0] + [float((code >> bit) & 1) for bit in range(5)])
    value = float(bits @ coefficients)
    if value <= 0:
        raise BenchError(f"the bank fit gives no frequency at code {code}")
    return value ** -0.5


def predicted_points(points):
    """Every code at VTUNE_ENDS from the bank fit of the codes run."""
    fits = {vtune: bank_fit(points, vtune) for vtune in VTUNE_ENDS}
    return {(code, vtune): {"f_ghz": bank_predict(fits[vtune], code)} for code in CODES for vtune in VTUNE_ENDS}


def fit_error_mhz(points, predicted):
    return max(abs(points[key]["f_ghz"] - predicted[key]["f_ghz"]) * 1e3 for key in points if key in predicted)


def worst_runs(predicted):
    """(code, vtune) runs that measure the least overlaps and reaches that the fit predicts, and the reach of
    both end codes."""
    overlaps, reaches = pair_overlaps(predicted), code_reaches(predicted)
    runs = set()
    for code in sorted(overlaps, key=overlaps.get)[:WORST_PAIRS]:
        runs |= {(other, vtune) for other in (code, code + 1) for vtune in (VTUNE_ENDS[0], VTUNE_ENDS[-1])}
    for code in sorted(reaches, key=reaches.get)[:WORST_REACHES] + [CODES[0], CODES[-1]]:
        runs |= {(code, vtune) for vtune in VTUNE_ENDS}
        runs |= {(other, 0.9) for other in (code - 1, code + 1) if other in CODES}
    return runs


def target_point(curve):
    """vtune of exactly TARGET_GHZ on a code's curve {vtune: point}, and the local slope there in MHz/V."""
    vtunes = np.array(sorted(curve))
    if vtunes.size < 2:
        raise BenchError("a tuning curve needs two points")
    frequencies = np.array([curve[vtune]["f_ghz"] for vtune in vtunes])
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError("frequency does not rise with vtune")
    if not frequencies[0] <= TARGET_GHZ <= frequencies[-1]:
        vtune = 0.9
    else:
        vtune = float(np.interp(TARGET_GHZ, frequencies, vtunes))
    slopes = np.diff(frequencies) / np.diff(vtunes) * 1e3
    centres = (vtunes[:-1] + vtunes[1:]) / 2
    return vtune, float(np.interp(vtune, centres, slopes))


def ampm_mhz_per_100mv(low, high):
    """Frequency change over amplitude change between two tail currents, in MHz per 100 mV."""
    swing = high["amplitude_v"] - low["amplitude_v"]
    if abs(swing) < LEAST_SWING_V:
        raise BenchError(f"the amplitude moved only {swing * 1e3:.1f} mV between the two tail currents")
    return (high["f_ghz"] - low["f_ghz"]) * 1e3 / (swing * 10)


def worst_ampm(slopes):
    """The slope of largest magnitude, with its sign."""
    magnitude = measure.worst([abs(slope) for slope in slopes], "max")
    return next(slope for slope in slopes if abs(slope) == magnitude)


def cycle_swings(t, tank, edges):
    """Half the peak-to-peak swing of each whole cycle between successive rising edges."""
    amplitudes = []
    for start, end in zip(edges[:-1], edges[1:]):
        cycle = tank[(t >= start) & (t <= end)]
        if cycle.size < 2:
            raise BenchError("a cycle holds fewer than two time points")
        amplitudes.append((cycle.max() - cycle.min()) / 2)
    return np.array(amplitudes)


def settle_ns(t, tank, tolerance=0.01):
    """Time after which every cycle's amplitude stays within tolerance of the last cycle's."""
    edges = measure.crossings(t, tank, 0.0, "rise")
    if edges.size < 4:
        raise BenchError("too few cycles to judge settling")
    amplitudes = cycle_swings(t, tank, edges)
    outside = np.nonzero(np.abs(amplitudes - amplitudes[-1]) > tolerance * amplitudes[-1])[0]
    if outside.size == 0:
        return float(edges[0] * 1e9)
    settled = edges[outside[-1] + 1]
    if settled > edges[0] + 0.75 * (edges[-1] - edges[0]):
        raise BenchError("the amplitude settles only in the last quarter of the run")
    return float(settled * 1e9)


def window_mean(data, name, start, end):
    inside = (data["time"] >= start) & (data["time"] <= end)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no {name} samples between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return float(np.mean(data[name][inside]))


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def write_table(path, points):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["code", "vtune_v", "iref_ua", "f_ghz", "raw_ghz", "amplitude_v", "power_mw"])
        for point in points:
            writer.writerow([point["code"], f"{point['vtune']:.2f}", f"{point['iref_ua']:.1f}",
                             f"{point['f_ghz']:.6f}", f"{point['raw_ghz']:.6f}", f"{point['amplitude_v']:.4f}",
                             f"{point['power_mw']:.4f}"])


# SWEEP

def plot(points, corner):
    """The tuning plot, or False where matplotlib is not installed."""
    try:
        import matplotlib
    except ImportError:
        return False
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    vtunes = sorted({vtune for _, vtune in points})
    for code in CODES:
        series = [(vtune, points[(code, vtune)]["f_ghz"]) for vtune in vtunes if (code, vtune) in points]
        axes.plot(*zip(*series), color="tab:blue" if code % 2 else "tab:orange", linewidth=0.8)
    axes.axhspan(*BAND_GHZ, color="0.85", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Oscillator tuning, every bank code, {corner}")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    FIGURE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(FIGURE)
    plt.close(figure)
    if not FIGURE.is_file() or FIGURE.stat().st_size == 0:
        raise BenchError(f"{FIGURE} was not written")
    return True


def sweep(place, workers):
    """Every code at every vtune of VTUNE_FINE, written to the sweep document and the tuning plot."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "blocks", "benches"], capture_output=True,
                           text=True).stdout.strip()
    jobs = [(code, vtune) for code in CODES for vtune in VTUNE_FINE]
    with ThreadPoolExecutor(max(workers, 1)) as pool:
        found = pool.map(lambda job: simulate(place, f"sweep{job[0]}_v{job[1]:.2f}", *job, fit=True), jobs)
        points = {(point["code"], point["vtune"]): point for point in found}
    write_table(place["dir"] / "vco_sweep.csv", points.values())
    plotted = plot(points, place["corner"])
    ends = [points[(code, vtune)]["f_ghz"] for code in CODES for vtune in VTUNE_ENDS]
    kvcos = {}
    for code in CODES:
        curve = {vtune: points[(code, vtune)] for vtune in VTUNE_FINE}
        frequencies = [point["f_ghz"] for point in curve.values()]
        if frequencies[0] <= TARGET_GHZ <= frequencies[-1]:
            kvcos[code] = target_point(curve)
    lines = [
        "# Oscillator tuning sweep",
        "",
        f"Every bank code was run at 11 vtunes from 0.4 to 1.4 V at {place['corner']} on the schematic (transistor"
        f" oscillator, coil model, injector and bias block), with iref at {IREF_UA:.0f} uA. Each run of"
        f" {STOP * 1e9:.0f} ns starts from a current kick and is read over its last"
        f" {FIT_WINDOWS * FIT_SPAN * 1e9:.0f} ns as the frequency with var_q back at its operating point.",
        "",
        f"This file is generated by `make vco-sweep CORNER={place['corner']}` (benches/vco.py) at commit"
        f" {commit or 'unknown'}{' with uncommitted changes in blocks or benches' if dirty else ''}. The run took"
        f" {cpu_minutes():.1f} CPU minutes.",
        "",
        *([f"![tuning]({FIGURE.name})", ""] if plotted else []),
        "## Bank figures",
        "",
        f"The oscillator bench's bank rows, taken from the same runs at vtune {VTUNE_ENDS[0]}, {VTUNE_ENDS[1]} and"
        f" {VTUNE_ENDS[-1]} V:",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| lowest frequency (GHz) | {min(ends):.5f} |",
        f"| highest frequency (GHz) | {max(ends):.5f} |",
        f"| least overlap (MHz) | {overlap_mhz(points):.2f} |",
        f"| least reach (steps) | {reach_steps(points):.3f} |",
        "",
        "## Frequency in GHz",
        "",
        "| code | " + " | ".join(f"{vtune:.1f} V" for vtune in VTUNE_FINE) + " |",
        "|---|" + "---|" * len(VTUNE_FINE),
    ]
    for code in CODES:
        lines.append(f"| {code} | " + " | ".join(f"{points[(code, vtune)]['f_ghz']:.5f}" for vtune in VTUNE_FINE)
                     + " |")
    lines += [
        "",
        "## Codes that cross 2.4 GHz",
        "",
        "| code | vtune at 2.4 GHz (V) | Kvco there (MHz/V) | amplitude at 0.9 V (V) | power at 0.9 V (mW) |",
        "|---|---|---|---|---|",
    ]
    for code, (vtune, kvco) in sorted(kvcos.items()):
        middle = points[(code, 0.9)]
        lines.append(f"| {code} | {vtune:.3f} | {kvco:.1f} | {middle['amplitude_v']:.3f} | {middle['power_mw']:.2f} |")
    SWEEP_DOC.parent.mkdir(parents=True, exist_ok=True)
    SWEEP_DOC.write_text("\n".join(lines) + "\n")
    print(f"sweep_points = {len(points)}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


# MAIN

def cells_digest(place):
    """Digest of the netlist and of the long run's deck without its include lines, which name the run's folder."""
    deck = write_deck(place, "digest", SETTLE_CODE, 0.9, IREF_UA, LONG)
    text = "".join(line for line in deck.read_text().splitlines(keepends=True) if not line.startswith(".include"))
    return hashlib.sha256((Path(place["netlist"]).read_text() + text).encode()).hexdigest()[:16]


def long_summary(data, vdd):
    """What the bench prints of the long run: its settled frequency, the amplitude's settling time and vbn
    at the short runs' read and at the end."""
    return {"f_ghz": read_window(data, LONG - READ, vdd)["f_ghz"],
            "amplitude_settle_ns": settle_ns(data["time"], data["tank"]),
            "vbn_short_v": window_mean(data, "vbn", SHORT - SHORT_READ, SHORT),
            "vbn_long_v": window_mean(data, "vbn", LONG - READ, LONG)}


def characterise(place, pool):
    """Every run of the bench: the long run, the jump records, the tuning points and the slope points."""

    def tuning(runs):
        futures = [pool.submit(simulate, place, f"code{code}_v{vtune:.2f}", code, vtune, IREF_UA, SHORT,
                               preset_start(code, vtune, records, settled)) for code, vtune in sorted(runs)]
        return {(point["code"], point["vtune"]): point for point in (future.result() for future in futures)}

    # SEEDS
    # The long run is the settling check and gives the plates' settled shift. The jump runs give each slow
    # node's jump at both ends of the bank, and at the slope runs' tail currents. Both come from the committed
    # file where it holds them for these cells at this corner.
    cases = [(code, vtune, IREF_UA) for code in (CODES[0], CODES[-1]) for vtune in VTUNE_ENDS]
    cases += [(code, vtune, iref) for code in SLOPE_CODES for vtune in SLOPE_VTUNES for iref in SLOPE_IREF_UA]
    stored = json.loads(PRESETS.read_text()) if PRESETS.is_file() else {"corners": {}}
    kept = stored["corners"].get(place["corner"])
    digest = cells_digest(place)
    make = os.environ.get("VCO_PRESETS") == "1"
    if kept and kept.get("cells") == digest and not make:
        records = {tuple(case): record for case, record in kept["records"]}
        settled, long_run = kept["settled"], kept["long"]
        if set(records) != set(cases):
            raise BenchError(f"{PRESETS.name} holds other jump records than the bench's at {place['corner']}")
        print(f"presets of {place['corner']} from {PRESETS.name}")
        seed_runs = 0
    else:
        long_run = pool.submit(lambda: run_deck(write_deck(place, f"long{SETTLE_CODE}_v0.90", SETTLE_CODE, 0.9,
                                                           IREF_UA, LONG)))
        futures = {case: pool.submit(jump_runs, place, *case) for case in cases}
        records = {case: future.result() for case, future in futures.items()}
        long_data = long_run.result()
        settled = settled_shift(long_data)
        long_run = long_summary(long_data, place["vdd"])
        seed_runs = JUMP_PASSES * len(cases) + 1
        if make:
            stored["generator"] = ("make vco-presets: the long run and jump runs of benches/vco.py at each corner,"
                                   " written by the bench and never edited by hand")
            stored["corners"][place["corner"]] = {"cells": digest, "settled": settled, "long": long_run,
                                                  "records": [[list(case), records[case]] for case in cases]}
            stored["corners"] = dict(sorted(stored["corners"].items()))
            PRESETS.write_text(json.dumps(stored, indent=1) + "\n")

    # BANK FIT AND THE CODES IT PICKS
    slopes = {case: pool.submit(simulate, place, "ampm{}_v{:.2f}_i{:.0f}".format(*case), *case, SHORT,
                                record_start(case[0], records[case], settled))
              for case in cases if case[2] != IREF_UA}
    points = tuning({(code, vtune) for code in FIT_CODES for vtune in VTUNE_ENDS})
    fitted = predicted_points(points)
    middle = {code: fitted[(code, 0.9)]["f_ghz"] for code in CODES}
    nearest = min(CODES, key=lambda code: abs(middle[code] - TARGET_GHZ))
    runs = worst_runs(fitted) | {(nearest, vtune) for vtune in (*VTUNE_ENDS, *VTUNE_KVCO)}
    points.update(tuning(runs - set(points)))
    return {"long": long_run, "points": points, "fitted": fitted, "nearest": nearest,
            "slopes": {case: future.result() for case, future in slopes.items()}, "seed_runs": seed_runs}


def bench(place, workers):
    pool = ThreadPoolExecutor(max(workers, 1))
    try:
        found = characterise(place, pool)
    finally:
        pool.shutdown(cancel_futures=True)
    long_run, points, fitted, nearest = found["long"], found["points"], found["fitted"], found["nearest"]

    # KVCO NEAR 2.4 GHZ
    curve = {vtune: points[(nearest, vtune)] for vtune in (*VTUNE_ENDS, *VTUNE_KVCO)}
    vtune_target, kvco = target_point(curve)

    # AMPLITUDE TO PHASE
    slope_points = found["slopes"]
    slopes = {(code, vtune): ampm_mhz_per_100mv(*(slope_points[(code, vtune, iref)] for iref in SLOPE_IREF_UA))
              for code in SLOPE_CODES for vtune in SLOPE_VTUNES}

    # SETTLING
    reference = points[(SETTLE_CODE, 0.9)]
    vbn_drift = abs(long_run["vbn_short_v"] - long_run["vbn_long_v"])

    write_table(place["dir"] / "vco_tuning.csv", [points[key] for key in sorted(points)] + list(slope_points.values()))
    for vtune in (*VTUNE_ENDS, *VTUNE_KVCO):
        print(f"codes run at {vtune:.1f} V: {' '.join(str(code) for code in CODES if (code, vtune) in points)}")
    overlaps, reaches = pair_overlaps(points), code_reaches(points)
    worst_pair, worst_reach = min(overlaps, key=overlaps.get), min(reaches, key=reaches.get)
    print(f"least overlap between codes {worst_pair} and {worst_pair + 1}, least reach at code {worst_reach}")
    frequencies = [point["f_ghz"] for point in points.values()]
    print(f"low_ghz = {min(frequencies):.4f}")
    print(f"high_ghz = {max(frequencies):.4f}")
    print(f"overlap_mhz = {overlaps[worst_pair]:.2f}")
    print(f"reach_steps = {reaches[worst_reach]:.3f}")
    print(f"fit_overlap_mhz = {overlap_mhz(fitted):.2f}")
    print(f"fit_reach_steps = {reach_steps(fitted):.3f}")
    print(f"fit_error_mhz = {fit_error_mhz(points, fitted):.3f}")
    print(f"code_2g4 = {nearest}")
    print(f"vtune_2g4_v = {vtune_target:.4f}")
    print(f"kvco_mhz_per_v = {kvco:.2f}")
    print(f"amplitude_v = {points[(nearest, 0.9)]['amplitude_v']:.4f}")
    print(f"power_mw = {points[(nearest, 0.9)]['power_mw']:.4f}")
    for (code, vtune), slope in slopes.items():
        print(f"ampm_code{code}_v{vtune:.1f}_mhz_per_100mv = {slope:.3f}")
    print(f"ampm_mhz_per_100mv = {abs(worst_ampm(list(slopes.values()))):.3f}")
    print(f"settle_code = {SETTLE_CODE}")
    print(f"settle_short_ghz = {reference['f_ghz']:.5f}")
    print(f"settle_long_ghz = {long_run['f_ghz']:.5f}")
    print(f"settle_mhz = {abs(long_run['f_ghz'] - reference['f_ghz']) * 1e3:.3f}")
    print(f"amplitude_settle_ns = {long_run['amplitude_settle_ns']:.1f}")
    print(f"vbn_drift_mv = {vbn_drift * 1e3:.3f}")
    print(f"runs = {len(points) + len(slope_points) + found['seed_runs']}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


def main():
    place = site()
    workers = int(os.environ.get("VCO_JOBS", "1"))
    if os.environ.get("VCO_SWEEP") == "1":
        sweep(place, workers)
    else:
        bench(place, workers)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
