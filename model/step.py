import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import params
from model.rest import CROSSINGS, RATIO, held, rest_point, start_loop, tracking


@dataclass
class Start:
    bank: int
    vtune_v: float
    phase_rad: float             # before the first pulse, against the crossing's lock point
    crossing: str
    tracking: bool = True        # stepper on from the first cycle, otherwise held


@dataclass
class Response:
    phase_ps: np.ndarray         # at every reference edge, positive early, as measure.phase_error_ps reads a run
    vtune_v: np.ndarray          # at every reference edge
    vtune_mean_v: np.ndarray     # over every reference cycle, edge k to edge k + 1
    step_ps: float
    step_cycle: int


class ReferenceStep:
    """Offsets of the reference edges from their ideal times, in the form Loop takes its reference noise.

    Loop asks for the offset of edge 1 first, as edge 0 is placed when it is built.
    """

    def __init__(self, step_s, step_cycle):
        self.step_s = step_s
        self.step_cycle = step_cycle
        self.edge = 0

    def next(self):
        self.edge += 1
        return -self.step_s if self.edge >= self.step_cycle else 0.0


def start_at_rest(parameters, fref_hz, crossing, tracking=True):
    """A Start on the model's own rest point of one lock point (see model.rest.rest_point)."""
    rest = rest_point(parameters, fref_hz, crossing)
    return Start(bank=rest.bank, vtune_v=rest.vtune_v, phase_rad=rest.phase_rad, crossing=crossing,
                 tracking=tracking)


def step_response(parameters, fref_hz, start, step_ps, step_cycle, cycles):
    """The fitted model run from start with a reference phase step, read at every reference edge.

    The run starts with the pulses on and the filter's resistor bypassed, the stepper tracking or held as start
    says. From edge step_cycle on every reference edge comes step_ps earlier (a positive step advances the
    reference, so the output's phase rises towards +step_ps as it follows). The phase is the output's against a
    grid of 24 x fref anchored on edge 0, read before each edge's pulse, in ps and positive where the output is
    early, as measure.phase_error_ps gives it for a transistor run. Returns a Response with cycles + 1 edges and
    cycles cycle means of vtune.
    """
    if start.crossing not in CROSSINGS:
        raise ValueError(f"crossing {start.crossing!r} is neither rising nor falling")
    if not 1 <= step_cycle <= cycles:
        raise ValueError(f"step at edge {step_cycle} outside the run's edges 1 to {cycles}")
    f_out = RATIO * fref_hz
    loop = start_loop(parameters, fref_hz, start.crossing, start.bank, 0.0, start.phase_rad)
    loop.vtune = start.vtune_v
    loop.noise = ReferenceStep(step_ps * 1e-12, step_cycle)
    control = tracking(start.bank) if start.tracking else held(start.bank)

    # RUN
    turns, times, vtunes, means = [loop.turns], [loop.time], [loop.vtune], []
    for _ in range(cycles):
        before = loop.vtune
        after = loop.cycle(control).vtune
        # vtune moves only at the falling reference edge while the resistor is bypassed
        means.append(0.5 * (before + after))
        turns.append(loop.turns)
        times.append(loop.time)
        vtunes.append(after)

    # PHASE AGAINST THE REFERENCE GRID
    turns, times = np.array(turns), np.array(times)
    cycles_ahead = turns[0] % 1.0 + (turns - turns[0]) - f_out * (times - times[0])
    return Response(phase_ps=cycles_ahead / f_out * 1e12, vtune_v=np.array(vtunes), vtune_mean_v=np.array(means),
                    step_ps=float(step_ps), step_cycle=int(step_cycle))


def degrees_to_ps(degrees, fref_hz):
    """A phase of the output cycle in ps."""
    return degrees / 360.0 / (RATIO * fref_hz) * 1e12


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reference phase step of the model started at its rest point.")
    parser.add_argument("file", type=Path, help="parameter file")
    parser.add_argument("--fref", type=float, default=100e6)
    parser.add_argument("--step-deg", type=float, default=30.0, help="of the output cycle")
    parser.add_argument("--step-cycle", type=int, default=2)
    parser.add_argument("--cycles", type=int, default=12)
    parser.add_argument("--held", action="store_true", help="hold the stepper")
    arguments = parser.parse_args(argv)
    parameters = params.load(arguments.file)
    step = degrees_to_ps(arguments.step_deg, arguments.fref)
    for crossing in CROSSINGS:
        start = start_at_rest(parameters, arguments.fref, crossing, tracking=not arguments.held)
        response = step_response(parameters, arguments.fref, start, step, arguments.step_cycle, arguments.cycles)
        print(f"{crossing}: bank {start.bank}, vtune {start.vtune_v:.5f} V, start "
              f"{math.degrees(start.phase_rad):.2f} deg, step {step:.2f} ps at edge {arguments.step_cycle}")
        print("edge  phase (ps)  vtune (V)")
        for edge, (phase, vtune) in enumerate(zip(response.phase_ps, response.vtune_v)):
            print(f"{edge:4d}  {phase:10.3f}  {vtune:9.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
