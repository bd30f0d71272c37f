"""Closed-loop settling and lock of the Wanstep top level."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import topdeck as top  # noqa: E402

F_OUT = top.RATIO * top.F_REF
PERIOD = 1 / F_OUT
STEP_HZ = 15e3                 # nominal tracking step
DETUNING_STEPS = 20
START_DEG = 60                 # aimed start error of the settling runs
LOCK_START_DEG = 12            # aimed start error of the run started in lock
SETTLE_CYCLES = 64
LOCK_CYCLES = 10
LAST_CYCLES = 10
UNSETTLED_PS = 10
FIRST_EDGE = 8e-9              # the tank has reached its amplitude by then
FREE_STOP, FREE_SKIP = 24e-9, 8e-9
CPU_LIMIT_S = 30 * 60
FIRST_BANK, BANK_SPREAD = 16, 6
TUNE_SPAN = 0.1
VCO_DEFAULTS = {"cfix": 1.3e-12, "clsb": 17.5e-15, "ytune": 33.3e-3, "swing": 0.53, "vmid": 0.9, "vspan": 0.7}


# FREE-RUNNING FREQUENCY

def free_runs(site, cells, tag, points, cpu, centre=None):
    """Frequency and sclk delay for each (bank, vtune), with injection and both loops off, and the tank's mean
    common mode."""
    probes = ("tank", "ref", "sclk", "centre")
    decks = [top.write_deck(site, f"free_{tag}_{index}", "Wanstep free-running frequency", cells, mode="free",
                            bank=bank, vtune=vtune, ref_start=1e-9, stop=FREE_STOP, probes=probes, centre=centre)
             for index, (bank, vtune) in enumerate(points)]
    seconds = top.run(decks)
    cpu.update(seconds)
    found, centres = [], []
    for deck in decks:
        data = top.table(site, deck.stem, probes)
        frequency = measure.frequency(data["time"], data["tank"], 0.0, FREE_SKIP)
        found.append((frequency, sclk_delay(site, data), ref_delay(site, data)))
        centres.append(float(np.mean(data["centre"][data["time"] > FREE_SKIP])))
    return found, max(seconds.values()) / FREE_STOP, float(np.mean(centres))


def sclk_delay(site, data):
    """Delay from the ideal source's edge to the sclk edge, which marks the injection's lock point."""
    clocks = measure.crossings(data["time"], data["sclk"], site["vdd"] / 2, "rise")
    delays = []
    for k in range(3):
        source = 1e-9 + top.EDGE_MID + k / top.F_REF
        later = clocks[(clocks > source) & (clocks < source + 2e-9)]
        if later.size:
            delays.append(later[0] - source)
    if not delays:
        raise measure.MeasureError("no sclk edge follows the reference")
    return float(np.median(delays))


def ref_delay(site, data):
    """Delay from the ideal source's edge to the ref pin."""
    return float(top.ref_edges(data, site["vdd"])[0] - 1e-9 - top.EDGE_MID)


def lock_point(site, cells, cpu, log):
    """Bank code and vtune of exactly 24 x f_ref, the frequency against vtune, and the CPU seconds per second."""
    banks = [FIRST_BANK - BANK_SPREAD, FIRST_BANK, FIRST_BANK + BANK_SPREAD]
    found, _, centre = free_runs(site, cells, "bank", [(bank, 0.9) for bank in banks], cpu)
    inverse = [1 / frequency ** 2 for frequency, *_ in found]
    slope, offset = np.polyfit(banks, inverse, 1)
    exact = (1 / F_OUT ** 2 - offset) / slope
    bank = int(np.clip(round(exact), 0, 31))
    # nominal gain until this code is measured
    vtune = 0.9 + (exact - bank) * (F_OUT * 0.006) / 90e6
    log.append(f"bank codes {banks} give {[round(f / 1e9, 4) for f, *_ in found]} GHz at 0.9 V, code {bank} chosen")

    for attempt in range(3):
        volts = [vtune - TUNE_SPAN, vtune, vtune + TUNE_SPAN]
        found, rate, centre = free_runs(site, cells, f"tune{attempt}", [(bank, value) for value in volts], cpu,
                                        centre)
        frequencies = [frequency for frequency, *_ in found]
        log.append(f"code {bank} gives {[round(f / 1e9, 6) for f in frequencies]} GHz at"
                   f" {[round(v, 4) for v in volts]} V")
        vtune = _solve(volts, frequencies)
        if abs(vtune - volts[1]) <= TUNE_SPAN:
            break
        if not 0.5 <= vtune <= 1.3:
            bank += 1 if vtune < 0.5 else -1
            vtune = 0.9
    else:
        raise top.BenchError(f"no bank code reaches {F_OUT / 1e9:.3f} GHz inside 0.5 to 1.3 V")
    fit = np.polyfit(volts, frequencies, 2)
    gain = float(np.polyval(np.polyder(fit), vtune))
    log.append(f"lock at code {bank}, {vtune:.5f} V, {gain / 1e6:.1f} MHz/V")
    return {"bank": bank, "vtune": vtune, "gain": gain, "delay": found[1][1], "ref_delay": found[1][2],
            "volts": volts, "frequencies": frequencies, "rate": rate, "centre": centre}


def _solve(volts, frequencies):
    """vtune where the fitted frequency is F_OUT."""
    fit = np.polyfit(volts, np.asarray(frequencies) - F_OUT, min(2, len(volts) - 1))
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-9]
    if not roots:
        raise measure.MeasureError("frequency never reaches the target")
    return float(min(roots, key=lambda root: abs(root - np.mean(volts))))


# FITTED OSCILLATOR

def fitted_oscillator(site, requested, lock, cpu, log):
    """Stand-ins for the oscillator and dividers, with the stand-in's tank fitted to the transistor oscillator.

    The stand-in obeys (2 pi f)^2 (cfix + bank clsb + load) = 1/L + 1e9 ytune (1 + swing tanh((v - vmid)/vspan)).
    Its default runs give the coil and the load, which are then held while cfix and ytune are fitted to the
    transistor frequencies at the same vtunes. Both fits are linear.
    """
    stand_ins = list(dict.fromkeys([*requested, *top.OSCILLATOR_AND_DIVIDERS]))
    points = [(lock["bank"], value) for value in lock["volts"]]
    shape = 1 + VCO_DEFAULTS["swing"] * np.tanh((np.asarray(lock["volts"]) - VCO_DEFAULTS["vmid"])
                                                / VCO_DEFAULTS["vspan"])
    banked = lock["bank"] * VCO_DEFAULTS["clsb"]
    found, _, centre = free_runs(site, top.netlist(site, stand_ins, VCO_DEFAULTS, "cells_fit0"), "fit0", points,
                                 cpu)

    # (2 pi f)^2 in 1e20/s^2, capacitance in pF, 1/L in 1/(10 nH) and ytune in mS keep both fits well conditioned
    omega = np.array([(2 * math.pi * frequency) ** 2 for frequency, *_ in found]) * 1e-20
    matrix = np.column_stack([omega, -np.ones_like(omega)])
    (total, inverse), *_ = np.linalg.lstsq(matrix, VCO_DEFAULTS["ytune"] * 10 * shape, rcond=None)
    load = total * 1e-12 - VCO_DEFAULTS["cfix"] - banked

    omega = np.array([(2 * math.pi * frequency) ** 2 for frequency in lock["frequencies"]]) * 1e-20
    matrix = np.column_stack([omega, -shape * 1e-2])
    (cfix, ytune), *_ = np.linalg.lstsq(matrix, inverse - omega * (banked + load) * 1e12, rcond=None)
    parameters = dict(VCO_DEFAULTS, cfix=float(cfix) * 1e-12, ytune=float(ytune) * 1e-3)
    log.append(f"stand-in oscillator fitted with cfix {cfix * 1e3:.1f} fF and ytune {ytune:.2f} mS"
               f" (coil {10 / inverse:.3f} nH, load {load * 1e15:.1f} fF)")

    cells = top.netlist(site, stand_ins, parameters, "cells_fit")
    found, rate, centre = free_runs(site, cells, "fit", points, cpu, centre)
    frequencies = [frequency for frequency, *_ in found]
    vtune = _solve(lock["volts"], frequencies)
    fit = np.polyfit(lock["volts"], frequencies, 2)
    error = max(abs(a - b) for a, b in zip(frequencies, lock["frequencies"]))
    log.append(f"fitted stand-in gives {[round(f / 1e9, 6) for f in frequencies]} GHz, at most {error / 1e3:.0f} kHz"
               f" from the transistors, lock at {vtune:.5f} V")
    return cells, dict(lock, vtune=vtune, gain=float(np.polyval(np.polyder(fit), vtune)), frequencies=frequencies,
                       delay=found[1][1], rate=rate, centre=centre)


# START PHASE

def pilots(site, starts, cpu):
    """Free-running tank crossings in the tracking mode with ref held low, to time the first ref edge.

    The run that follows is the same deck with ref running, so the tank's phase at the first edge is known.
    """
    decks = {}
    for name, start in starts.items():
        stop = FIRST_EDGE + start["lock"]["delay"] + 2 * PERIOD + 0.5e-9
        decks[name] = top.write_deck(site, f"pilot_{name}", "Wanstep start phase", start["cells"], mode="track",
                                     bank=start["lock"]["bank"], vtune=start["vtune"], ref_start=1.0, stop=stop,
                                     probes=("tank", "ref"), centre=start["lock"]["centre"])
    cpu.update(top.run(list(decks.values())))
    for name, start in starts.items():
        data = top.table(site, f"pilot_{name}", ("tank", "ref"))
        edges = top.tank_edges(data, start["crossing"])
        # the lock instant sits the aimed angle after a rising crossing or before a falling one
        shift = start["degrees"] / 360 * PERIOD * (1 if start["crossing"] == "rise" else -1)
        sources = edges + shift - start["lock"]["delay"] - top.EDGE_MID
        sources = sources[sources >= FIRST_EDGE]
        if not sources.size:
            raise measure.MeasureError(f"pilot_{name} is too short")
        start["ref_start"] = float(sources[0])


# FIGURES

def wrap(value_ps):
    period = PERIOD * 1e12
    return (value_ps + period / 2) % period - period / 2


def phase_track(site, name, probes=("tank", "ref", "vtune")):
    data = top.table(site, name, probes)
    osc = top.tank_edges(data)
    refs = top.ref_edges(data, site["vdd"])
    refs = refs[(refs > osc[0]) & (refs < osc[-1] - PERIOD)]
    return data, osc, refs, measure.phase_error_ps(osc, refs, F_OUT)


def settling(site, name, vtune_start, vtune_lock):
    data, _, refs, phase = phase_track(site, name)
    if refs.size < SETTLE_CYCLES:
        raise measure.MeasureError(f"{name}: {refs.size} reference edges")
    settled = float(np.mean(phase[-LAST_CYCLES - 1:]))
    tune = np.array([top.mean_between(data, "vtune", start, stop) for start, stop in zip(refs[:-1], refs[1:])])
    final = top.mean_between(data, "vtune", refs[-LAST_CYCLES - 1], refs[-1])
    remaining = abs(final - vtune_lock) / abs(vtune_start - vtune_lock)
    return {
        "phase": phase - settled,
        "start_deg": abs(wrap(phase[0] - settled)) / (PERIOD * 1e12) * 360,
        "pp_ps": measure.peak_to_peak(phase[-LAST_CYCLES - 1:]),
        "removed_pct": 100 * (1 - remaining),
        "lock_phase": settled % (PERIOD * 1e12),
        "vtune": tune,
    }


def locked(site, name, lock_phase):
    data, osc, refs, phase = phase_track(site, name, ("tank", "ref", "vtune", "idd"))
    if refs.size < LOCK_CYCLES + 1:
        raise measure.MeasureError(f"{name}: {refs.size} reference edges")
    refs, phase = refs[:LOCK_CYCLES + 1], phase[:LOCK_CYCLES + 1]

    # count between edges, half an output period away from the crossings
    after = np.array([osc[osc > edge][0] - edge for edge in refs])
    delay = float(np.median(after))
    offset = delay - PERIOD / 2 if delay >= PERIOD / 2 else delay + PERIOD / 2
    counts = measure.cycle_counts(refs + offset, osc)

    distance = [abs(wrap(value - lock_phase)) for value in phase]
    window = (data["time"] >= refs[1]) & (data["time"] <= refs[-1])
    current = np.trapezoid(data["idd"][window], data["time"][window]) / (refs[-1] - refs[1])
    return {
        "miscounts": int(np.sum(counts != top.RATIO)),
        "pull_ps": distance[0] - distance[-1],
        "start_deg": distance[0] / (PERIOD * 1e12) * 360,
        "power_mw": current * site["vdd"] * 1e3,
        "phase": phase,
    }


def plot(site, runs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    for label, result in runs.items():
        axes.plot(np.arange(result["phase"].size), result["phase"], marker=".", label=label)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("output phase against its mean over the last 10 cycles (ps)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    Path("doc").mkdir(exist_ok=True)
    figure.savefig("doc/lock_transient.png", dpi=80)


# MAIN

def main():
    site = top.corner()
    requested = top.requested_stand_ins()
    cells = top.netlist(site, requested)
    cpu, log = {}, []

    lock = lock_point(site, cells, cpu, log)
    settle_stop = FIRST_EDGE + (SETTLE_CYCLES + 1) / top.F_REF
    estimate = lock["rate"] * settle_stop
    on_transistors = estimate <= CPU_LIMIT_S
    log.append(f"a settling run on the whole netlist is estimated at {estimate / 60:.1f} CPU minutes")
    settle_cells, settle_lock = cells, lock
    if not on_transistors:
        settle_cells, settle_lock = fitted_oscillator(site, requested, lock, cpu, log)

    # each settling start is detuned against its phase error
    offset = DETUNING_STEPS * STEP_HZ / settle_lock["gain"]
    starts = {
        "settle_rise": {"cells": settle_cells, "lock": settle_lock, "vtune": settle_lock["vtune"] - offset,
                        "crossing": "rise", "degrees": START_DEG},
        "settle_fall": {"cells": settle_cells, "lock": settle_lock, "vtune": settle_lock["vtune"] + offset,
                        "crossing": "fall", "degrees": START_DEG},
        "lock": {"cells": cells, "lock": lock, "vtune": lock["vtune"], "crossing": "rise", "degrees": -LOCK_START_DEG},
    }
    pilots(site, starts, cpu)

    decks = []
    for name in ("settle_rise", "settle_fall"):
        start = starts[name]
        decks.append(top.write_deck(site, name, "Wanstep settling from a phase and frequency error", settle_cells,
                                    mode="track", bank=settle_lock["bank"], vtune=start["vtune"],
                                    ref_start=start["ref_start"], stop=start["ref_start"] + settle_stop - FIRST_EDGE,
                                    centre=settle_lock["centre"]))
    start = starts["lock"]
    decks.append(top.write_deck(site, "lock", "Wanstep started in lock", cells, mode="track", bank=lock["bank"],
                                vtune=lock["vtune"], ref_start=start["ref_start"],
                                stop=start["ref_start"] + (LOCK_CYCLES + 0.5) / top.F_REF,
                                probes=("tank", "ref", "vtune", "idd"), centre=lock["centre"]))
    cpu.update(top.run(decks))

    rise = settling(site, "settle_rise", starts["settle_rise"]["vtune"], settle_lock["vtune"])
    fall = settling(site, "settle_fall", starts["settle_fall"]["vtune"], settle_lock["vtune"])
    # an unsettled run gives no lock phase, and sclk then stands in for the lock point
    settled = rise["pp_ps"] <= UNSETTLED_PS
    proxy = (-(lock["delay"] - lock["ref_delay"]) * 1e12) % (PERIOD * 1e12)
    hold = locked(site, "lock", rise["lock_phase"] if settled else proxy)
    if not settled:
        log.append("settle_rise did not settle, so pull_ps is taken towards the sclk edge")

    figures = {
        "start_error_deg": measure.worst([rise["start_deg"], fall["start_deg"]], "min"),
        "settled_pp_ps": measure.worst([rise["pp_ps"], fall["pp_ps"]], "max"),
        "detuning_removed_pct": measure.worst([rise["removed_pct"], fall["removed_pct"]], "min"),
        "miscounts": hold["miscounts"],
        "pull_ps": hold["pull_ps"],
        "power_mw": hold["power_mw"],
        "cpu_minutes": sum(cpu.values()) / 60,
    }
    for line in log:
        print(line)
    for name, result in (("rise", rise), ("fall", fall)):
        print(f"settle_{name}_start_deg = {result['start_deg']:.1f}")
        print(f"settle_{name}_pp_ps = {result['pp_ps']:.3f}")
        print(f"settle_{name}_removed_pct = {result['removed_pct']:.1f}")
    print(f"lock_start_deg = {hold['start_deg']:.1f}")
    print(f"lock_bank = {lock['bank']}")
    print(f"lock_vtune_v = {lock['vtune']:.5f}")
    print(f"kvco_mhz_per_v = {lock['gain'] / 1e6:.1f}")
    for name in ("settle_rise", "settle_fall", "lock"):
        print(f"cpu_minutes_{name} = {cpu[name] / 60:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")

    kind = "transistors" if on_transistors else "the stand-in oscillator and dividers fitted at this corner"
    also = f", with stand-ins for {', '.join(requested)}" if requested else ""
    print(f"start_error_deg, settled_pp_ps and detuning_removed_pct come from the settling runs settle_rise and"
          f" settle_fall on {kind}{also}")
    print(f"miscounts, pull_ps and power_mw come from the run started in lock, on transistors{also}")
    if site["name"] == "tt":
        plot(site, {"near the rising crossing, detuned low": rise, "near the falling crossing, detuned high": fall})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (top.BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
