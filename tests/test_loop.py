import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402
import oscillator as osc  # noqa: E402

F_OUT = 2.4e9
F_REF = 100e6
VDD = 1.8
STEP = 2e-12


def free_run(frequency, amplitude, stop, chirp=0.0, step=STEP):
    """A tank whose frequency moves by chirp Hz/s, with a constant bias and common mode."""
    t = np.arange(0.0, stop, step)
    phase = 2 * math.pi * (frequency * t + 0.5 * chirp * t ** 2)
    return {"time": t, "tank": amplitude * np.sin(phase), "vbn": np.full_like(t, 0.75),
            "centre": np.full_like(t, 1.1)}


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


# FREE RUNS

def test_free_figures_of_a_known_tank():
    found = osc.free_figures(free_run(2.4e9, 1.4, 20e-9), (6e-9, 16e-9))
    assert found["frequency"] == pytest.approx(2.4e9, rel=1e-5)
    assert found["amplitude"] == pytest.approx(1.4, rel=1e-3)
    assert abs(found["drift"]) < 0.05e6
    assert found["vbn"] == pytest.approx(0.75)


@pytest.mark.parametrize("chirp", [2e5 / 1e-9, -2e5 / 1e-9])
def test_free_figures_drift_has_the_chirp_sign(chirp):
    found = osc.free_figures(free_run(2.4e9, 1.4, 20e-9, chirp), (6e-9, 16e-9))
    # the halves' middles are 5 ns apart
    assert found["drift"] == pytest.approx(chirp * 5e-9, rel=0.05)


def test_free_figures_refuse_a_short_run():
    with pytest.raises(measure.MeasureError):
        osc.free_figures(free_run(2.4e9, 1.4, 12e-9), (6e-9, 16e-9))


def test_settled_value_extrapolates_a_slow_exponential():
    data = free_run(2.4e9, 1.4, 62e-9)
    data["vbn"] = 0.75 + 0.004 * np.exp(-data["time"] / 40e-9)
    assert osc.top.mean_between(data, "vbn", 50e-9, 60e-9) - 0.75 > 1e-3
    assert osc.settled_value(data, "vbn") == pytest.approx(0.75, abs=2e-5)
    # a falling exponential too
    data["vbn"] = 0.75 - 0.004 * np.exp(-data["time"] / 40e-9)
    assert osc.settled_value(data, "vbn") == pytest.approx(0.75, abs=2e-5)


def test_settled_value_of_a_steady_or_noisy_column_is_its_last_mean():
    data = free_run(2.4e9, 1.4, 62e-9)
    assert osc.settled_value(data, "vbn") == pytest.approx(0.75)
    data["vbn"] = 0.75 + 1e-4 * np.sign(np.sin(2 * math.pi * data["time"] / 20e-9))
    assert osc.settled_value(data, "vbn") == pytest.approx(osc.top.mean_between(data, "vbn",
                                                                                *osc.SETTLE_WINDOWS[-1]))


@pytest.mark.parametrize("sign", [1, -1])
def test_long_figures_take_the_frequency_and_amplitude_to_their_settled_values(sign):
    t = np.arange(0.0, osc.LONG_STOP + 1e-9, 1e-12)
    # 1 MHz and 50 mV off at the start, settling over 10 ns
    tau = 10e-9
    phase = 2 * math.pi * (2.4e9 * t + sign * 1e6 * tau * (1 - np.exp(-t / tau)))
    amplitude = 1.0 + sign * 0.05 * np.exp(-t / tau)
    data = {"time": t, "tank": amplitude * np.sin(phase), "vbn": np.full_like(t, 0.75),
            "centre": np.full_like(t, 1.1)}
    last = osc.free_figures(data, osc.LONG_WINDOW)
    assert sign * (last["frequency"] - 2.4e9) > 20e3
    found = osc.long_figures(data)
    assert found["frequency"] == pytest.approx(2.4e9, abs=5e3)
    assert found["amplitude"] == pytest.approx(1.0, abs=2e-3)
    assert found["vbn"] == pytest.approx(0.75)


def test_settled_start_removes_the_start_up_step():
    data = free_run(2.4e9, 1.4, 62e-9)
    t = data["time"]
    # 2 mV step at start-up that decays to 0.5 mV over 10 ns
    data["vbn"] = 0.75 + np.where(t > 1e-9, 0.0005 + 0.0015 * np.exp(-(t - 1e-9) / 10e-9), 0.0)
    start = osc.settled_start(data)
    early = np.mean(data["vbn"][(t >= 2e-9) & (t <= 4e-9)])
    assert start["settled_vbn"] == pytest.approx(0.7505, abs=2e-5)
    assert start["vbn"] == pytest.approx(0.75 + 0.0005 - (early - 0.75), abs=3e-5)
    assert start["vbn"] < 0.75
    assert start["centre"] == pytest.approx(1.1)
    assert start["kick"] == pytest.approx(osc.KICK, rel=0.02)


def test_settled_start_presets_each_varactor_pair():
    data = free_run(2.4e9, 1.4, 40e-9)
    t = data["time"]
    # at the bias until the tank swings, then 8 mV down, decaying over 8 ns
    varactors = {"time": t, "var_p": 1.37 - np.where(t > 1e-9, 0.008 * np.exp(-(t - 1e-9) / 8e-9), 0.0),
                 "var_q": np.full_like(t, 0.876)}
    varactors["var_p"][0] = 1.37
    start = osc.settled_start(data, varactors)
    early = np.mean(varactors["var_p"][(t >= 2e-9) & (t <= 4e-9)])
    assert start["varactors"]["var_p"] == pytest.approx(1.37 + (1.37 - early), abs=5e-5)
    assert start["varactors"]["var_p"] > 1.375
    assert start["varactors"]["var_q"] == pytest.approx(0.876)
    assert "varactors" not in osc.settled_start(data)


def test_varactor_pairs_only_in_the_transistor_oscillator(tmp_path):
    transistors = tmp_path / "transistors.spice"
    transistors.write_text(".subckt vco tank_p tank_n\nxcv1 tank_p var_p c\nxcv2 tank_n var_n c\nxcv3 tank_p var_q c\n"
                           "xcv4 tank_n var_m c\n.ends\n")
    assert osc.varactor_pairs(transistors) == [("var_p", "var_n"), ("var_q", "var_m")]
    stand_in = tmp_path / "stand_in.spice"
    stand_in.write_text(".subckt other a\nr1 var_p var_n 1k\n.ends\n.subckt vco tank_p tank_n\ngflux 0 flux a b 1m\n"
                        ".ends\n")
    assert osc.varactor_pairs(stand_in) == []
    missing = tmp_path / "missing.spice"
    missing.write_text(".subckt other a\n.ends\n")
    with pytest.raises(measure.MeasureError):
        osc.varactor_pairs(missing)


def test_block_instance_follows_the_ports(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt vco tank_p tank_n vtune tail head vdd vss\n+ cfix=1p ytune=3m\n.ends\n"
                     ".subckt injector tail pulse vbn vdd vss\n.ends\n")
    assert osc.block_ports(cells, "vco") == ["tank_p", "tank_n", "vtune", "tail", "head", "vdd", "vss"]
    assert osc.block_instance(cells, "vco", "xvco") == "xvco tank_p tank_n vtune tail head vdd 0 vco"
    assert osc.block_instance(cells, "injector", "xinjector") == "xinjector tail pulse vbn vdd 0 injector"
    with pytest.raises(measure.MeasureError):
        osc.block_ports(cells, "sampler")


def test_varactor_start_sets_both_nodes_of_each_pair():
    terms = osc.top.varactor_start({"var_p": 1.375, "var_q": 0.882}, "xip.xvco")
    assert terms == (" v(xip.xvco.var_p)=1.375000 v(xip.xvco.var_n)=1.375000"
                     " v(xip.xvco.var_q)=0.882000 v(xip.xvco.var_m)=0.882000")
    assert osc.top.varactor_start(None, "xvco") == ""


@pytest.mark.parametrize("early, moved", [(0.7510, -0.0005), (0.7500, 0.0005)])
def test_corrected_start_moves_the_preset_by_the_miss(early, moved):
    data = free_run(2.4e9, 1.4, 20e-9)
    data["vbn"] = np.full_like(data["time"], early)
    start = {"vbn": 0.7480, "settled_vbn": 0.7505, "centre": 1.1, "kick": 0.1}
    assert osc.corrected_start(start, data)["vbn"] == pytest.approx(0.7480 + moved)


def test_slope_sign_and_size():
    low = {"amplitude": 1.3, "frequency": 2.414e9}
    high = {"amplitude": 1.4, "frequency": 2.400e9}
    assert osc.slope_hz_per_volt(low, high) == pytest.approx(-140e6)
    assert osc.slope_hz_per_volt(high, low) == pytest.approx(-140e6)


def test_slope_refuses_an_unmoved_amplitude():
    with pytest.raises(measure.MeasureError):
        osc.slope_hz_per_volt({"amplitude": 1.4, "frequency": 2.4e9}, {"amplitude": 1.4001, "frequency": 2.41e9})


def test_vtune_and_gain_of_a_tuning_curve():
    volts = [0.8, 0.9, 1.0]
    frequencies = [2.39e9, 2.398e9, 2.406e9]
    assert osc.solve_vtune(volts, frequencies) == pytest.approx(0.925)
    assert osc.gain_at(volts, frequencies, 0.925) == pytest.approx(80e6)
    with pytest.raises(measure.MeasureError):
        osc.solve_vtune(volts, [2.5e9, 2.49e9, 2.5e9])


# STAND-IN FIT

def test_secant_reaches_the_target_from_either_side():
    assert osc.secant(0.0, 1.0, 2.0, 3.0, 2.0) == pytest.approx(1.0)
    assert osc.secant(2.0, 3.0, 0.0, 1.0, 0.0) == pytest.approx(-1.0)
    with pytest.raises(measure.MeasureError):
        osc.secant(0.0, 1.0, 2.0, 1.0, 2.0)


def model_frequencies(volts, bank, parameters, coil, load):
    shape = osc.tank_shape(volts, parameters)
    capacitance = parameters["cfix"] + bank * parameters["clsb"] + load
    return np.sqrt((1 / coil + 1e9 * parameters["ytune"] * shape) / capacitance) / (2 * math.pi)


def test_amplitude_for_swing_on_a_power_law():
    def swing(amplitude):
        return 0.06 * (amplitude / 1.08) ** -1.5
    found = osc.amplitude_for_swing([1.08, 0.81], [swing(1.08), swing(0.81)], 0.075)
    assert found == pytest.approx(1.08 * (0.075 / 0.06) ** (-1 / 1.5), rel=1e-9)
    assert 0.81 < found < 1.08
    # the trials in the other order, and a target beyond them
    assert osc.amplitude_for_swing([0.81, 1.08], [swing(0.81), swing(1.08)], 0.075) == pytest.approx(found)
    assert osc.amplitude_for_swing([1.08, 0.81], [swing(1.08), swing(0.81)], 0.05) > 1.08


def test_amplitude_for_swing_from_one_trial():
    # twice the swing wanted needs half the amplitude at a power of 1
    assert osc.amplitude_for_swing([1.0], [0.04], 0.08, exponent=1.0) == pytest.approx(0.5)
    assert osc.amplitude_for_swing([1.0], [0.08], 0.04, exponent=1.0) == pytest.approx(2.0)
    assert osc.amplitude_for_swing([1.0], [0.04], 0.08, exponent=2.0) == pytest.approx(2 ** -0.5)
    assert osc.amplitude_for_swing([1.0], [0.04], 0.08) == pytest.approx(2 ** (-1 / osc.SWING_EXPONENT))


def test_amplitude_for_swing_is_bounded_and_refuses_a_missing_swing():
    assert osc.amplitude_for_swing([1.0, 0.75], [0.05, 0.0501], 0.2) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        osc.amplitude_for_swing([1.0, 0.75], [float("nan"), 0.06], 0.07)
    with pytest.raises(measure.MeasureError):
        osc.amplitude_for_swing([1.0, 0.75], [0.05, 0.05], 0.07)
    with pytest.raises(measure.MeasureError):
        osc.amplitude_for_swing([1.0, 0.75], [0.05], 0.07)


def test_mean_gain_of_a_known_tank():
    # 100 ps cut, 2.4 GHz, 1.5 pF: 1e9 x 1e-10 / (2 x 2 pi 2.4e9 x 1.5e-12) = 2.21 rad per S
    curve = {"f0": 2.4e9, "width": 100e-12 / osc.CUT_SHARE}
    assert osc.mean_gain(curve, 1.5e-12) == pytest.approx(2.2105, rel=1e-3)
    assert osc.mean_gain(dict(curve, width=50e-12 / osc.CUT_SHARE), 1.5e-12) == pytest.approx(2.2105 / 2, rel=1e-3)


def test_tank_capacitance_from_the_coil_and_the_tuning_current():
    parameters = dict(osc.VCO_DEFAULTS, ytune=0.0)
    frequency = 1 / (2 * math.pi * math.sqrt(3e-9 * 1.4e-12))
    assert osc.tank_capacitance(frequency, 3e-9, parameters, 0.9) == pytest.approx(1.4e-12, rel=1e-9)
    # the tuning current adds to 1/L, so the same frequency needs more capacitance
    tuned = dict(osc.VCO_DEFAULTS, ytune=30e-3)
    assert osc.tank_capacitance(frequency, 3e-9, tuned, 0.9) > 1.4e-12


def test_ampslope_from_two_trials_then_one():
    # slope = -5 MHz/V + 0.3 GHz/V per S/V of ampslope
    def slope(ampslope):
        return -5e6 + 0.3e9 * ampslope
    ampslope, gain = osc.ampslope_for([0.0, -0.04], [slope(0.0), slope(-0.04)], 15e6)
    assert gain == pytest.approx(0.3e9)
    assert ampslope == pytest.approx(20e6 / 0.3e9)
    # a later pass keeps the gain and moves from its own trial
    again, kept = osc.ampslope_for([ampslope], [slope(ampslope) + 3e6], 15e6, gain)
    assert kept == gain
    assert again == pytest.approx(ampslope - 3e6 / 0.3e9)
    assert again < ampslope


def test_ampslope_refuses_a_lone_trial_or_a_flat_slope():
    with pytest.raises(measure.MeasureError):
        osc.ampslope_for([0.0], [1e6], 15e6)
    with pytest.raises(measure.MeasureError):
        osc.ampslope_for([0.0, -0.04], [1e6, 1e6], 15e6)
    with pytest.raises(measure.MeasureError):
        osc.ampslope_for([0.0, -0.04], [1e6], 15e6)


def test_tank_fit_recovers_the_parameters():
    volts = [0.8, 0.9, 1.0]
    coil, load, bank = 3.1e-9, 120e-15, 14
    trial = model_frequencies(volts, bank, osc.VCO_DEFAULTS, coil, load)
    wanted = dict(osc.VCO_DEFAULTS, cfix=1.25e-12, ytune=40e-3)
    target = model_frequencies(volts, bank, wanted, coil, load)
    fitted, found_coil, found_load = osc.fit_tank(bank, volts, trial, target, osc.VCO_DEFAULTS)
    assert fitted["cfix"] == pytest.approx(1.25e-12, rel=1e-6)
    assert fitted["ytune"] == pytest.approx(40e-3, rel=1e-6)
    assert found_coil == pytest.approx(coil, rel=1e-6)
    assert found_load == pytest.approx(load, rel=1e-6)


def test_tank_fit_recovers_the_curvature():
    volts = [0.8, 0.9, 1.0]
    coil, load, bank = 3.1e-9, 120e-15, 14
    trial = model_frequencies(volts, bank, osc.VCO_DEFAULTS, coil, load)
    wanted = dict(osc.VCO_DEFAULTS, cfix=1.25e-12, ytune=40e-3, vmid=1.4)
    target = model_frequencies(volts, bank, wanted, coil, load)
    fitted, _, _ = osc.fit_tank(bank, volts, trial, target, osc.VCO_DEFAULTS)
    assert fitted["vmid"] == pytest.approx(1.4, abs=0.01)
    assert fitted["ytune"] == pytest.approx(40e-3, rel=0.02)
    found = model_frequencies(volts, bank, fitted, coil, load)
    assert max(abs(a - b) for a, b in zip(found, target)) < 5e3
    # the curve bends the other way with vmid below the middle
    target = model_frequencies(volts, bank, dict(wanted, vmid=0.4), coil, load)
    fitted, _, _ = osc.fit_tank(bank, volts, trial, target, osc.VCO_DEFAULTS)
    assert fitted["vmid"] == pytest.approx(0.4, abs=0.01)


def test_tank_fit_refuses_a_short_curve():
    with pytest.raises(measure.MeasureError):
        osc.fit_tank(16, [0.9], [2.4e9], [2.4e9], osc.VCO_DEFAULTS)


def pull_curve(beta, mean, lock, count=8):
    phases = [2 * math.pi * k / count for k in range(count)]
    return phases, [mean - beta * math.sin(phase - lock) for phase in phases]


def test_pull_summary_of_a_symmetric_curve():
    phases, pulls = pull_curve(0.12, 0.0, 0.3)
    found = osc.pull_summary(phases, pulls)
    assert found["beta"] == pytest.approx(0.12, rel=0.1)
    assert found["locks"]["rising"]["phase"] == pytest.approx(0.3, abs=0.05)
    assert "falling" not in found["locks"]
    assert found["mean"] == pytest.approx(0.0, abs=1e-9)
    assert found["extreme"] == pytest.approx(0.12, rel=0.05)


@pytest.mark.parametrize("mean", [0.05, -0.05])
def test_pull_summary_extreme_is_the_smaller_side(mean):
    phases, pulls = pull_curve(0.12, mean, 0.0)
    found = osc.pull_summary(phases, pulls)
    assert found["mean"] == pytest.approx(mean)
    assert found["extreme"] == pytest.approx(0.12 - abs(mean), rel=0.05)


def test_pull_summary_of_a_falling_lock_point():
    phases, pulls = pull_curve(0.1, 0.0, math.pi + 0.2)
    found = osc.pull_summary(phases, pulls)
    assert list(found["locks"]) == ["falling"]


def test_pull_summary_of_a_one_sided_curve_has_no_lock_point():
    phases, pulls = pull_curve(0.05, 0.08, 0.0)
    found = osc.pull_summary(phases, pulls)
    assert found["locks"] == {}
    assert math.isnan(found["beta"])
    assert found["extreme"] == pytest.approx(-0.03, rel=0.05)


def double_curve(swing, mean, lock, count=8):
    """A pull curve that repeats every half period, as the tail injection's does."""
    phases = [2 * math.pi * (k + 0.3) / count for k in range(count)]
    return phases, [mean - swing * math.sin(2 * (phase - lock)) for phase in phases]


@pytest.mark.parametrize("mean", [0.0, 0.02, -0.02])
def test_pull_summary_swing_ignores_the_mean(mean):
    phases, pulls = double_curve(0.05, mean, 0.2)
    found = osc.pull_summary(phases, pulls)
    assert found["swing"] == pytest.approx(0.05, rel=1e-6)
    assert found["mean"] == pytest.approx(mean, abs=1e-9)
    assert set(found["locks"]) == {"rising", "falling"}
    # the mean moves both lock points the same way
    moved = found["locks"]["rising"]["phase"] - 0.2 - math.asin(mean / 0.05) / 2
    # eight phases leave the local cubic about 0.04 rad off on a curve that repeats every half period
    assert (moved + math.pi) % (2 * math.pi) - math.pi == pytest.approx(0.0, abs=0.05)


def test_pull_summary_of_a_double_curve_without_lock_points():
    phases, pulls = double_curve(0.02, -0.03, 0.2)
    found = osc.pull_summary(phases, pulls)
    assert found["locks"] == {}
    assert found["swing"] == pytest.approx(0.02, rel=1e-6)


def sine_run(frequency, stop, step_at=None, step_rad=0.0, step=1e-12):
    t = np.arange(0.0, stop, step)
    phase = 2 * math.pi * frequency * t + np.where(t > step_at, step_rad, 0.0) if step_at else 2 * math.pi * frequency * t
    return {"time": t, "tank": np.sin(phase)}


@pytest.mark.parametrize("step_rad", [0.03, -0.03])
def test_phase_gain_reads_an_early_step_as_positive(step_rad):
    reference = sine_run(2.4e9, 12e-9)
    data = sine_run(2.4e9, 12e-9, 5e-9, step_rad)
    assert osc.phase_gain(reference, data, 6e-9, 2.4e9) == pytest.approx(step_rad, abs=1e-3)
    assert abs(osc.phase_gain(reference, data, 1e-9, 2.4e9)) < abs(step_rad)
    with pytest.raises(measure.MeasureError):
        osc.phase_gain(reference, data, 11e-9, 2.4e9)


def test_quiet_start_follows_the_sampler_clock():
    t = np.arange(0.0, 20e-9, 1e-12)
    data = {"time": t, "sclk": np.where((t > 6.5e-9) & (t < 12.3e-9), 1.8, 0.0)}
    assert osc.quiet_start(data, 1.8, 6e-9) == pytest.approx(12.3e-9 + osc.QUIET_AFTER, abs=2e-12)
    with pytest.raises(measure.MeasureError):
        osc.quiet_start(data, 1.8, 13e-9)


def test_pull_summary_refuses_a_short_curve():
    with pytest.raises(measure.MeasureError):
        osc.pull_summary([0.0, 1.0], [0.1, -0.1])


def test_missing_lock_points_stop_the_bench():
    phases, pulls = double_curve(0.04, 0.0, 0.2)
    curve = dict(osc.pull_summary(phases, pulls), pulls=pulls)
    loop.missing_lock_points(curve, "a curve")
    phases, pulls = double_curve(0.02, -0.03, 0.2)
    curve = dict(osc.pull_summary(phases, pulls), pulls=pulls)
    with pytest.raises(osc.top.BenchError, match="no rising or falling lock point"):
        loop.missing_lock_points(curve, "a curve")


@pytest.mark.parametrize("sampler_hz, moved", [(-0.5e6, 5e-3), (0.5e6, -5e-3)])
def test_tracking_vtune_takes_the_samplers_shift(sampler_hz, moved):
    # at 100 MHz/V a run on frequency with its ref held low needs 5 mV more once the samplers cost 0.5 MHz
    assert loop.tracking_vtune(0.9, F_OUT, sampler_hz, 100e6) == pytest.approx(0.9 + moved)
    assert loop.tracking_vtune(0.9, F_OUT + 1e6, 0.0, 100e6) == pytest.approx(0.89)


def test_lock_phase_from_the_pull_curve():
    curve = {"locks": {"rising": {"phase": math.pi / 2}}, "f0": F_OUT, "delay": 50e-12}
    period = 1e12 / F_OUT
    assert loop.lock_phase_ps(curve, "rising") == pytest.approx(period / 4 - 50)
    # no falling point, so the rising crossing stands in
    assert loop.lock_phase_ps(curve, "falling") == pytest.approx(period - 50)


# LOOP FIGURES

def test_cycle_means_remove_the_ripple():
    t = np.arange(0.0, 50e-9, 1e-12)
    data = {"time": t, "vtune": 0.9 + 0.01 * np.sin(2 * math.pi * F_OUT * t) + 1e3 * t}
    edges = 1e-9 + np.arange(5) / F_REF
    means = loop.cycle_means(data, "vtune", edges)
    expected = 0.9 + 1e3 * 0.5 * (edges[:-1] + edges[1:])
    assert np.max(np.abs(means - expected)) < 1e-4


def test_first_source_edge_lands_after_first_edge():
    pilot = {"offset": 0.1e-9, "period": 1 / F_OUT}
    source = loop.first_source_edge(pilot, F_OUT, 20.0, 30e-12)
    crossing = source + 30e-12 + loop.top.EDGE_MID - 20e-12
    count = (crossing - 0.1e-9) * F_OUT
    assert count == pytest.approx(round(count), abs=1e-6)
    assert loop.FIRST_EDGE <= crossing < loop.FIRST_EDGE + 1 / F_OUT


def test_settling_of_a_loop_that_settles():
    # the phase decays from 100 ps to 20 ps, vtune from 0.88 to 0.9
    data = loop_run(lambda k: 20 + 80 * math.exp(-k / 8), 62,
                    vtune=lambda t: 0.9 - 0.02 * np.exp(-t / 100e-9))
    found = loop.settling(data, VDD, 0.88, 0.9, 0.0)
    assert found["pp_ps"] < 1
    assert found["start_deg"] == pytest.approx(80 / (1e12 / F_OUT) * 360, rel=0.02)
    assert found["against"] == "its settled phase"
    assert found["removed_pct"] > 99
    # the first ref edge falls 0.4 of an output period after a crossing, and the sampled ref half a step early
    assert found["lock_ps"] == pytest.approx(0.4e12 / F_OUT + 20 - STEP / 2 * 1e12, abs=0.2)


def test_settling_of_a_loop_that_slips():
    data = loop_run(lambda k: 37 * k, 62, vtune=lambda t: np.full_like(t, 0.88))
    found = loop.settling(data, VDD, 0.88, 0.9, 0.0)
    assert found["pp_ps"] == pytest.approx(370, rel=0.01)
    assert found["against"] == "the aimed pull-curve lock point"
    assert found["removed_pct"] == pytest.approx(0, abs=1e-6)


def test_settling_refuses_a_short_run():
    with pytest.raises(measure.MeasureError):
        loop.settling(loop_run(lambda k: 0.0, 30), VDD, 0.88, 0.9, 0.0)


@pytest.mark.parametrize("start, end, sign", [(40, 20, 1), (20, 40, -1)])
def test_locked_pull_sign(start, end, sign):
    data = loop_run(lambda k: start + (end - start) * min(k, 10) / 10, 11)
    found = loop.locked(data, VDD, 0.0)
    assert found["pull_ps"] == pytest.approx(sign * 20, abs=0.5)
    assert found["miscounts"] == 0
    assert found["power_mw"] == pytest.approx(9.0, rel=1e-3)


def test_locked_counts_a_slip():
    # one whole output cycle lost between cycles 4 and 5
    data = loop_run(lambda k: 0.0 if k < 5 else -1e12 / F_OUT + 0.0, 11)
    found = loop.locked(data, VDD, 0.0)
    assert found["miscounts"] >= 1


def test_locked_needs_no_more_than_the_lock_tail():
    data = loop_run(lambda k: 30 - k, 11)
    end = 1e-9 + loop.LOCK_CYCLES / F_REF + loop.LOCK_TAIL
    short = {name: column[data["time"] <= end] for name, column in data.items()}
    found, full = loop.locked(short, VDD, 0.0), loop.locked(data, VDD, 0.0)
    for name in ("miscounts", "pull_ps", "start_deg", "power_mw"):
        assert found[name] == pytest.approx(full[name])
    early = {name: column[data["time"] <= end - 1e-9] for name, column in data.items()}
    with pytest.raises(measure.MeasureError):
        loop.locked(early, VDD, 0.0)


def test_cpu_split_adds_up():
    cpu = {"osc_bank_0": 60, "osc_tail_1": 60, "pull_3": 30, "pilot_lock": 90, "fit_amplitude_0": 12,
           "refit_tune1_2": 6, "last_pull_free": 6, "fit_pull_idle": 6, "pilot_settle_rise": 30, "settle_rise": 600,
           "settle_fall": 660, "lock": 480}
    split = loop.cpu_split(cpu)
    assert split["small_deck"] == pytest.approx(2.5)
    assert split["top_check"] == pytest.approx(1.5)
    assert split["stand_in_fit"] == pytest.approx(0.5)
    assert split["characterisation"] == pytest.approx(4.0)
    assert split["characterisation_and_fit"] == pytest.approx(5.0)
    parts = ("small_deck", "top_check", "stand_in_fit", "pilots", "settle_rise", "settle_fall", "lock")
    assert sum(split[name] for name in parts) == pytest.approx(sum(cpu.values()) / 60)


def test_cpu_split_refuses_an_unknown_run():
    with pytest.raises(loop.top.BenchError):
        loop.cpu_split({"osc_bank_0": 60, "scratch": 1})


def test_flux_start_only_for_the_stand_in(tmp_path):
    stand_in = tmp_path / "stand_in.spice"
    stand_in.write_text(".subckt vco a b\ngflux vss flux tank_p tank_n 1m\n.ends\n")
    transistors = tmp_path / "transistors.spice"
    transistors.write_text(".subckt vco a b\nxmn1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    site = {"dir": tmp_path}
    # 3 nH and 4 ohm: the coil carries 25 mA after a 0.1 V kick, 75 pWb, which is 0.075 V on the integrator
    osc.top._coils[tmp_path] = (4.0, 3e-9)
    assert osc.top.flux_start(site, stand_in, "xip.xvco", 0.1) == " v(xip.xvco.flux)=0.075000"
    assert osc.top.flux_start(site, transistors, "xip.xvco", 0.1) == ""


# TRACKING STEPS AND TURNS

def test_turns_count_each_change_of_direction():
    up = np.arange(10.0)
    assert loop.turns(up) == 0
    assert loop.turns(np.concatenate([up, up[-2::-1]])) == 1
    assert loop.turns(np.array([0.0, 1, 0, 1, 0, 1])) == 4


def test_steps_leave_out_the_jump_at_a_turn():
    rising = 2.0 * np.arange(12)
    # the turn jumps by three steps, as the filter's bypass gives up the mean current
    falling = rising[-1] - 3.0 - 1.0 * np.arange(12)
    found = loop.steps(np.concatenate([rising, falling]))
    assert found["step_up_v"] == pytest.approx(2.0)
    assert found["step_down_v"] == pytest.approx(1.0)


def test_step_over_beta_takes_the_larger_step_of_either_run():
    results = {"settle_rise": {"step_up_v": 30e-6, "step_down_v": 28e-6},
               "settle_fall": {"step_up_v": 31e-6, "step_down_v": 33e-6}}
    assert loop.step_over_beta(results, 120e6, 0.08) == pytest.approx(33e-6 * 120e6 / 0.08 / 1e3)


def test_step_over_beta_is_undecided_without_a_step_down():
    results = {"settle_rise": {"step_up_v": 30e-6, "step_down_v": float("nan")},
               "settle_fall": {"step_up_v": 31e-6, "step_down_v": float("nan")}}
    with pytest.raises(measure.MeasureError):
        loop.step_over_beta(results, 120e6, 0.08)


# PRESETS

def preset_curve(lock_deg=30.0, pulls=None):
    phases = [2 * math.pi * k / 8 for k in range(8)]
    return {"phases": phases, "pulls": pulls or [0.01 * k for k in range(8)], "f0": F_OUT, "delay": 5e-11,
            "ref_delay": 1e-10, "width": 5e-11, "sampler": -0.01, "sampler_hz": -0.2e6,
            "locks": {"rising": {"phase": math.radians(lock_deg), "beta": 0.08}}, "beta": 0.08, "mean": 0.001,
            "extreme": 0.04, "swing": 0.05}


def preset_parts():
    lock = {"bank": 12, "vtune": 0.91, "gain": 127e6, "volts": [0.81, 0.91, 1.01],
            "frequencies": [2.39e9, 2.4e9, 2.41e9], "amplitude": 1.08, "slope": -1.2e8,
            "start": {"vbn": 0.75, "settled_vbn": 0.76, "centre": 0.88, "kick": 0.11,
                      "varactors": {"var_p": 1.37, "var_q": 0.88}}}
    model = {"parameters": {"cfix": 1.3e-12, "gloss": 2e-4}, "start": {"vbn": 0.7, "settled_vbn": 0.7,
                                                                       "centre": 1.2, "kick": 0.1},
             "vtune": 0.92, "frequencies": [2.39e9, 2.4e9, 2.41e9], "gain": 126e6, "error": 4e3, "amplitude": 1.1,
             "curve": preset_curve(40.0), "cells": "not stored"}
    checks = {"transistor_hz": 2.40004e9, "stand_in_hz": [2.3905e9, 2.4003e9, 2.4101e9], "small": "not stored"}
    return lock, preset_curve(), model, checks


def test_presets_read_back_as_written(tmp_path):
    path = tmp_path / "presets.json"
    lock, curve, model, checks = preset_parts()
    loop.write_presets(path, "tt", "abc", lock, curve, model, checks)
    loop.write_presets(path, "ss_hot", "abc", lock, curve, dict(model, vtune=0.97), checks)
    entry = loop.read_presets(path, "tt", "abc")
    assert entry["lock"] == lock
    assert entry["transistor_curve"] == curve
    assert entry["stand_in"]["vtune"] == 0.92
    assert entry["checks"] == {"transistor_hz": 2.40004e9, "stand_in_hz": [2.3905e9, 2.4003e9, 2.4101e9]}
    assert loop.read_presets(path, "ss_hot", "abc")["stand_in"]["vtune"] == 0.97
    assert "cells" not in entry["stand_in"]


def test_presets_of_other_cells_or_a_missing_corner_are_not_used(tmp_path):
    path = tmp_path / "presets.json"
    loop.write_presets(path, "tt", "abc", *preset_parts())
    assert loop.read_presets(path, "tt", "abd") is None
    assert loop.read_presets(path, "ff_cold", "abc") is None
    assert loop.read_presets(tmp_path / "none.json", "tt", "abc") is None


def test_garbled_presets_stop_the_bench(tmp_path):
    path = tmp_path / "presets.json"
    path.write_text('{"corners": {"tt": ')
    with pytest.raises(loop.top.BenchError):
        loop.read_presets(path, "tt", "abc")
    path.write_text('["tt"]')
    with pytest.raises(loop.top.BenchError):
        loop.read_presets(path, "tt", "abc")


@pytest.mark.parametrize("part, key", [("lock", "vtune"), ("transistor_curve", "pulls"), ("stand_in", "start"),
                                       ("checks", "stand_in_hz")])
def test_presets_with_a_missing_part_stop_the_bench(tmp_path, part, key):
    path = tmp_path / "presets.json"
    loop.write_presets(path, "tt", "abc", *preset_parts())
    stored = json.loads(path.read_text())
    del stored["corners"]["tt"][part][key]
    path.write_text(json.dumps(stored))
    with pytest.raises(loop.top.BenchError, match=key):
        loop.read_presets(path, "tt", "abc")


def test_presets_with_a_missing_stand_in_curve_key_stop_the_bench(tmp_path):
    path = tmp_path / "presets.json"
    loop.write_presets(path, "tt", "abc", *preset_parts())
    stored = json.loads(path.read_text())
    del stored["corners"]["tt"]["stand_in"]["curve"]["beta"]
    path.write_text(json.dumps(stored))
    with pytest.raises(loop.top.BenchError, match="beta"):
        loop.read_presets(path, "tt", "abc")


@pytest.mark.parametrize("lock_deg, phases", [(30.0, [0, 1]), (60.0, [1, 2]), (350.0, [0, 7]), (-10.0, [0, 7]),
                                              (100.0, [2, 3])])
def test_checked_phases_bracket_the_rising_lock_point(lock_deg, phases):
    assert loop.checked_phases(preset_curve(lock_deg)) == phases


def test_checked_phases_need_a_rising_lock_point():
    curve = preset_curve()
    curve["locks"] = {"falling": curve["locks"]["rising"]}
    with pytest.raises(measure.MeasureError):
        loop.checked_phases(curve)


def test_pull_error_is_the_largest_miss_in_either_order():
    curve = preset_curve(pulls=[0.0, 0.02, -0.01, 0, 0, 0, 0, 0])
    assert loop.pull_error(curve, {1: 0.021, 2: -0.013}) == pytest.approx(0.003)
    assert loop.pull_error(curve, {2: -0.013, 1: 0.021}) == pytest.approx(0.003)
    assert loop.pull_error(curve, {1: 0.02, 2: -0.01}) == pytest.approx(0.0)
    # a pull of the wrong sign misses by twice its size
    assert loop.pull_error(curve, {1: -0.02}) == pytest.approx(0.04)


def test_pull_error_refuses_no_pull_or_a_missing_one():
    with pytest.raises(measure.MeasureError):
        loop.pull_error(preset_curve(), {})
    with pytest.raises(measure.MeasureError):
        loop.pull_error(preset_curve(), {1: float("nan")})


def stored_with_checks():
    lock, curve, model, checks = preset_parts()
    return {"lock": lock, "transistor_curve": curve, "stand_in": model, "checks": checks}


def found_checks(transistor_shift=0.0, stand_in_shift=(0.0, 0.0, 0.0), pull_shift=0.0):
    stored = stored_with_checks()
    stand_in = [value + shift for value, shift in zip(stored["checks"]["stand_in_hz"], stand_in_shift)]
    return {"transistor_hz": stored["checks"]["transistor_hz"] + transistor_shift, "stand_in_hz": stand_in,
            "transistor_pulls": {index: stored["transistor_curve"]["pulls"][index] + pull_shift for index in (0, 1)},
            "stand_in_pulls": {index: stored["stand_in"]["curve"]["pulls"][index] for index in (0, 1)}}


def test_checks_are_held_against_the_check_runs_of_the_presets():
    misses = loop.check_misses(stored_with_checks(), found_checks())
    assert all(value == pytest.approx(0.0, abs=1e-9) for value, _ in misses.values())
    assert misses["transistor tuning (kHz)"][1] == 50


@pytest.mark.parametrize("shift", [-30e3, 30e3, -80e3, 80e3])
def test_check_of_the_transistor_tuning_takes_either_sign(shift):
    value, limit = loop.check_misses(stored_with_checks(), found_checks(transistor_shift=shift))["transistor tuning (kHz)"]
    assert value == pytest.approx(abs(shift) / 1e3)
    assert (value > limit) == (abs(shift) > 50e3)


@pytest.mark.parametrize("shifts, worst", [((0.0, 60e3, 10e3), 60.0), ((10e3, 0.0, -60e3), 60.0)])
def test_check_of_the_stand_in_tuning_takes_the_worst_run(shifts, worst):
    value, _ = loop.check_misses(stored_with_checks(), found_checks(stand_in_shift=shifts))["stand-in tuning (kHz)"]
    assert value == pytest.approx(worst)


def test_check_of_the_pulls_reads_mrad():
    value, limit = loop.check_misses(stored_with_checks(), found_checks(pull_shift=4e-3))["transistor pulls (mrad)"]
    assert value == pytest.approx(4.0)
    assert value > limit


def test_checks_with_a_missing_stand_in_run_fail():
    found = found_checks()
    found["stand_in_hz"] = found["stand_in_hz"][:2]
    with pytest.raises(ValueError):
        loop.check_misses(stored_with_checks(), found)
