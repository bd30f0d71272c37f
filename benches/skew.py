"""The phase sampler's sampling instant against the injection lock point, on the loop's own top level."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import topdeck as top  # noqa: E402

F_OUT = top.RATIO * top.F_REF
PERIOD = 1 / F_OUT
NAMES = ("rising", "falling")
# A run's first sclk comes 0.5 to 3 ps earlier after the ref pin than the next ones, and its switch's centre about
# 1.5 ps later after sclk, so every run starts with an edge that is not read, and each read edge follows another.
WARM = "warm"

# RUNS
FIRST_EDGE = 5e-9              # first ref edge, after a free window that places it
FREE_FROM = 1e-9
PULL_OFFSETS_DEG = (-30, 10, -10, 30)   # pulse phases about each expected lock point, in the order run
PULL_SPACING = 24              # tank periods between the pull run's edges, the loop's own ref period
PULL_HIGH = 0.5 / top.F_REF
PULL_QUIET = 1.5e-9            # a pull's crossings start this long after sclk falls and the switch closes
SWEEP_SPACING = 12             # tank periods between the sweep's edges
SWEEP_HIGH = 2.4e-9
SWEEP_QUIET = 0.5e-9
SWEEP_POINTS = 5               # sampling points at each crossing in one sweep run
SWEEP_RUNS = 3
TAIL = 1.6e-9                  # run on after the last sweep edge, past the latch's read
PULL_TAIL = 4e-9               # and after the last pull edge's quiet start
DECIDE_AFTER = 1.2e-9          # the phase sampler's latch is read this long after sclk rises
LEAST_CROSSINGS = 3
WIDE = 30e-12                  # an open side of a bracket is searched this far out
RESOLUTION = 0.5e-12           # the sweeps stop once the sampling instant's bracket is this narrow
ACCEPTED = 1e-12               # and after the last sweep it may be at most this wide
LEVEL = 0.2                    # a decision must sit within this share of a rail


class SkewError(measure.MeasureError):
    """A skew that the runs cannot give."""


def note(text):
    print(text, flush=True)


def wrap(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


# EDGES AND DECISIONS

def free_grid(data, stop, start=FREE_FROM):
    """Rising crossings before stop fitted as offset + n period."""
    edges = top.tank_edges(data)
    inside = edges[(edges > start) & (edges < stop)]
    if inside.size < LEAST_CROSSINGS + 1:
        raise SkewError(f"{inside.size} rising crossings between {start:.3g} and {stop:.3g} s")
    period, offset = np.polyfit(np.arange(inside.size), inside, 1)
    return {"offset": float(offset), "period": float(period)}


def first_after(times, after, what):
    later = times[times > after]
    if not later.size:
        raise SkewError(f"no {what} after {after:.4g} s")
    return float(later[0])


def edge_timing(data, vdd, count, quiet=None):
    """Ref pin edge, sclk rise and fall, decision and the start of the quiet stretch after each of count
    edges."""
    quiet = PULL_QUIET if quiet is None else quiet
    refs = top.ref_edges(data, vdd)
    if refs.size != count:
        raise SkewError(f"{refs.size} ref edges where {count} were placed")
    rises = measure.crossings(data["time"], data["sclk"], vdd / 2, "rise")
    falls = measure.crossings(data["time"], data["sclk"], vdd / 2, "fall")
    found = []
    for ref in refs:
        sclk = first_after(rises, ref, "sclk rise")
        fall = first_after(falls, sclk, "sclk fall")
        index = np.searchsorted(data["time"], sclk + DECIDE_AFTER)
        if index >= data["time"].size:
            raise SkewError("the run ends before the phase sampler's latch is read")
        level = data["phase"][index] / vdd
        if LEVEL < level < 1 - LEVEL:
            raise SkewError(f"the phase sampler is undecided ({level * vdd:.3f} V) {DECIDE_AFTER * 1e9:.1f} ns after"
                            f" sclk at {sclk:.4g} s")
        item = {"ref": float(ref), "sclk": sclk, "decision": int(level > 0.5), "quiet": fall + quiet}
        if "switch" in data:
            opened = first_after(measure.crossings(data["time"], data["switch"], vdd / 2, "fall"), ref,
                                 "switch opening")
            closed = first_after(measure.crossings(data["time"], data["switch"], vdd / 2, "rise"), opened,
                                 "switch closing")
            item.update(centre=0.5 * (opened + closed), quiet=max(item["quiet"], closed + quiet))
        found.append(item)
    return found


def nearest_crossing(origin, f0, time, name):
    """The crossing of the grid origin + n/f0 (rising) or + (n + 1/2)/f0 (falling) nearest time."""
    half = 0.0 if name == "rising" else 0.5
    return origin + (round((time - origin) * f0 - half) + half) / f0


# LOCK POINT

def pulls_of(data, timing):
    """Phase of sclk after the rising crossing before each edge, and the pull of each edge (positive advances,
    the samplers' own step included, as in the loop), with the crossing line before it.

    The crossings of each stretch between edges are fitted as a line of their own, and a pull is the step
    between the lines on either side of its edge at sclk. A train of pulses moves the frequency between pulses
    by some hundreds of kHz over several cycles, which the tracking loop takes up, so the slopes are not held
    equal."""
    edges = top.tank_edges(data)
    bounds = [FREE_FROM] + [item["quiet"] for item in timing]
    ends = [item["ref"] for item in timing] + [data["time"][-1] - 0.5 * PERIOD]
    lines = []
    for start, stop in zip(bounds, ends):
        inside = edges[(edges > start) & (edges < stop)]
        if inside.size < LEAST_CROSSINGS:
            raise SkewError(f"{inside.size} crossings between {start:.4g} and {stop:.4g} s, {LEAST_CROSSINGS}"
                            " needed")
        period, origin = np.polyfit(np.arange(inside.size), inside, 1)
        lines.append((float(origin), float(period)))
    found = []
    for index, item in enumerate(timing):
        (before, early), (after, late) = lines[index], lines[index + 1]
        cycles = (item["sclk"] - after) / late - (item["sclk"] - before) / early
        found.append(dict(item, phase=float(2 * math.pi * ((item["sclk"] - before) / early % 1.0)),
                          pull=float(2 * math.pi * (cycles - round(cycles))), origin=before, period=early))
    return found, 1 / float(np.median([period for _, period in lines]))


def lock_point(points, prior):
    """Stable zero of the pull against sclk's phase, from a cubic through the points about prior (rad)."""
    if len(points) < 3:
        raise SkewError(f"{len(points)} pulls about a lock point, 3 needed")
    x = np.array([prior + wrap(point["phase"] - prior) for point in points])
    y = np.array([point["pull"] for point in points])
    if not np.all(np.isfinite(y)):
        raise SkewError("a pull is not a number")
    fit = np.polyfit(x - prior, y, min(3, x.size - 1))
    slope = np.polyder(fit)
    roots = [root.real + prior for root in np.roots(fit)
             if abs(root.imag) < 1e-9 and x.min() - prior <= root.real <= x.max() - prior
             and np.polyval(slope, root.real) < 0]
    if not roots:
        raise SkewError(f"the pulls {np.round(y * 1e3, 2).tolist()} mrad at"
                        f" {np.round(np.degrees(x), 1).tolist()} deg hold no stable zero")
    root = min(roots, key=lambda value: abs(value - prior))
    return {"phase": float(root % (2 * math.pi)), "beta": float(-np.polyval(slope, root - prior)),
            "fit": fit.tolist(), "prior": prior}


# SAMPLING INSTANT

def early(point, name):
    """True where the crossing came before the sampling instant: the latch then holds the crossing's new sign."""
    return point["decision"] == (1 if name == "rising" else 0)


def bracket(points, name):
    """Latest crossing time (against sclk) that the sampler saw as passed and earliest it saw as not yet, either
    None where no point lies on that side. Points on the wrong side of each other stop the bench."""
    passed = [point["z"] for point in points if early(point, name)]
    ahead = [point["z"] for point in points if not early(point, name)]
    low = max(passed) if passed else None
    high = min(ahead) if ahead else None
    if low is not None and high is not None and low >= high:
        raise SkewError(f"the {name} decisions do not split by crossing time: passed up to {low * 1e12:.2f} ps,"
                        f" not yet from {high * 1e12:.2f} ps after sclk")
    return low, high


def search_window(low, high):
    """A closed bracket, an open side taken WIDE out."""
    if low is None and high is None:
        raise SkewError("no decision to start the sampling instant's search from")
    low = high - WIDE if low is None else low
    high = low + WIDE if high is None else high
    return low, high


def sweep_targets(windows, points=SWEEP_POINTS):
    """Crossing times against sclk, spread evenly inside each window, alternating rising and falling."""
    spread = {name: [low + (high - low) * (k + 1) / (points + 1) for k in range(points)]
              for name, (low, high) in windows.items()}
    return [(name, spread[name][k]) for k in range(points) for name in windows]


# PLANS

def pull_plan(grid, ref_delay, centre_delay, priors):
    """Source edge starts that put the switch's centre PULL_OFFSETS_DEG about each prior lock phase (rad after a
    rising crossing), alternating the lock points, after a first edge that only sets the history."""
    count = math.ceil((FIRST_EDGE - grid["offset"]) / grid["period"])
    order = [(WARM, 0)] + [(name, offset) for offset in PULL_OFFSETS_DEG for name in NAMES]
    starts = []
    for k, (name, offset) in enumerate(order):
        phase = (priors.get(name, priors["rising"]) + math.radians(offset)) % (2 * math.pi)
        centre = grid["offset"] + (count + k * PULL_SPACING) * grid["period"] + phase / (2 * math.pi) * grid["period"]
        starts.append(centre - centre_delay - ref_delay - top.EDGE_MID)
    return order, starts


def predicted_pull(locks, name, z, period):
    """Pull at an edge whose sclk comes z before the named crossing, from the cubic about that lock point."""
    which = "rising" if name == WARM else name
    phase = 2 * math.pi * (-z / period + (0.5 if which == "falling" else 0.0))
    fit, prior = locks[which]["fit"], locks[which]["prior"]
    return float(np.polyval(fit, wrap(phase - prior)))


def sweep_plan(grid, delay, targets, locks, previous=None):
    """Source edge starts that put each target crossing (name, time after sclk) after its sclk. Each edge's
    crossing is taken from the last sweep where there is one, since each edge meets the same crossing in every
    sweep, otherwise from the pilot's grid, and moved by what the pulls before it are expected to change."""
    period = grid["period"]
    count = math.ceil((FIRST_EDGE - grid["offset"]) / period)
    starts, moved = [], 0.0
    for k, (name, z) in enumerate(targets):
        half = 0.5 if name == "falling" else 0.0
        if previous:
            crossing = previous[k]["crossing"] + half * period + moved
            moved -= (predicted_pull(locks, name, z, period)
                      - predicted_pull(locks, previous[k]["name"], previous[k]["z"], period)) * period / (2 * math.pi)
            starts.append(crossing - z - previous[k]["delay"])
        else:
            crossing = grid["offset"] + (count + k * SWEEP_SPACING + half) * period + moved
            moved -= predicted_pull(locks, name, z, period) * period / (2 * math.pi)
            starts.append(crossing - z - delay)
    return starts


def sclk_moved_top(site, delay):
    """A copy of the top level whose phase sampler takes sclk through an ideal delay, for the measurement's own
    check with a known move. A second sampler with its inputs held at mid supply stays on sclk, so the pulse
    generator drives its own load and the tank carries no extra sampler."""
    text = Path(site["top"]).read_text()
    line = "xphase tank_p tank_n sclk phase phase_b vdd vss sampler"
    if text.count(line) != 1:
        raise SkewError(f"{site['top']}: the phase sampler is not wired as '{line}'")
    moved = "\n".join([
        "xphase tank_p tank_n sclk_moved phase phase_b vdd vss sampler",
        "xphase_load held held sclk phase_load phase_load_b vdd vss sampler",
        "vheld held vss {vdd/2}",
        "esend sclk_send vss sclk vss 1",
        "rsend sclk_send sclk_line 50",
        f"tsclk sclk_line vss sclk_far vss z0=50 td={delay:.6e}",
        "rfar sclk_far vss 50",
        "emoved sclk_moved vss sclk_far vss 2",
    ])
    path = site["dir"] / f"wanstep_sclk_{delay * 1e12:.0f}ps.spice"
    path.write_text(text.replace(line, moved))
    return path


def has_switch(cells):
    """True where the injector in cells drives a switch gate that a probe can read."""
    text = Path(cells).read_text()
    body = re.search(r"(?ims)^\.subckt\s+injector\s.*?^\.ends", text)
    return bool(body and re.search(r"(?m)^x\S*\s.*\bgate\b", body.group(0)))


# MEASUREMENT

def write_run(site, name, cells, lock, starts, high, mode, tail=TAIL):
    # with the pulses off the switch never opens, and nothing reads it
    probes = ("tank", "ref", "sclk", "phase") + (("switch",) if mode == "inject" and has_switch(cells) else ())
    start = lock["start"]
    stop = max(starts) + max(high, DECIDE_AFTER) + tail + 1e-9
    return top.write_deck(site, name, "Wanstep sampling instant and lock point", cells, mode=mode, bank=lock["bank"],
                          vtune=lock["vtune"], ref_start=1.0, stop=stop, probes=probes,
                          centre=start["centre"], vbn=start["vbn"], kick=start["kick"],
                          varactors=start.get("varactors"), edges=starts, high=high), probes


def skews(apertures, locks, f0):
    """Sampling instant less the lock point's crossing, in s, at each lock point: the crossing lies at sclk less
    the lock phase, taken from the rising crossing or from the falling one half a cycle on."""
    return {name: apertures[name] + wrap(locks[name]["phase"] - (0.0 if name == "rising" else math.pi))
            / (2 * math.pi * f0) for name in NAMES}


def worst_skew(values):
    """The skew of larger magnitude, in either order."""
    found = [values[name] for name in NAMES]
    if any(value is None or not math.isfinite(value) for value in found):
        raise SkewError(f"a skew is missing: {values}")
    return max(found, key=abs)


def measure_skew(site, cells, lock, curve, pilot, cpu, tag="skew"):
    """The phase sampler's skew at both lock points on the top level of cells, which runs from lock's code, vtune
    and preset start as the pilot table did. curve gives the expected lock points, the delays and the samplers'
    step, only to place the edges."""
    vdd = site["vdd"]
    grid = free_grid(pilot, FIRST_EDGE)
    priors = {name: curve["locks"][name]["phase"] for name in NAMES}

    # PULL RUN
    order, starts = pull_plan(grid, curve["ref_delay"], curve["delay"], priors)
    deck, probes = write_run(site, f"{tag}_pull", cells, lock, starts, PULL_HIGH, "inject", PULL_TAIL)
    cpu.update(top.run([deck]))
    data = top.table(site, deck.stem, probes)
    timing = edge_timing(data, vdd, len(starts))
    pulled, f0 = pulls_of(data, timing)
    locks = {name: lock_point([point for point, (which, _) in zip(pulled, order) if which == name], priors[name])
             for name in NAMES}
    pulled, order, timing, starts = pulled[1:], order[1:], timing[1:], starts[1:]
    ref_delay = float(np.median([item["ref"] - start - top.EDGE_MID for item, start in zip(timing, starts)]))
    sclk_delay = float(np.median([item["sclk"] - item["ref"] for item in timing]))
    guesses = {name: -wrap(locks[name]["phase"] - (0.0 if name == "rising" else math.pi)) / (2 * math.pi * f0)
               for name in NAMES}
    on = {name: [] for name in NAMES}
    for point, (name, _) in zip(pulled, order):
        crossing = nearest_crossing(point["origin"], 1 / point["period"], point["sclk"] + guesses[name], name)
        on[name].append({"z": crossing - point["sclk"], "decision": point["decision"]})
    for point, (name, offset) in zip(pulled, order):
        note(f"{tag}: pulse {offset:+d} deg about the {name} lock point, sclk at"
             f" {math.degrees(point['phase']):.1f} deg, pull {point['pull'] * 1e3:+.2f} mrad, decision"
             f" {point['decision']}")

    # SWEEPS
    # the pulses stay on, so each decision is taken as the loop takes it, against the crossing before the pulse
    seen = on
    previous = None
    delay = float(np.median([item["sclk"] - start for item, start in zip(timing, starts)]))
    for run in range(SWEEP_RUNS):
        windows = {name: search_window(*bracket(seen[name], name)) for name in NAMES}
        if max(high - low for low, high in windows.values()) <= RESOLUTION and all(
                None not in bracket(seen[name], name) for name in NAMES):
            break
        targets = [(WARM, sum(windows["rising"]) / 2)] + sweep_targets(windows)
        starts = sweep_plan(grid, delay, targets, locks, previous)
        deck, probes = write_run(site, f"{tag}_sweep{run}", cells, lock, starts, SWEEP_HIGH, "inject", TAIL)
        cpu.update(top.run([deck]))
        data = top.table(site, deck.stem, probes)
        swept, _ = pulls_of(data, edge_timing(data, vdd, len(starts), SWEEP_QUIET))
        previous = []
        for point, start, (name, z) in zip(swept, starts, targets):
            kind = "rising" if name == WARM else name
            crossing = nearest_crossing(point["origin"], 1 / point["period"], point["sclk"] + z, kind)
            previous.append({"crossing": crossing - (0.5 * point["period"] if kind == "falling" else 0.0),
                             "delay": point["sclk"] - start, "z": crossing - point["sclk"], "name": kind})
            if name != WARM:
                seen[name].append({"z": crossing - point["sclk"], "decision": point["decision"]})
        note(f"{tag}: sweep {run} in " + ", ".join(
            f"{name} {low * 1e12:.2f} to {high * 1e12:.2f} ps" for name, (low, high) in windows.items()) + "; "
             + ", ".join(f"{item['name'][0]} {item['z'] * 1e12:.2f}" for item in previous))

    apertures, widths = {}, {}
    for name in NAMES:
        low, high = bracket(seen[name], name)
        if low is None or high is None:
            raise SkewError(f"the {name} sweeps never saw the sampler's decision change")
        if high - low > ACCEPTED:
            raise SkewError(f"the {name} sampling instant is bracketed only to {(high - low) * 1e12:.2f} ps after"
                            f" {SWEEP_RUNS} sweeps")
        apertures[name], widths[name] = 0.5 * (low + high), high - low
    found = skews(apertures, locks, f0)
    result = {"skew": found, "aperture": apertures, "bracket": widths, "locks": locks, "f0": f0,
              "sclk_delay": sclk_delay, "ref_delay": ref_delay, "pulls": pulled, "order": order}
    if all("centre" in item for item in timing):
        result["sclk_to_centre"] = float(np.mean([item["centre"] - item["sclk"] for item in timing]))
    return result


def report(result, prefix=""):
    """Figures of a skew measurement; skew_ps is the larger of the two in magnitude."""
    for name in NAMES:
        print(f"{prefix}skew_{name}_ps = {result['skew'][name] * 1e12:.2f}")
        print(f"{prefix}aperture_{name}_ps = {result['aperture'][name] * 1e12:.2f}")
        print(f"{prefix}top_lock_{name}_sclk_deg = {math.degrees(result['locks'][name]['phase']):.2f}")
        print(f"{prefix}top_beta_{name} = {result['locks'][name]['beta']:.4f}")
    print(f"{prefix}aperture_bracket_ps = {max(result['bracket'].values()) * 1e12:.2f}")
    print(f"{prefix}sclk_delay_ps = {result['sclk_delay'] * 1e12:.2f}")
    if "sclk_to_centre" in result:
        centre = result["sclk_to_centre"]
        print(f"{prefix}sclk_to_centre_ps = {centre * 1e12:.2f}")
        for name in NAMES:
            print(f"{prefix}sampler_after_centre_{name}_ps = {(result['aperture'][name] - centre) * 1e12:.2f}")
            print(f"{prefix}lock_after_centre_{name}_ps ="
                  f" {(result['aperture'][name] - centre - result['skew'][name]) * 1e12:.2f}")
    print(f"{prefix}skew_ps = {worst_skew(result['skew']) * 1e12:.2f}")
