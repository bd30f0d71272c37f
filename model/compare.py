import math
from dataclasses import dataclass

import numpy as np

LIMIT_PCT = 20.0                 # the specification's agreement of model and transistors on a phase step
WINDOW = 10                      # cycles after the step
FLOOR_SHARE = 0.1                # the decay is fitted while the error stays above this share of the step
LEAST_POINTS = 3


class CompareError(ValueError):
    """A trajectory that is missing, garbled or too short to compare."""


@dataclass
class Agreement:
    phase_pct: float             # largest phase difference, in percent of the step
    vtune_pct: float             # largest vtune difference, in percent of the larger span
    decay_first: float           # per-cycle decay rate of the first trajectory's phase error
    decay_second: float
    decay_pct: float             # their difference, in percent of the larger

    def worst_pct(self):
        return max(self.phase_pct, self.vtune_pct, self.decay_pct)

    def within(self, limit_pct=LIMIT_PCT):
        return self.worst_pct() <= limit_pct


def _series(name, values, first, length):
    if values is None:
        raise CompareError(f"{name}: missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise CompareError(f"{name}: not a series of numbers ({error})") from None
    if array.ndim != 1:
        raise CompareError(f"{name}: expected one value a cycle, got shape {array.shape}")
    if array.size < length:
        raise CompareError(f"{name}: {array.size} values where {length} are needed")
    window = array[first:length]
    if not np.all(np.isfinite(window)):
        raise CompareError(f"{name}: a value in the window is not finite")
    return window


def decay_rate(phase_ps, step_ps):
    """Per-cycle decay rate of the phase error after a reference step, from a log-linear fit.

    phase_ps starts at the step's edge. The error against the stepped reference starts at -step_ps, and the fit
    runs from there while the error keeps its sign and stays above FLOOR_SHARE of the step. A rate r means the
    error falls by a factor exp(-r) a cycle (r = -ln(1 - beta) for injection alone).
    """
    error = np.asarray(phase_ps, dtype=float) - phase_ps[0] - step_ps
    sign = math.copysign(1.0, -step_ps)
    count = 0
    for value in error:
        if value * sign < FLOOR_SHARE * abs(step_ps):
            break
        count += 1
    if count < LEAST_POINTS:
        raise CompareError(f"the phase error leaves its sign or falls under {FLOOR_SHARE:.0%} of the step within "
                           f"{count} cycles, too few for a decay rate")
    slope = np.polyfit(np.arange(count), np.log(np.abs(error[:count])), 1)[0]
    return float(-slope)


def compare(first_phase_ps, first_vtune_v, second_phase_ps, second_vtune_v, step_ps, step_index):
    """Agreement of two responses to the same reference phase step over the WINDOW cycles after it.

    Each response holds the output phase in ps at every reference edge (as measure.phase_error_ps or
    model.step.step_response give it, positive early) and vtune at every edge or as a mean over every cycle
    from one edge to the next. step_index is the first edge at which the reference has stepped and step_ps the
    reference's advance. The phase is read at the WINDOW edges after step_index and vtune at the WINDOW edges or
    cycles from step_index on, each against its own value at step_index, so a constant offset between the two
    runs drops out. A 12-cycle run with the step at edge 2 is just long enough. Returns an Agreement. Raises CompareError for a step of zero, a missing, short or non-finite series,
    a vtune that does not move, or an error that does not decay over enough cycles to fit.
    """
    if not isinstance(step_index, (int, np.integer)) or step_index < 0:
        raise CompareError(f"step index {step_index!r} is not an edge")
    if not math.isfinite(step_ps) or step_ps == 0.0:
        raise CompareError(f"step of {step_ps} ps")
    phases = [_series(name, values, step_index, step_index + WINDOW + 1) for name, values in
              (("first phase", first_phase_ps), ("second phase", second_phase_ps))]
    vtunes = [_series(name, values, step_index, step_index + WINDOW) for name, values in
              (("first vtune", first_vtune_v), ("second vtune", second_vtune_v))]

    # PHASE
    moved = [phase - phase[0] for phase in phases]
    phase_pct = float(np.max(np.abs(moved[0] - moved[1]))) / abs(step_ps) * 100

    # VTUNE
    span = max(float(np.ptp(vtune)) for vtune in vtunes)
    if span <= 0.0:
        raise CompareError("vtune does not move over the window, so its trajectory cannot be compared")
    shifted = [vtune - vtune[0] for vtune in vtunes]
    vtune_pct = float(np.max(np.abs(shifted[0] - shifted[1]))) / span * 100

    # DECAY
    rates = [decay_rate(phase, step_ps) for phase in phases]
    larger = max(abs(rate) for rate in rates)
    if larger == 0.0:
        raise CompareError("neither phase error decays")
    decay_pct = abs(rates[0] - rates[1]) / larger * 100
    return Agreement(phase_pct=phase_pct, vtune_pct=vtune_pct, decay_first=rates[0], decay_second=rates[1],
                     decay_pct=decay_pct)


def compare_responses(first, second, use_means=True):
    """compare() on two model.step Responses, with vtune's cycle means where use_means is set."""
    if first.step_ps != second.step_ps or first.step_cycle != second.step_cycle:
        raise CompareError("the responses have different steps")
    pick = (lambda response: response.vtune_mean_v) if use_means else (lambda response: response.vtune_v)
    return compare(first.phase_ps, pick(first), second.phase_ps, pick(second), first.step_ps, first.step_cycle)
