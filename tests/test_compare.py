import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import oscillator, settle  # noqa: E402
from model.compare import LIMIT_PCT, CompareError, compare, compare_responses, decay_rate  # noqa: E402
from model.injection import PullCurve  # noqa: E402
from model.step import degrees_to_ps, start_at_rest, step_response  # noqa: E402
from test_rest import FREF, fits  # noqa: E402

STEP_PS = degrees_to_ps(30.0, FREF)
EDGE = 2


def known(rate, step=STEP_PS, ramp=1e-4, offset=0.0, edges=14):
    """Phase that follows a step at EDGE by exp(-rate) a cycle, and vtune that ramps by ramp a cycle after it."""
    after = np.clip(np.arange(edges) - EDGE, 0, None)
    phase = offset + step * (1 - np.exp(-rate * after))
    vtune = 0.9 + offset * 1e-3 + ramp * after
    return phase, vtune


# KNOWN RESPONSES

@pytest.mark.parametrize("rate", [0.05, 0.094, 0.2])
def test_decay_rate_of_an_exponential(rate):
    phase, _ = known(rate)
    assert decay_rate(phase[EDGE:], STEP_PS) == pytest.approx(rate, rel=1e-9)
    assert decay_rate(-phase[EDGE:], -STEP_PS) == pytest.approx(rate, rel=1e-9)


def test_a_response_agrees_with_itself_moved_by_an_offset():
    first = known(0.094)
    second = known(0.094, offset=3.0)
    found = compare(*first, *second, STEP_PS, EDGE)
    assert found.phase_pct == pytest.approx(0.0, abs=1e-9)
    assert found.vtune_pct == pytest.approx(0.0, abs=1e-6)
    assert found.decay_pct == pytest.approx(0.0, abs=1e-9)
    assert found.within()


def test_twice_the_rate_is_half_the_larger_rate_away_in_either_order():
    slow, fast = known(0.094), known(0.188)
    one, other = compare(*slow, *fast, STEP_PS, EDGE), compare(*fast, *slow, STEP_PS, EDGE)
    assert one.decay_pct == pytest.approx(50.0, rel=1e-6)
    assert other.decay_pct == pytest.approx(50.0, rel=1e-6)
    assert (one.decay_first, one.decay_second) == pytest.approx((other.decay_second, other.decay_first))
    # e^-0.094k against e^-0.188k is furthest apart near k = 7.4, and at cycle 7 they differ by 0.2497
    assert one.phase_pct == pytest.approx(other.phase_pct) == pytest.approx(24.97, abs=0.01)


def test_vtune_difference_is_taken_against_the_larger_span_in_either_order():
    single, double = known(0.094, ramp=1e-4), known(0.094, ramp=2e-4)
    for found in (compare(*single, *double, STEP_PS, EDGE), compare(*double, *single, STEP_PS, EDGE)):
        assert found.vtune_pct == pytest.approx(50.0, rel=1e-6)
        assert found.phase_pct == pytest.approx(0.0, abs=1e-9)
        assert not found.within()


def test_a_swapped_step_fails():
    found = compare(*known(0.094), *known(0.094, step=-STEP_PS, ramp=-1e-4), STEP_PS, EDGE)
    assert found.phase_pct == pytest.approx(200 * (1 - math.exp(-0.94)), rel=1e-6)
    assert not found.within()


# THE FITTED MODEL AGAINST ITSELF WITH ONE FACTOR CHANGED

def variants(p, start):
    beta = PullCurve(p.pull_phase_rad, p.pull_rad).beta("rising")
    gain = oscillator.gain(p, start.bank, start.vtune_v)
    step = gain * 0.5 * (p.qstep_up_c + p.qstep_dn_c) / (p.c1_f + p.c2_f)
    return {
        "beta_doubled": settle.with_beta(p, 2 * beta),
        "beta_halved": settle.with_beta(p, beta / 2),
        "step_doubled": settle.with_step(p, start.bank, start.vtune_v, 2 * step),
        "step_halved": settle.with_step(p, start.bank, start.vtune_v, step / 2),
    }


@pytest.mark.parametrize("name", ["stored", "fresh"])
@pytest.mark.parametrize("beta", [None, 0.11, 0.15])
@pytest.mark.parametrize("crossing", ["rising", "falling"])
def test_each_factor_of_two_fails_the_comparison(name, beta, crossing):
    p = fits()[name]
    if beta is not None:
        p = settle.with_beta(p, beta)
    start = start_at_rest(p, FREF, crossing)
    base = step_response(p, FREF, start, STEP_PS, EDGE, 12)
    assert compare_responses(base, base).worst_pct() == 0.0
    found = {key: compare_responses(base, step_response(changed, FREF, start, STEP_PS, EDGE, 12))
             for key, changed in variants(p, start).items()}
    for key, agreement in found.items():
        assert not agreement.within(LIMIT_PCT), key
    # twice beta moves the phase by 22 to 28 % of the step, twice the step by only a few percent, which is why
    # vtune's trajectory is compared as well
    assert 20 < found["beta_doubled"].phase_pct < 30
    assert found["step_doubled"].phase_pct < 10 < 20 < found["step_doubled"].vtune_pct


@pytest.mark.parametrize("crossing", ["rising", "falling"])
def test_the_model_against_its_own_swapped_step_fails(crossing):
    p = fits()["stored"]
    start = start_at_rest(p, FREF, crossing)
    base = step_response(p, FREF, start, STEP_PS, EDGE, 12)
    swapped = step_response(p, FREF, start, -STEP_PS, EDGE, 12)
    found = compare(base.phase_ps, base.vtune_mean_v, swapped.phase_ps, swapped.vtune_mean_v, STEP_PS, EDGE)
    assert found.phase_pct > 100 and found.vtune_pct > 100


# MISSING AND GARBLED INPUT

def broken():
    phase, vtune = known(0.094)
    holed = phase.copy()
    holed[EDGE + 4] = np.nan
    return [
        (None, vtune), (phase, None), (phase[:EDGE + 10], vtune), (phase, vtune[:EDGE + 9]), (holed, vtune),
        (phase.reshape(2, -1), vtune), (["a"] * phase.size, vtune),
    ]


@pytest.mark.parametrize("index", range(7))
def test_a_missing_or_garbled_response_raises(index):
    good = known(0.094)
    phase, vtune = broken()[index]
    with pytest.raises(CompareError):
        compare(*good, phase, vtune, STEP_PS, EDGE)
    with pytest.raises(CompareError):
        compare(phase, vtune, *good, STEP_PS, EDGE)


def test_a_response_that_does_not_move_fails():
    phase, vtune = known(0.094)
    for other in ((phase, np.full(vtune.size, 0.9)), (np.full(phase.size, 3.0), vtune)):
        assert not compare(phase, vtune, *other, STEP_PS, EDGE).within()
    with pytest.raises(CompareError):
        compare(phase, np.full(vtune.size, 0.9), phase, np.full(vtune.size, 0.9), STEP_PS, EDGE)


@pytest.mark.parametrize("step, edge", [(0.0, EDGE), (math.nan, EDGE), (STEP_PS, -1), (STEP_PS, 2.5)])
def test_a_step_of_nothing_or_at_no_edge_raises(step, edge):
    with pytest.raises(CompareError):
        compare(*known(0.094), *known(0.094), step, edge)
