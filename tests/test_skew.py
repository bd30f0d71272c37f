import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import skew  # noqa: E402
import topdeck as top  # noqa: E402

VDD = 1.8
STEP = 1e-12
F0 = 2.4006e9
AMPLITUDE = 0.9
REF_DELAY = 150e-12            # ideal source's edge middle to the ref pin
SCLK_DELAY = 350e-12           # ref pin to sclk
SCLK_TO_CENTRE = 82e-12        # sclk to the switch's centre
SCLK_HIGH = 1.4e-9
LOADING = -0.01                # samplers' phase step at every edge, rad
RAMP_AFTER = 0.3e-9            # phase steps start this long after the switch's centre
RAMP = 1.2e-9


def pulse(t, start, width, edge=20e-12):
    """A pulse of VDD whose half-supply crossings fall exactly at start and start + width."""
    rise = np.clip((t - start) / edge + 0.5, 0.0, 1.0)
    fall = np.clip((t - start - width) / edge + 0.5, 0.0, 1.0)
    return VDD * (rise - fall)


class Tank:
    """A behavioural top level: a tank of known frequency, a pulse path of known delays, a pull curve of known
    beta and mean against the switch's centre, and a sampler of known aperture delay after sclk."""

    def __init__(self, aperture, lock_rad, beta=0.08, mean=0.006, sclk_shift=0.0, theta0=0.37, offset_hz=0.0,
                 train_hz=0.0):
        self.aperture, self.sclk_shift, self.theta0, self.offset_hz = aperture, sclk_shift, theta0, offset_hz
        self.train_hz = train_hz
        amplitude = math.sqrt(beta ** 2 / 4 + mean ** 2)
        centre = lock_rad - 0.5 * math.asin(mean / amplitude)
        self.curve = lambda phase: mean - amplitude * math.sin(2 * (phase - centre))
        self.runs = {}

    def run(self, starts, high, mode, stop):
        t = np.arange(0.0, stop, STEP)
        # the runs with edges may run off the pilot's frequency
        frequency = F0 + (self.offset_hz if starts else 0.0)
        theta = 2 * math.pi * frequency * t + self.theta0
        ref = np.zeros_like(t)
        sclk = np.zeros_like(t)
        switch = np.full_like(t, VDD)
        phase = np.zeros_like(t)
        steps = []

        def angle(at):
            value = 2 * math.pi * frequency * at + self.theta0
            for when, size in steps:
                value += size * np.clip((at - when) / RAMP, 0.0, 1.0)
                value += 2 * math.pi * self.train_hz * max(at - when, 0.0) * (mode == "inject")
            return value

        decision = 0
        for index, start in enumerate(starts):
            edge = start + top.EDGE_MID + REF_DELAY
            ref += pulse(t, edge, high)
            rise = edge + SCLK_DELAY + self.sclk_shift
            centre = edge + SCLK_DELAY + SCLK_TO_CENTRE
            sclk += pulse(t, rise, SCLK_HIGH)
            switch -= pulse(t, centre - 50e-12, 100e-12)
            decision = 1 if math.sin(angle(rise + self.aperture)) > 0 else 0
            later = starts[index + 1] + top.EDGE_MID + REF_DELAY + SCLK_DELAY if index + 1 < len(starts) else stop
            phase[(t >= rise + 150e-12) & (t < later + 150e-12)] = decision * VDD
            size = LOADING + (self.curve(angle(centre) % (2 * math.pi)) if mode == "inject" else 0.0)
            steps.append((centre + RAMP_AFTER, size))
        for when, size in steps:
            theta += size * np.clip((t - when) / RAMP, 0.0, 1.0)
            # each pulse of a train also moves the frequency between pulses
            theta += 2 * math.pi * self.train_hz * np.clip(t - when, 0.0, None) * (mode == "inject")
        return {"time": t, "tank": AMPLITUDE * np.sin(theta), "ref": ref, "sclk": sclk, "phase": phase,
                "switch": switch, "vbn": np.full_like(t, 0.75), "centre": np.full_like(t, 0.9)}

    def pilot(self):
        return self.run([], 1e-9, "free", 10.2e-9)

    def skew(self, name):
        """The known skew: sampling instant less the crossing that the lock point holds."""
        lock = self.locks[name]
        crossing = -skew.wrap(lock - (0.0 if name == "rising" else math.pi)) / (2 * math.pi * (F0 + self.offset_hz))
        return SCLK_DELAY + self.sclk_shift + self.aperture - (SCLK_DELAY + SCLK_TO_CENTRE + crossing)

    @property
    def locks(self):
        """Stable zeros of the pull with the samplers' step, which the loop has at every edge too."""
        phases = np.linspace(0, 2 * math.pi, 20001)
        pulls = np.array([self.curve(value) + LOADING for value in phases])
        found = {}
        for k in range(phases.size - 1):
            if pulls[k] > 0 >= pulls[k + 1]:
                zero = phases[k] + pulls[k] / (pulls[k] - pulls[k + 1]) * (phases[k + 1] - phases[k])
                found["rising" if abs(skew.wrap(zero)) < math.pi / 2 else "falling"] = zero
        return found


def measured(monkeypatch, tank, prior_error_deg=8.0):
    written = {}

    def write_run(site, name, cells, lock, starts, high, mode, tail=skew.TAIL):
        written[name] = (list(starts), high, mode, max(starts) + max(high, skew.DECIDE_AFTER) + tail + 1e-9)
        return SimpleNamespace(stem=name), ("tank", "ref", "sclk", "phase", "switch")

    def table(site, name, probes):
        starts, high, mode, stop = written[name]
        return tank.run(starts, high, mode, stop)

    monkeypatch.setattr(skew, "write_run", write_run)
    monkeypatch.setattr(skew.top, "run", lambda decks: {deck.stem: 0.0 for deck in decks})
    monkeypatch.setattr(skew.top, "table", table)
    locks = tank.locks
    curve = {"locks": {name: {"phase": (locks[name] + math.radians(prior_error_deg)) % (2 * math.pi)}
                       for name in skew.NAMES},
             "ref_delay": REF_DELAY + 5e-12, "delay": SCLK_DELAY + SCLK_TO_CENTRE - 10e-12, "sampler": LOADING}
    cpu = {}
    result = skew.measure_skew({"vdd": VDD}, "cells.spice", {}, curve, tank.pilot(), cpu)
    return result


# KNOWN ABSOLUTE SKEW

def test_known_skew_at_both_lock_points(monkeypatch):
    tank = Tank(aperture=90e-12, lock_rad=2 * math.pi - 0.25)
    result = measured(monkeypatch, tank)
    for name in skew.NAMES:
        assert result["skew"][name] == pytest.approx(tank.skew(name), abs=1e-12)
    assert result["aperture"]["rising"] == pytest.approx(90e-12, abs=1e-12)
    assert result["sclk_to_centre"] == pytest.approx(SCLK_TO_CENTRE, abs=0.5e-12)


def test_known_skew_catches_the_sclk_pin_and_the_pulse_centre():
    # the same tank read at the sclk pin, or with the pulse centre taken for the lock point, is off by far more
    # than the 1 ps that the measurement must hold
    tank = Tank(aperture=90e-12, lock_rad=2 * math.pi - 0.25)
    answer = tank.skew("rising")
    at_pin = answer - 90e-12
    at_centre = 90e-12 - SCLK_TO_CENTRE
    assert abs(at_pin - answer) > 5e-12
    assert abs(at_centre - answer) > 5e-12


def test_known_skew_with_another_mean_and_aperture(monkeypatch):
    tank = Tank(aperture=55e-12, lock_rad=0.12, beta=0.1, mean=-0.009)
    result = measured(monkeypatch, tank, prior_error_deg=-12.0)
    for name in skew.NAMES:
        assert result["skew"][name] == pytest.approx(tank.skew(name), abs=1e-12)


def test_known_skew_with_the_runs_off_the_pilot_frequency(monkeypatch):
    tank = Tank(aperture=90e-12, lock_rad=2 * math.pi - 0.25, offset_hz=300e3)
    result = measured(monkeypatch, tank)
    for name in skew.NAMES:
        assert result["skew"][name] == pytest.approx(tank.skew(name), abs=1e-12)


def test_known_skew_with_a_pulse_train_moving_the_frequency(monkeypatch):
    tank = Tank(aperture=90e-12, lock_rad=2 * math.pi - 0.25, train_hz=60e3)
    result = measured(monkeypatch, tank)
    for name in skew.NAMES:
        assert result["skew"][name] == pytest.approx(tank.skew(name), abs=1e-12)


# KNOWN MOVE OF SCLK

@pytest.mark.parametrize("shift", [12e-12, -12e-12])
def test_sclk_moved_reads_the_move(monkeypatch, shift):
    base = measured(monkeypatch, Tank(aperture=90e-12, lock_rad=2 * math.pi - 0.25))
    moved = measured(monkeypatch, Tank(aperture=90e-12, lock_rad=2 * math.pi - 0.25, sclk_shift=shift))
    for name in skew.NAMES:
        assert moved["skew"][name] - base["skew"][name] == pytest.approx(shift, abs=1e-12)


# WORST AND BROKEN INPUTS

def test_worst_skew_in_both_orders():
    assert skew.worst_skew({"rising": -7e-12, "falling": 3e-12}) == -7e-12
    assert skew.worst_skew({"rising": 3e-12, "falling": -7e-12}) == -7e-12
    with pytest.raises(measure.MeasureError):
        skew.worst_skew({"rising": 3e-12, "falling": float("nan")})


def test_decisions_that_do_not_split_fail():
    points = [{"z": 10e-12, "decision": 0}, {"z": 20e-12, "decision": 1}]
    with pytest.raises(skew.SkewError):
        skew.bracket(points, "rising")
    assert skew.bracket(points, "falling") == (10e-12, 20e-12)


def test_a_pull_set_with_no_stable_zero_fails():
    points = [{"phase": value, "pull": 0.02} for value in (0.1, 0.3, 0.5, 0.7)]
    with pytest.raises(skew.SkewError):
        skew.lock_point(points, 0.4)


def test_a_missing_decision_column_fails(monkeypatch):
    tank = Tank(aperture=90e-12, lock_rad=2 * math.pi - 0.25)
    data = tank.run([3e-9], 1.6e-9, "free", 6e-9)
    del data["phase"]
    with pytest.raises(KeyError):
        skew.edge_timing(data, VDD, 1)


def test_a_missing_edge_fails():
    tank = Tank(aperture=90e-12, lock_rad=2 * math.pi - 0.25)
    data = tank.run([3e-9], 1.6e-9, "free", 6e-9)
    with pytest.raises(skew.SkewError):
        skew.edge_timing(data, VDD, 2)


def test_an_undecided_sampler_fails():
    tank = Tank(aperture=90e-12, lock_rad=2 * math.pi - 0.25)
    data = tank.run([3e-9], 1.6e-9, "free", 6e-9)
    data["phase"] = np.full_like(data["time"], VDD / 2)
    with pytest.raises(skew.SkewError):
        skew.edge_timing(data, VDD, 1)


def test_the_moved_copy_rewires_only_the_phase_sampler(tmp_path):
    top_level = Path(__file__).resolve().parents[1] / "blocks" / "wanstep.spice"
    path = skew.sclk_moved_top({"top": top_level, "dir": tmp_path}, 10e-12)
    text = path.read_text()
    assert "xphase tank_p tank_n sclk_moved phase phase_b vdd vss sampler" in text
    assert "td=1.000000e-11" in text
    assert text.count(" sampler\n") == top_level.read_text().count(" sampler\n") + 1
    broken = tmp_path / "broken.spice"
    broken.write_text(top_level.read_text().replace("xphase tank_p", "xphase  tank_p"))
    with pytest.raises(skew.SkewError):
        skew.sclk_moved_top({"top": broken, "dir": tmp_path}, 10e-12)


def test_a_bracket_left_wide_fails(monkeypatch):
    monkeypatch.setattr(skew, "SWEEP_RUNS", 1)
    with pytest.raises(skew.SkewError):
        measured(monkeypatch, Tank(aperture=90e-12, lock_rad=2 * math.pi - 0.25))
