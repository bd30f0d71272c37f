import math

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq


def wrap(angle):
    """Angle wrapped to [-pi, pi)."""
    return (np.asarray(angle) + math.pi) % (2 * math.pi) - math.pi


class PullCurve:
    """Phase advance of one pulse against the pulse centre's phase after the tank's rising zero crossing.

    The law is a periodic cubic spline through the measured points. The measured curves carry a fourth
    harmonic that flattens them near their zeros, and a low-order Fourier fit that drops it reads beta about
    25 % high.
    """

    def __init__(self, phase_rad, pull_rad):
        phase = np.mod(np.asarray(phase_rad, dtype=float), 2 * math.pi)
        pull = np.asarray(pull_rad, dtype=float)
        if phase.size < 8 or phase.size != pull.size:
            raise ValueError("pull curve: at least 8 points of phase and pull are needed")
        order = np.argsort(phase)
        phase, pull = phase[order], pull[order]
        if np.any(np.diff(phase) < 1e-9):
            raise ValueError("pull curve: two points at one phase")
        self.start = phase[0]
        self.spline = CubicSpline(np.append(phase, phase[0] + 2 * math.pi), np.append(pull, pull[0]),
                                  bc_type="periodic")
        self.zeros = self._stable_zeros()

    @classmethod
    def sinusoid(cls, beta, mean_rad=0.0, rising_rad=0.0, points=256):
        """Ideal curve of period half a cycle, stable zeros at rising_rad and rising_rad + pi with slope -beta.

        pull = mean - a sin(2 (phase - c)) with 4 a^2 = beta^2 + 4 mean^2, so both stable zeros hold the mean.
        """
        amplitude = math.sqrt(beta ** 2 / 4 + mean_rad ** 2)
        centre = rising_rad - 0.5 * math.asin(mean_rad / amplitude)
        phase = np.arange(points) * 2 * math.pi / points
        return cls(phase, mean_rad - amplitude * np.sin(2 * (phase - centre)))

    def _unwrapped(self, phase_rad):
        return (np.asarray(phase_rad, dtype=float) - self.start) % (2 * math.pi) + self.start

    def __call__(self, phase_rad):
        value = self.spline(self._unwrapped(phase_rad))
        return value if np.ndim(phase_rad) else float(value)

    def slope(self, phase_rad):
        value = self.spline(self._unwrapped(phase_rad), 1)
        return value if np.ndim(phase_rad) else float(value)

    def _stable_zeros(self):
        grid = np.linspace(0.0, 2 * math.pi, 4097)
        values = self(grid)
        stable = []
        for index in np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0)):
            root = brentq(self, grid[index], grid[index + 1], xtol=1e-14)
            stable.append(root % (2 * math.pi))
        rising = [root for root in stable if math.cos(root) > 0]
        falling = [root for root in stable if math.cos(root) <= 0]
        zeros = {}
        if rising:
            zeros["rising"] = float(min(rising, key=lambda root: abs(wrap(root))))
        if falling:
            zeros["falling"] = float(min(falling, key=lambda root: abs(wrap(root - math.pi))))
        return zeros

    def lock_point(self, crossing):
        if crossing not in self.zeros:
            raise ValueError(f"pull curve: no stable {crossing} lock point")
        return self.zeros[crossing]

    def beta(self, crossing):
        """Fraction of a phase error that one pulse removes near the lock point."""
        return -self.slope(self.lock_point(crossing))

    def mean(self):
        """Mean advance of a pulse over one oscillator cycle, which the stable zeros already hold."""
        return float(self.spline.integrate(self.start, self.start + 2 * math.pi) / (2 * math.pi))

    def extremes(self):
        pull = self(np.linspace(0.0, 2 * math.pi, 4096, endpoint=False))
        return float(pull.max()), float(pull.min())

    def error(self, phase_rad):
        """Phase against the nearest stable lock point, wrapped to [-pi, pi)."""
        if not self.zeros:
            raise ValueError("pull curve: no stable lock point")
        errors = [float(wrap(phase_rad - zero)) for zero in self.zeros.values()]
        return min(errors, key=abs)
