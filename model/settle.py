import argparse
import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from model import fit, oscillator, params
from model.injection import PullCurve
from model.loop import Controls, Loop

RATIO = 24
START_ERROR_DEG = 60.0          # the loop bench's settling runs start at least 45 deg from lock
START_DETUNING_HZ = 100e3       # the starting detuning of the loop bench's runs near lock at tt
WINDOW = (50, 60)


def parameters_from(path, assumed):
    """Parameters from a parameter file, or fitted from a measurement file with the assumed figures filled in."""
    data = json.loads(Path(path).read_text())
    if "vco" not in data:
        return params.validate(data), []
    filled = []
    for item in assumed:
        key, value = item.split("=", 1)
        *parents, last = key.split(".")
        section = data
        for parent in parents:
            section = section.setdefault(parent, {})
        if last not in section:
            section[last] = float(value)
            filled.append(key)
    return fit.fit(data), filled


def with_beta(parameters, beta):
    """The recorded pull curve scaled about its mean until its rising lock point has the given beta."""
    phases = np.asarray(parameters.pull_phase_rad)
    pulls = np.asarray(parameters.pull_rad)
    mean = PullCurve(phases, pulls).mean()

    def scaled(gain):
        return PullCurve(phases, mean + gain * (pulls - mean))

    gain = brentq(lambda gain: scaled(gain).beta("rising") - beta, 0.1, 10.0, xtol=1e-9)
    return dataclasses.replace(parameters, pull_rad=(mean + gain * (pulls - mean)).tolist())


def with_step(parameters, bank, vtune, step_hz):
    """Both tracking steps scaled by one factor, so that their mean moves the oscillator by step_hz."""
    total = parameters.c1_f + parameters.c2_f
    mean_charge = step_hz / oscillator.gain(parameters, bank, vtune) * total
    scale = mean_charge / (0.5 * (parameters.qstep_up_c + parameters.qstep_dn_c))
    return dataclasses.replace(parameters, qstep_up_c=parameters.qstep_up_c * scale,
                               qstep_dn_c=parameters.qstep_dn_c * scale)


def lock_bank(parameters, target_hz):
    """The bank code whose vtune for the target lies nearest the preset voltage."""
    def distance(bank):
        try:
            return abs(oscillator.vtune_for(parameters, bank, target_hz) - parameters.vpre_v)
        except ValueError:
            return math.inf
    return min(range(32), key=distance)


def settle(parameters, fref_hz, crossing="rising", cycles=61, start_error_deg=START_ERROR_DEG,
           detuning_hz=START_DETUNING_HZ, bank=None, wait=0):
    """Tracking from a preset start near one lock point, with no logic: pulses and bypass on, and the stepper
    on after wait cycles."""
    target = RATIO * fref_hz
    bank = lock_bank(parameters, target) if bank is None else bank
    loop = Loop(parameters, fref_hz, reference_noise=False)
    loop.vtune = oscillator.vtune_for(parameters, bank, target + detuning_hz)
    loop.phase_rad = loop.pull.lock_point(crossing) + math.radians(start_error_deg)
    pulled = Controls(bank=bank, code=RATIO // 2, inj_en=True, trk=True)
    tracked = dataclasses.replace(pulled, trk_en=True)
    return bank, [loop.cycle(tracked if index >= wait else pulled) for index in range(cycles)]


def peak_to_peak_ps(seen, fref_hz, window=WINDOW):
    errors = np.array([item.phase_error_rad for item in seen[window[0]:window[1] + 1]])
    return float(np.ptp(errors) / (2 * math.pi * RATIO * fref_hz) * 1e12)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settle the model's tracking loop from a preset start.")
    parser.add_argument("file", type=Path, help="parameter file, or measurement file to fit")
    parser.add_argument("--fref", type=float, default=100e6)
    parser.add_argument("--beta", type=float, nargs="*", default=[])
    parser.add_argument("--step-khz", type=float, nargs="*", default=[])
    parser.add_argument("--skew-ps", type=float)
    parser.add_argument("--assume", nargs="*", default=[], metavar="SECTION.KEY=VALUE",
                        help="figures to fill in where the measurement file lacks them")
    parser.add_argument("--cycles", type=int, default=61)
    parser.add_argument("--wait", type=int, default=0, help="cycles before the stepper starts")
    parser.add_argument("--window", type=int, nargs=2, default=list(WINDOW), metavar=("FIRST", "LAST"))
    parser.add_argument("--quiet", action="store_true", help="print only the peak-to-peak figures")
    arguments = parser.parse_args(argv)
    if not 0 <= arguments.window[0] <= arguments.window[1] < arguments.cycles:
        parser.error(f"the window must lie within the {arguments.cycles} cycles run")

    parameters, filled = parameters_from(arguments.file, arguments.assume)
    for key in filled:
        print(f"assumed, not measured: {key}")
    if arguments.skew_ps is not None:
        parameters = dataclasses.replace(parameters, sampler_skew_s=arguments.skew_ps * 1e-12)
        print(f"sampler skew set to {arguments.skew_ps} ps")
    target = RATIO * arguments.fref
    bank = lock_bank(parameters, target)
    lock_vtune = oscillator.vtune_for(parameters, bank, target)
    recorded = PullCurve(parameters.pull_phase_rad, parameters.pull_rad)
    step = oscillator.gain(parameters, bank, lock_vtune) * 0.5 * (parameters.qstep_up_c + parameters.qstep_dn_c) \
        / (parameters.c1_f + parameters.c2_f)
    print(f"bank {bank}, lock vtune {lock_vtune:.5f} V, recorded beta {recorded.beta('rising'):.4f} rising "
          f"and {recorded.beta('falling'):.4f} falling, recorded step {step / 1e3:.2f} kHz")

    betas = arguments.beta or [recorded.beta("rising")]
    steps = arguments.step_khz or [step / 1e3]
    for beta in betas:
        for step_khz in steps:
            case = with_step(with_beta(parameters, beta), bank, lock_vtune, step_khz * 1e3)
            for crossing in ("rising", "falling"):
                _, seen = settle(case, arguments.fref, crossing, arguments.cycles, bank=bank, wait=arguments.wait)
                if not arguments.quiet:
                    print(f"cycle  phase error (ps)  detuning (kHz)  vtune (V)  phase  slope   "
                          f"[beta {beta}, step {step_khz} kHz, {crossing}]")
                    for index, item in enumerate(seen):
                        error_ps = item.phase_error_rad / (2 * math.pi * target) * 1e12
                        print(f"{index:5d}  {error_ps:16.3f}  {(item.freq_hz - target) / 1e3:14.2f}  "
                              f"{item.vtune:9.5f}  {int(item.phase):5d}  {int(item.slope):5d}")
                print(f"beta {beta:.3f}  step {step_khz:.1f} kHz  {crossing:7s}  "
                      f"settled_pp_ps {peak_to_peak_ps(seen, arguments.fref, arguments.window):.3f} over cycles "
                      f"{arguments.window[0]} to {arguments.window[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
