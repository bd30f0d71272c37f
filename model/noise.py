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
