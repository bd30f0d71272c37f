#!/usr/bin/env python3
import json
import math
import re
import resource
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import characterise as ch  # noqa: E402
import measure  # noqa: E402
import topdeck as top  # noqa: E402

F_REF = top.F_REF


class ModelBenchError(RuntimeError):
    """A step of the model bench that could not run."""


def note(text):
    print(text, flush=True)


def figure(name, value, digits=4):
    if value is None or not math.isfinite(value):
        raise ModelBenchError(f"{name} is {value}")
    print(f"{name} = {value:.{digits}f}", flush=True)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# CHARACTERISATION

def print_characterisation(measurements, record):
    vco, pull, pump = measurements["vco"], measurements["pull"], measurements["pump"]
    for code, row in zip(vco["codes"], vco["freq_hz"]):
        note(f"code {code}: " + ", ".join(f"{value / 1e9:.6f} GHz at {vtune:.1f} V"
                                          for value, vtune in zip(row, vco["vtune_v"])))
    figure("settle_short_ghz", record["short_hz"] / 1e9, 6)
    figure("settle_long_ghz", record["settled_hz"] / 1e9, 6)
    figure("settle_mhz", abs(record["short_hz"] - record["settled_hz"]) / 1e6, 3)
    figure("settle_uncorrected_mhz", abs(record["uncorrected_hz"] - record["settled_hz"]) / 1e6, 3)
    note("pull curve: " + ", ".join(f"{math.degrees(phase):.0f} deg {value * 1e3:+.1f} mrad"
                                    for phase, value in sorted(zip(pull["phase_rad"], pull["pull_rad"]))))
    figure("char_beta", record["beta"])
    for name, beta in record["betas"].items():
        figure(f"char_beta_{name}", beta)
        figure(f"char_lock_{name}_deg", record["lock_deg"][name], 1)
    figure("char_pull_mean_mrad", record["mean_rad"] * 1e3, 2)
    figure("char_pull_extreme_mrad", record["extreme_rad"] * 1e3, 2)
    figure("char_shift_mhz", pull["shift_hz"] / 1e6, 3)
    figure("char_sampler_shift_mhz", record["sampler_rad"] * F_REF / (2 * math.pi) / 1e6, 3)
    figure("char_pulse_ps", pull["pulse_ps"], 1)
    figure("char_skew_ps", measurements["sampler"]["skew_ps"], 2)
    figure("char_skew_falling_ps", record["skew_falling_ps"], 2)
    figure("char_aperture_ps", record["aperture_ps"], 2)
    figure("char_offset_mv", measurements["sampler"]["offset_mv"], 3)
    figure("char_slope_delay_ps", measurements["sampler"]["slope_delay_ps"], 1)
    for key in ("up_ua", "dn_ua", "qstep_up_fc", "qstep_dn_fc", "idle_fc"):
        figure(f"char_{key}", pump[key], 4)
    filt = measurements["filter"]
    figure("char_r_kohm", filt["r_ohm"] / 1e3, 3)
    figure("char_c1_pf", filt["c1_f"] * 1e12, 3)
    figure("char_c2_pf", filt["c2_f"] * 1e12, 3)
    figure("char_vpre_v", filt["vpre_v"], 4)
    figure("char_divider_delay_ps", measurements["divider"]["delay_ps"], 1)
    figure("char_width_threshold_ps", measurements["pfdwidth"]["threshold_ps"], 1)


# FIT

def fitted(measurements, site):
    try:
        from model import fit, params
    except ImportError as error:
        raise ModelBenchError(f"the model's fit cannot be imported: {error}") from None
    parameters = fit.fit(measurements)
    path = site["dir"] / "parameters.json"
    params.save(parameters, path)
    return parameters, path


def fitted_figures(parameters):
    """beta, mean pull, and the tracking step and oscillator gain at the lock of the code whose lock vtune lies
    nearest the middle of the tuning."""
    from model import oscillator

    target = top.RATIO * F_REF
    locks = {}
    for code in range(32):
        try:
            locks[code] = oscillator.vtune_for(parameters, code, target)
        except ValueError:
            continue
    if not locks:
        raise ModelBenchError(f"no bank code of the fit reaches {target / 1e9:.3f} GHz")
    code = min(locks, key=lambda key: abs(locks[key] - parameters.vtune_centre_v))
    gain = oscillator.gain(parameters, code, locks[code])
    step = 0.5 * (parameters.qstep_up_c + parameters.qstep_dn_c) / (parameters.c1_f + parameters.c2_f) * gain
    notes = parameters.notes
    return {"beta": min(notes["beta_rising"], notes["beta_falling"]), "mean": notes["pull_mean_rad"],
            "step": step, "gain": gain, "code": code, "vtune": locks[code]}


# LOGIC CASES ON THE FIT

def logic_cases(parameter_path, site):
    """The logic's lock cases with the RTL around the model at this corner's fit, and the lock time from them."""
    try:
        import logic_harness as harness
    except ImportError as error:
        raise ModelBenchError(f"the logic harness cannot be imported: {error}") from None
    names = list(harness.CORNER_CASES)
    before = cpu_minutes()
    found = harness.run_cases(str(parameter_path), names, str(site["dir"] / "logic"))
    note(f"logic cases: {cpu_minutes() - before:.2f} CPU minutes")
    for name in names:
        record = found.get(name)
        if record is None:
            note(f"case {name}: no record")
            continue
        text = f"case {name} at {record['fref_hz'] / 1e6:.3f} MHz: {'passed' if record['passed'] else 'FAILED'}"
        if "lock_time_us" in record:
            text += f", lock after {record['lock_time_us']:.2f} us"
        if "acquire_cycles" in record:
            text += f", ACQUIRE for {record['acquire_cycles']} cycles"
        if "banks" in record:
            text += f", ACQUIRE on banks {record['banks']}"
        note(text + "".join(f"\n    {reason}" for reason in record["reasons"]))
    failed = harness.failed_cases(found, names)
    note(f"failed cases: {', '.join(failed) if failed else 'none'}")
    figure("logic_failures", len(failed), 0)

    unlocked = [name for name in harness.LOCK_TIME_CASES if "lock_time_us" not in found.get(name, {})]
    if unlocked:
        # A case that never locked ran out its cycle limit, so the lock time is printed as that limit, a lower
        # bound, and the row fails on it rather than on a bench that gave no figure.
        missing = [name for name in unlocked if name not in found]
        if missing:
            raise ModelBenchError(f"no record from {', '.join(missing)}")
        bound = max(harness.LOCK_LIMIT / found[name]["fref_hz"] * 1e6 for name in unlocked)
        note(f"no lock within {harness.LOCK_LIMIT} cycles in {', '.join(unlocked)}, so lock_time_us is that"
             f" limit, {bound:.2f} us, a lower bound")
        figure("lock_time_us", bound, 3)
    else:
        try:
            worst, record = harness.worst_lock(found, harness.LOCK_TIME_CASES)
        except ValueError as error:
            raise ModelBenchError(str(error)) from None
        figure("lock_time_us", record["lock_time_us"], 3)
        for phase, value in record["phases_us"].items():
            figure(f"lock_{phase}_us", value, 2)
    locks = {name: found[name] for name in harness.LOCK_TIME_CASES if name not in unlocked}
    for name, case in locks.items():
        phases = case["phases_us"]
        note(f"{name}: search {phases['search']:.2f} us, acquire {phases['acquire']:.2f} us, handover "
             f"{phases['handover']:.2f} us, track to lock {phases['track']:.2f} us")
    errors = [record.get("handover_error_hz") for record in locks.values()]
    if not errors or any(error is None for error in errors):
        raise ModelBenchError("a locked case left no handover error, or no case locked")
    figure("handover_error_mhz", max(errors) / 1e6, 4)


# REST POINT AND APPROACH

def print_rest(parameters, offset_hz=300e3):
    from model import rest

    for crossing in rest.CROSSINGS:
        found = rest.rest_point(parameters, F_REF, crossing)
        figure(f"rest_detuning_{crossing}_khz", found.detuning_hz / 1e3, 2)
        note(f"{crossing} rest on code {found.bank} at {found.vtune_v:.5f} V, limit cycle "
             f"{found.swing_hz / 1e3:.1f} kHz peak to peak")
        for sign, name in ((1, "plus"), (-1, "minus")):
            cycles = rest.cycles_to_limit(parameters, F_REF, crossing, sign * offset_hz)
            figure(f"cycles_to_limit_{crossing}_{name}", cycles, 0)
    note(f"cycles to the limit cycle from {offset_hz / 1e3:.0f} kHz either side of the rest point")


# NOISE AND JITTER
# The kicks and .noise runs estimate random jitter: ngspice has no periodic noise analysis and its devices are
# silent in transient, so no run here simulates noise. About 1.3 CPU minutes a corner, two runs at once.
NOISE_JOBS = 2
ISF_RUN = f"free{ch.PULL_CODE}_v{ch.PULL_VTUNE:.1f}"     # the characterisation's free run whose presets start the kicks
KICK_PHASES = 12
KICK_CHARGE = 10e-15            # under 1 % of q_max
KICK_CYCLES = 3                 # whole cycles between kicks, and 1/KICK_PHASES more
KICK_FIRST = 3e-9
KICK_CENTRE = 5.5e-12           # a kick's charge centre after its pulse starts
NOISE_SPAN = (1e3, 10e9)
PULSE_SPAN = (1e3, 1e9)
START_NODES = {"tank_p0": "tank_p", "tank_n0": "tank_n", "vbn0": "vbn", "var_p0": "xvco.var_p",
               "var_q0": "xvco.var_q", "gate0": "xvco.gate_n",
               **{f"plate{bit}": f"xvco.a{bit}" for bit in range(4)}}
ESTIMATE = "estimate (model), not a noise simulation"
PARTS = {
    "reference": "the reference's stated phase noise times 24, low-passed at the injection corner",
    "tank": "the ISF and the .noise current into the tank at its balanced point, high-passed at the injection corner",
    "injector": "the ISF and the .noise current of the injector and its bias in the tail, steered wholly into one"
                " side of the tank at every phase (an upper bound), high-passed at the injection corner",
    "filter": "the loop filter's .noise on vtune through the oscillator gain, high-passed, open loop",
    "pump": "the pump's and its bias's .noise current into the filter, through the tracking loop of the"
            " time-domain model",
    "pulse": "the .noise of the pulse generator's ramps as timing noise of the injection, low-passed",
    "sclk": "the .noise of the sclk ramp against the pulse centre as timing noise of the samplers, through the"
            " tracking loop of the time-domain model",
    "dither": "the tracking loop's limit cycle in the time-domain model, deterministic and not random jitter",
}


def free_start(site):
    """Presets of the characterisation's free run at the kicks' code and vtune, from its .ic line."""
    path = site["dir"] / f"{ISF_RUN}.spice"
    if not path.is_file():
        raise ModelBenchError(f"{path.name} is missing, so the kicks have no start")
    line = next((line for line in path.read_text().splitlines() if line.startswith(".ic ")), "")
    values = dict(re.findall(r"v\(([\w.]+)\)=(\S+)", line))
    missing = [node for node in START_NODES.values() if node not in values]
    if missing:
        raise ModelBenchError(f"{path.name} presets no {', '.join(missing)}")
    return {key: float(values[node]) for key, node in START_NODES.items()}


def corner_temperature(site):
    match = re.search(r"(?m)^\.temp\s+(\S+)", Path(site["header"]).read_text())
    if not match:
        raise ModelBenchError("the corner's header sets no .temp")
    return float(match.group(1)) + 273.15


def noise_deck(site, name, deck, parameter_file, values):
    """The plain deck in its own folder under noise/, beside the corner's includes and its values."""
    folder = site["dir"] / "noise" / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(site["dir"] / "corner.spice", folder / "corner.spice")
    (folder / parameter_file).write_text(
        ".param " + " ".join(f"{key}={value:.9e}" for key, value in values.items()) + "\n")
    path = folder / deck
    shutil.copy(ROOT / "benches" / deck, path)
    return path


def kick_times(f0):
    spacing = (KICK_CYCLES + 1 / KICK_PHASES) / f0
    times = KICK_FIRST + KICK_CENTRE + spacing * np.arange(2 * KICK_PHASES)
    charges = np.where(np.arange(2 * KICK_PHASES) < KICK_PHASES, KICK_CHARGE, 2 * KICK_CHARGE)
    return spacing, times, charges, KICK_FIRST + 2 * KICK_PHASES * spacing - 1e-12


def noise_runs(site, start, f0):
    spacing, _, _, stop = kick_times(f0)
    kicks = dict(kick_first=KICK_FIRST, kick_spacing=spacing, stop=stop,
                 kick_double=KICK_FIRST + KICK_PHASES * spacing + 0.5e-12, **start)
    span = dict(f_low=NOISE_SPAN[0], f_high=NOISE_SPAN[1])
    decks = {
        "isf_zero": noise_deck(site, "isf_zero", "noise_isf.spice", "isf.param", dict(kicks, kick_charge=0.0)),
        "isf_kick": noise_deck(site, "isf_kick", "noise_isf.spice", "isf.param",
                               dict(kicks, kick_charge=KICK_CHARGE)),
        "tank": noise_deck(site, "tank", "noise_tank.spice", "tank.param",
                           dict(span, tank_cm=(start["tank_p0"] + start["tank_n0"]) / 2)),
        "filter": noise_deck(site, "filter", "noise_filter.spice", "filter.param", span),
        "pulse": noise_deck(site, "pulse", "noise_pulse.spice", "pulse.param",
                            dict(trip=site["vdd"] / 2, f_low=PULSE_SPAN[0], f_high=PULSE_SPAN[1])),
    }
    with ThreadPoolExecutor(max_workers=NOISE_JOBS) as pool:
        futures = {name: pool.submit(top._one, deck) for name, deck in decks.items()}
        seconds = {name: future.result() for name, future in futures.items()}
    return decks, seconds


def isf_figures(site, decks, f0):
    from model import isf

    zero = measure.read_table(decks["isf_zero"].with_suffix(".dat"), ["tank"])
    kicked = measure.read_table(decks["isf_kick"].with_suffix(".dat"), ["tank"])
    _, times, charges, stop = kick_times(f0)
    if min(zero["time"][-1], kicked["time"][-1]) < stop - 1e-12:
        raise ModelBenchError("a kick run ended before its last kick was read")
    late = zero["time"] > zero["time"][-1] / 2
    rising = measure.crossings(zero["time"][late], zero["tank"][late], 0.0, "rise")
    free_hz = (rising.size - 1) / (rising[-1] - rising[0])
    found = isf.kick_shifts(zero["time"], zero["tank"], kicked["tank"], times, charges, stop, free_hz)
    spread = np.sort(found["phase_rad"][:KICK_PHASES])
    gaps = np.diff(np.append(spread, spread[0] + 2 * math.pi))
    if gaps.max() > 1.5 * 2 * math.pi / KICK_PHASES:
        raise ModelBenchError(f"the kicks leave a gap of {math.degrees(gaps.max()):.0f} deg in the cycle")
    rms, dc = isf.sensitivity(found["phase_rad"], found["shift_rad"], found["charge_c"])
    amplitude = float(np.max(zero["tank"][late]) - np.min(zero["tank"][late])) / 2
    _, inductance = top.coil(site)
    q_max = amplitude / ((2 * math.pi * free_hz) ** 2 * inductance)
    return {"rms": rms, "dc": dc, "linearity": isf.linearity(found["shift_rad"], found["charge_c"]),
            "q_max": q_max, "free_hz": free_hz, "amplitude": amplitude, "kicks": len(times),
            "largest_rad": float(np.max(np.abs(found["shift_rad"])))}


def ramp_timings(decks, offsets, temperature, vdd):
    """Timing density of the start, end and sclk ramps' edges, each split into the part of the common ib (the
    bias block's noise) and the ramp's own part, from their held .noise. The reset's kT/C is in the own part."""
    from model import noise

    log = decks["pulse"].with_suffix(".log").read_text(errors="replace")
    names = ("start", "end", "sclk")
    values = ch.log_figures(log, [f"{edge}_{unit}" for edge in names for unit in ("ua", "ff")])
    densities = {}
    for edge in names:
        vectors = noise.read_raw(decks["pulse"].parent / f"noise_pulse_{edge}.raw")
        total, _ = noise.group_noise(vectors)
        if "xbias" not in total:
            raise ModelBenchError(f"the {edge} ramp's .noise has no contribution from the bias")
        common = total["xbias"]
        parts = {"common": (common, 0.0), "own": (sum(total.values()) - common, temperature)}
        current, capacitance = values[f"{edge}_ua"] * 1e-6, values[f"{edge}_ff"] * 1e-15
        if not (current > 0 and capacitance > 0):
            raise ModelBenchError(f"{edge} ramp: {current} A into {capacitance} F")
        densities[edge] = {}
        for name, (power, kelvin) in parts.items():
            white = float(power[-1])
            slow = np.maximum(noise.density_at(vectors["frequency"], power, offsets) - white, 0.0)
            densities[edge][name] = noise.ramp_timing(offsets, current, capacitance, vdd / 2, white, slow, F_REF,
                                                      kelvin)
    return densities


def pulse_timing(densities):
    """Timing density of the pulse centre, the mean of its start and end edges. The common parts add in
    amplitude and the own parts in power."""
    start, end = densities["start"], densities["end"]
    return ((np.sqrt(start["common"]) + np.sqrt(end["common"])) / 2) ** 2 + (start["own"] + end["own"]) / 4


def sampler_timing(densities):
    """Timing density of sclk against the pulse centre, which is what moves the samplers' decisions, since the
    injection carries the oscillator with the pulse centre. The common ib largely cancels."""
    start, end, sclk = densities["start"], densities["end"], densities["sclk"]
    common = (np.sqrt(sclk["common"]) - (np.sqrt(start["common"]) + np.sqrt(end["common"])) / 2) ** 2
    return common + sclk["own"] + (start["own"] + end["own"]) / 4


def jitter_estimate(site, parameters, found, measurements):
    from model import jitter, noise

    before = cpu_minutes()
    start = free_start(site)
    vco = measurements["vco"]
    f0 = vco["freq_hz"][vco["codes"].index(ch.PULL_CODE)][vco["vtune_v"].index(ch.PULL_VTUNE)]
    decks, seconds = noise_runs(site, start, f0)
    figure("noise_cpu_minutes", sum(seconds.values()) / 60, 2)
    note("noise runs, CPU seconds: " + ", ".join(f"{name} {value:.0f}" for name, value in seconds.items()))

    shape = isf_figures(site, decks, f0)
    figure("isf_kicks", shape["kicks"], 0)
    figure("isf_linearity", shape["linearity"], 3)
    figure("isf_largest_mrad", shape["largest_rad"] * 1e3, 3)
    figure("isf_gamma_rms", shape["rms"] * shape["q_max"], 4)
    figure("isf_gamma_dc", shape["dc"] * shape["q_max"], 4)
    figure("isf_qmax_pc", shape["q_max"] * 1e12, 4)
    note(f"ISF from {shape['kicks']} kicks of {KICK_CHARGE * 1e15:.0f} and {2 * KICK_CHARGE * 1e15:.0f} fC into"
         f" the free-running tank at code {ch.PULL_CODE} and {ch.PULL_VTUNE} V ({shape['free_hz'] / 1e9:.6f} GHz,"
         f" {shape['amplitude']:.3f} V differential peak); isf_linearity is the shift of the larger kicks over"
         f" twice that of the smaller at the same phases")
    if not 0.9 <= shape["linearity"] <= 1.1:
        raise ModelBenchError(f"the kicks are not linear: twice the charge gave {2 * shape['linearity']:.3f}"
                              " times the shift")

    offsets = noise.offsets()
    vectors = noise.read_raw(decks["tank"].with_suffix(".raw"))
    total, flicker = noise.group_noise(vectors)
    frequency = vectors["frequency"]
    zero = np.zeros_like(frequency)
    sources = {}
    groups = [group for group in total if group != "xinjector"]
    white = sum(noise.density_at(frequency, total[group], [shape["free_hz"]])[0] for group in groups)
    low = sum(noise.density_at(frequency, flicker.get(group, zero), offsets) for group in groups)
    sources["tank"] = 2 * noise.hajimiri(offsets, shape["rms"], shape["dc"], white, low)
    figure("noise_tank_white_pa", math.sqrt(white) * 1e12, 3)
    note("noise_tank_white_pa: differential noise current into the tank near the carrier in pA/sqrt(Hz), at the"
         " balanced point of the cycle (tank held at its common mode)")

    # The tail's noise is common mode at the balanced point. Over the cycle the pairs steer it to one side,
    # which gives a floating current of half of it under the same ISF and, with an odd product, no up-converted
    # flicker. Taking it fully steered at every phase bounds it from above.
    summed = noise.read_raw(decks["tank"].parent / "noise_tank_sum.raw")
    tail, _ = noise.group_noise(summed)
    if "xinjector" not in tail or "xbias" not in tail:
        raise ModelBenchError("the tank's .noise has no contribution from the injector or its bias")
    steered = noise.density_at(summed["frequency"], tail["xinjector"] + tail["xbias"], [shape["free_hz"]])[0] / 4
    sources["injector"] = 2 * noise.hajimiri(offsets, shape["rms"], 0.0, steered)
    figure("noise_tail_white_pa", math.sqrt(4 * steered) * 1e12, 3)
    note("noise_tail_white_pa: the noise current of the injector and its bias (vbn) in the tail near the carrier,"
         " in pA/sqrt(Hz)")

    # The pump and its bias drive vtune as currents into C1 + C2, which the tracking loop works against, so
    # they run through the time-domain model. The filter's own noise is taken open loop, an upper bound.
    vectors = noise.read_raw(decks["filter"].with_suffix(".raw"))
    total, _ = noise.group_noise(vectors)
    frequency = vectors["frequency"]
    on_vtune = sum(total.values())
    figure("noise_vtune_nv_1mhz", math.sqrt(noise.density_at(frequency, on_vtune, [1e6])[0]) * 1e9, 3)
    filter_power = total.get("xfilter", np.zeros_like(frequency))
    sources["filter"] = noise.vtune_phase(offsets, found["gain"], noise.density_at(frequency, filter_power, offsets))
    pump_power = (on_vtune - filter_power) * (2 * math.pi * frequency * (parameters.c1_f + parameters.c2_f)) ** 2
    figure("noise_pump_pa_10khz", math.sqrt(noise.density_at(frequency, pump_power, [1e4])[0]) * 1e12, 3)
    note("noise_pump_pa_10khz: the pump's and its bias's noise current into vtune at 10 kHz, in pA/sqrt(Hz)")

    temperature = corner_temperature(site)
    ramps = ramp_timings(decks, offsets, temperature, site["vdd"])
    sources["pulse"] = pulse_timing(ramps)
    figure("noise_pulse_fs", noise.band_rms(offsets, sources["pulse"]) * 1e15, 3)
    sampler = sampler_timing(ramps)
    figure("noise_sclk_fs", noise.band_rms(offsets, sampler) * 1e15, 3)
    note("noise_pulse_fs and noise_sclk_fs: rms time error from 10 kHz to 50 MHz of the injection pulse centre,"
         " and of sclk against it")

    spectra = jitter.output_spectra(offsets, F_REF, found["beta"], sources)
    dither = jitter.dither_rms(parameters, F_REF)
    pump_density = lambda offset: noise.density_at(frequency, pump_power,  # noqa: E731
                                                   np.clip(offset, frequency[0], frequency[-1]))
    with_pump = jitter.pump_rms(parameters, F_REF, pump_density)
    sclk_density = lambda offset: np.interp(offset, offsets, sampler)  # noqa: E731
    with_sclk = jitter.sampler_rms(parameters, F_REF, sclk_density)
    pump = math.sqrt(max(with_pump ** 2 - dither ** 2, 0.0))
    sclk = math.sqrt(max(with_sclk ** 2 - dither ** 2, 0.0))
    note(f"tracking loop in the time-domain model: {dither * 1e12:.4f} ps rms with the dither alone,"
         f" {with_pump * 1e12:.4f} ps with the pump's noise and {with_sclk * 1e12:.4f} ps with sclk's")
    parts = jitter.budget(offsets, F_REF, spectra, {"dither": dither, "pump": pump, "sclk": sclk})
    figure("injection_corner_mhz", noise.injection_corner(found["beta"], F_REF) / 1e6, 3)
    for name in PARTS:
        figure(f"jitter_{name}_ps", parts[name] * 1e12, 4)
    figure("jitter_ps", parts["total"] * 1e12, 4)
    for name, source in PARTS.items():
        note(f"jitter_{name}_ps: {ESTIMATE}, from {source}")
    note(f"jitter_ps: rms of every part from 10 kHz to 50 MHz, {ESTIMATE}; the buffer's own noise is not in it")
    total = sum(spectra.values())
    figure("phase_noise_1mhz_dbc", 10 * math.log10(float(np.interp(1e6, offsets, total)) / 2), 2)
    note(f"phase_noise_1mhz_dbc: L(1 MHz) of the output from the spectral parts, without the pump, sclk and"
         f" dither, {ESTIMATE}")

    record = {"corner": site["name"], "offset_hz": offsets.tolist(), "estimate": ESTIMATE,
              "l_dbc_hz": {name: (10 * np.log10(np.maximum(value, 1e-300) / 2)).tolist()
                           for name, value in spectra.items()},
              "jitter_ps": {name: value * 1e12 for name, value in parts.items()}}
    (site["dir"] / "noise" / "phase_noise.json").write_text(json.dumps(record) + "\n")
    note(f"jitter step: {cpu_minutes() - before:.2f} CPU minutes")


# MAIN

def main():
    started = time.time()
    site = top.corner()
    failures = []

    measurements, record = ch.characterise(site, note)
    path = ch.write_measurements(measurements, site["dir"] / "measurements.json")
    note(f"measurement file {path}")
    print_characterisation(measurements, record)
    figure("char_cpu_minutes", site["cpu_seconds"] / 60, 2)
    note("CPU seconds of each run: " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in
                                                sorted(site["cpu_runs"].items(), key=lambda item: -item[1])))

    try:
        parameters, parameter_path = fitted(measurements, site)
        found = fitted_figures(parameters)
        figure("beta", found["beta"])
        figure("pull_mean_mrad", found["mean"] * 1e3, 2)
        figure("step_khz", found["step"] / 1e3, 3)
        figure("gain_mhz_per_v", found["gain"] / 1e6, 2)
        note(f"gain and step at code {found['code']} and {found['vtune']:.3f} V")
    except (ModelBenchError, ValueError, KeyError, AttributeError) as error:
        failures.append(f"fit: {error}")
        parameter_path = None

    if parameter_path is not None:
        try:
            logic_cases(parameter_path, site)
        except (ModelBenchError, ValueError, KeyError, RuntimeError, OSError) as error:
            failures.append(f"logic cases: {error}")

    if parameter_path is not None:
        try:
            print_rest(parameters)
        except (ModelBenchError, ValueError, RuntimeError) as error:
            failures.append(f"rest point: {error}")

    if parameter_path is not None:
        try:
            jitter_estimate(site, parameters, found, measurements)
        except (ModelBenchError, ValueError, KeyError, RuntimeError, OSError, top.BenchError,
                measure.MeasureError, ch.CharacteriseError) as error:
            failures.append(f"jitter: {error}")

    note(f"wall minutes {(time.time() - started) / 60:.1f}")
    if failures:
        raise ModelBenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (ModelBenchError, ch.CharacteriseError, top.BenchError, measure.MeasureError, OSError,
            json.JSONDecodeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.2f}", flush=True)
        sys.exit(1)
    print(f"cpu_minutes = {cpu_minutes():.2f}", flush=True)
