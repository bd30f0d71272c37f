import hashlib
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import injector  # noqa: E402
import measure  # noqa: E402
import spur_measure  # noqa: E402

BENCHES = Path(__file__).resolve().parent
DECK = BENCHES / "spur_run.spice"
SETTLE_DECK = BENCHES / "spur_settle.spice"
CIRCUIT = BENCHES / "spur_circuit.spice"
STEP_DECK = BENCHES / "spur_step.spice"
PRESETS = BENCHES / "spur_presets.json"
RATIO = 24
JOBS = 2
NODES = {**injector.SLOW_NODES, "vtune": ("vtune",), "zero": ("xfilter.zero",)}
COLUMNS = ("tank", "switch", "ref", "centre", *NODES)

# TRACKING STEP
STEP_COLUMNS = ("vtune", "zero", "up", "dn")
STEP_INSTANTS = (26e-9, 66e-9)             # falling ref edges with trk_en high, up then down
STEP_WINDOWS = ((10e-9, 24e-9), (44e-9, 60e-9), (84e-9, 104e-9))

# FREE RUNS
VTUNE = 0.9                    # operating vtune, mid-range as in the injector bench
GAIN_SPAN = 0.02               # the gain runs sit this far either side
FREE_STOP = 14e-9
FREQUENCY_WINDOW = (3e-9, 13.5e-9)
PERIOD_GUESS = RATIO / 2.4e9

# LOCKED RUNS
DETUNING_STEPS = 1.5            # half a step over the row
LOCK_RANGE_HZ = 1e6            # the least lock range that the injection rows allow
REST_SHARE = 0.25
FIRST_PULSE = 2e-9             # the first ref edge follows the first rising crossing after this
ENABLE = 0.2e-9
SETTLE_CYCLES = 6              # the varactors' bias, which a snapshot does not quite restore, settles in these
MEASURE_PERIODS = spur_measure.LEAST_PERIODS
SHIFT_CYCLES = 8
RECOVERY = 2e-9                # the amplitude recovers from each pulse within this
GUARD = 0.2e-9
PROBE_FIRE = 3e-9

# LONG RUN
LONG_STOP = 36.0007e-9
KICK = 0.05

# SETTLED START
SETTLE_RUN_CYCLES = 24
SNAPSHOT_LEAD = 1.0e-9          # the snapshot ends this far ahead of a ref edge, with ref low and no pulse
SNAPSHOT_SPAN = 0.6e-9          # longer than a carrier period
COIL_OHMS = 4.35
DRIVEN = ("vdd", "bank4", "bank3", "bank2", "bank1", "bank0", "trk", "preset", "up_pfd", "dn_pfd", "ref_source",
          "enable_source", "track_source", "step_phase_source", "step_slope")
COIL_INNER = ("xcoil.a", "xcoil.b")   # left to the operating point, which sets the coil current from the tank
TOLERANCE_STEPS = 0.05
PASSES = 3


class BenchError(RuntimeError):
    pass


# RUNS

RUN_MINUTES = {}


def ic_line(start, shift=0.0):
    if "state" in start:
        terms = [f"v({node})={value:.9f}" for node, value in start["state"].items()]
        return "".join(".ic " + " ".join(terms[index:index + 8]) + "\n" for index in range(0, len(terms), 8))
    centre, kick = start["centre"], start["kick"]
    terms = [f"v(tank_p)={centre + kick / 2:.6f}", f"v(tank_n)={centre - kick / 2:.6f}"]
    for key, nodes in NODES.items():
        if key in start:
            value = start[key] + (shift if key in ("vtune", "zero") else 0.0)
            terms += [f"v({node})={value:.7f}" for node in nodes]
    return ".ic " + " ".join(terms) + "\n"


def ngspice(site, folder, deck, values, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(f'.include "{site["header"]}"\n.include "{site["netlist"]}"\n')
    (folder / "run.param").write_text(".param " + " ".join(f"{key}={value:.12e}" for key, value in values.items())
                                      + "\n")
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    RUN_MINUTES[name] = (usage.ru_utime + usage.ru_stime) / 60
    if os.waitstatus_to_exitcode(status) != 0:
        raise BenchError(f"{name}: ngspice exit {os.waitstatus_to_exitcode(status)}, see {folder / 'run.log'}")


def run_values(stop, fire, period, enable_at):
    never = stop + 1e-9
    return {"fire_s": fire, "period_s": period, "high_s": min(5e-9, period / 2 - 50e-12),
            "enable_s": never if enable_at is None else max(enable_at, 1e-12), "enable_high": float(enable_at == 0),
            "track_s": never,
            "track_stop_s": never + 1e-9, "phase_s": never, "stop_s": stop}


def simulate(site, name, start, stop, shift=0.0, fire=1e-9, period=PERIOD_GUESS, enable_at=None):
    """One run of the oscillator deck in its own folder: a ref train of period from fire, inj_en rising at
    enable_at (never without it, high from the start at 0), and vtune shifted by shift from its preset on both
    filter capacitors. A start that holds a snapshot sets every node from it."""
    folder = site["dir"] / name
    # a stop on a whole picosecond left the varactor model a last step of 1e-24 s, which aborted the run
    stop = round(stop, 12) + 0.7e-12
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "start.ic").write_text(ic_line(start, shift))
    ngspice(site, folder, DECK, run_values(stop, fire, period, enable_at), name)
    data = measure.read_table(folder / "run.txt", COLUMNS)
    if data["time"][-1] < stop - 2e-12:
        raise BenchError(f"{name}: the run ends at {data['time'][-1]:.4g} s of {stop:.4g}")
    return data


def in_parallel(jobs):
    with ThreadPoolExecutor(JOBS) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


# PRESETS

def cells_digest(site):
    text = "".join(deck.read_text() for deck in (DECK, SETTLE_DECK, CIRCUIT)) + Path(site["netlist"]).read_text()
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def long_run(site):
    """Slow-node presets from a free run kicked from the operating point, as the injector bench takes them,
    with both filter capacitors among the slow nodes."""
    data = simulate(site, "long", {"centre": site["vdd"] / 2, "kick": KICK, "vtune": VTUNE, "zero": VTUNE},
                    LONG_STOP)
    start = injector.presets_from(data)
    for key in ("vtune", "zero"):
        settled = injector.settled_from([injector.mean_between(data, key, *window)
                                         for window in injector.SETTLE_WINDOWS])
        start[key] = float(data[key][0] + settled - injector.mean_between(data, key, *injector.EARLY_WINDOW))
    kicks, swings = [], []
    for attempt in range(injector.KICK_PASSES):
        data = simulate(site, f"kick{attempt}", start, injector.KICK_READ + 0.2e-9)
        kicks.append(start["kick"])
        swings.append(injector.half_swing(data, injector.KICK_READ - 1e-9, injector.KICK_READ))
        start = dict(start, kick=injector.next_kick(kicks, swings, start["amplitude_v"]))
    return start


def switch_delay(site, start):
    """Time from the ref source edge to the centre of the switch's open interval, from one pulse."""
    data = simulate(site, "probe", start, PROBE_FIRE + 1.5e-9, fire=PROBE_FIRE, enable_at=ENABLE)
    centre, _ = injector.switch_centre(data, site["vdd"], PROBE_FIRE)
    return centre - PROBE_FIRE


def guessed_fire(free, delay):
    """First ref edge that puts the switch's centre on a rising crossing, near a lock point, where the
    injection pulls the crossing to the pulse centre."""
    return first_crossing(free["rising"]) + (-delay * free["f_free"]) % 1.0 / free["f_free"]


def pulse_shift(site, start, free, f_ref, delay):
    """Shift of the oscillator's frequency between pulses from its free-running frequency, from a short locked
    run. The injection sees this shift as detuning, and the tracking loop rests on it."""
    fire = guessed_fire(free, delay)
    data = locked(site, "search_shift", start, f_ref, fire, SHIFT_CYCLES)
    times, _ = spur_measure.waveform_crossings(data["time"], data["tank"])
    pulses = switch_centres(data, site["vdd"])[-4:]
    return RATIO * f_ref + spur_measure.between_pulses_hz(times, f_ref, pulses, RECOVERY, GUARD) - free["f_free"]


def settle(site, name, start, free, f_ref, delay):
    """A locked start from a long run begun with the switch's centre on a rising crossing: a snapshot of the
    deck's nodes a little ahead of a ref edge, and the time from the snapshot to that edge. The pulses move the
    varactors' and the pairs' bias nodes for about ten cycles, so a run from the free run's presets is still
    settling while it is measured."""
    folder = site["dir"] / name
    fire = guessed_fire(free, delay)
    edge = fire + SETTLE_RUN_CYCLES / f_ref
    stop = round(edge - SNAPSHOT_LEAD, 12) + 0.7e-12
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "start.ic").write_text(ic_line(start))
    ngspice(site, folder, SETTLE_DECK, {**run_values(stop, fire, 1 / f_ref, ENABLE), "save_s": stop - SNAPSHOT_SPAN},
            name)
    instant, state = spur_measure.snapshot(folder / "snapshot.txt", COIL_OHMS, left_out=DRIVEN + COIL_INNER)
    for node in ("tank_p", "tank_n", "vtune", "inj_en", "xvco.var_q"):
        if node not in state:
            raise BenchError(f"{name}: the snapshot has no node {node}")
    return {"fire_s": edge - instant, "state": state}


def stored_presets(site):
    stored = json.loads(PRESETS.read_text()) if PRESETS.is_file() else {"corners": {}}
    kept = stored["corners"].get(site["name"])
    return stored, kept if kept and kept.get("cells") == cells_digest(site) else None


def write_presets(site, start, starts):
    stored, _ = stored_presets(site)
    stored["generator"] = ("make spur-presets: the long runs of benches/spur.py at each corner, written by the"
                           " bench and never edited by hand")
    stored["corners"][site["name"]] = {
        "cells": cells_digest(site), **{key: round(value, 7) for key, value in start.items()},
        **{name: {"shift_hz": round(locked["shift_hz"], 1), "fire_s": float(f"{locked['fire_s']:.6e}"),
                  "state": {node: round(value, 7) for node, value in locked["state"].items()}}
           for name, locked in starts.items()}}
    stored["corners"] = dict(sorted(stored["corners"].items()))
    PRESETS.write_text(json.dumps(stored, indent=1) + "\n")


# MEASUREMENTS

def step_run(site):
    folder = site["dir"] / "step"
    ngspice(site, folder, STEP_DECK, {"vtune_v": VTUNE}, "step")
    data = measure.read_table(folder / "step.txt", STEP_COLUMNS)
    return spur_measure.vtune_steps(data["time"], data["vtune"], STEP_WINDOWS, STEP_INSTANTS)


def switch_centres(data, vdd):
    opened = measure.crossings(data["time"], data["switch"], vdd / 2, "fall")
    closed = measure.crossings(data["time"], data["switch"], vdd / 2, "rise")
    centres = [(start + closed[closed > start][0]) / 2 for start in opened if np.any(closed > start)]
    if len(centres) < 2:
        raise BenchError(f"{len(centres)} switch openings in a locked run")
    return np.array(centres)


def rising(data):
    times, directions = spur_measure.waveform_crossings(data["time"], data["tank"])
    return times[directions > 0]


def first_crossing(crossings):
    later = crossings[crossings >= FIRST_PULSE]
    if later.size == 0:
        raise BenchError("no rising crossing after the first pulse time")
    return float(later[0])


def free_figures(data):
    window = (data["time"] >= FREQUENCY_WINDOW[0]) & (data["time"] <= FREQUENCY_WINDOW[1])
    return {"f_free": measure.frequency(data["time"][window], data["tank"][window]),
            "vtune": spur_measure.window_mean(data["time"], data["vtune"], *FREQUENCY_WINDOW),
            "rising": rising(data)}


def locked(site, name, start, f_ref, fire, cycles):
    stop = fire + (cycles + 0.2) / f_ref
    return simulate(site, name, start, stop, fire=fire, period=1 / f_ref, enable_at=ENABLE)


def spur_run(site, name, start, f_ref):
    """A run from a locked start, and the spur and the detuning between pulses over its last periods."""
    fire = start["fire_s"]
    stop = fire + (SETTLE_CYCLES + MEASURE_PERIODS + 0.2) / f_ref
    data = simulate(site, name, start, stop, fire=fire, period=1 / f_ref, enable_at=0)
    times, directions = spur_measure.waveform_crossings(data["time"], data["tank"])
    path = site["dir"] / name / "crossings.txt"
    spur_measure.write_crossings(path, times, directions)
    begin = fire + SETTLE_CYCLES / f_ref
    found = spur_measure.spur_dbc(path, f_ref, begin, MEASURE_PERIODS)
    end = begin + MEASURE_PERIODS / f_ref
    pulses = switch_centres(data, site["vdd"])
    pulses = pulses[(pulses >= begin) & (pulses <= end + 1 / f_ref)]
    detuning = spur_measure.between_pulses_hz(times, f_ref, pulses, RECOVERY, GUARD)
    return dict(found, f_ref=f_ref, detuning=detuning)


site_from_environment = injector.site_from_environment


def main():
    site = site_from_environment()
    try:
        bench(site, make=os.environ.get("SPUR_PRESETS") == "1")
    finally:
        print(f"run_cpu_minutes_max = {max(RUN_MINUTES.values(), default=0.0):.2f}")
        print(f"cpu_minutes = {sum(RUN_MINUTES.values()):.2f}")


def bench(site, make=False):
    _, kept = stored_presets(site)
    if kept and not make:
        start = {key: value for key, value in kept.items() if isinstance(value, float)}
        source = "committed file"
    else:
        start, source = long_run(site), "long run"
    print(f"presets from the {source} at {site['name']}")

    # step and gain
    runs = in_parallel({
        "step": lambda: step_run(site),
        "free": lambda: free_figures(simulate(site, "free", start, FREE_STOP)),
        "low": lambda: free_figures(simulate(site, "low", start, FREE_STOP, shift=-GAIN_SPAN)),
        "high": lambda: free_figures(simulate(site, "high", start, FREE_STOP, shift=GAIN_SPAN)),
    })
    free, steps = runs["free"], runs["step"]
    gain = spur_measure.gain_hz_per_v(runs["low"]["f_free"], runs["high"]["f_free"], runs["low"]["vtune"],
                                      runs["high"]["vtune"])
    step = spur_measure.step_hz(steps, gain)
    print(f"step_up_uv = {steps[0] * 1e6:.2f}")
    print(f"step_dn_uv = {-steps[1] * 1e6:.2f}")
    print(f"gain_mhz_per_v = {gain / 1e6:.2f}")
    print(f"step_khz = {step / 1e3:.3f}")
    print(f"vtune_v = {free['vtune']:.5f}")
    print(f"f_free_ghz = {free['f_free'] / 1e9:.6f}")

    # The oscillator runs fast of 24 x fref by each target, counted from its frequency between the pulses, which
    # the pulses shift from the free run's.
    targets = {"step": DETUNING_STEPS * step, "rest": REST_SHARE * LOCK_RANGE_HZ}

    def f_ref_for(name):
        return (free["f_free"] + starts[name]["shift_hz"] - targets[name]) / RATIO

    # locked starts
    if kept and not make:
        starts = {name: kept[name] for name in targets}
    else:
        delay = switch_delay(site, start)
        shift = pulse_shift(site, start, free, (free["f_free"] - targets["step"]) / RATIO, delay)
        print(f"switch_delay_ps = {delay * 1e12:.1f}")
        print(f"short_run_shift_khz = {shift / 1e3:.3f}")
        starts = in_parallel({name: (lambda name=name, target=target:
                                     dict(settle(site, f"settle_{name}", start, free,
                                                 (free["f_free"] + shift - target) / RATIO, delay), shift_hz=shift))
                              for name, target in targets.items()})

    # locked runs
    # Without presets each start's shift is corrected until the run lands on its target. The correction leaves
    # the snapshot as it is, because the frequency between pulses barely follows fref.
    for attempt in range(1 if kept and not make else PASSES):
        found = in_parallel({name: (lambda name=name: spur_run(site, name, starts[name], f_ref_for(name)))
                             for name in targets})
        errors = {name: found[name]["detuning"] - target for name, target in targets.items()}
        if kept and not make:
            break
        print(f"pass{attempt}_errors_steps = " + ", ".join(f"{errors[name] / step:.3f}" for name in targets))
        if all(abs(error) <= TOLERANCE_STEPS * step for error in errors.values()):
            break
        if attempt == PASSES - 1:
            raise BenchError(f"the locked runs missed their detuning by {errors} Hz after {PASSES} passes")
        for name in targets:
            starts[name] = dict(starts[name], shift_hz=starts[name]["shift_hz"] + errors[name])
    if make:
        write_presets(site, start, starts)
    if not (kept and not make):
        print(f"presets_cpu_minutes = {sum(RUN_MINUTES.values()):.2f}")

    step_run_found, rest = found["step"], found["rest"]
    print(f"f_ref_mhz = {step_run_found['f_ref'] / 1e6:.6f}")
    between = RATIO * step_run_found["f_ref"] + step_run_found["detuning"]
    print(f"pulse_shift_khz = {(between - free['f_free']) / 1e3:.3f}")
    print(f"detuning_khz = {step_run_found['detuning'] / 1e3:.3f}")
    print(f"detuning_steps = {step_run_found['detuning'] / step:.3f}")
    print(f"detuning_set_steps = {DETUNING_STEPS:.3f}")
    print(f"rest_f_ref_mhz = {rest['f_ref'] / 1e6:.6f}")
    print(f"rest_detuning_khz = {rest['detuning'] / 1e3:.3f}")
    for prefix, run in (("ref", step_run_found), ("rest", rest)):
        print(f"{prefix}_dbc = {run['dbc']:.2f}")
        print(f"{prefix}_order = {run['order']}")
        print(f"{prefix}_drift_khz = {run['drift_rad'] * run['f_ref'] / (2 * math.pi) / 1e3:.3f}")
        print(f"{prefix}_peak_mrad = {run['peak_rad'] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, injector.BenchError, spur_measure.SpurError, measure.MeasureError, KeyError,
            OSError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
