#!/usr/bin/env python3
"""Free-running frequency of the oscillator over bank code and vtune, its amplitude-to-phase slope and settling."""

import csv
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
KICK_A = 2e-3                      # 200 ps across the coil at the start
LOAD_F = 25e-15                    # buffer and both sampler inputs on each side
READ = 3e-9
LONG = 150e-9
STOP = 32e-9
SLOPE_STOP = 44e-9                 # raw read, as the amplitude is still 2 % low at 30 ns at ss_hot
FIT_WINDOWS = 3
FIT_SPAN = 2e-9
SWEEP_DOC = Path("doc/vco_sweep.md")
FIGURE = Path("doc/vco_tuning.png")

# The varactors rectify 25 to 70 mV onto their coupled nodes at start-up, and it drains with about 12 ns, so a
# raw read at 30 ns is up to 1.3 MHz low. Each short run is read instead as the frequency with var_q back
# at its t=0 value, where it settles because no DC flows in the varactor resistors: a line through three 2 ns
# windows, frequency against the mean of var_q. At 32 ns it came within 0.08 MHz at tt and 0.16 MHz at ss_hot
# of runs of 80 to 150 ns.

VARACTOR_PAIRS = (("var_p", "var_n"), ("var_q", "var_m"))
PROBES = {
    "tank": "v(tank_p)-v(tank_n)",
    "idd": "-i(vosc)",
    "vbn": "v(vbn)",
    "var_p": "(v(xosc.var_p)+v(xosc.var_n))/2",
    "var_q": "(v(xosc.var_q)+v(xosc.var_m))/2",
    "bias_high": "v(xosc.bias_high)",
    "bias_low": "v(xosc.bias_low)",
}
SAVED = ("v(tank_p)", "v(tank_n)", "vosc#branch", "v(vbn)", "v(xosc.var_p)", "v(xosc.var_n)", "v(xosc.var_q)",
         "v(xosc.var_m)", "v(xosc.bias_high)", "v(xosc.bias_low)")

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
    for first, second in VARACTOR_PAIRS:
        if first in start:
            presets += [f"v(xosc.{first})={start[first]:.6f}", f"v(xosc.{second})={start[first]:.6f}"]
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


def simulate(place, name, code, vtune, iref_ua=IREF_UA, stop=None, fit=True):
    stop = stop or STOP
    data = run_deck(write_deck(place, name, code, vtune, iref_ua, stop))
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: the run ended at {data['time'][-1] * 1e9:.2f} ns")
    point = read_window(data, stop - READ, place["vdd"])
    point["raw_ghz"] = point["f_ghz"]
    if fit:
        point["f_ghz"] = settled_frequency(data, stop)
    point.update(code=code, vtune=vtune, iref_ua=iref_ua)
    return point


def run_all(place, jobs, workers, extra=None):
    """Each job is (name, code, vtune, iref_ua, stop[, fit]); results in the same order, then extra's result."""
    with ThreadPoolExecutor(max(workers, 1)) as pool:
        later = pool.submit(extra) if extra else None
        points = list(pool.map(lambda job: simulate(place, *job), jobs))
        return (points, later.result()) if extra else points


# FIGURES

def code_range(points, code):
    ends = [points[(code, vtune)]["f_ghz"] for vtune in (VTUNE_ENDS[0], VTUNE_ENDS[-1])]
    return min(ends), max(ends)


def overlap_mhz(points):
    """Least overlap of neighbouring codes, over every pair in which either code reaches the band."""
    low, high = BAND_GHZ
    overlaps = []
    for code in CODES[:-1]:
        upper, lower = code_range(points, code), code_range(points, code + 1)
        if any(bottom <= high and top >= low for bottom, top in (upper, lower)):
            overlaps.append((min(upper[1], lower[1]) - max(upper[0], lower[0])) * 1e3)
    return measure.worst(overlaps, "min")


def reach_steps(points):
    """Least reach of any code either side of its frequency at vtune 0.9 V, in local bank steps."""
    middle = {code: points[(code, 0.9)]["f_ghz"] for code in CODES}
    reaches = []
    for code in CODES:
        neighbours = [abs(middle[code] - middle[other]) for other in (code - 1, code + 1) if other in middle]
        step = float(np.mean(neighbours))
        if step <= 0:
            raise BenchError(f"code {code} has no bank step")
        bottom, top = code_range(points, code)
        reaches += [(middle[code] - bottom) / step, (top - middle[code]) / step]
    return measure.worst(reaches, "min")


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


def settle_ns(t, tank, tolerance=0.01):
    """Time after which every cycle's amplitude stays within tolerance of the last cycle's."""
    edges = measure.crossings(t, tank, 0.0, "rise")
    if edges.size < 4:
        raise BenchError("too few cycles to judge settling")
    amplitudes = []
    for start, end in zip(edges[:-1], edges[1:]):
        cycle = tank[(t >= start) & (t <= end)]
        if cycle.size < 2:
            raise BenchError("a cycle holds fewer than two time points")
        amplitudes.append((cycle.max() - cycle.min()) / 2)
    amplitudes = np.array(amplitudes)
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
    jobs = [(f"sweep{code}_v{vtune:.2f}", code, vtune, IREF_UA, None) for code in CODES for vtune in VTUNE_FINE]
    points = {(point["code"], point["vtune"]): point for point in run_all(place, jobs, workers)}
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

def bench(place, workers):
    jobs = [(f"code{code}_v{vtune:.2f}", code, vtune, IREF_UA, None) for code in CODES for vtune in VTUNE_ENDS]
    points = {(point["code"], point["vtune"]): point for point in run_all(place, jobs, workers)}

    # KVCO NEAR 2.4 GHZ
    middle = {code: points[(code, 0.9)]["f_ghz"] for code in CODES}
    nearest = min(CODES, key=lambda code: abs(middle[code] - TARGET_GHZ))
    jobs = [(f"code{nearest}_v{vtune:.2f}", nearest, vtune, IREF_UA, None) for vtune in VTUNE_KVCO]
    for point in run_all(place, jobs, workers):
        points[(nearest, point["vtune"])] = point
    curve = {vtune: points[(nearest, vtune)] for vtune in (*VTUNE_ENDS, *VTUNE_KVCO)}
    vtune_target, kvco = target_point(curve)

    # AMPLITUDE TO PHASE AND THE LONG RUN
    cases = [(code, vtune) for code in SLOPE_CODES for vtune in SLOPE_VTUNES]
    jobs = [(f"ampm{code}_v{vtune:.2f}_i{iref:.0f}", code, vtune, iref, SLOPE_STOP, False)
            for code, vtune in cases for iref in SLOPE_IREF_UA]
    long_deck = write_deck(place, f"long{nearest}_v0.90", nearest, 0.9, IREF_UA, LONG)
    slope_points, long_run = run_all(place, jobs, workers, lambda: run_deck(long_deck))
    slopes = {case: ampm_mhz_per_100mv(slope_points[2 * index], slope_points[2 * index + 1])
              for index, case in enumerate(cases)}

    # SETTLING
    settled = read_window(long_run, LONG - READ, place["vdd"])
    amplitude_settle = settle_ns(long_run["time"], long_run["tank"])
    vbn_drift = abs(window_mean(long_run, "vbn", STOP - READ, STOP) - window_mean(long_run, "vbn", LONG - READ, LONG))

    write_table(place["dir"] / "vco_tuning.csv",
                sorted(points.values(), key=lambda point: (point["code"], point["vtune"])) + slope_points)

    reference = points[(nearest, 0.9)]
    frequencies = [points[(code, vtune)]["f_ghz"] for code in CODES for vtune in VTUNE_ENDS]
    print(f"low_ghz = {min(frequencies):.4f}")
    print(f"high_ghz = {max(frequencies):.4f}")
    print(f"overlap_mhz = {overlap_mhz(points):.2f}")
    print(f"reach_steps = {reach_steps(points):.3f}")
    print(f"code_2g4 = {nearest}")
    print(f"vtune_2g4_v = {vtune_target:.4f}")
    print(f"kvco_mhz_per_v = {kvco:.2f}")
    print(f"amplitude_v = {reference['amplitude_v']:.4f}")
    print(f"power_mw = {reference['power_mw']:.4f}")
    for (code, vtune), slope in slopes.items():
        print(f"ampm_code{code}_v{vtune:.1f}_mhz_per_100mv = {slope:.3f}")
    print(f"ampm_mhz_per_100mv = {abs(worst_ampm(list(slopes.values()))):.3f}")
    print(f"fit_shift_mhz = {max(abs(point['f_ghz'] - point['raw_ghz']) for point in points.values()) * 1e3:.3f}")
    print(f"settle_short_ghz = {reference['f_ghz']:.5f}")
    print(f"settle_long_ghz = {settled['f_ghz']:.5f}")
    print(f"settle_mhz = {abs(settled['f_ghz'] - reference['f_ghz']) * 1e3:.3f}")
    print(f"amplitude_settle_ns = {amplitude_settle:.1f}")
    print(f"vbn_drift_mv = {vbn_drift * 1e3:.3f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


def main():
    place = site()
    workers = int(os.environ.get("VCO_JOBS", "3"))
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
