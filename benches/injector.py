import hashlib
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

BENCHES = Path(__file__).resolve().parent
DECK = BENCHES / "injector_run.spice"
PRESETS = BENCHES / "injector_presets.json"
RATIO = 24
PHASES = 16
# The sweep starts from the operating point with its first pulse at 6 ns. From the long run's presets with the
# first pulse at 3 ns, the skew read 3 ps and beta 5 % away from a start settled for 20 ns at tt.
FIRE = 6e-9
KICK_CURRENT = 2e-3            # start-up kick of 200 ps across the tank, gone long before the pulse
SETTLE_AFTER = 2e-9            # crossings compared from this long after the pulse
CYCLES_AFTER = 12
DECIDE_AFTER = 1.5e-9          # the phase sampler's latch is read this long after the ref edge
BISECTIONS = 4
FIGURE = Path("doc/injector_pull.png")
HOLD_CYCLES = 30
HOLD_DETUNING = 1e6
HOLD_TAIL = 10
FREE_WINDOW = (3e-9, 13e-9)    # free-running frequency of the hold runs' reference

# LONG RUN
# The tank starts from a kick across the coil, and the slow nodes are extrapolated to their settled values from
# three windows, because they settle over about 10 ns behind their bias resistors.
KICK = 0.05
LONG_STOP = 36.0007e-9         # off a whole picosecond, where the varactor model can abort
EARLY_WINDOW = (2e-9, 4e-9)
FIRST_SWING = 0.6e-9
SETTLE_WINDOWS = ((18e-9, 24e-9), (24e-9, 30e-9), (30e-9, 36e-9))
EXTRAPOLATE_LIMIT = 0.9
KICK_PASSES = 2
KICK_READ = 3e-9
SLOW_NODES = {
    "vbn": ("vbn",),
    "var_p": ("xvco.var_p", "xvco.var_n"),
    "var_q": ("xvco.var_q", "xvco.var_m"),
    "gate": ("xvco.gate_n", "xvco.gate_p"),
    **{f"plate{bit}": (f"xvco.a{bit}", f"xvco.b{bit}") for bit in range(4)},   # the bits that code 16 leaves off
}
COLUMNS = ("tank", "pulse", "switch", "phase", "sclk", "ref", "centre", *SLOW_NODES)


class BenchError(RuntimeError):
    pass


# RUNS

RUN_MINUTES = {}


def ic_line(start):
    centre, kick = start["centre"], start["kick"]
    terms = [f"v(tank_p)={centre + kick / 2:.6f}", f"v(tank_n)={centre - kick / 2:.6f}"]
    terms += [f"v({node})={start[key]:.6f}" for key, nodes in SLOW_NODES.items() if key in start for node in nodes]
    return ".ic " + " ".join(terms) + "\n"


def simulate(site, name, start, stop, fire, enable, period=1.0, enable_at=None):
    """One run of the plain deck in its own folder. The ref source gives one edge at fire, or a train of
    period; inj_en is high from the start, low throughout, or rises at enable_at."""
    folder = site["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    # A stop time on a whole picosecond left the varactor model a last step of 1e-24 s, which aborted the run.
    stop = round(stop, 12) + 0.7e-12
    vdd = site["vdd"]
    enable_from = 0.0 if enable_at is not None or not enable else vdd
    values = {"fire_s": fire, "period_s": period, "high_s": min(5e-9, period / 2 - 50e-12),
              "enable_from": enable_from, "enable_s": enable_at if enable_at is not None else stop + 1e-9,
              "stop_s": stop}
    (folder / "corner.spice").write_text(f'.include "{site["header"]}"\n.include "{site["netlist"]}"\n')
    (folder / "run.param").write_text(".param " + " ".join(f"{key}={value:.9e}" for key, value in values.items())
                                      + "\n")
    (folder / "start.ic").write_text(ic_line(start) if start else
                                     f"ikick tank_n tank_p pulse(0 {KICK_CURRENT:.4g} 0.1n 20p 20p 200p 1)\n")
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(DECK)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    RUN_MINUTES[name] = (usage.ru_utime + usage.ru_stime) / 60
    if os.waitstatus_to_exitcode(status) != 0:
        raise BenchError(f"{name}: ngspice exit {os.waitstatus_to_exitcode(status)}, see {folder / 'run.log'}")
    return measure.read_table(folder / "run.txt", COLUMNS)


# PRESETS

def mean_between(data, column, start, stop):
    window = (data["time"] >= start) & (data["time"] <= stop)
    if np.count_nonzero(window) < 2:
        raise BenchError(f"no samples of {column} between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(data[column][window], data["time"][window])
                 / (data["time"][window][-1] - data["time"][window][0]))


def settled_from(values):
    """Final value of a quantity that settles exponentially, from its values over three equal, evenly spaced
    windows. One that is not settling as an exponential gives its last value."""
    first, second = values[1] - values[0], values[2] - values[1]
    if first == 0 or not 0 < second / first < EXTRAPOLATE_LIMIT:
        return values[2]
    ratio = second / first
    return values[2] + second * ratio / (1 - ratio)


def half_swing(data, start, stop):
    window = (data["time"] >= start) & (data["time"] <= stop)
    if np.count_nonzero(window) < 10:
        raise BenchError(f"no tank samples between {start:.4g} and {stop:.4g} s")
    return float(data["tank"][window].max() - data["tank"][window].min()) / 2


def presets_from(data):
    """Tank common mode, kick and slow-node presets that start a run settled, from the long run.

    Once the tank swings, the slow nodes step and then settle. Each preset is the settled value less that step,
    and the kick is scaled so that the first swing reaches the settled one.
    """
    if data["time"][-1] < SETTLE_WINDOWS[-1][1] - 1e-12:
        raise BenchError(f"the long run ends at {data['time'][-1]:.4g} s")
    amplitude = settled_from([half_swing(data, *window) for window in SETTLE_WINDOWS])
    first = half_swing(data, 0.0, FIRST_SWING)
    if not amplitude > 0.05 or not first > 0:
        raise BenchError(f"the long run's tank swings {amplitude:.3f} V, from {first:.3f} V at the kick")
    start = {"centre": mean_between(data, "centre", *SETTLE_WINDOWS[-1]), "kick": KICK * amplitude / first,
             "amplitude_v": amplitude}
    for key in SLOW_NODES:
        settled = settled_from([mean_between(data, key, *window) for window in SETTLE_WINDOWS])
        start[key] = float(data[key][0] + settled - mean_between(data, key, *EARLY_WINDOW))
    return start


def long_run(site):
    """Presets from the long run, with the kick corrected from KICK_PASSES short runs so that the tank swings
    its settled amplitude over the nanosecond before KICK_READ."""
    data = simulate(site, "long", {"centre": site["vdd"] / 2, "kick": KICK}, LONG_STOP, fire=1.0, enable=False)
    start = presets_from(data)
    kicks, swings = [], []
    for attempt in range(KICK_PASSES):
        data = simulate(site, f"kick{attempt}", start, KICK_READ + 0.2e-9, fire=KICK_READ, enable=False)
        kicks.append(start["kick"])
        swings.append(half_swing(data, KICK_READ - 1e-9, KICK_READ))
        start = dict(start, kick=next_kick(kicks, swings, start["amplitude_v"]))
    return start


def next_kick(kicks, swings, target):
    """Kick for the target swing: the secant through the last two trials, or from one trial the swing taken as
    the square root of the kick, as the tank's own amplitude control pulls a larger start back."""
    if len(kicks) >= 2 and swings[-1] != swings[-2]:
        slope = (swings[-1] - swings[-2]) / (kicks[-1] - kicks[-2])
        if slope > 0:
            return kicks[-1] + (target - swings[-1]) / slope
    return kicks[-1] * (target / swings[-1]) ** 2


def cells_digest(site):
    """Digest of the deck and the corner's netlist, which the presets were taken on."""
    text = DECK.read_text() + Path(site["netlist"]).read_text()
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def presets(site, make=False):
    """The corner's presets: from the committed file where it holds them for these cells, otherwise from a long
    run. make runs the long run and writes its presets into the file."""
    stored = json.loads(PRESETS.read_text()) if PRESETS.is_file() else {"corners": {}}
    corner, digest = site["name"], cells_digest(site)
    kept = stored["corners"].get(corner)
    if kept and kept.get("cells") == digest and not make:
        return kept, "committed file"
    start = long_run(site)
    if make:
        stored["generator"] = ("make injector-presets: the long run of benches/injector.py at each corner,"
                               " written by the bench and never edited by hand")
        stored["corners"][corner] = {"cells": digest, **{key: round(value, 6) for key, value in start.items()}}
        stored["corners"] = dict(sorted(stored["corners"].items()))
        PRESETS.write_text(json.dumps(stored, indent=2) + "\n")
    return start, "long run" if not kept else "long run, as the committed presets were taken on other cells"


# MEASUREMENTS

def switch_open(data, vdd, after):
    """Opening and closing time of the injector's switch: its gate below half supply, first time after after."""
    falls = measure.crossings(data["time"], data["switch"], vdd / 2, "fall")
    rises = measure.crossings(data["time"], data["switch"], vdd / 2, "rise")
    falls = falls[falls > after]
    if falls.size == 0:
        raise BenchError("the switch never opened")
    rises = rises[rises > falls[0]]
    if rises.size == 0:
        raise BenchError("the switch never closed")
    return falls[0], rises[0]


def switch_centre(data, vdd, after):
    """Centre and length of the interval in which the injector's switch is open."""
    opened, closed = switch_open(data, vdd, after)
    return 0.5 * (opened + closed), closed - opened


def pulse_width(data, vdd, after):
    rises = measure.crossings(data["time"], data["pulse"], vdd / 2, "rise")
    falls = measure.crossings(data["time"], data["pulse"], vdd / 2, "fall")
    rises = rises[rises > after]
    if rises.size == 0:
        raise BenchError("no pulse")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise BenchError("the pulse never ended")
    return falls[0] - rises[0]


def gate_swing(data, vdd, after):
    """Lowest gate voltage while the switch is open and the closed level just before it opens."""
    opened, closed = switch_open(data, vdd, after)
    time = data["time"]
    open_window = (time >= opened) & (time <= closed)
    closed_window = (time >= opened - 200e-12) & (time <= opened - 100e-12)
    if not open_window.any() or not closed_window.any():
        raise BenchError("no samples around the switch's opening")
    return float(data["switch"][open_window].min()), float(data["switch"][closed_window].mean())


def pull_figures(pulls, f_ref):
    """Mean and smaller extreme of a pull curve in rad, its frequency shift and the hold range each way in Hz."""
    pulls = np.asarray(pulls, dtype=float)
    if pulls.size < 4 or not np.all(np.isfinite(pulls)) or f_ref <= 0:
        raise BenchError("pull curve missing or broken")
    largest, smallest = float(pulls.max()), float(pulls.min())
    if largest <= 0 or smallest >= 0:
        raise BenchError("pull curve does not cross zero")
    to_hz = f_ref / (2 * math.pi)
    return {
        "mean": float(pulls.mean()),
        "extreme": min(largest, -smallest),
        "shift": float(pulls.mean()) * to_hz,
        "hold_fast": -smallest * to_hz,
        "hold_slow": largest * to_hz,
    }


def settle_pp_ps(osc_edges, ref_edges, f_out, cycles=HOLD_TAIL):
    """Peak-to-peak of the output phase against the reference over the last cycles reference cycles, in ps."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < cycles + 1:
        raise BenchError(f"{ref_edges.size} reference edges, {cycles + 1} needed")
    return measure.peak_to_peak(measure.phase_error_ps(osc_edges, ref_edges[-(cycles + 1):], f_out))


def hold_pp_ps(data, vdd, f_ref, enable_at):
    osc_edges = measure.crossings(data["time"], data["tank"], 0.0, "rise")
    ref_edges = measure.crossings(data["time"], data["ref"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > enable_at]
    if ref_edges.size < HOLD_CYCLES:
        raise BenchError(f"hold run has {ref_edges.size} reference edges after enable, {HOLD_CYCLES} expected")
    return settle_pp_ps(osc_edges, ref_edges, RATIO * f_ref)


def oscillator_phase(edges, time, f0):
    """Phase in rad of the free-running oscillator at time, counted from the last rising zero crossing."""
    before = edges[edges <= time]
    if before.size == 0:
        raise BenchError("no rising crossing before the pulse")
    return 2 * math.pi * f0 * (time - before[-1])


def pull_rad(reference, data, start, f0):
    """Phase gained by the oscillator after the pulse, against the run without it; positive is early."""
    shifts = []
    for edge in ("rise", "fall"):
        edges_ref = measure.crossings(reference["time"], reference["tank"], 0.0, edge)
        edges = measure.crossings(data["time"], data["tank"], 0.0, edge)
        edges_ref = edges_ref[(edges_ref > start) & (edges_ref < min(edges[-1], edges_ref[-1]) - 0.5 / f0)]
        if edges_ref.size < 10:
            raise BenchError("too few crossings after the pulse")
        nearest = edges[np.searchsorted(edges, edges_ref - 0.5 / f0)]
        shifts.append(nearest - edges_ref)
    return -2 * math.pi * f0 * float(np.mean(np.concatenate(shifts)))


def decision(data, vdd, fire):
    index = np.searchsorted(data["time"], fire + DECIDE_AFTER)
    if index >= data["time"].size:
        raise BenchError("run too short for the sampler's decision")
    return 1 if data["phase"][index] > vdd / 2 else 0


def stable_zeros(phases, pulls):
    """Zero crossings of the pull curve with negative slope, as (phase, slope), from a local cubic."""
    found = []
    count = len(phases)
    for k in range(count):
        a, b = pulls[k], pulls[(k + 1) % count]
        if a > 0 >= b:
            window = [(k + j) % count for j in (-1, 0, 1, 2)]
            x = np.unwrap(np.array([phases[i] for i in window]))
            x = x - 2 * math.pi * np.floor(x[1] / (2 * math.pi))
            y = np.array([pulls[i] for i in window])
            fit = np.polyfit(x - x[1], y, 3)
            roots = [r.real for r in np.roots(fit) if abs(r.imag) < 1e-9 and -1e-9 <= r.real <= x[2] - x[1] + 1e-9]
            if not roots:
                raise BenchError("pull curve zero not resolved")
            root = roots[0]
            slope = np.polyval(np.polyder(fit), root)
            found.append(((x[1] + root) % (2 * math.pi), float(slope)))
    return found


def wrap(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


# PLOT

def plot(phases, pulls, locks, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    order = np.argsort(phases)
    figure, axis = plt.subplots(figsize=(6, 4), dpi=80)
    axis.plot(np.degrees(np.array(phases)[order]), np.array(pulls)[order] * 1e3, "o-", label="pull per pulse")
    for name, (phase, _) in locks.items():
        axis.axvline(math.degrees(phase), color="red", linestyle="--")
        axis.annotate(f"{name} lock", (math.degrees(phase), 0), textcoords="offset points", xytext=(4, 8))
    axis.axhline(0, color="black", linewidth=0.8)
    axis.set_xlabel("pulse phase after the rising zero crossing (deg)")
    axis.set_ylabel("phase pull per pulse (mrad)")
    axis.set_xlim(0, 360)
    axis.set_title(f"phase pull per pulse, schematic at {corner}")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{path} was not written")


# SWEEP

def hold_run(site, name, start, f_ref):
    period = 1 / f_ref
    enable_at = 1.75 * period
    stop = enable_at + (HOLD_CYCLES + 0.5) * period
    data = simulate(site, name, start, stop, fire=period, enable=True, period=period, enable_at=enable_at)
    return hold_pp_ps(data, site["vdd"], f_ref, enable_at)


def holds(site, start):
    """Hold runs detuned HOLD_DETUNING each way from the free-running frequency with the samplers clocked."""
    f_guess = 2.4e9 / RATIO
    data = simulate(site, "settled", start, FREE_WINDOW[1] + 0.5e-9, fire=1 / f_guess, enable=False,
                    period=1 / f_guess)
    window = (data["time"] >= FREE_WINDOW[0]) & (data["time"] <= FREE_WINDOW[1])
    f_settled = measure.frequency(data["time"][window], data["tank"][window])
    print(f"f0_settled_ghz = {f_settled / 1e9:.5f}")
    found = {name: hold_run(site, f"hold_{name}", start, (f_settled + sign * HOLD_DETUNING) / RATIO)
             for name, sign in (("fast", -1), ("slow", 1))}
    for name, value in found.items():
        print(f"hold_{name}_pp_ps = {value:.2f}")
    print(f"hold_pp_ps = {measure.worst(found.values(), 'max'):.2f}")


def site_from_environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not started by signoff: {', '.join(missing)} unset")
    return {"name": os.environ.get("SIGNOFF_CORNER", "tt"), "vdd": float(os.environ.get("SIGNOFF_VDD", "1.8")),
            "dir": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"]}


def main():
    site = site_from_environment()
    try:
        if os.environ.get("INJECTOR_PRESETS") == "1":
            describe(site, *presets(site, make=True))
        sweep(site)
        if os.environ.get("INJECTOR_HOLD") == "1":
            print(f"sweep_cpu_minutes = {sum(RUN_MINUTES.values()):.2f}")
            start, source = presets(site)
            describe(site, start, source)
            holds(site, start)
    finally:
        print(f"run_cpu_minutes_max = {max(RUN_MINUTES.values(), default=0.0):.2f}")
        print(f"cpu_minutes = {sum(RUN_MINUTES.values()):.2f}")


def describe(site, start, source):
    print(f"presets from the {source} at {site['name']}: tank {start['amplitude_v']:.4f} V about"
          f" {start['centre']:.4f} V, vbn {start['vbn']:.4f} V")


def sweep(site):
    vdd = site["vdd"]
    root = Path.cwd()

    # free run with one ref edge and the injector off
    stop = FIRE + SETTLE_AFTER + (CYCLES_AFTER + 2) / 2.2e9
    reference = simulate(site, "free", None, stop + 0.5e-9, fire=FIRE, enable=False)
    f0 = measure.frequency(reference["time"], reference["tank"], 0.0, 3e-9)
    early = reference["time"] < FIRE
    f_early = measure.frequency(reference["time"][early], reference["tank"][early], 0.0, 3e-9)
    period = 1 / f0
    rising = measure.crossings(reference["time"], reference["tank"], 0.0, "rise")
    late = reference["time"] > FIRE + SETTLE_AFTER
    f_late = measure.frequency(reference["time"][late], reference["tank"][late])

    # one pulse at each phase
    fires = [FIRE + k * period / PHASES for k in range(PHASES)]
    phases, pulls, decisions = [], [], []
    width = swing = None
    for k, fire in enumerate(fires):
        data = simulate(site, f"phase{k:02d}", None, stop + period, fire=fire, enable=True)
        centre, _ = switch_centre(data, vdd, fire)
        if width is None:
            width = pulse_width(data, vdd, fire)
            swing = gate_swing(data, vdd, fire)
        phases.append(oscillator_phase(rising, centre, f0))
        pulls.append(pull_rad(reference, data, fire + SETTLE_AFTER, f0))
        decisions.append(decision(data, vdd, fire))
    offset = np.angle(np.mean([np.exp(1j * (phase - 2 * math.pi * f0 * (fire - FIRE)))
                               for phase, fire in zip(phases, fires)]))

    # lock points
    zeros = stable_zeros(phases, pulls)
    locks = {}
    for phase, slope in zeros:
        name = "rising" if abs(wrap(phase)) < math.pi / 2 else "falling"
        if name in locks:
            raise BenchError(f"two {name} lock points")
        locks[name] = (phase, slope)

    # sampler flips by bisection on the ref edge time
    flips = {}
    for k in range(PHASES):
        if decisions[k] == decisions[(k + 1) % PHASES]:
            continue
        low, high = fires[k], fires[k] + period / PHASES
        for step in range(BISECTIONS):
            middle = 0.5 * (low + high)
            data = simulate(site, f"flip{k:02d}_{step}", None, middle + DECIDE_AFTER + 0.1e-9, fire=middle,
                            enable=True)
            if decision(data, vdd, middle) == decisions[k]:
                low = middle
            else:
                high = middle
        phase = (offset + 2 * math.pi * f0 * (0.5 * (low + high) - FIRE)) % (2 * math.pi)
        flips["rising" if abs(wrap(phase)) < math.pi / 2 else "falling"] = phase

    # figures
    f_ref = f0 / RATIO
    curve = pull_figures(pulls, f_ref)
    skews = {name: wrap(locks[name][0] - flips[name]) / (2 * math.pi * f0)
             for name in ("rising", "falling") if name in locks and name in flips}

    with open(site["dir"] / "pull.csv", "w") as table:
        table.write("phase_rad,pull_rad,decision\n")
        for phase, pull, bit in zip(phases, pulls, decisions):
            table.write(f"{phase:.6f},{pull:.6e},{bit}\n")
    # every corner plots in its run folder, and only tt replaces the committed figure
    corner = site["name"]
    plot(phases, pulls, locks, site["dir"] / FIGURE.name, corner)
    if corner == "tt":
        shutil.copyfile(site["dir"] / FIGURE.name, root / FIGURE)

    print(f"f0_ghz = {f0 / 1e9:.4f}")
    print(f"settling_drift_mhz = {(f_late - f_early) / 1e6:.3f}")
    print(f"pulse_ps = {width * 1e12:.1f}")
    print(f"gate_low_v = {swing[0]:.3f}")
    print(f"gate_high_v = {swing[1]:.3f}")
    print(f"gate_swing_pct = {(swing[1] - swing[0]) / vdd * 100:.1f}")
    print(f"both_lock_points = {1 if len(locks) == 2 else 0}")
    for name in ("rising", "falling"):
        if name in locks:
            print(f"beta_{name} = {-locks[name][1]:.4f}")
            print(f"lock_{name}_deg = {math.degrees(locks[name][0]):.1f}")
        if name in skews:
            print(f"skew_{name}_ps = {skews[name] * 1e12:.2f}")
    print(f"lock_range_mhz = {curve['extreme'] * f_ref / (2 * math.pi) / 1e6:.3f}")
    print(f"pull_mean_mrad = {curve['mean'] * 1e3:.1f}")
    print(f"pull_max_mrad = {max(pulls) * 1e3:.1f}")
    print(f"pull_min_mrad = {min(pulls) * 1e3:.1f}")
    print(f"pull_extreme_mrad = {curve['extreme'] * 1e3:.1f}")
    print(f"shift_mhz = {curve['shift'] / 1e6:.3f}")
    print(f"hold_fast_mhz = {curve['hold_fast'] / 1e6:.3f}")
    print(f"hold_slow_mhz = {curve['hold_slow'] / 1e6:.3f}")
    if len(locks) != 2 or len(skews) != 2:
        raise BenchError("a lock point or a sampler flip is missing")
    beta = min(-slope for _, slope in locks.values())
    skew = max(skews.values(), key=abs)
    print(f"beta = {beta:.4f}")
    print(f"beta_max = {max(-slope for _, slope in locks.values()):.4f}")
    print(f"skew_ps = {skew * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, KeyError, OSError) as error:
        print(f"injector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
