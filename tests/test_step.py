import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import oscillator  # noqa: E402
from model.injection import PullCurve  # noqa: E402
from model.step import Start, degrees_to_ps, start_at_rest, step_response  # noqa: E402
from test_rest import BETA, FREF, TARGET, fits, parameters  # noqa: E402

STEP_PS = degrees_to_ps(30.0, FREF)
PERIOD_PS = 1e12 / TARGET


def locked_start(p, crossing, tracking):
    curve = PullCurve(p.pull_phase_rad, p.pull_rad)
    bank = 16
    return Start(bank=bank, vtune_v=oscillator.vtune_for(p, bank, TARGET), phase_rad=0.0, crossing=crossing,
                 tracking=tracking), curve.lock_point(crossing)


def test_thirty_degrees_of_the_output_cycle():
    assert STEP_PS == pytest.approx(34.722, abs=1e-3)


# INJECTION ALONE

@pytest.mark.parametrize("crossing", ["rising", "falling"])
@pytest.mark.parametrize("step", [STEP_PS, -0.6 * STEP_PS])
def test_held_stepper_follows_the_step_by_beta_a_cycle(crossing, step):
    p = parameters(sampler_skew_s=0.0)
    start, lock = locked_start(p, crossing, tracking=False)
    response = step_response(p, FREF, start, step, 2, 12)
    assert response.phase_ps[0] == pytest.approx(lock / (2 * math.pi) * PERIOD_PS, abs=1e-6)
    assert response.phase_ps[:3] == pytest.approx([response.phase_ps[0]] * 3, abs=1e-6)
    # the sinusoidal curve pulls an error e by (beta / 2) sin(2 e), so each cycle maps e to e - (beta / 2) sin(2 e)
    error = [-2 * math.pi * step / PERIOD_PS]
    for _ in range(10):
        error.append(error[-1] - BETA / 2 * math.sin(2 * error[-1]))
    expected = step + np.array(error) / (2 * math.pi) * PERIOD_PS
    followed = response.phase_ps[2:] - response.phase_ps[2]
    assert followed == pytest.approx(expected, abs=0.003 * abs(step))
    assert np.ptp(response.vtune_v) < 1e-12


# TRACKING

@pytest.mark.parametrize("crossing", ["rising", "falling"])
@pytest.mark.parametrize("sign", [1, -1])
def test_stepper_speeds_the_oscillator_after_a_reference_advance(crossing, sign):
    p = parameters(sampler_skew_s=0.0)
    start, _ = locked_start(p, crossing, tracking=True)
    response = step_response(p, FREF, start, sign * STEP_PS, 2, 8)
    frequency = oscillator.frequency(p, start.bank, response.vtune_v)
    moves = np.diff(frequency)[2:7]
    step = oscillator.gain(p, start.bank, start.vtune_v) * p.qstep_up_c / (p.c1_f + p.c2_f)
    assert moves == pytest.approx([sign * step] * 5, rel=0.02)
    assert response.vtune_mean_v == pytest.approx(0.5 * (response.vtune_v[:-1] + response.vtune_v[1:]))


@pytest.mark.parametrize("name", ["stored", "fresh"])
@pytest.mark.parametrize("crossing", ["rising", "falling"])
def test_fit_started_at_rest_stays_there_until_the_step(name, crossing):
    p = fits()[name]
    start = start_at_rest(p, FREF, crossing)
    response = step_response(p, FREF, start, STEP_PS, 4, 14)
    assert np.ptp(response.phase_ps[:5]) < 0.5
    assert response.phase_ps.size == 15 and response.vtune_mean_v.size == 14
    # the first pulse after the step takes back about beta of it
    beta = PullCurve(p.pull_phase_rad, p.pull_rad).beta(crossing)
    assert response.phase_ps[5] - response.phase_ps[4] == pytest.approx(beta * STEP_PS, rel=0.15)


# FAILURES

def test_a_step_outside_the_run_is_refused():
    p = parameters()
    start, _ = locked_start(p, "rising", tracking=True)
    for edge in (0, 13):
        with pytest.raises(ValueError):
            step_response(p, FREF, start, STEP_PS, edge, 12)


def test_an_unknown_crossing_is_refused():
    p = parameters()
    start, _ = locked_start(p, "rising", tracking=True)
    start.crossing = "peak"
    with pytest.raises(ValueError):
        step_response(p, FREF, start, STEP_PS, 2, 12)
