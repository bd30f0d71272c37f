import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import oscillator, params
from model.injection import PullCurve, wrap
from model.loop import Controls, Loop
from model.settle import lock_bank

RATIO = 24
CROSSINGS = ("rising", "falling")
APPROACH_CYCLES = 2000           # longest approach the model runs before it gives up on a limit cycle
AVERAGE_CYCLES = 256             # averaged after the limit cycle, so a partial swing moves the mean by under 0.1 step


class RestError(RuntimeError):
    """The model's tracking loop did not reach a limit cycle within the cycles allowed."""


@dataclass
class Rest:
    crossing: str
    bank: int
    vtune_v: float               # mean over the limit cycle
    detuning_hz: float           # free-running frequency against 24 x fref, mean over the limit cycle
    phase_rad: float             # phase before the pulse against the crossing's lock point, mean over the limit cycle
    step_hz: float               # mean tracking step at the rest vtune
    swing_hz: float              # peak-to-peak free-running frequency over the limit cycle


def turn_cycles(vtunes):
    """Indices of the cycles at which vtune changes its direction of travel."""
    moves = np.sign(np.diff(np.asarray(vtunes, dtype=float)))
    indices = np.flatnonzero(moves)
    changed = indices[1:][moves[indices[1:]] != moves[indices[:-1]]]
    return (changed + 1).tolist()


def tracking(bank):
    return Controls(bank=bank, code=RATIO // 2, inj_en=True, trk=True, trk_en=True)


def held(bank):
    return Controls(bank=bank, code=RATIO // 2, inj_en=True, trk=True)


def start_loop(parameters, fref_hz, crossing, bank, detuning_hz, error_rad=0.0):
    """A noiseless loop with vtune on the given detuning and the phase error_rad from the crossing's lock point."""
    if crossing not in CROSSINGS:
        raise ValueError(f"crossing {crossing!r} is neither rising nor falling")
    loop = Loop(parameters, fref_hz, reference_noise=False)
    loop.vtune = oscillator.vtune_for(parameters, bank, RATIO * fref_hz + detuning_hz)
    loop.phase_rad = loop.pull.lock_point(crossing) + error_rad
    return loop


def rest_point(parameters, fref_hz, crossing, bank=None):
    """Rest point of the tracking loop at one lock point (rising or falling crossing), found by running the model.

    The bank is the code whose lock vtune lies nearest the preset voltage unless one is given. The loop starts on
    the crossing's lock point with vtune on exactly 24 x fref and tracks until vtune has
    turned twice, then runs AVERAGE_CYCLES more cycles over which the limit cycle is averaged. The sampler's skew,
    its offset and the difference between the two lock points all move the rest away from 24 x fref (about
    beta x fref x f0 x skew for the skew alone). Returns a Rest. Raises RestError where no limit cycle is reached
    within APPROACH_CYCLES.
    """
    target = RATIO * fref_hz
    bank = lock_bank(parameters, target) if bank is None else bank
    loop = start_loop(parameters, fref_hz, crossing, bank, 0.0)
    lock = loop.pull.lock_point(crossing)

    seen = []
    vtunes = [loop.vtune]
    while len(turn_cycles(vtunes)) < 2:
        if len(seen) >= APPROACH_CYCLES:
            raise RestError(f"{crossing}: no limit cycle within {APPROACH_CYCLES} cycles")
        seen.append(loop.cycle(tracking(bank)))
        vtunes.append(seen[-1].vtune)

    phases, frequencies, levels = [], [], []
    for _ in range(AVERAGE_CYCLES):
        phases.append(float(wrap(loop.phase_rad - lock)))
        item = loop.cycle(tracking(bank))
        frequencies.append(item.freq_hz)
        levels.append(item.vtune)
    vtune = float(np.mean(levels))
    gain = float(oscillator.gain(parameters, bank, vtune))
    step = gain * 0.5 * (parameters.qstep_up_c + parameters.qstep_dn_c) / (parameters.c1_f + parameters.c2_f)
    return Rest(crossing=crossing, bank=bank, vtune_v=vtune, detuning_hz=float(np.mean(frequencies)) - target,
                phase_rad=float(np.mean(phases)), step_hz=step, swing_hz=float(np.ptp(frequencies)))


def rest_points(parameters, fref_hz):
    """Rest points at both lock points, as {"rising": Rest, "falling": Rest}."""
    return {crossing: rest_point(parameters, fref_hz, crossing) for crossing in CROSSINGS}


def cycles_to_limit(parameters, fref, crossing, offset_hz, hold_cycles=0, error_rad=0.0):
    """Reference cycles from a start offset_hz of free-running frequency away from the rest point (for example
    +300e3 or -300e3) until the tracking loop reaches its limit cycle, the cycle of vtune's second turn.

    The run starts on the rest bank with its phase error_rad from the crossing's lock point, holds the stepper for
    hold_cycles and then tracks. The count includes the held cycles. Raises RestError where vtune has not turned
    twice within APPROACH_CYCLES.
    """
    rest = rest_point(parameters, fref, crossing)
    loop = start_loop(parameters, fref, crossing, rest.bank, rest.detuning_hz + offset_hz, error_rad)
    vtunes = [loop.vtune]
    for index in range(APPROACH_CYCLES):
        control = held(rest.bank) if index < hold_cycles else tracking(rest.bank)
        vtunes.append(loop.cycle(control).vtune)
        found = turn_cycles(vtunes[hold_cycles:])
        if len(found) >= 2:
            return hold_cycles + found[1]
    raise RestError(f"{crossing}, {offset_hz / 1e3:+.0f} kHz: vtune did not turn twice in {APPROACH_CYCLES} cycles")


def static_detuning_hz(parameters, fref_hz, crossing, f0_hz=None):
    """The skew's share of the rest detuning in closed form, beta x fref x f0 x skew, for comparison only."""
    f0_hz = RATIO * fref_hz if f0_hz is None else f0_hz
    beta = PullCurve(parameters.pull_phase_rad, parameters.pull_rad).beta(crossing)
    return -beta * fref_hz * f0_hz * parameters.sampler_skew_s


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rest point of the model's tracking loop at both lock points.")
    parser.add_argument("file", type=Path, help="parameter file")
    parser.add_argument("--fref", type=float, default=100e6)
    parser.add_argument("--offset-khz", type=float, nargs="*", default=[300.0, -300.0])
    arguments = parser.parse_args(argv)
    parameters = params.load(arguments.file)
    for crossing in CROSSINGS:
        rest = rest_point(parameters, arguments.fref, crossing)
        print(f"{crossing}: bank {rest.bank}, vtune {rest.vtune_v:.5f} V, detuning {rest.detuning_hz / 1e3:.1f} kHz "
              f"(skew alone {static_detuning_hz(parameters, arguments.fref, crossing) / 1e3:.1f}), phase "
              f"{math.degrees(rest.phase_rad):.2f} deg, step {rest.step_hz / 1e3:.2f} kHz, swing "
              f"{rest.swing_hz / 1e3:.1f} kHz")
        for offset in arguments.offset_khz:
            cycles = cycles_to_limit(parameters, arguments.fref, crossing, offset * 1e3)
            print(f"  from {offset:+.0f} kHz: {cycles} cycles to the limit cycle")
    return 0


if __name__ == "__main__":
    sys.exit(main())
