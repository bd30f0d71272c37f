import math

import numpy as np
from scipy.interpolate import CubicSpline


def wrap(angle):
    """Angle wrapped to [-pi, pi)."""
    return (np.asarray(angle) + math.pi) % (2 * math.pi) - math.pi


class PullCurve:
    """Phase advance of one pulse against the pulse centre's phase after the tank's rising zero crossing."""

    def __init__(self, phase_rad, pull_rad):
        phase = np.asarray(phase_rad, dtype=float)
        pull = np.asarray(pull_rad, dtype=float)
        if phase.size < 8 or phase.size != pull.size:
            raise ValueError("pull curve: at least 8 points of phase and pull are needed")
        order = np.argsort(phase % (2 * math.pi))
        phase = phase[order] % (2 * math.pi)
        pull = pull[order]
        self.spline = CubicSpline(np.append(phase, phase[0] + 2 * math.pi), np.append(pull, pull[0]),
                                  bc_type="periodic")
        self.start = phase[0]
        self.zeros = self._stable_zeros()

    @classmethod
    def sinusoid(cls, beta, mean_rad=0.0, rising_rad=0.0, points=64):
        """Ideal curve of period half a cycle, stable zeros at rising_rad and rising_rad + pi with slope -beta.

        pull = mean - a sin(2 (phase - c)) with 4 a^2 = beta^2 + 4 mean^2, so both stable zeros hold the mean.
        """
        amplitude = math.sqrt(beta ** 2 / 4 + mean_rad ** 2)
        centre = rising_rad - 0.5 * math.asin(mean_rad / amplitude)
        phase = np.arange(points) * 2 * math.pi / points
        return cls(phase, mean_rad - amplitude * np.sin(2 * (phase - centre)))

    def __call__(self, phase_rad):
        phase = (np.asarray(phase_rad) - self.start) % (2 * math.pi) + self.start
        return self.spline(phase)

    def slope(self, phase_rad):
        phase = (np.asarray(phase_rad) - self.start) % (2 * math.pi) + self.start
        return self.spline(phase, 1)

    def _stable_zeros(self):
        roots = self.spline.roots(extrapolate=False)
        roots = np.unique(np.round(roots % (2 * math.pi), 12))
        stable = [root for root in roots if self.slope(root) < 0]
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
        return float(-self.slope(self.lock_point(crossing)))

    def mean(self):
        """Mean advance of a pulse over one oscillator cycle, which the stable zeros already hold."""
        return float(self.spline.integrate(self.start, self.start + 2 * math.pi) / (2 * math.pi))

    def extremes(self):
        phase = np.linspace(0.0, 2 * math.pi, 2048, endpoint=False)
        pull = self(phase)
        return float(pull.max()), float(pull.min())

    def error(self, phase_rad):
        """Phase against the nearest stable lock point, wrapped to [-pi, pi)."""
        if not self.zeros:
            raise ValueError("pull curve: no stable lock point")
        errors = [float(wrap(phase_rad - zero)) for zero in self.zeros.values()]
        return min(errors, key=abs)
