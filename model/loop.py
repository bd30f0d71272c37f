import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from model import oscillator
from model.injection import PullCurve
from model.noise import ReferenceNoise

GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(6)
COMPLIANCE_V = 0.4               # the pump's sources leave saturation this close to either rail


@dataclass
class Controls:
    bank: int
    code: int
    div_run: bool = False
    preset: bool = False
    pfd_en: bool = False
    inj_en: bool = False
    trk: bool = False
    trk_en: bool = False


@dataclass
class Observation:
    div_edges: list = field(default_factory=list)
    wide: bool = False
    late: bool = False
    phase: bool = False
    slope: bool = False
    freq_hz: float = 0.0
    vtune: float = 0.0
    phase_error_rad: float = 0.0


class Loop:
    """The analog loop advanced one reference cycle at a time.

    Time runs from the first reference edge, and the pulse centre is placed on the reference edge. The delay
    from the ref pin to the pulse and the samplers' load on the tank are not in the measurement file, so they
    are left out.
    """

    def __init__(self, parameters, fref_hz, seed=1, reference_noise=True):
        self.parameters = parameters
        self.fref_hz = float(fref_hz)
        self.period = 1.0 / self.fref_hz
        self.pull = PullCurve(parameters.pull_phase_rad, parameters.pull_rad)
        self.rising_lock = self.pull.lock_point("rising")
        self.noise = ReferenceNoise(self.fref_hz, seed) if reference_noise else None

        # STATE
        self.edge_index = 0
        self.edge_offset = self._offset()
        self.turns = 0.0                 # oscillator phase at the current reference edge, in cycles
        self.c1_v = parameters.vpre_v
        self.c2_v = parameters.vpre_v    # vtune
        self.pfd_state = 0               # +1 up, -1 down
        self.pfd_start = 0.0
        self.last_width = None
        self.last_up = False             # the last completed PFD pulse was an up pulse
        self.wide = False
        self.late = False
        self.phase = False
        self.slope = False
        self.next_count = None           # oscillator cycle count of the next divider edge
        self.pending_edges = []

    # STATE ACCESS
    @property
    def time(self):
        return self.edge_index * self.period + self.edge_offset

    @property
    def vtune(self):
        return self.c2_v

    @vtune.setter
    def vtune(self, value):
        self.c1_v = self.c2_v = float(value)

    @property
    def phase_rad(self):
        return 2 * math.pi * (self.turns % 1.0)

    @phase_rad.setter
    def phase_rad(self, value):
        self.turns = math.floor(self.turns) + (value % (2 * math.pi)) / (2 * math.pi)

    def _offset(self):
        return self.noise.next() if self.noise else 0.0

    # FILTER
    def _filter(self, c1_v, c2_v, current, span, bypass):
        """Capacitor voltages after span at a constant pump current, exact for R in series with C1 and C2 across."""
        p = self.parameters
        total = p.c1_f + p.c2_f
        mean = (p.c1_f * c1_v + p.c2_f * c2_v + current * span) / total
        if bypass or p.r_ohm == 0.0:
            return mean, mean
        tau = p.r_ohm * p.c1_f * p.c2_f / total
        settled = current * p.r_ohm * p.c1_f / total
        difference = settled + (c2_v - c1_v - settled) * math.exp(-span / tau)
        return mean - p.c2_f * difference / total, mean + p.c1_f * difference / total

    def _advance(self, bank, current, span, bypass):
        """Oscillator cycles over span, integrated on the filter's own trajectory."""
        if span <= 0.0:
            return 0.0
        p = self.parameters
        bounds = [0.0, span]
        if not bypass and p.r_ohm > 0.0:
            tau = p.r_ohm * p.c1_f * p.c2_f / (p.c1_f + p.c2_f)
            bounds = [0.0] + [k * tau for k in (1, 3, 8) if k * tau < span] + [span]
        cycles = 0.0
        for start, stop in zip(bounds, bounds[1:]):
            times = start + (GAUSS_NODES + 1) * (stop - start) / 2
            vtunes = np.array([self._filter(self.c1_v, self.c2_v, current, t, bypass)[1] for t in times])
            cycles += (stop - start) / 2 * float(GAUSS_WEIGHTS @ oscillator.frequency(p, bank, vtunes))
        return cycles

    def _move(self, bank, current, span, bypass, preset):
        if preset:
            self.turns += span * float(oscillator.frequency(self.parameters, bank, self.parameters.vpre_v))
            return
        self.turns += self._advance(bank, current, span, bypass)
        self.c1_v, self.c2_v = self._filter(self.c1_v, self.c2_v, current, span, bypass)
        if current != 0.0:
            self._clamp()

    # PFD
    def _pfd(self, edge, now):
        if edge == "ref":
            if self.pfd_state == -1:
                self.last_width = now - self.pfd_start
                self.last_up = False
                self.pfd_state = 0
            elif self.pfd_state == 0:
                self.pfd_state, self.pfd_start = 1, now
        else:
            if self.pfd_state == 1:
                self.last_width = now - self.pfd_start
                self.last_up = True
                self.pfd_state = 0
            elif self.pfd_state == 0:
                self.pfd_state, self.pfd_start = -1, now

    def _pump(self, controls):
        if not controls.pfd_en or self.pfd_state == 0:
            return 0.0
        current = self.parameters.pump_up_a if self.pfd_state > 0 else -self.parameters.pump_dn_a
        return self._compliant(current)

    # COMPLIANCE
    def _limits(self):
        return COMPLIANCE_V, self.parameters.vdd_v - COMPLIANCE_V

    def _compliant(self, current):
        """The pump's current, or none where it would push vtune further past its compliance range."""
        low, high = self._limits()
        if (current > 0.0 and self.c2_v >= high) or (current < 0.0 and self.c2_v <= low):
            return 0.0
        return current

    def _clamp(self):
        # A pulse that starts inside the range can carry vtune past its end within one segment. The sources
        # stop there, so both capacitors are held at the limit that was crossed.
        low, high = self._limits()
        self.c1_v = min(max(self.c1_v, low), high)
        self.c2_v = min(max(self.c2_v, low), high)

    # SAMPLERS
    def _decide(self, phase, freq):
        """Phase and slope decisions from the tank A sin(phase) at the samplers' instants.

        The phase sampler's null sits on the rising lock point, moved by the skew. Both samplers see the phase
        before the pulse's pull, which builds up over the nanoseconds after the pulse.
        """
        p = self.parameters
        sampled = phase - self.rising_lock + 2 * math.pi * freq * p.sampler_skew_s
        late = sampled + 2 * math.pi * freq * p.slope_delay_s
        decision = p.amplitude_v * math.sin(sampled) > p.sampler_offset_v
        slope = p.amplitude_v * math.sin(late) > p.sampler_offset_v
        return decision, slope

    # ONE REFERENCE CYCLE
    def cycle(self, controls):
        p = self.parameters
        if not 0 <= controls.bank <= 31:
            raise ValueError(f"bank {controls.bank} outside 0 to 31")
        if not 3 <= controls.code <= 15:
            raise ValueError(f"code {controls.code} outside 3 to 15")
        bank = controls.bank
        start = self.time
        next_offset = self._offset()
        stop = (self.edge_index + 1) * self.period + next_offset
        falling = start + self.period / 2
        bypass = controls.trk or controls.preset

        # FILTER MODES
        if controls.preset:
            self.vtune = p.vpre_v
        elif bypass:
            self.vtune = (p.c1_f * self.c1_v + p.c2_f * self.c2_v) / (p.c1_f + p.c2_f)

        # PULSE AND SAMPLERS
        freq = float(oscillator.frequency(p, bank, self.c2_v))
        phase = self.phase_rad
        error = self.pull.error(phase)
        if controls.inj_en:
            self.phase, self.slope = self._decide(phase, freq)
            self.turns += float(self.pull(phase)) / (2 * math.pi)

        # DIVIDER RESET
        if not controls.div_run:
            self.next_count = None
            self.pending_edges = []
        elif self.next_count is None:
            self.next_count = math.ceil(self.turns) + 2 * controls.code

        # PFD AT THE REFERENCE EDGE
        if controls.pfd_en:
            self._pfd("ref", start)
        else:
            self.pfd_state = 0

        # EVENTS OF THE CYCLE
        edges = []
        now = start
        falling_done = False
        while True:
            current = 0.0 if controls.preset else self._pump(controls)
            upcoming = [stop] + ([] if falling_done else [falling]) + self.pending_edges
            until = min(upcoming)

            if self.next_count is not None:
                span = until - now
                cycles = self._advance(bank, current, span, bypass) if not controls.preset else \
                    span * float(oscillator.frequency(p, bank, p.vpre_v))
                if self.turns + cycles >= self.next_count:
                    crossing = self._crossing(bank, current, span, bypass, controls.preset)
                    self.pending_edges.append(now + crossing + p.divider_delay_s)
                    self.next_count += 2 * controls.code
                    continue

            self._move(bank, current, until - now, bypass, controls.preset)
            now = until
            if until == stop:
                break
            if until == falling and not falling_done:
                falling_done = True
                self._falling(controls)
                continue
            self.pending_edges.remove(until)
            edges.append(until - start)
            if controls.pfd_en:
                self._pfd("div", until)

        self.edge_index += 1
        self.edge_offset = next_offset
        return Observation(
            div_edges=edges,
            wide=self.wide,
            late=self.late,
            phase=bool(self.phase),
            slope=bool(self.slope),
            freq_hz=float(oscillator.frequency(p, bank, self.c2_v)),
            vtune=float(self.c2_v),
            phase_error_rad=float(error),
        )

    def _crossing(self, bank, current, span, bypass, preset):
        """Time into the segment at which the oscillator completes the divider's count."""
        if preset:
            freq = float(oscillator.frequency(self.parameters, bank, self.parameters.vpre_v))
            return (self.next_count - self.turns) / freq
        residual = lambda t: self.turns + self._advance(bank, current, t, bypass) - self.next_count  # noqa: E731
        return brentq(residual, 0.0, span, xtol=1e-16, rtol=1e-15)

    def _falling(self, controls):
        """Falling reference edge: the width detector's flop and the stepper's pulse."""
        p = self.parameters
        threshold = p.pfdwidth_threshold_s
        self.wide = self.last_width is not None and self.last_width > threshold
        self.late = self.wide and self.last_up
        if controls.preset:
            return
        charge = p.idle_c
        if controls.trk_en:
            charge += p.qstep_up_c if self.phase != self.slope else -p.qstep_dn_c
        charge = self._compliant(charge)
        if controls.trk or p.r_ohm == 0.0:
            self.vtune = self.c2_v + charge / (p.c1_f + p.c2_f)
        else:
            self.c2_v += charge / p.c2_f
        if charge != 0.0:
            self._clamp()
