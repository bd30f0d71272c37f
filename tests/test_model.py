import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import fit, noise, oscillator, params  # noqa: E402
from model.injection import PullCurve  # noqa: E402

CASES = ROOT / "tests" / "cases"


def measurements():
    """A complete measurement set whose oscillator follows L 3 nH, C0 1.25 pF, 13.7 fF a code, -0.15 pF/V."""
    codes = [4, 16, 28]
    vtunes = [0.4, 0.9, 1.4]
    law = lambda code, vtune: 1 / (2 * math.pi * math.sqrt(3e-9 * (1.25e-12 + code * 13.7e-15  # noqa: E731
                                                                       - 0.15e-12 * (vtune - 0.9))))
    curve = PullCurve.sinusoid(0.09, -0.0024, rising_rad=-0.2)
    phases = np.arange(64) * 2 * math.pi / 64
    return {
        "corner": "tt",
        "source": "test case with known answers",
        "vco": {"codes": codes, "vtune_v": vtunes,
                "freq_hz": [[law(code, vtune) for vtune in vtunes] for code in codes],
                "amplitude_v": [[1.1] * 3 for _ in codes]},
        "pull": {"phase_rad": phases.tolist(), "pull_rad": curve(phases).tolist(), "pulse_ps": 100.0},
        "sampler": {"offset_mv": 1.5, "skew_ps": -2.0, "slope_delay_ps": 104.0},
        "pump": {"up_ua": 20.0, "dn_ua": 19.0, "qstep_up_fc": 2.85, "qstep_dn_fc": 2.82, "idle_fc": 0.23},
        "filter": {"r_ohm": 26e3, "c1_f": 63e-12, "c2_f": 7e-12, "vpre_v": 0.9},
        "divider": {"delay_ps": 300.0},
        "pfdwidth": {"threshold_ps": 80.0},
    }


# PARAMETER FILES

def test_parameters_survive_save_and_load(tmp_path):
    parameters = fit.fit(measurements(), inductance_h=3e-9)
    params.save(parameters, tmp_path / "p.json")
    assert params.load(tmp_path / "p.json") == parameters


def saved(tmp_path):
    path = tmp_path / "p.json"
    params.save(fit.fit(measurements(), inductance_h=3e-9), path)
    return path, json.loads(path.read_text())


def test_missing_key_fails_naming_it(tmp_path):
    path, data = saved(tmp_path)
    del data["qstep_dn_c"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="qstep_dn_c: missing"):
        params.load(path)


def test_garbled_file_fails(tmp_path):
    path, _ = saved(tmp_path)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(ValueError, match="not valid JSON"):
        params.load(path)


@pytest.mark.parametrize("key, value, message", [
    ("c1_f", 63.0, "c1_f: 63.0 outside"),                  # unit slip, pF written as F
    ("pump_up_a", "20e-6", "pump_up_a: expected a number"),
    ("r_ohm", float("nan"), "r_ohm: not finite"),
    ("trk_gain", 1.0, "trk_gain: unknown key"),
    ("pull_rad", [0.01] * 3, "pull_phase_rad|pull_rad"),
    ("c_step_f", 0.0, "c_step_f: must be positive"),
])
def test_bad_value_fails_naming_the_key(tmp_path, key, value, message):
    path, data = saved(tmp_path)
    data[key] = value
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match=message):
        params.load(path)


# OSCILLATOR

def test_frequency_follows_the_lc_law():
    parameters = fit.fit(measurements(), inductance_h=3e-9)
    # 1.25 pF + 16 x 13.7 fF = 1.4692 pF with 3 nH
    assert oscillator.frequency(parameters, 16, 0.9) == pytest.approx(2.39728e9, rel=1e-5)
    assert oscillator.frequency(parameters, 16, 0.9) > oscillator.frequency(parameters, 17, 0.9)
    assert oscillator.gain(parameters, 16, 0.9) == pytest.approx(
        0.5 * 2.39728e9 * 0.15e-12 / 1.4692e-12, rel=1e-3)


def test_bank_fit_recovers_the_capacitances():
    case = measurements()["vco"]
    found = oscillator.fit_bank(case["codes"], case["vtune_v"], case["freq_hz"], 3e-9)
    assert found["c_fixed_f"] == pytest.approx(1.25e-12, rel=1e-6)
    assert found["c_step_f"] == pytest.approx(13.7e-15, rel=1e-6)
    assert found["c_varactor_f"][0] == pytest.approx(-0.15e-12, rel=1e-6)
    assert found["worst_error_hz"] < 1.0


def test_bank_fit_skips_points_not_measured_and_needs_two_codes():
    case = measurements()["vco"]
    grid = copy.deepcopy(case["freq_hz"])
    grid[0][0] = None
    grid[2][2] = None
    found = oscillator.fit_bank(case["codes"], case["vtune_v"], grid, 3e-9)
    assert found["c_step_f"] == pytest.approx(13.7e-15, rel=1e-6)
    with pytest.raises(ValueError, match="two bank codes"):
        oscillator.fit_bank([16], case["vtune_v"], [case["freq_hz"][1]], 3e-9)


def test_coil_inductance_from_its_netlist(tmp_path):
    assert oscillator.coil_inductance() == pytest.approx(3e-9)
    garbled = tmp_path / "coil.spice"
    garbled.write_text(".subckt coil p n\nrs1 p n 4.35\n.ends\n")
    with pytest.raises(ValueError, match="expected one inductor"):
        oscillator.coil_inductance(garbled)


# PULL CURVE

@pytest.mark.parametrize("beta, mean", [(0.069, 0.0), (0.12, -0.0024), (0.09, 0.008)])
def test_sinusoid_gives_its_beta_mean_and_lock_points(beta, mean):
    curve = PullCurve.sinusoid(beta, mean, rising_rad=-0.2)
    assert curve.lock_point("rising") == pytest.approx(2 * math.pi - 0.2, abs=1e-9)
    assert curve.lock_point("falling") == pytest.approx(math.pi - 0.2, abs=1e-9)
    assert curve.beta("rising") == pytest.approx(beta, rel=1e-6)
    assert curve.beta("falling") == pytest.approx(beta, rel=1e-6)
    assert curve.mean() == pytest.approx(mean, abs=1e-9)


def test_unstable_zeros_are_not_lock_points():
    # pull rises through zero at 0.2 and pi + 0.2, so only the zeros a quarter cycle later are stable
    phases = np.arange(64) * 2 * math.pi / 64
    curve = PullCurve(phases, 0.05 * np.sin(2 * phases - 0.4))
    assert curve.lock_point("rising") == pytest.approx(1.5 * math.pi + 0.2, abs=1e-6)
    assert curve.lock_point("falling") == pytest.approx(0.5 * math.pi + 0.2, abs=1e-6)
    assert curve.beta("rising") == pytest.approx(0.1, rel=1e-4)
    with pytest.raises(ValueError, match="no stable rising lock point"):
        PullCurve(phases, 0.03 + 0.01 * np.sin(2 * phases)).lock_point("rising")


def test_error_is_taken_against_the_nearest_lock_point():
    curve = PullCurve.sinusoid(0.09, 0.0, rising_rad=-0.2)
    assert curve.error(2 * math.pi - 0.2 + 0.1) == pytest.approx(0.1, abs=1e-6)
    assert curve.error(math.pi - 0.2 - 0.3) == pytest.approx(-0.3, abs=1e-6)


def test_tt_pull_curve_holds_the_recorded_lock_points():
    case = json.loads((CASES / "measurements_tt.json").read_text())
    curve = PullCurve(case["pull"]["phase_rad"], case["pull"]["pull_rad"])
    # the characterisation printed 343.3 and 165.9 deg and a mean of -2.06 mrad from these eight points
    assert math.degrees(curve.lock_point("rising")) == pytest.approx(343.3, abs=1.5)
    assert math.degrees(curve.lock_point("falling")) == pytest.approx(165.9, abs=1.5)
    assert curve.mean() == pytest.approx(-2.06e-3, abs=1e-3)


# FIT

def test_fit_converts_every_unit():
    parameters = fit.fit(measurements(), inductance_h=3e-9)
    assert parameters.pulse_s == pytest.approx(100e-12)
    assert parameters.sampler_offset_v == pytest.approx(1.5e-3)
    assert parameters.sampler_skew_s == pytest.approx(-2e-12)
    assert parameters.slope_delay_s == pytest.approx(104e-12)
    assert (parameters.pump_up_a, parameters.pump_dn_a) == pytest.approx((20e-6, 19e-6))
    assert (parameters.qstep_up_c, parameters.qstep_dn_c) == pytest.approx((2.85e-15, 2.82e-15))
    assert parameters.idle_c == pytest.approx(0.23e-15)
    assert parameters.divider_delay_s == pytest.approx(300e-12)
    assert parameters.pfdwidth_threshold_s == pytest.approx(80e-12)
    assert parameters.notes["beta_rising"] == pytest.approx(0.09, rel=1e-4)


@pytest.mark.parametrize("path", ["pump.idle_fc", "sampler.skew_ps", "divider.delay_ps", "vco.amplitude_v",
                                  "pull.phase_rad", "filter"])
def test_fit_fails_naming_a_missing_figure(path):
    case = measurements()
    *parents, last = path.split(".")
    section = case
    for key in parents:
        section = section[key]
    del section[last]
    with pytest.raises(ValueError, match=f"{path}( missing|\\.)"):
        fit.fit(case, inductance_h=3e-9)


def test_fit_rejects_a_curve_without_both_lock_points():
    case = measurements()
    phases = np.array(case["pull"]["phase_rad"])
    case["pull"]["pull_rad"] = (0.03 - 0.01 * np.sin(2 * phases)).tolist()
    with pytest.raises(ValueError, match="no stable"):
        fit.fit(case, inductance_h=3e-9)


def test_model_case_matches_its_measurements():
    stored = params.load(CASES / "model_tt.json")
    fresh = fit.fit(json.loads((CASES / "measurements_tt.json").read_text()))
    stored.notes.pop("generated", None)
    assert stored == fresh


# REFERENCE NOISE

def test_reference_jitter_over_the_band():
    # 2 (K (1/f1 - 1/f2) + F (f2 - f1)) with K = 1e-13.5 x (10 kHz)^2 and F = 1e-15
    k = 10 ** -13.5 * 1e8
    variance = 2 * (k * (1 / 10e3 - 1 / 50e6) + 1e-15 * (50e6 - 10e3))
    assert noise.phase_rms() == pytest.approx(math.sqrt(variance), rel=1e-6)
    assert noise.jitter_rms(100e6) == pytest.approx(math.sqrt(variance) / (2 * math.pi * 100e6), rel=1e-6)


def test_edge_noise_repeats_with_its_seed_and_has_the_floor():
    first = noise.ReferenceNoise(100e6, seed=3).sequence(4000)
    again = noise.ReferenceNoise(100e6, seed=3).sequence(4000)
    assert np.array_equal(first, again)
    # the cycle-to-cycle difference is dominated by the white floor: variance 2 F fref in rad^2
    expected = math.sqrt(2 * 1e-15 * 100e6) / (2 * math.pi * 100e6)
    assert np.std(np.diff(first)) == pytest.approx(expected, rel=0.05)


def test_edge_noise_has_the_stated_band_rms():
    from model.jitter import band_rms
    sequence = noise.ReferenceNoise(100e6, seed=1).sequence(2 ** 16)
    assert band_rms(sequence, 100e6) == pytest.approx(noise.jitter_rms(100e6), rel=0.03)


def test_band_rms_of_a_known_tone():
    from model.jitter import band_rms
    times = np.arange(2 ** 16) / 100e6
    tone = 2e-12 * np.sin(2 * math.pi * 1e6 * times)
    # a 2 ps sine is 1.414 ps rms inside the band and nothing outside it
    assert band_rms(tone, 100e6) == pytest.approx(2e-12 / math.sqrt(2), rel=0.02)
    assert band_rms(tone, 100e6, band=(5e6, 50e6)) < 0.05e-12


def test_tt_pull_curve_beta_follows_the_points_near_its_zeros():
    case = json.loads((CASES / "measurements_tt.json").read_text())
    curve = PullCurve(case["pull"]["phase_rad"], case["pull"]["pull_rad"])
    # The characterisation's local cubic through the four points about each zero read 0.0822 and 0.0875.
    # Eight points a cycle leave the slope at a zero uncertain by about a tenth between interpolants.
    assert curve.beta("rising") == pytest.approx(0.0822, rel=0.15)
    assert curve.beta("falling") == pytest.approx(0.0875, rel=0.15)
