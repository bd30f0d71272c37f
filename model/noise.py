import math

import numpy as np
from scipy.integrate import quad

# Reference phase noise as the specification states it: -135 dBc/Hz at 10 kHz and a -150 dBc/Hz floor. The
# specification gives no slope, so the close-in part falls at 20 dB a decade (a random walk of phase).
CLOSE_IN_DBC_HZ = -135.0
CLOSE_IN_OFFSET_HZ = 10e3
FLOOR_DBC_HZ = -150.0

# The random walk leaks with a 1 kHz corner, below the 10 kHz band edge, so that long runs stay bounded.
LEAK_CORNER_HZ = 1e3


def profile(offset_hz):
    """Single-sideband phase noise L(f) in 1/Hz."""
    close_in = 10 ** (CLOSE_IN_DBC_HZ / 10) * (CLOSE_IN_OFFSET_HZ / np.asarray(offset_hz)) ** 2
    return close_in + 10 ** (FLOOR_DBC_HZ / 10)


def phase_rms(low_hz=10e3, high_hz=50e6):
    """rms phase in rad over the band, from S_phi = 2 L(f)."""
    variance, _ = quad(lambda offset: 2 * profile(offset), low_hz, high_hz, limit=200, points=[1e5, 1e6])
    return math.sqrt(variance)


def jitter_rms(fref_hz, low_hz=10e3, high_hz=50e6):
    """rms edge-time jitter of the reference over the band, in s."""
    return phase_rms(low_hz, high_hz) / (2 * math.pi * fref_hz)


class ReferenceNoise:
    """Edge-time offsets of successive reference edges, drawn with a fixed seed."""

    def __init__(self, fref_hz, seed=1):
        self.fref_hz = fref_hz
        self.rng = np.random.default_rng(seed)
        self.white_rms = math.sqrt(10 ** (FLOOR_DBC_HZ / 10) * fref_hz)
        close_in = 10 ** (CLOSE_IN_DBC_HZ / 10) * CLOSE_IN_OFFSET_HZ ** 2
        self.walk_rms = math.sqrt(close_in * (2 * math.pi) ** 2 / fref_hz)
        self.leak = math.exp(-2 * math.pi * LEAK_CORNER_HZ / fref_hz)
        self.walk = 0.0

    def next(self):
        """Offset of the next edge in s."""
        white, step = self.rng.standard_normal(2)
        self.walk = self.leak * self.walk + self.walk_rms * step
        return (self.walk + self.white_rms * white) / (2 * math.pi * self.fref_hz)

    def sequence(self, count):
        return np.array([self.next() for _ in range(count)])


if __name__ == "__main__":
    for fref in (98e6, 100e6, 102e6):
        print(f"reference {fref / 1e6:.0f} MHz: {jitter_rms(fref) * 1e12:.3f} ps rms over 10 kHz to 50 MHz, "
              f"{phase_rms() * 1e3:.4f} mrad")


# DEVICE NOISE FROM NGSPICE

BOLTZMANN = 1.380649e-23


class NoiseFileError(ValueError):
    """A .noise output that is missing, empty or garbled."""


def read_spectrum(path):
    """Frequency and noise density (V/sqrt(Hz)) from a two-column wrdata file of onoise_spectrum."""
    try:
        lines = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise NoiseFileError(f"{path}: {error}") from None
    if not lines:
        raise NoiseFileError(f"{path}: empty")
    try:
        data = np.array(lines, dtype=float)
    except ValueError:
        raise NoiseFileError(f"{path}: garbled") from None
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 2:
        raise NoiseFileError(f"{path}: {data.shape} values, two columns of two rows or more expected")
    frequency, density = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0) or not np.all(np.isfinite(data)):
        raise NoiseFileError(f"{path}: frequencies not rising or densities not positive")
    return frequency, density


def read_raw(path):
    """Every vector of the spectral plot of an ascii ngspice raw file written after .noise, by name."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise NoiseFileError(f"{path}: {error}") from None
    header = {}
    for line in lines:
        if line == "Variables:":
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        start = lines.index("Variables:")
        names = [lines[start + 1 + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:", start)
    except (KeyError, ValueError, IndexError):
        raise NoiseFileError(f"{path}: no ngspice raw header") from None
    if header.get("Plotname") != "Noise Spectral Density Curves" or names[0] != "frequency":
        raise NoiseFileError(f"{path}: the first plot is {header.get('Plotname')!r}, not the noise spectra")
    words = " ".join(lines[values_at + 1:]).split()
    if len(words) < points * (count + 1):
        raise NoiseFileError(f"{path}: {len(words)} values for {points} points of {count} vectors")
    try:
        table = np.array(words[:points * (count + 1)], dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise NoiseFileError(f"{path}: garbled values") from None
    if np.any(np.diff(table[:, 0]) <= 0):
        raise NoiseFileError(f"{path}: frequencies not rising")
    return dict(zip(names, table.T))


def group_noise(vectors):
    """Noise power density (V^2/Hz) of each instance at the top of the deck, in total and its flicker part.

    ngspice names a device's contribution onoise.m.PATH or onoise_r.PATH, and its parts PATH.1overf, PATH.id
    and so on (PATH_1overf and PATH_thermal for resistors). Only whole devices are summed.
    """
    if "onoise_spectrum" not in vectors:
        raise NoiseFileError("no onoise_spectrum among the noise vectors")
    names = [name for name in vectors if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    known = set(names)
    devices = [name for name in names
               if not any(name[cut] in "._" and name[:cut] in known for cut in range(len(name)))]
    total, flicker = {}, {}
    for name in devices:
        words = name.split(".")
        group = words[2] if name.startswith("onoise.") and len(words) > 2 else words[1] if len(words) > 1 else ""
        group = group if group.startswith("x") else "bench"
        total[group] = total.get(group, 0) + vectors[name] ** 2
        for part in (name + ".1overf", name + "_1overf"):
            if part in known:
                flicker[group] = flicker.get(group, 0) + vectors[part] ** 2
    if not total:
        raise NoiseFileError("no device contributions among the noise vectors")
    return total, flicker


def density_at(frequency, power, offsets):
    """A noise power density interpolated on log axes at offsets."""
    power = np.maximum(np.asarray(power, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(power)))


# PHASE NOISE OF THE PARTS

def hajimiri(offset_hz, gamma_rms_per_c, gamma_dc_per_c, white_a2_hz, flicker_a2_hz=0.0):
    """Free-running single-sideband phase noise L(f) in 1/Hz from a noise current into the tank.

        L(f) = [ (Gamma_rms/q_max)^2 * S_white + (Gamma_dc/q_max)^2 * S_flicker(f) ] / (2 (2 pi f)^2)

    S_white is the current's density near the carrier and its harmonics, S_flicker its low-frequency part at f,
    both one-sided in A^2/Hz. Gamma/q_max is the phase shift per unit charge in rad/C.
    """
    omega = 2 * math.pi * np.asarray(offset_hz, dtype=float)
    return (gamma_rms_per_c ** 2 * white_a2_hz + gamma_dc_per_c ** 2 * flicker_a2_hz) / (2 * omega ** 2)


def injection_corner(beta, fref_hz):
    """Injection bandwidth in Hz: each pulse removes the share beta of the phase error, fref times a second."""
    return beta * fref_hz / (2 * math.pi)


def high_pass(offset_hz, corner_hz):
    """Power transfer of the oscillator's own phase noise to the locked output."""
    offset = np.asarray(offset_hz, dtype=float)
    return offset ** 2 / (offset ** 2 + corner_hz ** 2)


def low_pass(offset_hz, corner_hz):
    """Power transfer of the injected edges' phase noise to the locked output."""
    return 1 - high_pass(offset_hz, corner_hz)


def vtune_phase(offset_hz, gain_hz_per_v, vtune_v2_hz):
    """Free-running phase noise density S_phi (rad^2/Hz) from noise on vtune through the oscillator gain."""
    return gain_hz_per_v ** 2 * np.asarray(vtune_v2_hz, dtype=float) / np.asarray(offset_hz, dtype=float) ** 2


def ramp_timing(offset_hz, current_a, capacitance_f, swing_v, white_a2_hz, slow_a2_hz, fref_hz, temperature_k):
    """One-sided density (s^2/Hz) of a ramp edge's time, sampled once a reference cycle.

    The ramp of capacitance C falls swing_v in T = C swing / I. White current noise over T and the reset's kT/C
    give every edge an independent error of variance S_white T / (2 I^2) + k T_K C / I^2, spread evenly up to
    fref/2. Noise much slower than T (flicker, and the bias's own filtered noise) moves the edge by T / I times
    the current's error at that frequency.
    """
    duration = capacitance_f * swing_v / current_a
    reset = BOLTZMANN * temperature_k * capacitance_f / current_a ** 2
    variance = white_a2_hz * duration / (2 * current_a ** 2) + reset
    slow = np.zeros(np.shape(offset_hz)) + np.asarray(slow_a2_hz, dtype=float)
    return 2 * variance / fref_hz + (duration / current_a) ** 2 * slow


def band_rms(offset_hz, s_phi, band=(10e3, 50e6)):
    """rms phase in rad of a one-sided phase noise density over the band."""
    offset = np.asarray(offset_hz, dtype=float)
    inside = (offset >= band[0]) & (offset <= band[1])
    if np.count_nonzero(inside) < 2 or offset[inside][0] > band[0] * 1.001 or offset[inside][-1] < band[1] * 0.999:
        raise ValueError("the offsets do not span the band")
    return math.sqrt(np.trapezoid(np.asarray(s_phi, dtype=float)[inside], offset[inside]))


def offsets(band=(10e3, 50e6), points=400):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)
