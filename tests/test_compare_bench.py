import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import compare_bench as loop  # noqa: E402
import measure  # noqa: E402
import oscillator as osc  # noqa: E402

F_OUT = 2.4e9
F_REF = 100e6
VDD = 1.8
STEP = 2e-12


def loop_run(phase_ps, cycles, vtune=None, idd=None, step=STEP):
    """A tank at F_OUT whose phase against the reference follows phase_ps(cycle), positive early, with a ref
    square wave starting at 1 ns."""
    stop = 1e-9 + (cycles + 0.7) / F_REF
    t = np.arange(0.0, stop, step)
    cycle = np.clip((t - 1e-9) * F_REF, 0, None)
    shift = np.interp(cycle, np.arange(cycles + 2), [phase_ps(k) for k in range(cycles + 2)]) * 1e-12
    tank = np.sin(2 * math.pi * F_OUT * (t + shift))
    ref = np.where(((t - 1e-9) * F_REF) % 1 < 0.5, VDD, 0.0) * (t >= 1e-9)
    data = {"time": t, "tank": tank, "ref": ref}
    data["vtune"] = vtune(t) if vtune else np.full_like(t, 0.9)
    data["idd"] = idd(t) if idd else np.full_like(t, 5e-3)
    return data


def model_frequencies(volts, bank, parameters, coil, load):
    shape = osc.tank_shape(volts, parameters)
    capacitance = parameters["cfix"] + bank * parameters["clsb"] + load
    return np.sqrt((1 / coil + 1e9 * parameters["ytune"] * shape) / capacitance) / (2 * math.pi)


# PILOT

def pilot_run(loading, pulls=(), refs=(8.1e-9,), f0=F_OUT + 0.3e6, stop=12e-9):
    """A top-level pilot with ref pin edges at refs, sclk high from 120 ps to 1.5 ns after each, and the tank's
    phase moved by loading 0.5 ns after each edge. Where pulls are given, the switch opens 150 to 250 ps after each
    edge and the phase moves by that pull as well."""
    t = np.arange(0.0, stop, 1e-12)
    phase = 2 * math.pi * f0 * t
    ref = np.zeros_like(t)
    sclk = np.zeros_like(t)
    switch = np.full_like(t, VDD)
    for index, edge in enumerate(refs):
        ref[(t >= edge) & (t < edge + 5e-9)] = VDD
        sclk[(t >= edge + 0.12e-9) & (t < edge + 1.5e-9)] = VDD
        phase += loading * (t > edge + 0.5e-9)
        if pulls:
            switch[(t >= edge + 0.15e-9) & (t < edge + 0.25e-9)] = 0.0
            phase += pulls[index] * (t > edge + 0.3e-9)
    return {"time": t, "tank": np.sin(phase), "ref": ref, "sclk": sclk, "switch": switch,
            "vbn": np.full_like(t, 0.7), "centre": np.full_like(t, 1.1), "vtune": np.full_like(t, 0.9),
            "idd": np.full_like(t, 5e-3)}


@pytest.mark.parametrize("loading", [-0.034, 0.017])
def test_pilot_reads_the_samplers_step_and_the_delays(loading):
    found = loop.pilot_figures(pilot_run(loading), VDD, 8e-9)
    assert found["loading_rad"] == pytest.approx(loading, abs=1e-3)
    assert found["frequency"] == pytest.approx(F_OUT + 0.3e6, abs=20e3)
    assert found["sclk_delay"] == pytest.approx(120e-12, abs=2e-12)
    assert found["ref_delay"] == pytest.approx(8.1e-9 - 8e-9 - loop.top.EDGE_MID, abs=2e-12)


def test_pilot_refuses_a_second_edge():
    with pytest.raises(measure.MeasureError):
        loop.pilot_figures(pilot_run(-0.03, refs=(8.1e-9, 18.1e-9), stop=22e-9), VDD, 8e-9)


@pytest.mark.parametrize("pulls", [(0.02, -0.05), (-0.04, 0.03)])
def test_pilot_pulls_take_out_the_samplers(pulls):
    refs = (8.1e-9, 18.05e-9)
    found = loop.pull_figures(pilot_run(-0.03, pulls, refs, stop=22e-9), VDD, -0.03)
    for item, pull, edge in zip(found, pulls, refs):
        assert item["pull"] == pytest.approx(pull, abs=1e-3)
        assert item["sclk_to_centre"] == pytest.approx(80e-12, abs=2e-12)
        assert item["centre_delay"] == pytest.approx(200e-12, abs=2e-12)
        assert item["cut"] == pytest.approx(100e-12, abs=2e-12)
    # the second edge comes 50 ps earlier against the tank, less the phase the first moved it by
    moved = (found[1]["phase"] - found[0]["phase"]) % (2 * math.pi)
    expected = (2 * math.pi * (F_OUT + 0.3e6) * (refs[1] - refs[0]) + pulls[0] - 0.03) % (2 * math.pi)
    assert moved == pytest.approx(expected, abs=2e-3)


def test_pilot_pulls_refuse_a_missing_edge():
    data = pilot_run(-0.03, (0.02,), (8.1e-9,), stop=22e-9)
    with pytest.raises(measure.MeasureError):
        loop.pull_figures(data, VDD, -0.03)


def test_phase_step_refuses_a_short_window():
    edges = np.arange(100) / F_OUT
    with pytest.raises(measure.MeasureError):
        loop.phase_step(edges, (0.0, 1e-9), (40e-9, 41e-9), F_OUT)


def curve_points(beta, lock, count=16):
    from model.injection import PullCurve

    curve = PullCurve.sinusoid(beta, 0.0, lock, points=count)
    phases = [float(value) for value in curve.spline.x[:-1]]
    return phases, [curve(value) for value in phases], curve


@pytest.mark.parametrize("scale, shift", [(1.25, 5.0), (0.8, -7.0)])
def test_top_level_curve_recovers_scale_and_shift(scale, shift):
    phases, pulls, curve = curve_points(0.08, 0.3)
    shift_rad = math.radians(shift)
    measured = [{"phase": 0.3 + shift_rad + side, "pull": scale * curve(0.3 + side)}
                for side in (math.radians(25), -math.radians(25))]
    found = loop.top_level_curve(phases, pulls, measured)
    assert found[0] == pytest.approx(scale, rel=1e-3)
    assert math.degrees(found[1]) == pytest.approx(shift, abs=0.05)


def test_top_level_curve_refuses_pulls_no_curve_gives():
    phases, pulls, curve = curve_points(0.08, 0.3)
    measured = [{"phase": 0.3 + 0.4, "pull": 0.2}, {"phase": 0.3 - 0.4, "pull": -0.2}]
    with pytest.raises(measure.MeasureError):
        loop.top_level_curve(phases, pulls, measured)


# FIT WITH THE TOP LEVEL

def sinusoid_measurements(beta, mean, lock):
    from model.injection import PullCurve

    curve = PullCurve.sinusoid(beta, mean, lock, points=16)
    phases = [float(value) for value in curve.spline.x[:-1]]
    return {"source": "a test", "pull": {"phase_rad": phases, "pull_rad": [curve(value) for value in phases]},
            "sampler": {"skew_ps": 0.0}, "vco": {"freq_hz": [[2.3e9, 2.4e9], [2.35e9, 2.45e9]]}}


@pytest.mark.parametrize("loading", [-0.02, 0.02])
def test_top_level_measurements_move_the_lock_point_with_the_samplers(loading):
    from model.injection import PullCurve

    beta = 0.1
    moved = loop.top_level_measurements(sinusoid_measurements(beta, 0.0, 0.0), {"aperture_ps": 90.0},
                                        {"loading_rad": loading, "sclk_to_centre": 80e-12, "scale": 1.0,
                                         "shift": 0.0}, 0.5e6)
    lock = PullCurve(moved["pull"]["phase_rad"], moved["pull"]["pull_rad"]).lock_point("rising")
    # the injection must make up the samplers' step, so the lock point moves by about loading / beta
    assert math.remainder(lock, 2 * math.pi) == pytest.approx(loading / beta, rel=0.1)
    assert moved["sampler"]["skew_ps"] == pytest.approx(10 + math.remainder(lock, 2 * math.pi) / (2 * math.pi * F_OUT)
                                                        * 1e12, abs=0.01)
    assert moved["vco"]["freq_hz"][0][0] == pytest.approx(2.3005e9)


def test_top_level_measurements_scale_and_shift_the_curve():
    from model.injection import PullCurve

    moved = loop.top_level_measurements(sinusoid_measurements(0.1, 0.0, 0.0), {"aperture_ps": 90.0},
                                        {"loading_rad": 0.0, "sclk_to_centre": 80e-12, "scale": 1.5,
                                         "shift": math.radians(10)}, 0.0)
    curve = PullCurve(moved["pull"]["phase_rad"], moved["pull"]["pull_rad"])
    assert math.degrees(curve.lock_point("rising")) == pytest.approx(10.0, abs=0.2)
    assert curve.beta("rising") == pytest.approx(0.15, rel=0.03)


def test_aim_follows_the_lock_point_and_the_pulse_delay():
    from model import params

    parameters = params.load(Path(__file__).parent / "cases" / "model_tt.json")
    from model.injection import PullCurve
    lock = PullCurve(parameters.pull_phase_rad, parameters.pull_rad).lock_point("rising")
    period = 1e12 / F_OUT
    aim = loop.aim_ps(parameters, "rising", 0.0, 200e-12)
    assert aim == pytest.approx((lock / (2 * math.pi) * period - 200) % period)
    later = loop.aim_ps(parameters, "rising", math.pi / 2, 200e-12)
    assert (later - aim) % period == pytest.approx(period / 4)


# STAND-IN IN CLOSED FORM

def stand_in_record(beta=0.08, mean=-0.004, gain=2.0, slope_gain=-3e8):
    from model import params

    parameters = params.load(Path(__file__).parent / "cases" / "model_tt.json")
    base = dict(osc.VCO_DEFAULTS, aref=1.1)
    coil, load = 3e-9, 40e-15
    volts = [0.8, 0.9, 1.0]
    return parameters, {
        "transistors": {"amplitude": 1.1, "slope": 1.2e7, "start": {"centre": 0.89}},
        "stand_in": {
            "start": {"centre": 1.22},
            "gloss": [0.0, 0.4e-3], "amplitudes": [1.4, 1.0], "ampslope": [0.0, -0.04],
            "slopes": [-6e7, -6e7 + slope_gain * -0.04],
            "tuning": {"bank": 16, "volts": volts, "parameters": base,
                       "frequencies": list(model_frequencies(volts, 16, base, coil, load))},
            "pulls": [{"aref": 1.1, "ymean": 0.0, "beta": beta, "mean": mean, "swing": 0.05},
                      {"aref": 1.1, "ymean": 0.005, "beta": beta, "mean": mean + gain * 0.005, "swing": 0.05}],
            "lock_pulls": [{"locks_deg": {"rising": 341.0, "falling": 161.0}},
                           {"locks_deg": {"rising": 351.0, "falling": 171.0}}],
        },
    }


def test_stand_in_amplitude_follows_beta_to_the_minus_one_and_a_half():
    fitted, record = stand_in_record()
    values, found = loop.stand_in_parameters(record, {"beta": 0.08, "mean": -0.004, "swing": 0.05}, fitted)
    assert found["amplitude"] == pytest.approx(1.1)
    assert values["ymean"] == pytest.approx(0.0, abs=1e-9)
    # half the beta takes 2 ** (2/3) the amplitude
    values, found = loop.stand_in_parameters(record, {"beta": 0.04, "mean": -0.004, "swing": 0.05}, fitted)
    assert found["amplitude"] == pytest.approx(1.1 * 2 ** (2 / 3))
    # 1/amplitude is linear in gloss
    assert 1 / found["amplitude"] == pytest.approx(1 / 1.4 + values["gloss"] / 0.4e-3 * (1 / 1.0 - 1 / 1.4))


def with_locks(record):
    for pull, locks in zip(record["stand_in"]["pulls"], record["stand_in"]["lock_pulls"]):
        pull.update(locks)
    return record


@pytest.mark.parametrize("rising, ymean", [(346.0, 0.0025), (339.0, -0.001), (1.0, 0.01)])
def test_stand_in_ymean_places_the_lock_points(rising, ymean):
    fitted, record = stand_in_record()
    target = {"beta": 0.08, "mean": 0.0, "swing": 0.05,
              "locks_deg": {"rising": rising, "falling": rising - 180}}
    values, found = loop.stand_in_parameters(with_locks(record), target, fitted)
    assert values["ymean"] == pytest.approx(ymean)
    assert found["placed"] == "lock points"


def test_stand_in_ymean_takes_the_mean_without_lock_points():
    fitted, record = stand_in_record()
    target = {"beta": 0.08, "mean": 0.006, "swing": 0.05, "locks_deg": {}}
    values, found = loop.stand_in_parameters(with_locks(record), target, fitted)
    assert found["placed"] == "mean"
    assert values["ymean"] == pytest.approx(0.005)


@pytest.mark.parametrize("target", [0.006, -0.014])
def test_stand_in_ymean_makes_up_the_mean(target):
    fitted, record = stand_in_record()
    values, _ = loop.stand_in_parameters(record, {"beta": 0.08, "mean": target, "swing": 0.05}, fitted)
    assert values["ymean"] == pytest.approx((target + 0.004) / 2.0)


def test_stand_in_slope_and_tuning():
    from model import oscillator

    fitted, record = stand_in_record()
    values, _ = loop.stand_in_parameters(record, {"beta": 0.08, "mean": -0.004, "swing": 0.05}, fitted)
    # slope -6e7 + -3e8 x ampslope reaches the transistors' 1.2e7
    assert values["ampslope"] == pytest.approx((1.2e7 + 6e7) / -3e8)
    assert values["clsb"] > 0
    volts = np.array([0.8, 0.9, 1.0])
    stand_in = model_frequencies(volts, 16, values, 3e-9, 40e-15)
    wanted = oscillator.frequency(fitted, 16, volts)
    assert np.max(np.abs(stand_in - wanted)) < 0.2e6
    assert model_frequencies(volts, 10, values, 3e-9, 40e-15)[1] == pytest.approx(
        float(oscillator.frequency(fitted, 10, 0.9)), rel=2e-3)


def test_stand_in_refuses_a_mean_that_does_not_follow_ymean():
    fitted, record = stand_in_record(gain=-1.0)
    with pytest.raises(loop.top.BenchError):
        loop.stand_in_parameters(record, {"beta": 0.08, "mean": -0.004, "swing": 0.05}, fitted)


# RUNS

def test_run_values_fill_every_parameter_of_both_decks(tmp_path):
    start = {"centre": 1.1, "kick": 0.2, "vbn": 0.7, "varactors": {"var_p": 1.3, "var_q": 0.8}}
    header = set(re.findall(r"\.param\s+(\w+)", (loop.BENCHES / "loop_lock.spice").read_text()))
    for deck, flux in (("loop_lock.spice", None), ("loop_settle.spice", 0.05)):
        values = loop.run_values(bank=21, vtune=0.9, start=start, ref_start=8e-9, stop=50e-9, tmax=2e-12,
                                 stand_in=flux)
        used = set(re.findall(r"\{([a-z_][a-z_0-9]*)", (loop.BENCHES / deck).read_text()))
        used |= set(re.findall(r"\b(switch_s|stop_s|tmax_s)\b", (loop.BENCHES / deck).read_text()))
        assert used - set(values) - header == {"vdd"}
        assert values["bank4"] == 1 and values["bank3"] == 0 and values["bank0"] == 1
        assert values["tank_p0"] - values["tank_n0"] == pytest.approx(0.2)
        assert values["trk_s"] > values["stop_s"] and values["switch_s"] > values["stop_s"]


def test_write_run_gives_each_run_its_own_folder(tmp_path):
    site = {"dir": tmp_path, "header": tmp_path / "header.spice", "top": tmp_path / "wanstep.spice"}
    path = loop.write_run(site, "step", "loop_lock.spice", tmp_path / "cells.spice", {"vtune0": 0.9125, "step_s": 3.5e-11})
    assert path.parent == tmp_path / "step"
    assert (path.parent / "run.param").read_text() == ".param vtune0=0.9125\n.param step_s=3.5e-11\n"
    assert "cells.spice" in (path.parent / "corner.spice").read_text()


def test_presets_must_be_recorded_for_the_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "PRESETS", tmp_path)
    with pytest.raises(loop.top.BenchError, match="make loop-presets"):
        loop.presets({"name": "nokit_corner"})
    (tmp_path / "tt.json").write_text('{"transistors": {}}')
    with pytest.raises(loop.top.BenchError, match="stand_in"):
        loop.presets({"name": "tt"})


def test_first_source_edge_lands_after_first_edge():
    pilot = {"offset": 0.1e-9, "period": 1 / F_OUT}
    source = loop.first_source_edge(pilot, F_OUT, 20.0, 30e-12)
    crossing = source + 30e-12 + loop.top.EDGE_MID - 20e-12
    count = (crossing - 0.1e-9) * F_OUT
    assert count == pytest.approx(round(count), abs=1e-6)
    assert loop.FIRST_EDGE <= crossing < loop.FIRST_EDGE + 1 / F_OUT


def tuning(value):
    return F_OUT + 100e6 * (value - 0.9)


def test_settling_of_a_loop_that_settles():
    # the phase decays from 100 ps to 20 ps, vtune from 0.88 to 0.9
    data = loop_run(lambda k: 20 + 80 * math.exp(-k / 8), 62,
                    vtune=lambda t: 0.9 - 0.02 * np.exp(-t / 100e-9))
    found = loop.settling(data, VDD, 0.0, tuning)
    assert found["pp_ps"] < 1
    assert found["start_deg"] == pytest.approx(80 / (1e12 / F_OUT) * 360, rel=0.02)
    assert found["against"] == "its settled phase"
    # vtune's mean over the last ten cycles at 100 MHz/V
    t = np.linspace(1e-9 + 50 / F_REF, 1e-9 + 60 / F_REF, 1001)
    assert found["detuning_hz"] == pytest.approx(float(np.mean(-2e6 * np.exp(-t / 100e-9))), rel=0.02)
    # the first ref edge falls 0.4 of an output period after a crossing, and the sampled ref half a step early
    assert found["lock_ps"] == pytest.approx(0.4e12 / F_OUT + 20 - STEP / 2 * 1e12, abs=0.2)


def test_settling_of_a_loop_that_slips():
    data = loop_run(lambda k: 37 * k, 62, vtune=lambda t: np.full_like(t, 0.88))
    found = loop.settling(data, VDD, 0.0, tuning)
    assert found["pp_ps"] == pytest.approx(370, rel=0.01)
    assert found["against"] == "the predicted rest phase"
    assert found["detuning_hz"] == pytest.approx(-2e6)


def test_settling_refuses_a_short_run():
    with pytest.raises(measure.MeasureError):
        loop.settling(loop_run(lambda k: 0.0, 30), VDD, 0.0, tuning)


def test_settling_refuses_a_garbled_tank():
    data = loop_run(lambda k: 0.0, 62)
    data["tank"] = np.full_like(data["tank"], 0.3)
    with pytest.raises(measure.MeasureError):
        loop.settling(data, VDD, 0.0, tuning)


def test_rest_error_takes_the_farther_run_in_steps():
    results = {"settle_rise": {"detuning_hz": 120e3}, "settle_fall": {"detuning_hz": 160e3}}
    predicted = {"settle_rise": 100e3, "settle_fall": 150e3}
    assert loop.rest_error_steps(results, predicted, 5e3) == pytest.approx(4.0)
    predicted = {"settle_rise": 150e3, "settle_fall": 100e3}
    assert loop.rest_error_steps(results, predicted, 5e3) == pytest.approx(12.0)


def test_rest_error_refuses_a_missing_figure_or_step():
    results = {"settle_rise": {"detuning_hz": float("nan")}, "settle_fall": {"detuning_hz": 160e3}}
    with pytest.raises(measure.MeasureError):
        loop.rest_error_steps(results, {"settle_rise": 0.0, "settle_fall": 0.0}, 5e3)
    with pytest.raises(measure.MeasureError):
        loop.rest_error_steps({"settle_rise": {"detuning_hz": 1.0}}, {"settle_rise": 0.0}, 0.0)


# loop_run's first ref edge falls 0.4 of an output period after a crossing, sampled half a step early
AIM = 0.4e12 / F_OUT - STEP / 2 * 1e12


def stepped_run(step_ps, rate, cycles=12):
    def phase(k):
        return 10.0 if k <= 2 else 10.0 + step_ps * (1 - (1 - rate) ** (k - 2))
    return loop_run(phase, cycles, idd=lambda t: np.full_like(t, 6e-3))


@pytest.mark.parametrize("step_ps", [34.7, -34.7])
def test_stepped_pull_of_a_loop_that_follows(step_ps):
    found = loop.stepped(stepped_run(step_ps, 0.1), VDD, AIM + 10.0, step_ps)
    assert found["pull_ps"] == pytest.approx(abs(step_ps) * (1 - 0.9 ** 10), abs=0.3)
    assert found["miscounts"] == 0
    assert found["start_deg"] == pytest.approx(0.0, abs=0.5)
    assert found["power_mw"] == pytest.approx(6e-3 * VDD * 1e3, rel=1e-3)
    assert found["phase"].size == 13 and found["vtune"].size == 13


def test_stepped_pull_is_negative_when_the_phase_runs_away():
    found = loop.stepped(stepped_run(-34.7, 0.1), VDD, AIM + 10.0, 34.7)
    assert found["pull_ps"] < -20


def test_stepped_pull_doubles_with_the_rate():
    slow = loop.stepped(stepped_run(34.7, 0.05), VDD, AIM + 10.0, 34.7)["pull_ps"]
    fast = loop.stepped(stepped_run(34.7, 0.1), VDD, AIM + 10.0, 34.7)["pull_ps"]
    assert fast / slow == pytest.approx((1 - 0.9 ** 10) / (1 - 0.95 ** 10), rel=0.02)


def test_stepped_start_error_against_the_aim():
    found = loop.stepped(stepped_run(34.7, 0.1), VDD, AIM + 10.0 - 1e12 / F_OUT / 8, 34.7)
    assert found["start_deg"] == pytest.approx(45.0, abs=0.5)
    assert found["start_ps"] == pytest.approx(1e12 / F_OUT / 8, abs=0.2)


def test_stepped_counts_a_slip():
    data = loop_run(lambda k: 0.0 if k < 5 else -1e12 / F_OUT, 12)
    assert loop.stepped(data, VDD, 0.0, 34.7)["miscounts"] >= 1


def test_stepped_refuses_a_short_run():
    with pytest.raises(measure.MeasureError):
        loop.stepped(stepped_run(34.7, 0.1, cycles=8), VDD, AIM + 10.0, 34.7)


# COMPARISON

def model_case():
    from model import params, rest, step

    parameters = params.load(Path(__file__).parent / "cases" / "model_tt.json")
    point = rest.rest_point(parameters, F_REF, "rising")
    start = step.Start(bank=point.bank, vtune_v=point.vtune_v, phase_rad=point.phase_rad, crossing="rising")
    return parameters, point, start


def test_comparison_of_the_model_with_itself_agrees():
    from model import step

    parameters, point, start = model_case()
    response = step.step_response(parameters, F_REF, start, 34.7, loop.STEP_EDGE, loop.STEP_CYCLES)
    result = {"start": point, "start_ps": 0.0, "step_ps": 34.7, "phase": response.phase_ps,
              "vtune_means": response.vtune_mean_v}
    agreement = loop.compared(parameters, result)
    assert agreement.phase_pct == pytest.approx(0.0, abs=1e-6)
    assert agreement.vtune_pct == pytest.approx(0.0, abs=1e-6)
    assert agreement.decay_pct == pytest.approx(0.0, abs=1e-6)


def test_comparison_sees_a_slower_decay_and_a_late_start():
    from model import step

    parameters, point, start = model_case()
    response = step.step_response(parameters, F_REF, start, 34.7, loop.STEP_EDGE, loop.STEP_CYCLES)
    # a loop that closes half the model's share of the error each cycle
    moved = response.phase_ps[loop.STEP_EDGE:] - response.phase_ps[loop.STEP_EDGE]
    slow = response.phase_ps.copy()
    slow[loop.STEP_EDGE:] = response.phase_ps[loop.STEP_EDGE] + 34.7 - (34.7 - moved) ** 0.5 * 34.7 ** 0.5
    result = {"start": point, "start_ps": 0.0, "step_ps": 34.7, "phase": slow, "vtune_means": response.vtune_mean_v}
    assert loop.compared(parameters, result).decay_pct > 30
    # the model started 10 ps late follows another trajectory
    result = {"start": point, "start_ps": 10.0, "step_ps": 34.7, "phase": response.phase_ps,
              "vtune_means": response.vtune_mean_v}
    assert loop.compared(parameters, result).phase_pct > 5


def test_comparison_refuses_a_short_run():
    from model import compare, step

    parameters, point, start = model_case()
    response = step.step_response(parameters, F_REF, start, 34.7, loop.STEP_EDGE, loop.STEP_CYCLES)
    result = {"start": point, "start_ps": 0.0, "step_ps": 34.7, "phase": response.phase_ps[:8],
              "vtune_means": response.vtune_mean_v}
    with pytest.raises(compare.CompareError):
        loop.compared(parameters, result)


@pytest.mark.parametrize("shift, loading", [(10.0, 0.0), (-6.0, 0.008)])
def test_lock_of_the_moved_curve(shift, loading):
    beta = 0.1
    moved = loop.lock_of(sinusoid_measurements(beta, 0.0, 0.0), 1.0, math.radians(shift), loading)
    # the samplers' step moves the zero by about loading / beta
    assert math.degrees(math.remainder(moved, 2 * math.pi)) == pytest.approx(shift + math.degrees(loading / beta),
                                                                              abs=0.3)
