"""Closed-loop settling and lock of the Wanstep top level."""

import hashlib
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import injector  # noqa: E402
import measure  # noqa: E402
import oscillator as osc  # noqa: E402
import skew  # noqa: E402
import topdeck as top  # noqa: E402

F_OUT = top.RATIO * top.F_REF
PERIOD = 1 / F_OUT
PERIOD_PS = PERIOD * 1e12
DETUNING_HZ = 100e3            # start detuning of the settling runs
START_DEG = 60                 # aimed start error of the settling runs
LOCK_START_DEG = 12            # aimed start error of the run started in lock
SETTLE_CYCLES = 60
LOCK_CYCLES = 10
LAST_CYCLES = 10
TURN_CYCLES = 20               # a run has reached its limit cycle once vtune turns twice in this many last cycles
LOCK_PILOT_TAIL = 0.2e-9       # the lock run's pilot stops this long after its first edge's time
LOCK_TAIL = 1.5e-9             # run on after the last counted ref edge, for two tank crossings
UNSETTLED_PS = 10
FIRST_EDGE = 10e-9             # first ref edge of a loop run, after the preset start has settled
DRIFT_WINDOW = (5e-9, 10e-9)
FIRST_BANK, BANK_SPREAD = 16, 6
TUNE_SPAN = 0.1
TUNE_ATTEMPTS = 3
SETTLING_RUNS = ("settle_rise", "settle_fall")
TUNE_TOLERANCE_HZ = 50e3       # about three tracking steps
STRENGTH_TOLERANCE = 0.1       # stand-in's beta or swing against the transistors', as a share
MEAN_TOLERANCE = 3e-3          # and in rad
PRESETS = Path(__file__).resolve().parent / "loop_bench_presets.json"
PRESET_GENERATOR = ("make loop-bench-presets: the characterisation and stand-in fit of benches/loop.py at each"
                    " corner, written by the bench and never edited by hand")
PULL_TOLERANCE = 2e-3          # rad, a check run's pull against the preset curve's
CHECK_PHASES = 2               # pulse phases checked, those either side of the rising lock point
LOCK_KEYS = ("bank", "vtune", "gain", "volts", "frequencies", "amplitude", "slope", "start")
CURVE_KEYS = ("phases", "pulls", "f0", "delay", "ref_delay", "width", "sampler", "sampler_hz", "locks", "beta",
              "mean", "extreme", "swing")
STAND_IN_KEYS = ("parameters", "start", "vtune", "frequencies", "gain", "error", "amplitude", "curve")
CHECK_KEYS = ("transistor_hz", "stand_in_hz")
PILOT_PROBES = ("tank", "ref", "vbn", "centre")


def note(text):
    print(text, flush=True)


def _rounded(values, unit, digits):
    return [round(float(value) / unit, digits) for value in values]


# LOCK POINT ON THE SMALL DECK

def lock_point(site, cells, cpu):
    """Bank code and vtune of exactly 24 x f_ref on the small transistor deck, its tuning, amplitude and
    amplitude-to-phase slope, and the start that presets the bias."""
    # the tank's capacitance is near linear in the code, so two codes place 1/f^2
    banks = [FIRST_BANK - BANK_SPREAD, FIRST_BANK + BANK_SPREAD]
    found, seconds = osc.free_runs(site, "osc_bank", [(cells, bank, 0.9, osc.IREF) for bank in banks], top.TMAX,
                                   long=True)
    cpu.update(seconds)
    inverse = [1 / point["frequency"] ** 2 for point in found]
    slope, offset = np.polyfit(banks, inverse, 1)
    exact = (1 / F_OUT ** 2 - offset) / slope
    bank = int(np.clip(round(exact), 0, 31))
    start = found[int(np.argmin([abs(bank - other) for other in banks]))]["start"]
    # nominal gain until this code is measured
    vtune = 0.9 + (exact - bank) * (F_OUT * 0.006) / 90e6
    note(f"small deck: bank codes {banks} give {_rounded([p['frequency'] for p in found], 1e9, 4)} GHz at 0.9 V,"
         f" code {bank} chosen")

    # the tail runs are long, from this code's preset, and run beside the search
    tail_decks = osc.free_decks(site, "osc_tail", [(cells, bank, vtune, osc.IREF_LOW),
                                                   (cells, bank, vtune, osc.IREF_HIGH)], top.TMAX, start=start,
                                long=True)
    tail_runs = [top.submit(deck) for deck in tail_decks]
    for attempt in range(4):
        volts = [vtune - TUNE_SPAN, vtune, vtune + TUNE_SPAN]
        found, seconds = osc.free_runs(site, f"osc_tune{attempt}", [(cells, bank, value, osc.IREF) for value in volts],
                                       top.TMAX, start=start)
        cpu.update(seconds)
        frequencies = [point["frequency"] for point in found]
        note(f"small deck: code {bank} gives {_rounded(frequencies, 1e9, 6)} GHz at {_rounded(volts, 1, 4)} V,"
             f" drift at most {max(abs(p['drift']) for p in found) / 1e6:.3f} MHz over the window")
        if attempt == 0:
            start = osc.corrected_start(start, osc.table(site, f"osc_tune{attempt}_1"))
        vtune = osc.solve_vtune(volts, frequencies)
        if abs(vtune - volts[1]) <= TUNE_SPAN:
            break
        if not 0.5 <= vtune <= 1.3:
            bank += 1 if vtune < 0.5 else -1
            vtune = 0.9
    else:
        raise top.BenchError(f"no bank code reaches {F_OUT / 1e9:.3f} GHz inside 0.5 to 1.3 V")

    tails = []
    for deck, future in zip(tail_decks, tail_runs):
        cpu[deck.stem] = future.result()
        tails.append(osc.long_figures(osc.table(site, deck.stem)))
    gain = osc.gain_at(volts, frequencies, vtune)
    slope = osc.slope_hz_per_volt(*tails)
    amplitude = float(np.interp(vtune, volts, [point["amplitude"] for point in found]))
    note(f"small deck: lock at code {bank}, {vtune:.5f} V, {gain / 1e6:.1f} MHz/V, amplitude {amplitude:.4f} V;"
         f" tail runs give {_rounded([p['amplitude'] for p in tails], 1, 4)} V and"
         f" {_rounded([p['frequency'] for p in tails], 1e9, 6)} GHz, {slope / 1e7:.2f} MHz per 100 mV")
    return {"bank": bank, "vtune": vtune, "gain": gain, "volts": volts, "frequencies": frequencies,
            "amplitude": amplitude, "slope": slope, "start": start}


# STAND-IN OSCILLATOR

def amplitude_trials(site, cells_for, lock, prefix, cpu):
    """Amplitudes at two values of gloss, from long runs, and the stand-in's own preset start."""
    trials = [0.0, osc.GLOSS_TRIAL]
    runs = [(cells_for(f"{prefix}_amplitude{index}", gloss=gloss), lock["bank"], lock["vtune"], osc.IREF)
            for index, gloss in enumerate(trials)]
    found, seconds = osc.free_runs(site, f"{prefix}_amplitude", runs, top.TMAX_STAND_IN, long=True)
    cpu.update(seconds)
    return {"gloss": trials, "amplitudes": [point["amplitude"] for point in found], "start": found[0]["start"]}


def gloss_for(trials, amplitude):
    """gloss that gives amplitude, since 1/amplitude is near linear in the tank's loss."""
    inverse = [1 / value for value in trials["amplitudes"]]
    return osc.secant(trials["gloss"][0], inverse[0], trials["gloss"][1], inverse[1], 1 / amplitude)


def fit_slope(site, cells_for, lock, prefix, cpu, previous=None):
    """ampslope that gives the transistor oscillator's amplitude-to-phase slope, from free runs at two tail
    currents, and the slope's gain in ampslope.

    The slope is linear in ampslope, so the first fit runs with ampslope off and at a trial value. A later fit
    runs only at the previous fit's ampslope and keeps its gain.
    """
    trials = [0.0, osc.AMPSLOPE_TRIAL] if previous is None else [previous["ampslope"]]
    runs = [(cells_for(f"{prefix}_slope{index}", ampslope=ampslope), lock["bank"], lock["vtune"], iref)
            for index, ampslope in enumerate(trials) for iref in (osc.IREF_LOW, osc.IREF_HIGH)]
    found, seconds = osc.free_runs(site, f"{prefix}_slope", runs, top.TMAX_STAND_IN, long=True)
    cpu.update(seconds)
    slopes = [osc.slope_hz_per_volt(found[index], found[index + 1]) for index in range(0, len(found), 2)]
    ampslope, gain = osc.ampslope_for(trials, slopes, lock["slope"], None if previous is None else previous["gain"])
    return {"ampslope": ampslope, "gain": gain, "trials": trials, "slopes": slopes}


def stand_in(site, requested, lock, target, cpu):
    """Stand-ins for the oscillator and dividers, with the stand-in tank fitted on the small deck to the
    transistor oscillator at the stand-in's own TMAX, and its pull curve.

    The first pass fits gloss to the transistors' amplitude and ampslope to their slope, and runs one pull curve
    with the tuning at its defaults. beta and the curve's swing go about as amplitude to the -1.5, so that curve
    gives the amplitude for the transistors' beta (their swing where either curve lacks a lock point), and
    ymean, which moves every pulse's pull alike, is set from the mean that the curve, scaled to that swing,
    misses. The second pass fits the slope again, from the first pass's gain, and the tuning at that
    amplitude, and runs the pull curve that is reported. Where that curve still misses beta or the mean, one more
    curve is run from the two.
    """
    parameters = dict(osc.VCO_DEFAULTS, aref=lock["amplitude"])
    _, inductance = top.coil(site)

    def cells_for(tag, **changes):
        return top.netlist(site, ["vco"], dict(parameters, **changes), tag)

    def fitted_slope(prefix, previous=None):
        slope = fit_slope(site, cells_for, lock, prefix, cpu, previous)
        parameters["ampslope"] = slope["ampslope"]
        note(f"stand-in: gloss {parameters['gloss'] * 1e3:.4f} mS for {parameters['aref']:.4f} V; ampslope"
             f" {_rounded(slope['trials'], 1e-3, 1)} mS/V give {_rounded(slope['slopes'], 1e7, 2)} MHz per 100 mV,"
             f" {parameters['ampslope'] * 1e3:.2f} mS/V chosen")
        return slope

    def pulled(tag, small, vtune, start):
        cpu.update(top.run(osc.pull_decks(site, tag, small, lock["bank"], vtune, top.TMAX_STAND_IN, start)))
        curve = osc.pull_curve(site, tag, site["vdd"])
        note(f"stand-in: swing {curve['swing'] * 1e3:.2f} mrad, beta {curve['beta']:.4f}, mean"
             f" {curve['mean'] * 1e3:.2f} mrad, smaller extreme {curve['extreme'] * 1e3:.2f} mrad at"
             f" {parameters['aref']:.4f} V and ymean {parameters['ymean'] * 1e3:.2f} mS")
        return curve

    # FIRST PASS
    trials = amplitude_trials(site, cells_for, lock, "fit", cpu)
    note(f"stand-in: gloss {_rounded(trials['gloss'], 1e-3, 2)} mS give amplitudes"
         f" {_rounded(trials['amplitudes'], 1, 4)} V")
    parameters["gloss"] = gloss_for(trials, lock["amplitude"])
    slope = fitted_slope("fit")
    first = pulled("fit_pull", cells_for("fit_pull_cells"), lock["vtune"], trials["start"])
    gain = osc.mean_gain(first, osc.tank_capacitance(first["f0"], inductance, parameters, lock["vtune"]))

    # SECOND PASS
    # beta where both curves have lock points, otherwise the swing, which always exists
    key = "beta" if math.isfinite(first["beta"]) and math.isfinite(target["beta"]) else "swing"
    amplitude = osc.amplitude_for_swing([lock["amplitude"]], [first[key]], target[key])
    # the stand-in's own mean is taken to scale with its swing
    parameters.update(aref=amplitude, gloss=gloss_for(trials, amplitude),
                      ymean=(target["mean"] - first["mean"] * target["swing"] / first["swing"]) / gain)
    fitted_slope("refit", slope)
    model = fit_tuning(site, cells_for, lock, parameters, trials["start"], "refit", cpu)
    parameters.update(model["parameters"])
    curve = pulled("refit_pull", model["small"], model["vtune"], model["start"])

    # CORRECTION
    key = key if math.isfinite(curve[key]) else "swing"
    if (abs(curve[key] / target[key] - 1) > STRENGTH_TOLERANCE
            or abs(curve["mean"] - target["mean"]) > MEAN_TOLERANCE):
        amplitude = osc.amplitude_for_swing([lock["amplitude"], amplitude], [first[key], curve[key]], target[key])
        # a gain measured through noise can come out with the wrong sign, and then the estimate stands
        if parameters["ymean"]:
            measured = (curve["mean"] - first["mean"] * curve["swing"] / first["swing"]) / parameters["ymean"]
            gain = measured if measured > 0 else gain
        parameters.update(aref=amplitude, gloss=gloss_for(trials, amplitude),
                          ymean=(target["mean"] - first["mean"] * target["swing"] / first["swing"]) / gain)
        model["small"] = cells_for("last_pull_cells")
        curve = pulled("last_pull", model["small"], model["vtune"], model["start"])
    model["curve"] = curve
    model["parameters"] = dict(parameters)
    names = list(dict.fromkeys([*requested, *top.OSCILLATOR_AND_DIVIDERS]))
    model["cells"] = top.netlist(site, names, model["parameters"], "stand_in_cells")
    model["amplitude"] = amplitude
    return model


def fit_tuning(site, cells_for, lock, parameters, start, prefix, cpu, attempts=TUNE_ATTEMPTS):
    """cfix and ytune that give the transistor oscillator's tuning, with the preset start corrected on the way.
    The fit is linear in a model that leaves out the amplitude terms, so it is repeated on its own result. The
    first runs use the cfix and ytune in parameters, and end the fit where they already match."""
    small = cells_for(f"{prefix}_tune0")
    runs = [(small, lock["bank"], value, osc.IREF) for value in lock["volts"]]
    found, seconds = osc.free_runs(site, f"{prefix}_tune0", runs, top.TMAX_STAND_IN, start=start)
    cpu.update(seconds)
    start = osc.corrected_start(start, osc.table(site, f"{prefix}_tune0_1"))
    frequencies = [point["frequency"] for point in found]
    error = max(abs(a - b) for a, b in zip(frequencies, lock["frequencies"]))
    note(f"stand-in: cfix {parameters['cfix'] * 1e15:.1f} fF, ytune {parameters['ytune'] * 1e3:.3f} mS give"
         f" {_rounded(frequencies, 1e9, 6)} GHz, at most {error / 1e3:.1f} kHz from the transistors")
    best = math.inf
    for attempt in range(1, attempts + 1):
        # the two-parameter fit leaves the curvature, so it stops once it stops gaining
        if error <= TUNE_TOLERANCE_HZ or error > 0.8 * best:
            break
        best = error
        parameters, coil, load = osc.fit_tank(lock["bank"], lock["volts"], frequencies, lock["frequencies"],
                                              parameters)
        small = cells_for(f"{prefix}_tune{attempt}", **parameters)
        runs = [(small, lock["bank"], value, osc.IREF) for value in lock["volts"]]
        found, seconds = osc.free_runs(site, f"{prefix}_tune{attempt}", runs, top.TMAX_STAND_IN, start=start)
        cpu.update(seconds)
        frequencies = [point["frequency"] for point in found]
        error = max(abs(a - b) for a, b in zip(frequencies, lock["frequencies"]))
        note(f"stand-in: cfix {parameters['cfix'] * 1e15:.1f} fF, ytune {parameters['ytune'] * 1e3:.3f} mS"
             f" (coil {coil * 1e9:.3f} nH, load {load * 1e15:.1f} fF) give {_rounded(frequencies, 1e9, 6)} GHz,"
             f" at most {error / 1e3:.1f} kHz from the transistors, drift at most"
             f" {max(abs(p['drift']) for p in found) / 1e6:.3f} MHz")
    vtune = osc.solve_vtune(lock["volts"], frequencies)
    return {"small": small, "parameters": parameters, "start": start, "vtune": vtune, "frequencies": frequencies,
            "gain": osc.gain_at(lock["volts"], frequencies, vtune), "error": error}


def report_pull(label, curve):
    print(f"{label}_beta = {curve['beta']:.4f}")
    print(f"{label}_pull_mean_mrad = {curve['mean'] * 1e3:.2f}")
    print(f"{label}_pull_swing_mrad = {curve['swing'] * 1e3:.2f}")
    print(f"{label}_pull_extreme_mrad = {curve['extreme'] * 1e3:.2f}")
    print(f"{label}_sampler_shift_mhz = {curve['sampler_hz'] / 1e6:.3f}")
    for name, point in curve["locks"].items():
        print(f"{label}_lock_{name}_deg = {math.degrees(point['phase']):.1f}")


def missing_lock_points(curve, which):
    """Stops the bench where a pull curve lacks a lock point, since a settling run then has nothing to settle on."""
    missing = [name for name in ("rising", "falling") if name not in curve["locks"]]
    if missing:
        raise top.BenchError(
            f"{which} has no {' or '.join(missing)} lock point (mean {curve['mean'] * 1e3:.1f} mrad, pulls"
            f" {min(curve['pulls']) * 1e3:.1f} to {max(curve['pulls']) * 1e3:.1f} mrad), so the pulses cannot hold"
            f" the oscillator at zero detuning")


def lock_phase_ps(curve, name):
    """Time from a rising tank crossing to the ref pin's edge when the pulse sits on the named lock point, or on
    the rising crossing where the curve has no such point."""
    phase = curve["locks"][name]["phase"] if name in curve["locks"] else 0.0
    return (phase / (2 * math.pi * curve["f0"]) - curve["delay"]) * 1e12 % PERIOD_PS


# PRESETS

def presets_digest(site):
    """Digest of the corner's header and cells, the top level, the stand-ins and the stand-in's time step, on
    which the presets were taken."""
    files = [site["header"], site["netlist"], site["top"],
             *(site["stand_ins"] / f"{name}.spice" for name in top.OSCILLATOR_AND_DIVIDERS)]
    text = "".join(Path(path).read_text() for path in files) + f"tmax {top.TMAX_STAND_IN}\n"
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def read_presets(path, corner, digest):
    """The corner's presets where the file holds them for these cells, otherwise None. A file that cannot be read
    or an entry with a missing part stops the bench."""
    if not Path(path).is_file():
        return None
    try:
        stored = json.loads(Path(path).read_text())
        entry = stored["corners"].get(corner)
    except (json.JSONDecodeError, KeyError, AttributeError, TypeError) as error:
        raise top.BenchError(f"{path}: not a presets file ({error})") from error
    if not isinstance(entry, dict) or entry.get("cells") != digest:
        return None
    for part, keys in (("lock", LOCK_KEYS), ("transistor_curve", CURVE_KEYS), ("stand_in", STAND_IN_KEYS)):
        missing = [key for key in keys if key not in entry.get(part, {})]
        if missing:
            raise top.BenchError(f"{path}: {corner} {part} lacks {', '.join(missing)}")
    missing = [key for key in CURVE_KEYS if key not in entry["stand_in"]["curve"]]
    if missing:
        raise top.BenchError(f"{path}: {corner} stand-in curve lacks {', '.join(missing)}")
    missing = [key for key in CHECK_KEYS if key not in entry.get("checks", {})]
    if missing:
        raise top.BenchError(f"{path}: {corner} checks lack {', '.join(missing)}")
    return entry


def write_presets(path, corner, digest, lock, curve, model, checks):
    """Writes the corner's lock point, transistor pull curve, fitted stand-in and the frequencies that its check
    runs gave into the presets file."""
    stored = json.loads(Path(path).read_text()) if Path(path).is_file() else {"corners": {}}
    stored["generator"] = PRESET_GENERATOR
    stored["corners"][corner] = {
        "cells": digest,
        "lock": {key: lock[key] for key in LOCK_KEYS},
        "transistor_curve": {key: curve[key] for key in CURVE_KEYS},
        "stand_in": {key: model[key] for key in STAND_IN_KEYS if key != "curve"}
        | {"curve": {key: model["curve"][key] for key in CURVE_KEYS}},
        "checks": {key: checks[key] for key in CHECK_KEYS},
    }
    stored["corners"] = dict(sorted(stored["corners"].items()))
    Path(path).write_text(json.dumps(stored, indent=1, default=float) + "\n")


def checked_phases(curve, count=CHECK_PHASES):
    """Indices of the count pulse phases nearest the rising lock point of curve."""
    if "rising" not in curve["locks"]:
        raise measure.MeasureError("the preset pull curve has no rising lock point to check")
    aim = curve["locks"]["rising"]["phase"]
    distance = [abs((phase - aim + math.pi) % (2 * math.pi) - math.pi) for phase in curve["phases"]]
    return sorted(int(index) for index in np.argsort(distance)[:count])


def pull_error(curve, measured):
    """Largest difference between the pulls measured at some phases ({index: rad}) and the curve's."""
    if not measured:
        raise measure.MeasureError("no pull was checked")
    errors = [abs(pull - curve["pulls"][index]) for index, pull in measured.items()]
    if not all(math.isfinite(error) for error in errors):
        raise measure.MeasureError(f"a checked pull is not a number: {measured}")
    return max(errors)


def pull_check_decks(site, tag, cells, bank, vtune, tmax, start, curve):
    """The idle run and the runs of the checked phases of a pull curve."""
    keep = {f"{tag}_idle", *(f"{tag}_{index}" for index in checked_phases(curve))}
    return [deck for deck in osc.pull_decks(site, tag, cells, bank, vtune, tmax, start) if deck.stem in keep]


def checked_pulls(site, tag, curve, vdd):
    """Pulls of the checked phases against the idle run, taken as pull_curve takes them, at the curve's f0."""
    idle = osc.table(site, f"{tag}_idle")
    idle_edge = top.ref_edges(idle, vdd)
    if not idle_edge.size:
        raise measure.MeasureError(f"{tag}_idle: no ref edge")
    idle_quiet = osc.quiet_start(idle, vdd, idle_edge[0])
    pulls = {}
    for index in checked_phases(curve):
        data = osc.table(site, f"{tag}_{index}")
        edge = top.ref_edges(data, vdd)
        if not edge.size:
            raise measure.MeasureError(f"{tag}_{index}: no ref edge")
        pulls[index] = osc.phase_gain(idle, data, max(idle_quiet, osc.quiet_start(data, vdd, edge[0])), curve["f0"])
    return pulls


def check_runs(site, cells, lock, curve, fitted, cpu, pilot=None):
    """The check runs of the presets, with the pilot deck beside them where one is given: one transistor free run
    at the lock vtune, the stand-in's three tuning runs, and the idle run and the two pulse phases about the rising
    lock point of each pull curve."""
    vdd = site["vdd"]
    parameters = dict(osc.VCO_DEFAULTS, **fitted["parameters"])
    small = top.netlist(site, ["vco"], parameters, "check_cells")
    decks = [*([pilot] if pilot else []),
             *osc.free_decks(site, "osc_check", [(cells, lock["bank"], lock["vtune"], osc.IREF)], top.TMAX,
                             start=lock["start"]),
             *osc.free_decks(site, "refit_check", [(small, lock["bank"], value, osc.IREF) for value in lock["volts"]],
                             top.TMAX_STAND_IN, start=fitted["start"]),
             *pull_check_decks(site, "pull_check", cells, lock["bank"], lock["vtune"], top.TMAX, lock["start"], curve),
             *pull_check_decks(site, "fit_pullcheck", small, lock["bank"], fitted["vtune"], top.TMAX_STAND_IN,
                               fitted["start"], fitted["curve"])]
    cpu.update(top.run(decks))
    return {
        "parameters": parameters,
        "small": small,
        "transistor_hz": osc.free_figures(osc.table(site, "osc_check_0"), osc.SHORT_WINDOW)["frequency"],
        "stand_in_hz": [osc.free_figures(osc.table(site, f"refit_check_{index}"), osc.SHORT_WINDOW)["frequency"]
                        for index in range(len(lock["volts"]))],
        "transistor_pulls": checked_pulls(site, "pull_check", curve, vdd),
        "stand_in_pulls": checked_pulls(site, "fit_pullcheck", fitted["curve"], vdd),
    }


def check_misses(stored, found):
    """Each check's difference from the presets, with its tolerance. The frequencies are held against those
    that the same check runs gave when the presets were written, because a short run reads a few tens of kHz
    from the long runs that the lock vtune was solved from."""
    reference = stored["checks"]
    return {
        "transistor tuning (kHz)": (abs(found["transistor_hz"] - reference["transistor_hz"]) / 1e3,
                                    TUNE_TOLERANCE_HZ / 1e3),
        "stand-in tuning (kHz)": (max(abs(a - b) for a, b in zip(found["stand_in_hz"], reference["stand_in_hz"],
                                                                 strict=True)) / 1e3, TUNE_TOLERANCE_HZ / 1e3),
        "transistor pulls (mrad)": (pull_error(stored["transistor_curve"], found["transistor_pulls"]) * 1e3,
                                    PULL_TOLERANCE * 1e3),
        "stand-in pulls (mrad)": (pull_error(stored["stand_in"]["curve"], found["stand_in_pulls"]) * 1e3,
                                  PULL_TOLERANCE * 1e3),
    }


def checked_presets(site, cells, stored, pilot, cpu):
    """Lock point, transistor pull curve and stand-in from the presets, checked by short runs beside the pilot
    deck. Returns None where a check misses its tolerance, so that the bench characterises and fits again."""
    lock, curve, fitted = stored["lock"], stored["transistor_curve"], stored["stand_in"]
    found = check_runs(site, cells, lock, curve, fitted, cpu, pilot)
    misses = check_misses(stored, found)
    note("presets: checks give " + ", ".join(f"{name} {value:.2f} against {limit:.0f}"
                                             for name, (value, limit) in misses.items()))
    if any(not value <= limit for value, limit in misses.values()):
        note("presets: a check is off by more than its tolerance, so the bench characterises and fits again")
        return None

    model = dict(fitted, parameters=found["parameters"], small=found["small"],
                 error=max(abs(a - b) for a, b in zip(found["stand_in_hz"], lock["frequencies"])))
    names = list(dict.fromkeys([*top.requested_stand_ins(), *top.OSCILLATOR_AND_DIVIDERS]))
    model["cells"] = top.netlist(site, names, found["parameters"], "stand_in_cells")
    return lock, curve, model


# START PHASE

def tracking_vtune(vtune, frequency, sampler_hz, gain):
    """vtune at which an oscillator that runs at frequency at vtune with its ref held low runs at exactly 24 x f_ref
    once the ref runs, its samplers then costing sampler_hz."""
    return vtune - (frequency + sampler_hz - F_OUT) / gain


def pilot_deck(site, name, cells, bank, vtune, start, tmax, stop=FIRST_EDGE + 2 * PERIOD + 1e-9):
    """The loop run's own deck with ref held low, to time its first ref edge."""
    return top.write_deck(site, name, "Wanstep start phase", cells, mode="track", bank=bank, vtune=vtune,
                          ref_start=1.0, stop=stop, probes=PILOT_PROBES,
                          centre=start["centre"], vbn=start["vbn"], kick=start["kick"],
                          varactors=start.get("varactors"), tmax=tmax)


def lock_pilot(site, cells, lock):
    """Pilot of the run started in lock. Its drift window ends at the first edge, and the crossings before it
    place that edge."""
    return pilot_deck(site, "pilot_lock", cells, lock["bank"], lock["vtune"], lock["start"], top.TMAX,
                      stop=FIRST_EDGE + LOCK_PILOT_TAIL)


def pilot_figures(site, name):
    """Frequency and its drift before the first ref edge, and the rising crossings fitted as a + n T."""
    data = top.table(site, name, PILOT_PROBES)
    figures = osc.free_figures(data, DRIFT_WINDOW)
    edges = top.tank_edges(data)
    late = edges > DRIFT_WINDOW[0]
    count = np.arange(edges.size)
    period, offset = np.polyfit(count[late], edges[late], 1)
    return dict(figures, offset=float(offset), period=float(period))


def first_source_edge(pilot, frequency, target_ps, ref_delay):
    """Start of the ideal source's edge that puts the ref pin's first edge target_ps after a rising crossing,
    with the tank's crossings moved to frequency. The crossings keep their fitted origin, since the run starts
    from the same preset."""
    period = 1 / frequency
    count = math.ceil((FIRST_EDGE - pilot["offset"]) / period)
    return pilot["offset"] + count * period + target_ps * 1e-12 - ref_delay - top.EDGE_MID


def settling_runs(site, lock, model, curve, offset_hz, ref_delay, tmax, cpu, names=SETTLING_RUNS):
    """The settling runs on model's cells, each aimed START_DEG from a lock point of curve and detuned
    DETUNING_HZ towards it. Returns their figures and the aimed lock points.

    The pilots run where the transistors' offset from the small deck to the top level puts lock. The runs then
    move vtune by what the pilots missed and by the samplers' shift, which the pilots do not see because their ref
    never rises, and their crossings are moved to the new frequency.
    """
    vtune_guess = model["vtune"] - offset_hz / model["gain"]
    detuning = DETUNING_HZ
    starts = {"settle_rise": ("rising", -detuning, START_DEG), "settle_fall": ("falling", detuning, -START_DEG)}
    starts = {name: starts[name] for name in names}
    pilots = [pilot_deck(site, f"pilot_{name}", model["cells"], lock["bank"], vtune_guess + shift / model["gain"],
                         model["start"], tmax)
              for name, (_, shift, _) in starts.items()]
    cpu.update(top.run(pilots))
    found = {name: pilot_figures(site, f"pilot_{name}") for name in starts}
    vtune_lock = float(np.mean([vtune_guess + shift / model["gain"] - (found[name]["frequency"] - F_OUT)
                                / model["gain"] for name, (_, shift, _) in starts.items()]))
    vtune_lock = tracking_vtune(vtune_lock, F_OUT, curve["sampler_hz"], model["gain"])
    note(f"settling runs: pilots give {_rounded([found[name]['frequency'] for name in starts], 1e9, 6)} GHz, drift"
         f" at most {max(abs(figures['drift']) for figures in found.values()) / 1e6:.3f} MHz, lock at"
         f" {vtune_lock:.5f} V with the samplers' {curve['sampler_hz'] / 1e6:+.3f} MHz")

    decks, aims, tunes = [], {}, {}
    for name, (point, shift, degrees) in starts.items():
        aims[name] = lock_phase_ps(curve, point)
        tunes[name] = vtune_lock + shift / model["gain"]
        frequency = 1 / found[name]["period"] + (tunes[name] - vtune_guess - shift / model["gain"]) * model["gain"]
        source = first_source_edge(found[name], frequency, aims[name] + degrees / 360 * PERIOD_PS, ref_delay)
        decks.append(top.write_deck(site, name, "Wanstep settling from a phase and frequency error", model["cells"],
                                    mode="track", bank=lock["bank"], vtune=tunes[name], ref_start=source,
                                    stop=source + (SETTLE_CYCLES + 0.5) / top.F_REF, centre=model["start"]["centre"],
                                    vbn=model["start"]["vbn"], kick=model["start"]["kick"],
                                    varactors=model["start"].get("varactors"), tmax=tmax))
    cpu.update(top.run(decks))
    results = {name: settling(top.table(site, name), site["vdd"], tunes[name], vtune_lock, aims[name])
               for name in starts}
    return results, aims


# FIGURES

def wrap(value_ps):
    return (value_ps + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2


def phase_track(data, vdd):
    edges = top.tank_edges(data)
    refs = top.ref_edges(data, vdd)
    refs = refs[(refs > edges[0]) & (refs < edges[-1] - PERIOD)]
    return edges, refs, measure.phase_error_ps(edges, refs, F_OUT)


def cycle_means(data, column, edges):
    """Mean of a column over each interval between successive edges."""
    return np.array([top.mean_between(data, column, start, stop) for start, stop in zip(edges[:-1], edges[1:])])


def settling(data, vdd, vtune_start, vtune_lock, lock_ps):
    """Start error, peak-to-peak phase over the last cycles, share of the detuning removed, the turns of vtune over
    the last TURN_CYCLES cycles and the median step each way.

    The start error is taken against the settled phase where the run settled, otherwise against lock_ps.
    """
    _, refs, phase = phase_track(data, vdd)
    if refs.size < SETTLE_CYCLES + 1:
        raise measure.MeasureError(f"{refs.size} reference edges where {SETTLE_CYCLES + 1} are needed")
    settled = float(np.mean(phase[-LAST_CYCLES - 1:]))
    pp = measure.peak_to_peak(phase[-LAST_CYCLES - 1:])
    final = top.mean_between(data, "vtune", refs[-LAST_CYCLES - 1], refs[-1])
    remaining = abs(final - vtune_lock) / abs(vtune_start - vtune_lock)
    against = settled if pp <= UNSETTLED_PS else lock_ps
    means = cycle_means(data, "vtune", refs)
    return {
        "phase": phase - settled,
        "start_deg": abs(wrap(phase[0] - against)) / PERIOD_PS * 360,
        "against": "its settled phase" if pp <= UNSETTLED_PS else "the aimed pull-curve lock point",
        "pp_ps": pp,
        "removed_pct": 100 * (1 - remaining),
        "lock_ps": settled % PERIOD_PS,
        "vtune": means,
        "turns": turns(means[-TURN_CYCLES - 1:]),
        **steps(means),
    }


def turns(means):
    """Changes of direction of vtune between successive cycle means."""
    moves = np.sign(np.diff(means))
    moves = moves[moves != 0]
    return int(np.count_nonzero(moves[1:] != moves[:-1]))


def steps(means):
    """Median rise and fall of vtune's cycle mean a cycle, away from the turns.

    At a turn the cycle mean jumps by more than a step, as the filter's bypass carries the mean current, so only
    cycles with the same direction on both sides count.
    """
    moves = np.diff(means)
    inner = moves[1:-1][(np.sign(moves[:-2]) == np.sign(moves[1:-1])) & (np.sign(moves[2:]) == np.sign(moves[1:-1]))]
    up, down = inner[inner > 0], -inner[inner < 0]
    return {"step_up_v": float(np.median(up)) if up.size else float("nan"),
            "step_down_v": float(np.median(down)) if down.size else float("nan")}


def locked(data, vdd, lock_ps):
    """Miscounts, pull towards lock_ps and supply power over the first LOCK_CYCLES reference cycles."""
    edges, refs, phase = phase_track(data, vdd)
    if refs.size < LOCK_CYCLES + 1:
        raise measure.MeasureError(f"{refs.size} reference edges where {LOCK_CYCLES + 1} are needed")
    refs, phase = refs[:LOCK_CYCLES + 1], phase[:LOCK_CYCLES + 1]

    # count between points half an output period away from the crossings
    after = np.array([edges[edges > edge][0] - edge for edge in refs])
    delay = float(np.median(after))
    offset = delay - PERIOD / 2 if delay >= PERIOD / 2 else delay + PERIOD / 2
    counts = measure.cycle_counts(refs + offset, edges)

    distance = [abs(wrap(value - lock_ps)) for value in phase]
    current = top.mean_between(data, "idd", refs[1], refs[-1])
    return {
        "miscounts": int(np.sum(counts != top.RATIO)),
        "pull_ps": distance[0] - distance[-1],
        "start_deg": distance[0] / PERIOD_PS * 360,
        "power_mw": current * vdd * 1e3,
        "phase": phase,
    }


def step_over_beta(results, gain, beta):
    """Largest tracking step of the settling runs, in Hz of the oscillator's tuning, over the transistors' beta, in
    kHz. Where neither run has a clean step in one direction the figure is undecided."""
    largest = []
    for key in ("step_up_v", "step_down_v"):
        moves = [result[key] for result in results.values() if math.isfinite(result[key])]
        if not moves:
            raise measure.MeasureError(f"no settling run has a clean tracking {key[5:-2]} step")
        largest.append(max(moves))
    return max(largest) * gain / beta / 1e3


# CPU SPLIT

PARTS = {
    "small_deck": ("osc_", "pull_"),
    "top_check": ("pilot_lock",),
    "stand_in_fit": ("fit_", "refit_", "last_"),
    "pilots": ("pilot_settle",),
    "skew": ("skew_",),
    "settle_rise": ("settle_rise",),
    "settle_fall": ("settle_fall",),
    "lock": ("lock",),
}


def cpu_split(cpu):
    """CPU minutes of each part of the bench, from the CPU seconds of each run. A run that no part claims stops the
    bench, so that the split always adds up to the total."""
    split = {name: 0.0 for name in PARTS}
    for run, seconds in cpu.items():
        owners = [name for name, prefixes in PARTS.items() if run.startswith(prefixes)]
        if len(owners) != 1:
            raise top.BenchError(f"run {run} falls in {len(owners)} parts of the CPU split")
        split[owners[0]] += seconds / 60
    split["characterisation"] = split["small_deck"] + split["top_check"]
    split["characterisation_and_fit"] = (split["characterisation"] + split["stand_in_fit"] + split["pilots"]
                                         + split["skew"])
    return split


# MAIN

def skew_only(site, cells, stored, cpu, started):
    """The pilot and the skew measurement alone, from the presets, one ngspice at a time."""
    if not stored:
        raise top.BenchError(f"{PRESETS.name} holds no presets for these cells at {site['name']}, which the skew"
                             " measurement alone needs")
    lock, curve = stored["lock"], stored["transistor_curve"]
    # the measurement's own check moves the phase sampler's clock by a known delay in a copy of the top level
    moved = os.environ.get("WANSTEP_SCLK_DELAY")
    if moved:
        site = dict(site, top=skew.sclk_moved_top(site, float(moved)))
        note(f"skew check: the phase sampler's clock is moved by {float(moved) * 1e12:.1f} ps in {site['top'].name}")
    cpu.update(top.run([lock_pilot(site, cells, lock)]))
    skew.report(skew.measure_skew(site, cells, lock, curve, top.table(site, "pilot_lock", PILOT_PROBES), cpu))
    print(f"cpu_minutes_skew = {sum(cpu.values()) / 60:.2f}")
    print(f"wall_minutes = {(time.monotonic() - started) / 60:.2f}")
    return 0


def main(transistors=False):
    started = time.monotonic()
    site = top.corner()
    requested = top.requested_stand_ins()
    cells = top.netlist(site, requested)
    vdd = site["vdd"]
    cpu = {}

    # PRESETS
    # Presets hold only for the stand-ins of the oscillator and dividers, fitted on these cells. Making them
    # characterises and fits as without them.
    making = os.environ.get("WANSTEP_LOOP_PRESETS") == "1"
    digest = presets_digest(site)
    stored = None if transistors or requested or making else read_presets(PRESETS, site["name"], digest)
    if os.environ.get("WANSTEP_LOOP_SKEW") == "only":
        return skew_only(site, cells, stored, cpu, started)
    checked = None
    if stored:
        lock = stored["lock"]
        checked = checked_presets(site, cells, stored, lock_pilot(site, cells, lock), cpu)
    if checked:
        lock, curve, model = checked
        note(f"presets: lock point, pull curves and stand-in from {PRESETS.name}, checked at {site['name']}")
    else:
        # TRANSISTOR OSCILLATOR ON THE SMALL DECK
        lock = lock_point(site, cells, cpu)
        pull_decks = osc.pull_decks(site, "pull", cells, lock["bank"], lock["vtune"], top.TMAX, lock["start"])
        cpu.update(top.run([lock_pilot(site, cells, lock), *pull_decks]))
        curve = osc.pull_curve(site, "pull", vdd)
    report_pull("transistor", curve)
    missing_lock_points(curve, "the transistors' pull curve")
    ref_delay = curve["ref_delay"]

    # SAMPLING INSTANT
    # one run at a time, on the pilot's own preset start and vtune, so its crossings place the edges
    # A skew that the runs cannot give stops only the skew's figures: skew_ps is then not printed, so the row that
    # reads it fails at this corner, and the runs in lock and the settling runs still give theirs.
    try:
        measured_skew = skew.measure_skew(site, cells, lock, curve, top.table(site, "pilot_lock", PILOT_PROBES), cpu)
    except skew.SkewError as error:
        measured_skew = None
        note(f"skew: no sampling instant, so skew_ps is not printed: {error}")

    # TOP-LEVEL CHECK AND THE RUN STARTED IN LOCK
    # Every loop run starts from the preset of oscillator.settled_start, which puts vbn and the tank's swing
    # at their settled values, and its first ref edge comes only at FIRST_EDGE. The pilot of each run shows the
    # frequency drift before that edge.
    check = pilot_figures(site, "pilot_lock")
    offset_hz = check["frequency"] - np.interp(lock["vtune"], lock["volts"], lock["frequencies"])
    vtune_top = tracking_vtune(lock["vtune"], check["frequency"], curve["sampler_hz"], lock["gain"])
    note(f"top level on transistors: {check['frequency'] / 1e9:.6f} GHz at {lock['vtune']:.5f} V"
         f" ({offset_hz / 1e6:+.3f} MHz against the small deck), drift {check['drift'] / 1e6:+.3f} MHz"
         f" over {DRIFT_WINDOW[0] * 1e9:.0f} to {DRIFT_WINDOW[1] * 1e9:.0f} ns; lock run at {vtune_top:.5f} V with the"
         f" samplers' {curve['sampler_hz'] / 1e6:+.3f} MHz")
    target = lock_phase_ps(curve, "rising")
    lock_source = ("the rising lock point of the transistor pull curve" if "rising" in curve["locks"]
                   else "the rising tank crossing (the transistor pull curve has no rising lock point)")
    aim = target + LOCK_START_DEG / 360 * PERIOD_PS
    ref_start = first_source_edge(check, F_OUT - curve["sampler_hz"], aim, ref_delay)
    lock_deck = top.write_deck(site, "lock", "Wanstep started in lock", cells, mode="track", bank=lock["bank"],
                               vtune=vtune_top, ref_start=ref_start,
                               stop=ref_start + ref_delay + LOCK_CYCLES / top.F_REF + LOCK_TAIL,
                               probes=("tank", "ref", "vtune", "idd"), centre=lock["start"]["centre"],
                               vbn=lock["start"]["vbn"], kick=lock["start"]["kick"],
                               varactors=lock["start"].get("varactors"))

    # STAND-IN OSCILLATOR
    # From the presets the run started in lock goes at once, since nothing else needs the slots.
    lock_future = None
    if transistors:
        model = {"cells": cells, "start": lock["start"], "vtune": lock["vtune"], "gain": lock["gain"]}
        model_curve, tmax = curve, top.TMAX
    else:
        if checked:
            lock_future = top.submit(lock_deck)
        else:
            model = stand_in(site, requested, lock, curve, cpu)
        if making:
            checks = check_runs(site, cells, lock, curve, model, cpu)
            write_presets(PRESETS, site["name"], digest, lock, curve, model, checks)
            note(f"presets: written to {PRESETS} for {site['name']}")
        model_curve, tmax = model["curve"], top.TMAX_STAND_IN
        report_pull("stand_in", model_curve)
        missing_lock_points(model_curve, "the fitted stand-in's pull curve")

    # SETTLING RUNS
    # the lock run goes beside the settling runs, so the fit has every slot
    if not transistors and not lock_future:
        lock_future = top.submit(lock_deck)
    results, aims = settling_runs(site, lock, model, model_curve, offset_hz, ref_delay, tmax, cpu)
    hold = None
    if lock_future:
        cpu["lock"] = lock_future.result()
        hold = locked(top.table(site, "lock", ("tank", "ref", "vtune", "idd")), vdd, target)

    # REPORT
    print(f"transistor_slope_mhz_per_100mv = {lock['slope'] / 1e7:.3f}")
    print(f"transistor_amplitude_v = {lock['amplitude']:.4f}")
    if not transistors:
        print(f"stand_in_tuning_error_khz = {model['error'] / 1e3:.1f}")
        print(f"stand_in_gloss_ms = {model['parameters']['gloss'] * 1e3:.4f}")
        print(f"stand_in_ampslope_ms_per_v = {model['parameters']['ampslope'] * 1e3:.3f}")
        print(f"stand_in_amplitude_v = {model['amplitude']:.4f}")
        print(f"stand_in_vmid_v = {model['parameters']['vmid']:.3f}")
        print(f"stand_in_ymean_ms = {model['parameters']['ymean'] * 1e3:.3f}")
    print(f"lock_bank = {lock['bank']}")
    print(f"lock_vtune_v = {vtune_top:.5f}")
    print(f"kvco_mhz_per_v = {lock['gain'] / 1e6:.1f}")
    print(f"top_offset_mhz = {offset_hz / 1e6:.3f}")
    print(f"lock_drift_mhz = {check['drift'] / 1e6:.3f}")
    for name, result in results.items():
        print(f"{name}_start_deg = {result['start_deg']:.1f}")
        print(f"{name}_pp_ps = {result['pp_ps']:.3f}")
        print(f"{name}_removed_pct = {result['removed_pct']:.1f}")
        print(f"{name}_settled_phase_ps = {result['lock_ps']:.2f}")
        print(f"{name}_turns_last{TURN_CYCLES} = {result['turns']}")
        print(f"{name}_step_up_khz = {result['step_up_v'] * model['gain'] / 1e3:.2f}")
        print(f"{name}_step_down_khz = {result['step_down_v'] * model['gain'] / 1e3:.2f}")
        print(f"{name}_aimed_lock_ps = {aims[name]:.2f}")
    print(f"lock_target_ps = {target:.2f}")
    if measured_skew:
        skew.report(measured_skew)

    print(f"longest_run_cpu_minutes = {max(cpu.values()) / 60:.2f}")
    (site["dir"] / "cpu_seconds.csv").write_text("run,cpu_seconds\n" + "".join(f"{name},{seconds:.1f}\n"
                                                                              for name, seconds in cpu.items()))
    print(f"wall_minutes = {(time.monotonic() - started) / 60:.2f}")

    rise, fall = results["settle_rise"], results["settle_fall"]
    figures = {
        "start_error_deg": measure.worst([rise["start_deg"], fall["start_deg"]], "min"),
        "settled_pp_ps": measure.worst([rise["pp_ps"], fall["pp_ps"]], "max"),
        "detuning_removed_pct": measure.worst([rise["removed_pct"], fall["removed_pct"]], "min"),
        "settled_runs": sum(result["turns"] >= 2 for result in results.values()),
        "step_over_beta_khz": step_over_beta(results, model["gain"], curve["beta"]),
    }
    if hold:
        print(f"lock_start_deg = {hold['start_deg']:.1f}")
        figures.update(miscounts=hold["miscounts"], pull_ps=hold["pull_ps"], power_mw=hold["power_mw"])
    figures["cpu_minutes"] = sum(cpu.values()) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")

    kind = "transistors" if transistors else "the stand-in oscillator and dividers fitted at this corner"
    also = f", with stand-ins for {', '.join(requested)}" if requested else ""
    smaller = min(results, key=lambda name: results[name]["start_deg"])
    worse = max(results, key=lambda name: results[name]["pp_ps"])
    least = min(results, key=lambda name: results[name]["removed_pct"])
    print(f"start_error_deg comes from {smaller} (against {results[smaller]['against']}), settled_pp_ps from"
          f" {worse} and detuning_removed_pct from {least}, settling runs on {kind}{also}")
    print(f"settled_runs counts the settling runs whose vtune turned at least twice in the last {TURN_CYCLES}"
          f" cycles; step_over_beta_khz is the largest median step of either run at {model['gain'] / 1e6:.1f} MHz/V"
          f" over the transistors' beta {curve['beta']:.4f}")
    if hold:
        print(f"miscounts, pull_ps and power_mw come from the run lock, started in lock on transistors{also};"
              f" pull_ps is taken towards {lock_source}")

    # CPU SPLIT
    for name, minutes in cpu_split(cpu).items():
        print(f"cpu_minutes_{name} = {minutes:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(top.settling_on_transistors()))
    except (top.BenchError, measure.MeasureError, injector.BenchError) as error:
        top.stop()
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
