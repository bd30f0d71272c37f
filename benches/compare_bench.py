import concurrent.futures
import copy
import json
import math
import os
import resource
import shutil
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import characterise as ch  # noqa: E402
import injector  # noqa: E402
import measure  # noqa: E402
import oscillator as osc  # noqa: E402
import topdeck as top  # noqa: E402
from loop import cycle_means, note, step_over_beta, steps, turns, wrap  # noqa: E402

BENCHES = ROOT / "benches"
PRESETS = BENCHES / "loop_presets"
F_OUT = top.RATIO * top.F_REF
PERIOD = 1 / F_OUT
PERIOD_PS = PERIOD * 1e12
TMAX_S = 1.99e-12
TMAX_STAND_IN_S = 3.99e-12

# STARTS
FIRST_EDGE = 8e-9              # first ref edge of every loop run, after the preset start has settled
FREE_WINDOW = (3e-9, 8e-9)     # free running before it, for the frequency and the crossings
STEPS_OFF = 4                  # tracking steps from the predicted rest at the start of a settling run
DETUNING_ON_TRANSISTORS = 100e3
START_DEG = 60
HOLD_CYCLES = 40
SETTLE_CYCLES = 60
LAST_CYCLES = 10
TURN_CYCLES = 20               # the tracking cycles, in which vtune must turn twice
UNSETTLED_PS = 10

# TRANSISTOR RUN
STEP_DEG = 30
STEP_EDGE = 2                  # first reference edge that comes early
STEP_CYCLES = 12
LOCK_TAIL = 1.5e-9             # run on after the last counted ref edge, for two tank crossings
VTUNE_WINDOW = 1e-9            # vtune at an edge is its mean over this long before it

# PILOT
PILOT_TAIL = 4.5e-9            # run on after a ref edge, for the sampler's clock and four quiet periods
PILOT_SPREAD = 25              # degrees either side of the lock point
SHIFT_SPAN = 45                # degrees the top level's pull curve may lie from the characterised one
BETA_SCALE_LIMIT = 2.0
QUIET_AFTER = 0.5e-9           # after sclk falls
LEAST_CROSSINGS = 4

# GENERATOR OF THE PRESETS
PRESET_BANK, PRESET_VTUNE = 16, 0.9
TUNE_VOLTS = (0.8, 0.9, 1.0)
YMEAN_TRIAL = 6e-3

PROBES = ("tank", "ref", "vtune", "idd", "sclk", "switch", "vbn", "centre")
SETTLING_RUNS = {"settle_rise": ("rising", -1, START_DEG), "settle_fall": ("falling", 1, -START_DEG)}


def figure(name, value, digits=4):
    if value is None or not math.isfinite(value):
        raise top.BenchError(f"{name} is {value}")
    print(f"{name} = {value:.{digits}f}", flush=True)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# RUNS

def bank_levels(bank):
    return {name: float(value) for name, value in top.bank_bits(bank).items()}


def write_run(site, name, deck, cells, values):
    """The run's own folder with the plain deck, its corner includes and its .param lines."""
    folder = site["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(
        f'.include "{site["header"]}"\n.include "{cells}"\n.include "{site["top"]}"\n')
    (folder / "run.param").write_text("".join(f".param {key}={value:.9g}\n" for key, value in values.items()))
    path = folder / deck
    shutil.copyfile(BENCHES / deck, path)
    return path


def run_values(*, bank, vtune, start, ref_start, stop, tmax, step_s=0.0, switch_s=None, inj_s=0.1e-9,
               trk_s=None, stand_in=None):
    """The .param values of one loop run. stand_in gives the flux preset of the stand-in oscillator."""
    values = dict(bank_levels(bank), vtune0=vtune, tank_p0=start["centre"] + start["kick"] / 2,
                  tank_n0=start["centre"] - start["kick"] / 2, vbn0=start["vbn"], ref_start=ref_start,
                  step_s=step_s, switch_s=stop + 1e-9 if switch_s is None else switch_s, inj_s=inj_s,
                  trk_s=stop + 1e-9 if trk_s is None else trk_s, stop_s=stop, tmax_s=tmax)
    if stand_in is None:
        values.update(var_p0=start["varactors"]["var_p"], var_q0=start["varactors"]["var_q"])
    else:
        values["flux0"] = stand_in
    return values


class Runs:
    """ngspice runs of the bench, one at a time apart from the two settling runs, with their CPU seconds."""

    def __init__(self):
        self.cpu = {}
        self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=2)

    def one(self, path):
        self.cpu[path.parent.name] = top._one(path)
        return table(path)

    def pair(self, paths):
        futures = {path: self.pool.submit(top._one, path) for path in paths}
        for path, future in futures.items():
            self.cpu[path.parent.name] = future.result()
        return {path.parent.name: table(path) for path in paths}


def table(path):
    return measure.read_table(path.with_suffix(".dat"), list(PROBES))


# PRESETS

def presets(site):
    path = PRESETS / f"{site['name']}.json"
    if not path.is_file():
        raise top.BenchError(f"no recorded presets for {site['name']} ({path}); run make loop-presets"
                             f" CORNER={site['name']}")
    record = json.loads(path.read_text())
    for key in ("transistors", "stand_in"):
        if key not in record:
            raise top.BenchError(f"{path}: no {key} record")
    return record


def flux_preset(site, kick):
    """The stand-in's flux integrator started with the coil's current after the kick, as topdeck.flux_start."""
    resistance, inductance = top.coil(site)
    return 1e9 * inductance * kick / resistance


# PILOTS

def free_figures(data, first_edge):
    """Frequency, drift and the rising crossings fitted as a + n T over the free window before the first edge."""
    window = (FREE_WINDOW[0], min(FREE_WINDOW[1], first_edge))
    figures = osc.free_figures(data, window)
    edges = top.tank_edges(data)
    inside = (edges > window[0]) & (edges < window[1])
    if np.count_nonzero(inside) < LEAST_CROSSINGS:
        raise measure.MeasureError(f"{np.count_nonzero(inside)} crossings in the free window")
    count = np.arange(edges.size)
    period, offset = np.polyfit(count[inside], edges[inside], 1)
    return dict(figures, offset=float(offset), period=float(period))


def first_source_edge(pilot, frequency, target_ps, ref_delay):
    """Start of the ideal source's edge that puts the ref pin's first edge target_ps after a rising crossing,
    with the pilot's crossings moved to frequency. They keep their fitted origin, since the run starts from the
    same preset."""
    period = 1 / frequency
    count = math.ceil((FIRST_EDGE - pilot["offset"]) / period)
    return pilot["offset"] + count * period + target_ps * 1e-12 - ref_delay - top.EDGE_MID


def phase_step(edges, before, after, f0):
    """Phase gained across an edge, in rad (positive advances): the crossings of the after window against the
    line a + n/f0 through those of the before window."""
    early = edges[(edges > before[0]) & (edges < before[1])]
    late = edges[(edges > after[0]) & (edges < after[1])]
    if early.size < LEAST_CROSSINGS or late.size < LEAST_CROSSINGS:
        raise measure.MeasureError(f"{early.size} and {late.size} crossings around the edge, {LEAST_CROSSINGS}"
                                   " needed in each")
    origin = float(np.mean(early - np.arange(early.size) / f0))
    counts = np.round((late - origin) * f0)
    return -2 * math.pi * f0 * float(np.mean(late - origin - counts / f0))


def sclk_rise(data, vdd, after):
    rises = measure.crossings(data["time"], data["sclk"], vdd / 2, "rise")
    rises = rises[rises > after]
    if not rises.size:
        raise measure.MeasureError("sclk never rose after the ref edge")
    return float(rises[0])


def sclk_fall(data, vdd, after):
    falls = measure.crossings(data["time"], data["sclk"], vdd / 2, "fall")
    falls = falls[falls > after]
    if not falls.size:
        raise measure.MeasureError("sclk never fell after the ref edge")
    return float(falls[0])


def pilot_figures(data, vdd, ref_start):
    """The first pilot on transistors: its free run, and the samplers' phase step and the delays to the ref pin
    and to sclk at one ref edge with the pulses off."""
    free = free_figures(data, FIRST_EDGE)
    refs = top.ref_edges(data, vdd)
    if refs.size != 1:
        raise measure.MeasureError(f"{refs.size} ref edges in the first pilot, 1 expected")
    quiet = sclk_fall(data, vdd, refs[0]) + QUIET_AFTER
    loading = phase_step(top.tank_edges(data), (FREE_WINDOW[0], refs[0]), (quiet, data["time"][-1]),
                         1 / free["period"])
    return dict(free, loading_rad=loading, ref_delay=float(refs[0] - ref_start - top.EDGE_MID),
                sclk_delay=sclk_rise(data, vdd, refs[0]) - float(refs[0]))


def pull_figures(data, vdd, loading):
    """The second pilot: two ref edges with the pulses on. For each, the pull with the samplers' step taken out,
    the pulse centre's phase after a rising crossing, and the timing of the switch and sclk."""
    free = free_figures(data, FIRST_EDGE)
    f0 = 1 / free["period"]
    refs = top.ref_edges(data, vdd)
    if refs.size != 2:
        raise measure.MeasureError(f"{refs.size} ref edges in the second pilot, 2 expected")
    edges = top.tank_edges(data)
    before = (FREE_WINDOW[0], refs[0])
    found = []
    for index, edge in enumerate(refs):
        centre, width = injector.switch_centre(data, vdd, edge)
        quiet = max(sclk_fall(data, vdd, edge) + QUIET_AFTER, centre + QUIET_AFTER)
        after = (quiet, refs[index + 1] if index + 1 < refs.size else data["time"][-1])
        found.append({"phase": injector.oscillator_phase(edges, centre, f0),
                      "pull": phase_step(edges, before, after, f0) - loading,
                      "centre_delay": float(centre - edge),
                      "sclk_to_centre": float(centre - sclk_rise(data, vdd, edge)), "cut": float(width)})
        before = after
    return found


def top_level_curve(phases, pulls, measured, limit=BETA_SCALE_LIMIT):
    """Scale and phase shift of the characterised pull curve that pass it through the pulls measured on the top
    level, as (scale, shift in rad). Of the shifts within SHIFT_SPAN that fit, the smallest is taken."""
    from scipy.optimize import brentq

    from model.injection import PullCurve

    curve = PullCurve(phases, pulls)
    (first, first_pull), (second, second_pull) = [(item["phase"], item["pull"]) for item in measured]

    def mismatch(shift):
        return first_pull * curve(second - shift) - second_pull * curve(first - shift)

    grid = np.radians(np.arange(-SHIFT_SPAN, SHIFT_SPAN + 0.01, 0.5))
    values = [mismatch(value) for value in grid]
    found = []
    for low, high, below, above in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if below * above > 0:
            continue
        shift = brentq(mismatch, low, high) if below != above else low
        model = np.array([curve(first - shift), curve(second - shift)])
        scale = float(model @ [first_pull, second_pull] / (model @ model))
        if 1 / limit <= scale <= limit:
            found.append((scale, float(shift)))
    if not found:
        raise measure.MeasureError(f"no scale within {limit} and shift within {SHIFT_SPAN} deg of the pull curve gives"
                                   f" the top level's pulls ({first_pull * 1e3:.1f} mrad at"
                                   f" {math.degrees(first):.0f} deg, {second_pull * 1e3:.1f} at"
                                   f" {math.degrees(second):.0f})")
    return min(found, key=lambda item: abs(item[1]))


# FIT WITH THE TOP LEVEL

def top_level_measurements(measurements, record, pilot, offset_hz):
    """The measurement file with the top level in it: the pull curve scaled and shifted to the top level's pulls,
    with the samplers' step at every edge added, the phase sampler's skew taken against that curve's lock point
    from the top level's sclk and switch, and the tuning moved by what the top level runs off the oscillator
    deck."""
    from model.injection import PullCurve

    moved = copy.deepcopy(measurements)
    scale, shift = pilot["scale"], pilot["shift"]
    moved["pull"]["phase_rad"] = [float((value + shift) % (2 * math.pi)) for value in measurements["pull"]["phase_rad"]]
    moved["pull"]["pull_rad"] = [scale * value + pilot["loading_rad"] for value in measurements["pull"]["pull_rad"]]
    lock = PullCurve(moved["pull"]["phase_rad"], moved["pull"]["pull_rad"]).lock_point("rising")
    skew = record["aperture_ps"] * 1e-12 - pilot["sclk_to_centre"] + injector.wrap(lock) / (2 * math.pi * F_OUT)
    moved["sampler"]["skew_ps"] = skew * 1e12
    moved["vco"]["freq_hz"] = [[value + offset_hz for value in row] for row in measurements["vco"]["freq_hz"]]
    moved["source"] = (f"{measurements['source']}, with the pull curve, the samplers' load, the skew and the tuning"
                       " moved to the top level by the loop bench's pilots")
    return moved


def aim_ps(parameters, crossing, phase_rad, centre_delay):
    """Time from a rising tank crossing to the ref pin's edge that puts the pulse centre phase_rad past the
    crossing's lock point."""
    from model.injection import PullCurve

    lock = PullCurve(parameters.pull_phase_rad, parameters.pull_rad).lock_point(crossing)
    return ((lock + phase_rad) / (2 * math.pi * F_OUT) - centre_delay) * 1e12 % PERIOD_PS


# STAND-IN IN CLOSED FORM

def stand_in_parameters(record, target, fitted):
    """Stand-in oscillator parameters from the recorded response of the stand-in to its own parameters at this
    corner and the transistors' figures of this bench.

    beta goes about as amplitude to the -1.5, 1/amplitude is linear in gloss, the pull curve's lock points and
    mean are linear in ymean and the amplitude-to-phase slope in ampslope. The tuning takes the recorded stand-in's load and coil
    from three of its runs and is fitted to the transistors' tuning at the same code, then its bank step is set
    to the transistors' own.
    """
    stand_in = record["stand_in"]
    base, held = stand_in["pulls"]
    key = "beta" if all(math.isfinite(value) for value in (base["beta"], held["beta"], target["beta"])) else "swing"
    amplitude = osc.amplitude_for_swing([base["aref"]], [base[key]], target[key])
    gloss = osc.secant(stand_in["gloss"][0], 1 / stand_in["amplitudes"][0], stand_in["gloss"][1],
                       1 / stand_in["amplitudes"][1], 1 / amplitude)
    gain = (held["mean"] - base["mean"]) / (held["ymean"] - base["ymean"])
    if not gain > 0:
        raise top.BenchError(f"the recorded stand-in's mean does not rise with ymean ({gain:.4g} rad/S)")
    # The lock points set the rest of the tracking loop, about 20 kHz a degree at beta 0.08, so ymean places
    # them where the transistors have theirs. The mean is matched only where a curve lacks lock points.
    shared = [name for name in ("rising", "falling")
              if all(name in curve.get("locks_deg", {}) for curve in (base, held, target))]
    if shared:
        late = [float(np.mean([math.remainder(curve["locks_deg"][name] - target["locks_deg"][name], 360)
                               for name in shared])) for curve in (base, held)]
        ymean = osc.secant(base["ymean"], late[0], held["ymean"], late[1], 0.0)
        placed = "lock points"
    else:
        ymean = (target["mean"] - base["mean"] * target["swing"] / base["swing"]) / gain
        placed = "mean"
    ampslope, _ = osc.ampslope_for(stand_in["ampslope"], stand_in["slopes"], record["transistors"]["slope"])

    tuning = stand_in["tuning"]
    from model import oscillator
    wanted = [float(oscillator.frequency(fitted, tuning["bank"], value)) for value in tuning["volts"]]
    tuned, coil, load = osc.fit_tank(tuning["bank"], tuning["volts"], tuning["frequencies"], wanted,
                                     tuning["parameters"])
    # the bank step that moves the stand-in's frequency as one code moves the transistors'
    middle = float(np.median(tuning["volts"]))
    total = tuned["cfix"] + tuning["bank"] * tuned["clsb"] + load
    step = fitted.c_step_f * total / float(oscillator.capacitance(fitted, tuning["bank"], middle))
    tuned["cfix"] += tuning["bank"] * (tuned["clsb"] - step)
    parameters = dict(tuned, clsb=step, aref=amplitude, gloss=gloss, ymean=ymean, ampslope=ampslope)
    return parameters, {"amplitude": amplitude, "key": key, "coil": coil, "load": load, "mean_gain": gain,
                        "placed": placed, "mean": base["mean"] * target["swing"] / base["swing"] + gain * ymean}


# FIGURES

def phase_track(data, vdd):
    edges = top.tank_edges(data)
    if edges.size < 2:
        raise measure.MeasureError(f"{edges.size} rising crossings of the tank")
    refs = top.ref_edges(data, vdd)
    refs = refs[(refs > edges[0]) & (refs < edges[-1] - PERIOD)]
    if refs.size < 2:
        raise measure.MeasureError(f"{refs.size} reference edges inside the tank's crossings")
    return edges, refs, measure.phase_error_ps(edges, refs, F_OUT)


def settling(data, vdd, aim, frequency_at, cycles=SETTLE_CYCLES):
    """Start error, peak-to-peak phase over the last cycles, the final mean detuning, the turns of vtune over the
    tracking cycles and the median step each way.

    The start error is taken against the settled phase where the run settled, otherwise against aim (ps after a
    rising crossing). frequency_at gives the free-running frequency at a vtune.
    """
    _, refs, phase = phase_track(data, vdd)
    if refs.size < cycles + 1:
        raise measure.MeasureError(f"{refs.size} reference edges where {cycles + 1} are needed")
    refs, phase = refs[:cycles + 1], phase[:cycles + 1]
    last = phase[-LAST_CYCLES - 1:]
    settled = float(np.mean(last))
    pp = measure.peak_to_peak(last)
    against = settled if pp <= UNSETTLED_PS else aim
    means = cycle_means(data, "vtune", refs)
    final = float(np.mean(means[-LAST_CYCLES:]))
    return {
        "phase": phase - settled,
        "start_deg": abs(wrap(phase[0] - against)) / PERIOD_PS * 360,
        "against": "its settled phase" if pp <= UNSETTLED_PS else "the predicted rest phase",
        "pp_ps": pp,
        "lock_ps": settled % PERIOD_PS,
        "vtune": means,
        "final_vtune": final,
        "detuning_hz": float(frequency_at(final)) - F_OUT,
        "turns": turns(means[-TURN_CYCLES - 1:]),
        **steps(means),
    }


def rest_error_steps(results, predicted, step_hz):
    """Largest distance of any run's final mean detuning from the rest that the model predicts for its lock point,
    in tracking steps."""
    if not step_hz > 0:
        raise measure.MeasureError(f"tracking step of {step_hz} Hz")
    errors = [abs(result["detuning_hz"] - predicted[name]) / step_hz for name, result in results.items()]
    return measure.worst(errors, "max")


def vtune_at(data, times):
    return np.array([top.mean_between(data, "vtune", time - VTUNE_WINDOW, time) for time in times])


def stepped(data, vdd, aim, step_ps, cycles=STEP_CYCLES, step_edge=STEP_EDGE):
    """Figures of the transistor run with its reference step: counts, the pull towards lock after the step, the
    start error against aim, the peak-to-peak phase over the last 10 cycles, power, and the phase and vtune at
    every edge.

    The output's phase is taken against a grid of 24 x f_ref, so after an early step of step_ps it settles step_ps
    above its phase before the step, the mean of the edges up to the step's.
    """
    edges, refs, phase = phase_track(data, vdd)
    if refs.size < cycles + 1:
        raise measure.MeasureError(f"{refs.size} reference edges where {cycles + 1} are needed")
    refs, phase = refs[:cycles + 1], phase[:cycles + 1]

    # count between points half an output period away from the crossings
    after = np.array([edges[edges > edge][0] - edge for edge in refs])
    delay = float(np.median(after))
    offset = delay - PERIOD / 2 if delay >= PERIOD / 2 else delay + PERIOD / 2
    counts = measure.cycle_counts(refs + offset, edges)

    lock = float(np.mean(phase[:step_edge + 1])) + step_ps
    distance = np.abs(phase - lock)
    current = top.mean_between(data, "idd", refs[0], refs[-1])
    return {
        "miscounts": int(np.sum(counts != top.RATIO)),
        "pull_ps": float(distance[step_edge] - distance[-1]),
        "start_deg": abs(wrap(phase[0] - aim)) / PERIOD_PS * 360,
        "start_ps": float(wrap(phase[0] - aim)),
        "pp_ps": measure.peak_to_peak(phase[-LAST_CYCLES - 1:]),
        "power_mw": current * vdd * 1e3,
        "phase": phase,
        "vtune": vtune_at(data, refs),
        "vtune_means": cycle_means(data, "vtune", refs),
    }


# BENCH

def characterised(site, runs):
    measurements, record = ch.characterise(site, note)
    ch.write_measurements(measurements, site["dir"] / "measurements.json")
    runs.cpu["characterisation"] = site["cpu_seconds"]
    figure("char_beta", record["beta"])
    figure("char_pull_mean_mrad", record["mean_rad"] * 1e3, 2)
    figure("char_skew_ps", measurements["sampler"]["skew_ps"], 2)
    figure("char_aperture_ps", record["aperture_ps"], 2)
    figure("char_sampler_shift_mhz", record["sampler_rad"] * top.F_REF / (2 * math.pi) / 1e6, 3)
    return measurements, record


def pilot_pair(site, runs, tag, deck, cells, *, bank, vtune, start, tmax, lock, sclk_to_centre, flux=None):
    """Two top-level pilots from a preset start: one ref edge with the pulses off, then two with them on,
    PILOT_SPREAD either side of lock (rad after a rising crossing). Returns the first's figures and the pulls."""
    path = write_run(site, tag, deck, cells, run_values(
        bank=bank, vtune=vtune, start=start, ref_start=FIRST_EDGE, stop=FIRST_EDGE + PILOT_TAIL, tmax=tmax,
        inj_s=FIRST_EDGE + PILOT_TAIL, stand_in=flux))
    found = pilot_figures(runs.one(path), site["vdd"], FIRST_EDGE)
    centre_delay = found["sclk_delay"] + sclk_to_centre
    spread = math.radians(PILOT_SPREAD)
    target = ((lock + spread) / (2 * math.pi * F_OUT) - centre_delay) * 1e12 % PERIOD_PS
    ref_start = first_source_edge(found, found["frequency"], target, found["ref_delay"])
    path = write_run(site, f"{tag}_pull", deck, cells, run_values(
        bank=bank, vtune=vtune, start=start, ref_start=ref_start, step_s=2 * spread / (2 * math.pi * F_OUT),
        switch_s=ref_start + 0.75 / top.F_REF, stop=ref_start + 1 / top.F_REF + PILOT_TAIL, tmax=tmax,
        stand_in=flux))
    return found, pull_figures(runs.one(path), site["vdd"], found["loading_rad"])


def pilot(site, runs, cells, record, characterisation, measurements, parameters):
    """The pilots on transistors at the code and vtune of 24 x f_ref in the characterisation's fit, aimed about
    the characterised rising lock point."""
    from model import oscillator
    from model.injection import PullCurve
    from model.settle import lock_bank

    bank = lock_bank(parameters, F_OUT)
    vtune = oscillator.vtune_for(parameters, bank, F_OUT)
    curve = PullCurve(measurements["pull"]["phase_rad"], measurements["pull"]["pull_rad"])
    found, pulls = pilot_pair(site, runs, "pilot", "loop_lock.spice", cells, bank=bank, vtune=vtune,
                              start=record["transistors"]["start"], tmax=TMAX_S, lock=curve.lock_point("rising"),
                              sclk_to_centre=characterisation["sclk_to_centre_ps"] * 1e-12)
    offset = found["frequency"] - float(oscillator.frequency(parameters, bank, vtune))
    note(f"pilot: code {bank} at {vtune:.5f} V runs at {found['frequency'] / 1e9:.6f} GHz on the top level,"
         f" {offset / 1e6:+.3f} MHz against the oscillator deck, drift {found['drift'] / 1e6:+.3f} MHz")
    scale, shift = top_level_curve(measurements["pull"]["phase_rad"], measurements["pull"]["pull_rad"], pulls)
    for item in pulls:
        note(f"pilot: pulse at {math.degrees(item['phase']):.1f} deg pulled {item['pull'] * 1e3:+.2f} mrad, the"
             f" characterised curve gives {curve(item['phase']) * 1e3:+.2f}")
    return dict(found, bank=bank, vtune=vtune, offset_hz=offset, scale=scale, shift=shift,
                centre_delay=float(np.mean([item["centre_delay"] for item in pulls])),
                sclk_to_centre=float(np.mean([item["sclk_to_centre"] for item in pulls])),
                cut=float(np.mean([item["cut"] for item in pulls])))


def lock_of(measurements, scale, shift, loading):
    """Rising lock point of the characterised pull curve scaled, shifted and moved by the samplers' step."""
    from model.injection import PullCurve

    phases = [(value + shift) % (2 * math.pi) for value in measurements["pull"]["phase_rad"]]
    return PullCurve(phases, [scale * value + loading for value in measurements["pull"]["pull_rad"]]).lock_point(
        "rising")


def stand_in_pilots(site, runs, build, values, record, measurements, found, parameters, point, amplitude):
    """The stand-in's own pilots at the top level, from which ymean is moved once so that its rising lock point
    there falls on the transistors'. Returns the final cells, the free run's figures and the preset start."""
    start = dict(record["stand_in"]["start"])
    start["kick"] *= amplitude / record["transistors"]["amplitude"]
    flux = flux_preset(site, start["kick"])
    wanted = parameters.notes["lock_rising_rad"]
    base, pulls = pilot_pair(site, runs, "stand_in_pilot", "loop_settle.spice", build(values, "stand_in_pilot_cells"),
                             bank=point.bank, vtune=point.vtune_v, start=start, tmax=TMAX_STAND_IN_S, lock=wanted,
                             sclk_to_centre=found["sclk_to_centre"], flux=flux)
    for item in pulls:
        note(f"stand-in pilot: pulse at {math.degrees(item['phase']):.1f} deg pulled {item['pull'] * 1e3:+.2f} mrad")
    figure("stand_in_sampler_step_mrad", base["loading_rad"] * 1e3, 2)
    try:
        scale, shift = top_level_curve(measurements["pull"]["phase_rad"], measurements["pull"]["pull_rad"], pulls)
    except measure.MeasureError as error:
        # the settling runs are still run, and their rest error shows what the stand-in's lock point costs
        note(f"the stand-in's lock point is left where the oscillator deck put it: {error}")
    else:
        late = math.degrees(math.remainder(lock_of(measurements, scale, shift, base["loading_rad"]) - wanted,
                                           2 * math.pi))
        pulls_at = record["stand_in"]["pulls"]
        moved = [curve["locks_deg"]["rising"] for curve in pulls_at]
        rate = math.remainder(moved[1] - moved[0], 360) / (pulls_at[1]["ymean"] - pulls_at[0]["ymean"])
        values = dict(values, ymean=values["ymean"] - late / rate)
        figure("stand_in_lock_error_deg", late, 2)
        figure("stand_in_pull_scale", scale, 4)
    figure("stand_in_tuning_error_khz", (base["frequency"] - F_OUT - point.detuning_hz) / 1e3, 1)
    figure("stand_in_drift_mhz", base["drift"] / 1e6, 3)
    figure("stand_in_amplitude_v", base["amplitude"], 4)
    figure("stand_in_ymean_placed", values["ymean"], 6)
    return build(values, "stand_in_cells"), base, start, flux


def fitted_top(site, measurements, record, found):
    from model import fit, params

    moved = top_level_measurements(measurements, record, found, found["offset_hz"])
    ch.write_measurements(moved, site["dir"] / "measurements_top.json")
    parameters = fit.fit(moved)
    params.save(parameters, site["dir"] / "parameters_top.json")
    figure("pilot_sampler_step_mrad", found["loading_rad"] * 1e3, 2)
    figure("pilot_sampler_shift_mhz", found["loading_rad"] * top.F_REF / (2 * math.pi) / 1e6, 3)
    figure("pilot_sclk_to_centre_ps", found["sclk_to_centre"] * 1e12, 2)
    figure("pilot_centre_delay_ps", found["centre_delay"] * 1e12, 2)
    figure("pilot_cut_ps", found["cut"] * 1e12, 1)
    figure("pilot_skew_ps", moved["sampler"]["skew_ps"], 2)
    figure("pilot_offset_mhz", found["offset_hz"] / 1e6, 3)
    figure("pilot_drift_mhz", found["drift"] / 1e6, 3)
    figure("pilot_pull_scale", found["scale"], 4)
    figure("pilot_pull_shift_deg", math.degrees(found["shift"]), 2)
    notes = parameters.notes
    figure("top_beta_rising", notes["beta_rising"], 4)
    figure("top_beta_falling", notes["beta_falling"], 4)
    figure("top_lock_rising_deg", math.degrees(notes["lock_rising_rad"]), 1)
    return parameters


def predicted_rests(parameters):
    from model import rest

    rests = rest.rest_points(parameters, top.F_REF)
    for name, point in rests.items():
        note(f"model rest at the {name} lock point: code {point.bank}, {point.vtune_v:.5f} V, detuning"
             f" {point.detuning_hz / 1e3:+.1f} kHz ({point.detuning_hz / point.step_hz:+.1f} steps), phase"
             f" {math.degrees(point.phase_rad):+.2f} deg, step {point.step_hz / 1e3:.2f} kHz, swing"
             f" {point.swing_hz / 1e3:.1f} kHz")
    return rests


def step_run(site, runs, cells, found, parameters, rests):
    """Twelve cycles on transistors started in lock at the model's rest at the rising lock point, with the
    reference STEP_DEG early from edge STEP_EDGE on."""
    point = rests["rising"]
    aim = aim_ps(parameters, "rising", point.phase_rad, found["centre_delay"])
    ref_start = first_source_edge(found, F_OUT + point.detuning_hz, aim, found["ref_delay"])
    step_s = STEP_DEG / 360 * PERIOD
    stop = ref_start + found["ref_delay"] + STEP_CYCLES / top.F_REF + LOCK_TAIL
    path = write_run(site, "step", "loop_lock.spice", cells, run_values(
        bank=point.bank, vtune=point.vtune_v, start=found["start"], ref_start=ref_start, stop=stop, tmax=TMAX_S,
        step_s=step_s, switch_s=ref_start + (STEP_EDGE - 0.25) / top.F_REF, trk_s=0.1e-9))
    result = stepped(runs.one(path), site["vdd"], aim, step_s * 1e12)
    return dict(result, aim=aim, step_ps=step_s * 1e12, start=point)


def settling_runs(site, runs, cells, found, parameters, rests, stand_in=None):
    """The two settling runs, each from the model's rest at one lock point moved STEPS_OFF tracking steps and
    START_DEG, pulses on with the stepper held for HOLD_CYCLES and then tracking. stand_in gives the stand-in's
    free run, preset start and flux preset, and without it the runs are on transistors."""
    from model import oscillator

    on_transistors = stand_in is None
    point = rests["rising"]
    gain = float(oscillator.gain(parameters, point.bank, point.vtune_v))
    if on_transistors:
        deck, tmax, start, flux = "loop_lock.spice", TMAX_S, found["start"], None
        base, base_vtune = found, found["vtune"]
    else:
        deck, tmax = "loop_settle.spice", TMAX_STAND_IN_S
        base, start, flux = stand_in
        base_vtune = point.vtune_v

    def frequency_at(value):
        return base["frequency"] + gain * (value - base_vtune)

    paths, aims, predicted, offsets = [], {}, {}, {}
    for name, (crossing, sign, degrees) in SETTLING_RUNS.items():
        rest = rests[crossing]
        offset = sign * (DETUNING_ON_TRANSISTORS if on_transistors else STEPS_OFF * rest.step_hz)
        wanted = F_OUT + rest.detuning_hz + offset
        vtune = base_vtune + (wanted - base["frequency"]) / gain
        aims[name] = aim_ps(parameters, crossing, rest.phase_rad, found["centre_delay"])
        target = (aims[name] + degrees / 360 * PERIOD_PS) % PERIOD_PS
        ref_start = first_source_edge(base, wanted, target, found["ref_delay"])
        stop = ref_start + found["ref_delay"] + (SETTLE_CYCLES + 0.5) / top.F_REF
        paths.append(write_run(site, name, deck, cells, run_values(
            bank=rest.bank, vtune=vtune, start=start, ref_start=ref_start, stop=stop, tmax=tmax,
            trk_s=ref_start + (HOLD_CYCLES + 0.25) / top.F_REF, stand_in=flux)))
        predicted[name], offsets[name] = rest.detuning_hz, offset
    data = runs.pair(paths)
    results = {name: settling(data[name], site["vdd"], aims[name], frequency_at) for name in SETTLING_RUNS}
    return results, predicted, offsets, gain


def report_settling(results, predicted, offsets, gain, step_hz, beta, kind):
    for name, result in results.items():
        figure(f"{name}_start_deg", result["start_deg"], 1)
        figure(f"{name}_pp_ps", result["pp_ps"], 3)
        figure(f"{name}_settled_phase_ps", result["lock_ps"], 2)
        figure(f"{name}_start_offset_khz", offsets[name] / 1e3, 1)
        figure(f"{name}_detuning_khz", result["detuning_hz"] / 1e3, 1)
        figure(f"{name}_predicted_khz", predicted[name] / 1e3, 1)
        figure(f"{name}_rest_error_steps", abs(result["detuning_hz"] - predicted[name]) / step_hz, 2)
        print(f"{name}_turns_last{TURN_CYCLES} = {result['turns']}")
    rise, fall = results["settle_rise"], results["settle_fall"]
    figures = {
        "start_error_deg": measure.worst([rise["start_deg"], fall["start_deg"]], "min"),
        "settled_pp_ps": measure.worst([rise["pp_ps"], fall["pp_ps"]], "max"),
        "rest_error_steps": rest_error_steps(results, predicted, step_hz),
        "settled_runs": sum(result["turns"] >= 2 for result in results.values()),
    }
    # An undecided step leaves its row without a figure, which fails it, and the other figures still stand.
    try:
        figures["step_over_beta_khz"] = step_over_beta(results, gain, beta)
    except measure.MeasureError as error:
        note(f"step_over_beta_khz is not measured: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    smaller = min(results, key=lambda name: results[name]["start_deg"])
    worse = max(results, key=lambda name: results[name]["pp_ps"])
    farther = max(results, key=lambda name: abs(results[name]["detuning_hz"] - predicted[name]))
    note(f"start_error_deg comes from {smaller} (against {results[smaller]['against']}), settled_pp_ps from {worse}"
         f" and rest_error_steps from {farther}, settling runs on {kind}")
    note(f"settled_runs counts the settling runs whose vtune turned at least twice in the {TURN_CYCLES} tracking"
         f" cycles; step_over_beta_khz is the larger median step of either run at {gain / 1e6:.1f} MHz/V over the"
         f" transistors' beta {beta:.4f}")


def report_step(result):
    figure("step_start_error_deg", result["start_deg"], 1)
    figure("step_start_ps", result["start_ps"], 2)
    figure("step_pp_ps", result["pp_ps"], 3)
    figure("step_size_ps", result["step_ps"], 2)
    note("step run phase (ps): " + " ".join(f"{value:.2f}" for value in result["phase"]))
    note("step run vtune cycle means (mV): " + " ".join(f"{value * 1e3:.3f}" for value in result["vtune_means"]))


def compared(parameters, result):
    from model import compare, step

    point = result["start"]
    start = step.Start(bank=point.bank, vtune_v=point.vtune_v,
                       phase_rad=point.phase_rad + 2 * math.pi * result["start_ps"] / PERIOD_PS,
                       crossing="rising", tracking=True)
    response = step.step_response(parameters, top.F_REF, start, result["step_ps"], STEP_EDGE, STEP_CYCLES)
    note("model phase (ps): " + " ".join(f"{value:.2f}" for value in response.phase_ps))
    note("model vtune cycle means (mV): " + " ".join(f"{value * 1e3:.3f}" for value in response.vtune_mean_v))
    return compare.compare(result["phase"], result["vtune_means"], response.phase_ps, response.vtune_mean_v,
                           result["step_ps"], STEP_EDGE)


def report_cpu(runs):
    for name, seconds in runs.cpu.items():
        figure(f"cpu_minutes_{name}", seconds / 60, 2)
    figure("cpu_minutes_characterisation_and_pilots", sum(seconds for name, seconds in runs.cpu.items()
                                                          if name.startswith(("characterisation", "pilot",
                                                                              "stand_in_pilot"))) / 60, 2)
    figure("longest_run_cpu_minutes", max(seconds for name, seconds in runs.cpu.items()
                                          if name != "characterisation") / 60, 2)


def main(bench):
    started = time.monotonic()
    site = top.corner()
    on_transistors = top.settling_on_transistors()
    requested = top.requested_stand_ins()
    cells = top.netlist(site, requested)
    record = presets(site)
    runs = Runs()
    from model import fit

    # CHARACTERISATION AND PILOT
    measurements, characterisation = characterised(site, runs)
    found = pilot(site, runs, cells, record, characterisation, measurements, fit.fit(measurements))
    found["start"] = record["transistors"]["start"]
    parameters = fitted_top(site, measurements, characterisation, found)
    rests = predicted_rests(parameters)
    step_hz = rests["rising"].step_hz

    if bench == "compare":
        result = step_run(site, runs, cells, found, parameters, rests)
        report_step(result)
        agreement = compared(parameters, result)
        figure("decay_transistors", agreement.decay_first, 4)
        figure("decay_model", agreement.decay_second, 4)
        figure("phase_step_error_pct", agreement.phase_pct, 2)
        figure("vtune_error_pct", agreement.vtune_pct, 2)
        figure("decay_error_pct", agreement.decay_pct, 2)
        note("every compare figure comes from the run step (transistors alone, started in lock at the model's"
             f" rest, reference {STEP_DEG} deg early from edge {STEP_EDGE}) against model.step on the same start,"
             " over the 10 cycles after the step")
    else:
        # STAND-IN
        if on_transistors:
            settle_cells, kind, stand_in = cells, "transistors", None
        else:
            target = {"beta": characterisation["beta"], "mean": characterisation["mean_rad"],
                      "swing": swing_of(measurements), "locks_deg": characterisation["lock_deg"]}
            values, fitted_figures = stand_in_parameters(record, target, fit.fit(measurements))
            names = list(dict.fromkeys([*requested, *top.OSCILLATOR_AND_DIVIDERS]))
            amplitude = fitted_figures["amplitude"]
            note(f"stand-in amplitude {amplitude:.4f} V from the transistors' {fitted_figures['key']}, ymean from"
                 f" their {fitted_figures['placed']}")
            figure("stand_in_pull_mean_mrad", fitted_figures["mean"] * 1e3, 2)
            for name, value in characterisation["lock_deg"].items():
                figure(f"char_lock_{name}_deg", value, 1)
            for key in ("aref", "gloss", "ymean", "ampslope", "cfix", "clsb", "ytune", "vmid"):
                print(f"stand_in_{key} = {values[key]:.6g}")

            def build(chosen, tag):
                return top.netlist(site, names, chosen, tag)

            settle_cells, *stand_in = stand_in_pilots(site, runs, build, values, record, measurements, found,
                                                      parameters, rests["rising"], amplitude)
            kind = "the stand-in oscillator and dividers fitted at this corner"
        also = f", with stand-ins for {', '.join(requested)}" if requested else ""

        # SETTLING RUNS
        results, predicted, offsets, gain = settling_runs(site, runs, settle_cells, found, parameters, rests,
                                                          stand_in)
        report_settling(results, predicted, offsets, gain, step_hz, characterisation["beta"], kind + also)

        # TRANSISTOR RUN
        if not on_transistors:
            result = step_run(site, runs, cells, found, parameters, rests)
            report_step(result)
            figure("miscounts", result["miscounts"], 0)
            figure("pull_ps", result["pull_ps"], 3)
            figure("power_mw", result["power_mw"], 3)
            note("miscounts, pull_ps, power_mw, step_start_error_deg and step_pp_ps come from the run step, on"
                 f" transistors alone{also}, started in lock at the model's rest with the reference {STEP_DEG} deg"
                 f" early from edge {STEP_EDGE}; pull_ps is the correction towards lock over the"
                 f" {STEP_CYCLES - STEP_EDGE} cycles after the step")

    report_cpu(runs)
    note(f"wall minutes {(time.monotonic() - started) / 60:.1f}")
    return 0


def swing_of(measurements):
    return osc.pull_summary(measurements["pull"]["phase_rad"], measurements["pull"]["pull_rad"])["swing"]


# PRESET GENERATOR

def generate(site):
    """Presets of the transistor and the stand-in oscillators at this corner from long free runs, and the stand-in's
    response to its own parameters, for the closed-form fit of the bench."""
    cells = site["netlist"]
    cpu = {}
    jobs = int(os.environ.get("WANSTEP_PRESETS_JOBS", str(top.SLOTS)))
    if not 1 <= jobs <= top.SLOTS:
        raise top.BenchError(f"WANSTEP_PRESETS_JOBS is {jobs}, not 1 to {top.SLOTS}")
    top._pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)

    # TRANSISTORS
    runs = [(cells, PRESET_BANK, PRESET_VTUNE, current) for current in (osc.IREF, osc.IREF_LOW, osc.IREF_HIGH)]
    found, seconds = osc.free_runs(site, "transistor_long", runs, top.TMAX, long=True)
    cpu.update(seconds)
    transistors = {"bank": PRESET_BANK, "vtune": PRESET_VTUNE, "start": found[0]["start"],
                   "amplitude": found[0]["amplitude"], "frequency": found[0]["frequency"],
                   "slope": osc.slope_hz_per_volt(found[1], found[2])}
    note(f"transistors: {found[0]['frequency'] / 1e9:.6f} GHz, {found[0]['amplitude']:.4f} V,"
         f" {transistors['slope'] / 1e7:.3f} MHz per 100 mV")

    # STAND-IN
    parameters = dict(osc.VCO_DEFAULTS, aref=transistors["amplitude"])

    def cells_for(tag, **changes):
        return top.netlist(site, ["vco"], dict(parameters, **changes), tag)

    gloss = [0.0, osc.GLOSS_TRIAL]
    runs = [(cells_for(f"stand_in_gloss{index}", gloss=value), PRESET_BANK, PRESET_VTUNE, osc.IREF)
            for index, value in enumerate(gloss)]
    found, seconds = osc.free_runs(site, "stand_in_long", runs, top.TMAX_STAND_IN, long=True)
    cpu.update(seconds)
    amplitudes = [point["amplitude"] for point in found]
    parameters["gloss"] = osc.secant(gloss[0], 1 / amplitudes[0], gloss[1], 1 / amplitudes[1],
                                     1 / transistors["amplitude"])
    slopes_at = [0.0, osc.AMPSLOPE_TRIAL]
    runs = [(cells_for(f"stand_in_slope{index}", ampslope=value), PRESET_BANK, PRESET_VTUNE, current)
            for index, value in enumerate(slopes_at) for current in (osc.IREF_LOW, osc.IREF_HIGH)]
    found, seconds = osc.free_runs(site, "stand_in_slope", runs, top.TMAX_STAND_IN, long=True)
    cpu.update(seconds)
    slopes = [osc.slope_hz_per_volt(found[index], found[index + 1]) for index in (0, 2)]
    parameters["ampslope"], _ = osc.ampslope_for(slopes_at, slopes, transistors["slope"])

    small = cells_for("stand_in_fitted")
    found, seconds = osc.free_runs(site, "stand_in_start", [(small, PRESET_BANK, PRESET_VTUNE, osc.IREF)],
                                   top.TMAX_STAND_IN, long=True)
    cpu.update(seconds)
    start = found[0]["start"]
    found, seconds = osc.free_runs(site, "stand_in_tune", [(small, PRESET_BANK, value, osc.IREF)
                                                           for value in TUNE_VOLTS], top.TMAX_STAND_IN, start=start)
    cpu.update(seconds)
    tuning = {"bank": PRESET_BANK, "volts": list(TUNE_VOLTS), "frequencies": [point["frequency"] for point in found],
              "parameters": dict(parameters)}

    pulls = []
    for index, ymean in enumerate((0.0, YMEAN_TRIAL)):
        tag = f"stand_in_pull{index}"
        cpu.update(top.run(osc.pull_decks(site, tag, cells_for(f"{tag}_cells", ymean=ymean), PRESET_BANK,
                                          PRESET_VTUNE, top.TMAX_STAND_IN, start)))
        curve = osc.pull_curve(site, tag, site["vdd"])
        pulls.append({"aref": parameters["aref"], "gloss": parameters["gloss"], "ymean": ymean,
                      "beta": curve["beta"], "mean": curve["mean"], "swing": curve["swing"],
                      "extreme": curve["extreme"],
                      "locks_deg": {name: math.degrees(point["phase"]) for name, point in curve["locks"].items()}})
        note(f"stand-in pull curve at ymean {ymean * 1e3:.1f} mS: beta {curve['beta']:.4f}, mean"
             f" {curve['mean'] * 1e3:.2f} mrad, swing {curve['swing'] * 1e3:.2f} mrad")

    record = {
        "generated": f"written by benches/compare_bench.py presets (make loop-presets CORNER={site['name']}) from long free"
                     " runs of the oscillator deck on the schematic; do not edit",
        "corner": site["name"],
        "transistors": transistors,
        "stand_in": {"gloss": gloss, "amplitudes": amplitudes, "ampslope": slopes_at, "slopes": slopes,
                     "start": start, "tuning": tuning, "pulls": pulls},
    }
    path = Path(os.environ.get("WANSTEP_PRESETS_OUT", site["dir"] / "loop_presets.json"))
    path.write_text(json.dumps(record, indent=2) + "\n")
    note(f"presets written to {path}")
    print(f"cpu_minutes = {sum(cpu.values()) / 60:.2f}")
    return 0


if __name__ == "__main__":
    bench = sys.argv[1] if len(sys.argv) > 1 else ""
    if bench not in ("loop", "compare", "presets"):
        print("usage: compare_bench.py loop|compare|presets", file=sys.stderr)
        sys.exit(2)
    status = 1
    try:
        status = generate(top.corner()) if bench == "presets" else main(bench)
    except (RuntimeError, ValueError, KeyError, OSError, ImportError) as error:
        top.stop()
        print(f"{bench} bench failed: {error}", file=sys.stderr)
    if bench != "presets":
        print(f"cpu_minutes = {cpu_minutes():.2f}", flush=True)
    sys.exit(status)
