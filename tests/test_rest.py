import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import fit, oscillator, params  # noqa: E402
from model.injection import PullCurve  # noqa: E402
from model.rest import RestError, cycles_to_limit, rest_point, rest_points, turn_cycles  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREF = 100e6
TARGET = 24 * FREF
BETA = 0.09


def parameters(**changes):
    phases = np.arange(64) * 2 * math.pi / 64
    curve = PullCurve.sinusoid(BETA, 0.0, rising_rad=2 * math.pi - 0.2)
    values = dict(
        corner="tt", source="test case with known answers",
        inductance_h=3e-9, c_fixed_f=1.25e-12, c_step_f=13.7e-15, c_varactor_f=[-0.15e-12], vtune_centre_v=0.9,
        amplitude_v=1.1, pull_phase_rad=phases.tolist(), pull_rad=curve(phases).tolist(), pulse_s=100e-12,
        sampler_offset_v=0.0, sampler_skew_s=-5e-12, slope_delay_s=104e-12,
        pump_up_a=20e-6, pump_dn_a=19e-6, qstep_up_c=2.85e-15, qstep_dn_c=2.85e-15, idle_c=0.0,
        r_ohm=26e3, c1_f=63e-12, c2_f=7e-12, vpre_v=0.9, vdd_v=1.8, divider_delay_s=0.0, pfdwidth_threshold_s=80e-12)
    values.update(changes)
    return params.validate(values)


def fits():
    stored = params.load(CASES / "model_tt.json")
    fresh = fit.fit(json.loads((CASES / "measurements_tt.json").read_text()))
    return {"stored": stored, "fresh": fresh}


# TURNS

def test_turns_are_counted_where_vtune_reverses():
    assert turn_cycles([0, 1, 2, 2, 1, 0, 1]) == [4, 6]
    assert turn_cycles([3, 2, 1, 0]) == []


# REST DETUNING

@pytest.mark.parametrize("crossing", ["rising", "falling"])
def test_skew_rests_the_loop_at_beta_fref_f0_skew(crossing):
    # 0.09 x 100 MHz x 2.4 GHz x 5 ps = 108 kHz, fast for a sampler that reads late
    rest = rest_point(parameters(), FREF, crossing)
    assert rest.detuning_hz == pytest.approx(108e3, rel=0.03)
    assert rest.phase_rad == pytest.approx(2 * math.pi * TARGET * 5e-12, rel=0.02)
    free = float(oscillator.frequency(parameters(), rest.bank, rest.vtune_v)) - TARGET
    assert free == pytest.approx(rest.detuning_hz, abs=rest.swing_hz / 2)


@pytest.mark.parametrize("skew, expected", [(-10e-12, 216e3), (5e-12, -108e3), (0.0, 0.0)])
def test_rest_follows_the_skew_in_size_and_sign(skew, expected):
    rest = rest_point(parameters(sampler_skew_s=skew), FREF, "rising")
    assert rest.detuning_hz == pytest.approx(expected, abs=0.03 * abs(expected) + rest.step_hz)


def test_rest_of_the_stored_tt_fit():
    # skew -6.9 ps and beta 0.088 rest the rising lock point 145 kHz fast, and the falling lock point, 0.05 rad
    # short of half a cycle from the rising one, about 84 kHz
    rests = rest_points(fits()["stored"], FREF)
    assert rests["rising"].bank == rests["falling"].bank == 16
    assert rests["rising"].detuning_hz == pytest.approx(145.5e3, abs=3e3)
    assert rests["falling"].detuning_hz == pytest.approx(84e3, abs=3e3)


@pytest.mark.parametrize("crossing", ["rising", "falling"])
def test_fresh_fit_rests_where_the_stored_one_does(crossing):
    found = {name: rest_point(p, FREF, crossing) for name, p in fits().items()}
    assert found["fresh"].vtune_v == pytest.approx(found["stored"].vtune_v, abs=1e-6)
    assert found["fresh"].detuning_hz == pytest.approx(found["stored"].detuning_hz, abs=100.0)


# CYCLES TO THE LIMIT CYCLE

@pytest.mark.parametrize("offset", [300e3, -300e3])
def test_approach_takes_about_one_cycle_a_step(offset):
    p = parameters()
    rest = rest_point(p, FREF, "rising")
    cycles = cycles_to_limit(p, FREF, "rising", offset)
    least = abs(offset) / rest.step_hz
    assert least < cycles < least + 40
    doubled = cycles_to_limit(parameters(qstep_up_c=5.7e-15, qstep_dn_c=5.7e-15), FREF, "rising", offset)
    assert doubled < 0.7 * cycles


@pytest.mark.parametrize("name", ["stored", "fresh"])
@pytest.mark.parametrize("crossing", ["rising", "falling"])
def test_fits_reach_their_limit_cycle_from_300_khz(name, crossing):
    p = fits()[name]
    for offset in (300e3, -300e3):
        assert 68 < cycles_to_limit(p, FREF, crossing, offset) < 130


# FAILURES

def test_a_stepper_without_charge_never_reaches_a_limit_cycle():
    with pytest.raises(RestError):
        rest_point(parameters(qstep_up_c=0.0, qstep_dn_c=0.0), FREF, "rising")


def test_an_unknown_crossing_is_refused():
    with pytest.raises(ValueError):
        rest_point(parameters(), FREF, "peak")
