#!/usr/bin/env python3
import json
import math
import resource
import sys
import time
from pathlib import Path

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
