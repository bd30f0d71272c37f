import math

import numpy as np

# A kick is read over the last READ_CYCLES oscillator cycles before the next kick, so that the amplitude has
# mostly recovered and its amplitude-to-phase share is counted with the kick that caused it.
READ_CYCLES = 1.2
READ_GAP_CYCLES = 0.1


class IsfError(ValueError):
    """Kick runs that cannot give an impulse sensitivity function."""


def zero_crossings(time, tank):
    """Rising and falling zero crossings of the differential tank voltage, linearly interpolated."""
    time, tank = np.asarray(time, dtype=float), np.asarray(tank, dtype=float)
    if time.shape != tank.shape or time.size < 3:
        raise IsfError("a tank waveform needs equal time and voltage arrays of three samples or more")
    found = {}
    for edge, sign in (("rise", 1.0), ("fall", -1.0)):
        value = sign * tank
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
        step = value[index + 1] - value[index]
        found[edge] = time[index] - value[index] * (time[index + 1] - time[index]) / step
    return found


def window_shift(zero, kicked, start, stop, f0):
    """Phase of the kicked run against the quiet run over a window, in rad (positive advances)."""
    offsets = []
    for edge in ("rise", "fall"):
        inside = zero[edge][(zero[edge] > start) & (zero[edge] < stop)]
        if inside.size and not kicked[edge].size:
            raise IsfError("the kicked run has no zero crossing")
        for crossing in inside:
            nearest = kicked[edge][np.argmin(np.abs(kicked[edge] - crossing))]
            if abs(nearest - crossing) > 0.25 / f0:
                raise IsfError(f"no kicked crossing within a quarter period of {crossing * 1e9:.4f} ns")
            offsets.append(nearest - crossing)
    if len(offsets) < 2:
        raise IsfError(f"{len(offsets)} crossings between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return -2 * math.pi * f0 * float(np.mean(offsets))


def kick_phase(kicked, when, f0):
    """Oscillation phase at a kick in rad, zero at the rising zero crossing of tank_p - tank_n."""
    before = kicked["rise"][kicked["rise"] < when]
    if not before.size:
        raise IsfError(f"no rising crossing before the kick at {when * 1e9:.4f} ns")
    return float(np.mod(2 * math.pi * f0 * (when - before[-1]), 2 * math.pi))


def kick_shifts(time, tank_zero, tank_kicked, kicks, charges, stop, f0):
    """Phase shift of each kick, its phase, and its charge, from a quiet run and a kicked run of one deck.

    Each shift is the change of the phase difference between the two runs across the kick, read before the
    next kick (or before stop for the last).
    """
    kicks = np.asarray(kicks, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if kicks.size != charges.size or kicks.size < 2 or np.any(np.diff(kicks) <= 0):
        raise IsfError("kick times must rise and match the charges")
    zero = zero_crossings(time, tank_zero)
    kicked = zero_crossings(time, tank_kicked)
    ends = np.append(kicks[1:], stop)
    before = window_shift(zero, kicked, kicks[0] - READ_CYCLES / f0, kicks[0] - READ_GAP_CYCLES / f0, f0)
    readings = [before] + [window_shift(zero, kicked, end - READ_CYCLES / f0, end - READ_GAP_CYCLES / f0, f0)
                           for end in ends]
    shifts = np.diff(readings)
    phases = np.array([kick_phase(kicked, when, f0) for when in kicks])
    return {"phase_rad": phases, "shift_rad": shifts, "charge_c": charges, "offset_rad": before}


def linearity(shifts, charges):
    """Slope of the shifts of the larger kicks against those of the smaller kicks at the same phases, over the
    charge ratio: 1 for a linear response."""
    shifts, charges = np.asarray(shifts, dtype=float), np.asarray(charges, dtype=float)
    small, large = charges.min(), charges.max()
    low, high = shifts[charges == small], shifts[charges == large]
    if large <= small or low.size != high.size or not low.size or not np.any(low):
        raise IsfError("linearity needs equal numbers of small and large kicks at the same phases")
    return float(np.dot(low, high) / np.dot(low, low)) / (large / small)


def periodic_average(phases, values):
    """Mean over one cycle of a periodic function sampled at phases, by the trapezoid rule."""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * math.pi)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    x, y = phases[order], values[order]
    x, y = np.append(x, x[0] + 2 * math.pi), np.append(y, y[0])
    return float(np.trapezoid(y, x) / (2 * math.pi))


def sensitivity(phases, shifts, charges):
    """rms and dc value over the cycle of the phase shift per unit charge, in rad/C.

    Gamma / q_max is this sensitivity, so its rms and dc values are Gamma_rms / q_max and Gamma_dc / q_max.
    """
    per_charge = np.asarray(shifts, dtype=float) / np.asarray(charges, dtype=float)
    rms = math.sqrt(periodic_average(phases, per_charge ** 2))
    dc = periodic_average(phases, per_charge)
    if not (math.isfinite(rms) and rms > 0):
        raise IsfError(f"the kicks gave an rms sensitivity of {rms}")
    return rms, dc
