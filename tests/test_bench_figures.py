import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import injector  # noqa: E402
import measure  # noqa: E402
import vco  # noqa: E402


# OSCILLATOR FIGURES

def tuning(step_mhz=14.0, span_mhz=60.0, base_ghz=2.66):
    """A bank of 32 codes, each spanning span_mhz over vtune, falling by step_mhz a code."""
    points = {}
    for code in vco.CODES:
        centre = base_ghz - code * step_mhz / 1e3
        for vtune, offset in zip(vco.VTUNE_ENDS, (-0.5, 0.0, 0.5)):
            points[(code, vtune)] = {"f_ghz": centre + offset * span_mhz / 1e3}
    return points


def test_overlap_of_a_regular_bank():
    assert vco.overlap_mhz(tuning()) == pytest.approx(46.0, abs=1e-6)


def test_overlap_finds_the_one_gap_in_either_order():
    points = tuning()
    for low_code in (17, 16):
        broken = {key: dict(value) for key, value in points.items()}
        for vtune in vco.VTUNE_ENDS:
            broken[(low_code, vtune)]["f_ghz"] += 0.020 if low_code == 16 else -0.020
        assert vco.overlap_mhz(broken) == pytest.approx(26.0, abs=1e-6)


def test_reach_in_steps():
    assert vco.reach_steps(tuning()) == pytest.approx(30.0 / 14.0, rel=1e-6)


def test_reach_finds_a_short_code():
    points = tuning()
    points[(20, 1.4)]["f_ghz"] -= 0.020
    assert vco.reach_steps(points) == pytest.approx(10.0 / 14.0, rel=1e-6)


def test_target_point_interpolates_and_refuses_a_falling_curve():
    fine = {vtune: {"f_ghz": 2.35 + 0.1 * (vtune - 0.4)} for vtune in vco.VTUNE_FINE}
    vtune, slope = vco.target_point(fine)
    assert vtune == pytest.approx(0.9, abs=1e-9)
    assert slope == pytest.approx(100.0, rel=1e-6)
    falling = {vtune: {"f_ghz": 2.45 - 0.1 * (vtune - 0.4)} for vtune in vco.VTUNE_FINE}
    with pytest.raises(vco.BenchError):
        vco.target_point(falling)


def test_target_point_on_a_sparse_curve():
    curve = {vtune: {"f_ghz": 2.3 + 0.12 * vtune} for vtune in (0.4, 0.8, 0.9, 1.0, 1.4)}
    vtune, slope = vco.target_point(curve)
    assert vtune == pytest.approx(0.1 / 0.12, rel=1e-6)
    assert slope == pytest.approx(120.0, rel=1e-6)


def test_ampm_slope_sign_and_size_in_both_orders():
    low = {"f_ghz": 2.400, "amplitude_v": 1.00}
    high = {"f_ghz": 2.390, "amplitude_v": 1.20}
    assert vco.ampm_mhz_per_100mv(low, high) == pytest.approx(-5.0, rel=1e-9)
    assert vco.ampm_mhz_per_100mv(high, low) == pytest.approx(-5.0, rel=1e-9)
    rising = {"f_ghz": 2.403, "amplitude_v": 1.20}
    assert vco.ampm_mhz_per_100mv(low, rising) == pytest.approx(1.5, rel=1e-9)


def test_ampm_slope_refuses_an_amplitude_that_does_not_move():
    with pytest.raises(vco.BenchError):
        vco.ampm_mhz_per_100mv({"f_ghz": 2.40, "amplitude_v": 1.0}, {"f_ghz": 2.41, "amplitude_v": 1.001})


def test_worst_ampm_keeps_the_sign_in_either_order():
    assert vco.worst_ampm([1.2, -3.0, 2.0]) == -3.0
    assert vco.worst_ampm([2.0, -3.0, 1.2][::-1]) == -3.0
    assert vco.worst_ampm([-1.0, 2.5]) == 2.5
    with pytest.raises(measure.MeasureError):
        vco.worst_ampm([1.0, float("nan")])


def growing(stop=150e-9, tau=10e-9, f0=2.4e9, step=5e-12):
    time = np.arange(0.0, stop, step)
    return time, (1.0 - 0.5 * np.exp(-time / tau)) * np.sin(2 * math.pi * f0 * time)


def test_settle_time_of_a_known_envelope():
    time, tank = growing()
    assert vco.settle_ns(time, tank) == pytest.approx(10.0 * math.log(50.0), abs=1.0)


def test_settle_time_refuses_an_envelope_still_moving():
    time, tank = growing(stop=30e-9)
    with pytest.raises(vco.BenchError):
        vco.settle_ns(time, tank)


def test_window_mean_and_an_empty_window():
    time = np.arange(0.0, 10e-9, 1e-12)
    data = {"time": time, "vbn": np.where(time < 5e-9, 0.70, 0.75)}
    assert vco.window_mean(data, "vbn", 6e-9, 9e-9) == pytest.approx(0.75)
    assert vco.window_mean(data, "vbn", 1e-9, 4e-9) == pytest.approx(0.70)
    with pytest.raises(vco.BenchError):
        vco.window_mean(data, "vbn", 11e-9, 12e-9)


def test_read_window_frequency_amplitude_and_power():
    time = np.arange(0.0, 10e-9, 1e-12)
    data = {"time": time, "tank": 0.8 * np.sin(2 * math.pi * 2.4e9 * time), "idd": np.full_like(time, 2.5e-3)}
    point = vco.read_window(data, 5e-9, 1.8)
    assert point["f_ghz"] == pytest.approx(2.4, rel=1e-5)
    assert point["amplitude_v"] == pytest.approx(0.8, rel=1e-3)
    assert point["power_mw"] == pytest.approx(4.5, rel=1e-3)
    with pytest.raises(vco.BenchError):
        vco.read_window({**data, "tank": np.zeros_like(time)}, 5e-9, 1.8)


def test_read_window_refuses_a_tank_that_dies_away():
    time = np.arange(0.0, 10e-9, 1e-12)
    ring = np.sin(2 * math.pi * 2.4e9 * time)
    data = {"time": time, "idd": np.full_like(time, 2.5e-3)}
    with pytest.raises(vco.BenchError, match="does not sustain"):
        vco.read_window({**data, "tank": 0.8 * np.exp(-time / 20e-9) * ring}, 5e-9, 1.8)
    rising = vco.read_window({**data, "tank": 0.8 * (1 - 0.5 * np.exp(-time / 2e-9)) * ring}, 5e-9, 1.8)
    assert rising["f_ghz"] == pytest.approx(2.4, rel=1e-5)
    slow = vco.read_window({**data, "tank": 0.8 * np.exp(-time / 400e-9) * ring}, 5e-9, 1.8)
    assert slow["amplitude_v"] == pytest.approx(0.8 * math.exp(-5e-9 / 400e-9), rel=2e-2)


def drifting(slope_ghz_per_v, stop=30e-9, settled_ghz=2.4, rectified_v=0.04, tau=12e-9, step=2e-12):
    """A tank whose frequency follows var_q as it drains back to its t=0 value of 0.876 V."""
    time = np.arange(0.0, stop + step / 2, step)
    offset = np.where(time > 0, rectified_v * np.exp(-time / tau), 0.0)
    frequency = settled_ghz * 1e9 + slope_ghz_per_v * 1e9 * offset
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * step)])
    return {"time": time, "tank": np.sin(phase - math.pi / 2), "var_q": 0.876 + offset}


def test_settled_frequency_of_a_known_drift():
    for slope in (-0.09, 0.06):
        data = drifting(slope)
        raw = vco.read_window(data | {"idd": np.zeros_like(data["time"])}, 27e-9, 1.8)["f_ghz"]
        assert abs(raw - 2.4) > 0.2e-3
        assert vco.settled_frequency(data, 30e-9) == pytest.approx(2.4, abs=2e-5)


def test_settled_frequency_refuses_bad_runs():
    data = drifting(-0.09)
    with pytest.raises(vco.BenchError):
        vco.settled_frequency({**data, "var_q": np.full_like(data["time"], 0.876)}, 30e-9)
    with pytest.raises(vco.BenchError):
        vco.settled_frequency(data, 40e-9)
    with pytest.raises(vco.BenchError):
        vco.settled_frequency({key: value for key, value in data.items() if key != "var_q"}, 30e-9)
    with pytest.raises(vco.BenchError):
        vco.settled_frequency({**data, "tank": np.zeros_like(data["time"])}, 30e-9)


def binary_bank(vtune_ghz=(2.50, 2.56, 2.62), unit_ff=12.0, inductance=3e-9, odd=None):
    """Every code at VTUNE_ENDS of a tank whose bits add unit_ff * 2^bit, with odd[code] MHz added where given."""
    points = {}
    for vtune, top_ghz in zip(vco.VTUNE_ENDS, vtune_ghz):
        fixed = 1 / ((2 * math.pi * top_ghz * 1e9) ** 2 * inductance)
        for code in vco.CODES:
            frequency = 1 / (2 * math.pi * math.sqrt(inductance * (fixed + code * unit_ff * 1e-15))) / 1e9
            points[(code, vtune)] = {"f_ghz": frequency + (odd or {}).get(code, 0.0) / 1e3}
    return points


def test_bank_fit_recovers_every_code_from_a_few():
    full = binary_bank()
    some = {key: value for key, value in full.items() if key[0] in vco.FIT_CODES}
    predicted = vco.predicted_points(some)
    assert vco.fit_error_mhz(full, predicted) < 1e-6
    assert predicted[(21, 0.9)]["f_ghz"] == pytest.approx(full[(21, 0.9)]["f_ghz"], abs=1e-9)


def test_bank_fit_refuses_codes_that_leave_a_bit_free():
    some = {key: value for key, value in binary_bank().items() if key[0] in (0, 1, 2, 4, 8, 31)}
    some = {key: value for key, value in some.items() if key[0] != 8}
    with pytest.raises(vco.BenchError):
        vco.bank_fit(some, 0.9)


def test_overlap_and_reach_over_the_codes_run_only():
    points = tuning()
    some = {key: value for key, value in points.items() if key[0] in (17, 18, 19, 20)}
    assert sorted(vco.pair_overlaps(some)) == [17, 18, 19]
    assert sorted(vco.code_reaches(some)) == [18, 19]
    assert vco.overlap_mhz(some) == pytest.approx(46.0, abs=1e-6)
    assert vco.reach_steps(some) == pytest.approx(30.0 / 14.0, rel=1e-6)


def test_worst_runs_pick_the_planted_pair_and_code_in_either_place():
    for low_code in (9, 22):
        points = tuning()
        for vtune in vco.VTUNE_ENDS:
            points[(low_code, vtune)]["f_ghz"] -= 0.020
        runs = vco.worst_runs(points)
        assert {(low_code - 1, 0.4), (low_code - 1, 1.4), (low_code, 0.4), (low_code, 1.4)} <= runs
        assert {(low_code, vtune) for vtune in vco.VTUNE_ENDS} <= runs
        assert {(low_code - 1, 0.9), (low_code + 1, 0.9)} <= runs
        assert {(0, 0.4), (1, 0.9), (31, 1.4), (30, 0.9)} <= runs


def jump_run(operating, jump, amplitude, kick_swing, stop=6e-9, step=2e-12):
    """Slow nodes that step by jump at 1 ns from their t=0 values, and a tank of amplitude whose first swing is
    kick_swing."""
    time = np.arange(0.0, stop + step / 2, step)
    tank = np.where(time < 0.7e-9, kick_swing, amplitude) * np.sin(2 * math.pi * 2.4e9 * time)
    data = {"time": time, "tank": tank}
    for name in vco.PAIRS:
        data[name] = operating[name] + np.where(time > 1e-9, jump[name], 0.0)
    return data


def test_jump_record_measures_against_the_preset_start():
    operating = {name: 1.0 + 0.01 * index for index, name in enumerate(vco.PAIRS)}
    jump = {name: 0.04 + 0.005 * index for index, name in enumerate(vco.PAIRS)}
    first = jump_run(operating, jump, 1.2, 0.25)
    first.update({name: np.full_like(first["time"], 0.8) for name in vco.BIAS_NODES})
    start = vco.first_start(first)
    assert start["var_q"] == pytest.approx(operating["var_q"] - jump["var_q"], abs=1e-9)
    assert start["kick"] == pytest.approx(vco.JUMP_KICK * 1.2 / 0.25, rel=1e-3)
    second = jump_run({name: start[name] for name in vco.PAIRS}, jump, 1.2, 1.1)
    record = vco.jump_record(first, second, start)
    assert record["jump"]["gate"] == pytest.approx(jump["gate"], abs=1e-9)
    assert record["operating"]["plate3"] == pytest.approx(operating["plate3"], abs=1e-12)
    assert record["amplitude"] == pytest.approx(1.2, rel=1e-3)
    assert record["kick"] * 1.1 == pytest.approx(start["kick"], rel=1e-3)
    with pytest.raises(vco.BenchError):
        vco.jump_record(first, {key: value[:1000] for key, value in second.items()}, start)


def record(amplitude, var_jump, plate_jump=0.1):
    names = (*vco.PAIRS, *vco.BIAS_NODES)
    return {"operating": {name: (1.8 if name.startswith("plate") else 1.0) for name in names},
            "jump": {name: (plate_jump if name.startswith("plate") else var_jump) for name in vco.PAIRS},
            "amplitude": amplitude, "kick": 4.0}


def test_presets_of_the_end_codes_and_one_between():
    settled = {"amplitude": 1.2, "shift": {name: (-0.09 if name.startswith("plate") else 0.0) for name in vco.PAIRS}}
    records = {}
    for vtune in vco.VTUNE_ENDS:
        records[(0, vtune, vco.IREF_UA)] = record(1.2, 0.06)
        records[(31, vtune, vco.IREF_UA)] = record(0.9, 0.03)
    lowest = vco.preset_start(0, 0.9, records, settled)
    assert lowest["var_q"] == pytest.approx(0.94)
    assert lowest["plate4"] == pytest.approx(1.8 - 0.09 - 0.1)
    assert lowest["kick"] == pytest.approx(4.8)
    highest = vco.preset_start(31, 0.4, records, settled)
    assert highest["gate"] == pytest.approx(0.97)
    assert not any(name.startswith("plate") for name in highest)
    middle = vco.preset_start(16, 1.0, records, settled)
    weight = 16 / 31
    amplitude = 1.2 - 0.3 * weight
    assert middle["var_p"] == pytest.approx(1.0 - (0.06 - 0.03 * weight))
    assert middle["plate2"] == pytest.approx(1.8 + (-0.09 - 0.1) * amplitude / 1.2)
    assert "plate4" not in middle
    with pytest.raises(vco.BenchError):
        vco.preset_start(16, 1.5, records, settled)


def test_settled_shift_of_a_long_run():
    time = np.arange(0.0, 40e-9, 2e-12)
    data = {"time": time, "tank": 1.1 * np.sin(2 * math.pi * 2.4e9 * time)}
    for name in vco.PAIRS:
        data[name] = np.where(time > 1e-9, 1.7, 1.8) if name.startswith("plate") else np.full_like(time, 0.9)
    shift = vco.settled_shift(data)
    assert shift["amplitude"] == pytest.approx(1.1, rel=1e-3)
    assert shift["shift"]["plate1"] == pytest.approx(-0.1)
    assert shift["shift"]["var_p"] == pytest.approx(0.0)


# INJECTION FIGURES

def test_stable_zeros_of_a_double_pull_curve():
    phases = [2 * math.pi * k / 16 for k in range(16)]
    pulls = [-0.05 * math.sin(2 * (phase - 0.3)) for phase in phases]
    found = sorted(injector.stable_zeros(phases, pulls))
    assert [round(phase, 2) for phase, _ in found] == [0.3, round(0.3 + math.pi, 2)]
    assert all(slope == pytest.approx(-0.1, rel=0.05) for _, slope in found)


def test_unstable_zeros_are_not_lock_points():
    phases = [2 * math.pi * k / 16 for k in range(16)]
    pulls = [0.05 * math.sin(2 * (phase - 0.3)) for phase in phases]
    found = sorted(injector.stable_zeros(phases, pulls))
    assert [round(phase, 2) for phase, _ in found] == [round(0.3 + math.pi / 2, 2), round(0.3 + 3 * math.pi / 2, 2)]


def wave(f0, shift, stop=12e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    return {"time": time, "tank": np.sin(2 * math.pi * f0 * (time - np.where(time > 3e-9, shift, 0.0)))}


@pytest.mark.parametrize("shift", [-5e-12, 5e-12])
def test_pull_sign_and_size(shift):
    f0 = 2.4e9
    pull = injector.pull_rad(wave(f0, 0.0), wave(f0, shift), 4e-9, f0)
    assert pull == pytest.approx(-2 * math.pi * f0 * shift, rel=1e-3)


def test_pulse_width_and_a_missing_pulse():
    time = np.arange(0.0, 2e-9, 1e-12)
    data = {"time": time, "pulse": np.where((time > 1e-9) & (time < 1.1e-9), 1.8, 0.0)}
    assert injector.pulse_width(data, 1.8, 0.5e-9) == pytest.approx(100e-12, abs=2e-12)
    with pytest.raises(injector.BenchError):
        injector.pulse_width({"time": time, "pulse": np.zeros_like(time)}, 1.8, 0.5e-9)



def test_pull_figures_of_a_lopsided_curve():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    pulls = 0.04 + 0.1 * np.sin(phases)
    figures = injector.pull_figures(pulls, 100e6)
    assert figures["mean"] == pytest.approx(0.04, abs=1e-9)
    assert figures["extreme"] == pytest.approx(0.06, abs=1e-9)
    assert figures["shift"] == pytest.approx(0.04 * 100e6 / (2 * math.pi), rel=1e-6)
    assert figures["hold_fast"] == pytest.approx(0.06 * 100e6 / (2 * math.pi), rel=1e-6)
    assert figures["hold_slow"] == pytest.approx(0.14 * 100e6 / (2 * math.pi), rel=1e-6)


def test_pull_figures_pick_the_smaller_extreme_either_way():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    for offset, fast, slow in ((0.03, 0.07, 0.13), (-0.03, 0.13, 0.07)):
        figures = injector.pull_figures(offset + 0.1 * np.sin(phases), 100e6)
        assert figures["extreme"] == pytest.approx(0.07, abs=1e-9)
        assert figures["hold_fast"] * 2 * math.pi / 100e6 == pytest.approx(fast, abs=1e-9)
        assert figures["hold_slow"] * 2 * math.pi / 100e6 == pytest.approx(slow, abs=1e-9)


@pytest.mark.parametrize("pulls", [[], [0.1, 0.2, 0.3, 0.4], [0.1, float("nan"), -0.1, 0.0]])
def test_pull_figures_refuse_a_broken_curve(pulls):
    with pytest.raises(injector.BenchError):
        injector.pull_figures(pulls, 100e6)


def held_edges(f_ref, cycles, wander_ps, detuning=0.0):
    """Reference edges and output edges whose phase wanders by wander_ps in the last ten cycles only."""
    ref_edges = 20e-9 + np.arange(cycles + 1) / f_ref
    f_out = injector.RATIO * f_ref + detuning
    osc_edges = np.arange(0.0, ref_edges[-1] + 2e-9, 1 / f_out)
    start = ref_edges[-min(11, ref_edges.size)]
    wander = np.interp(osc_edges, [start, ref_edges[-1]], [0.0, wander_ps * 1e-12])
    return osc_edges + wander, ref_edges


def test_settled_phase_reads_only_the_last_ten_cycles():
    osc_edges, ref_edges = held_edges(100e6, 30, 3.0)
    assert injector.settle_pp_ps(osc_edges, ref_edges, 2.4e9) == pytest.approx(3.0, abs=0.05)
    osc_edges, ref_edges = held_edges(100e6, 30, 0.0)
    assert injector.settle_pp_ps(osc_edges, ref_edges, 2.4e9) == pytest.approx(0.0, abs=0.01)


def test_a_slipping_output_does_not_settle():
    osc_edges, ref_edges = held_edges(100e6, 30, 0.0, detuning=1e6)
    # 1 MHz against 2.4 GHz moves the phase 4.2 ps a reference cycle, 42 ps over ten
    assert injector.settle_pp_ps(osc_edges, ref_edges, 2.4e9) == pytest.approx(41.7, rel=0.02)


def test_settled_phase_needs_enough_reference_edges():
    osc_edges, ref_edges = held_edges(100e6, 5, 0.0)
    with pytest.raises(injector.BenchError):
        injector.settle_pp_ps(osc_edges, ref_edges, 2.4e9)


def test_gate_swing_reads_the_open_and_closed_levels():
    time = np.arange(0.0, 2e-9, 1e-12)
    gate = np.where((time > 1e-9) & (time < 1.1e-9), -0.05, 1.78)
    low, high = injector.gate_swing({"time": time, "switch": gate}, 1.8, 0.5e-9)
    assert low == pytest.approx(-0.05)
    assert high == pytest.approx(1.78)
    with pytest.raises(injector.BenchError):
        injector.gate_swing({"time": time, "switch": np.full_like(time, 1.8)}, 1.8, 0.5e-9)

# INJECTOR PRESETS

def long_table(amplitude=1.0, first_swing=0.5, vbn_step=-0.004, vbn_tau=5e-9):
    """A long run whose tank swings first_swing for 0.6 ns and amplitude after, and whose slow nodes step at the
    start and then settle exponentially."""
    time = np.arange(0.0, 36.2e-9, 2e-12)
    swing = np.where(time < injector.FIRST_SWING, first_swing, amplitude)
    data = {"time": time, "tank": swing * np.sin(2 * math.pi * 2.4e9 * time), "centre": np.full_like(time, 0.88)}
    for index, key in enumerate(injector.SLOW_NODES):
        start, settled = 0.7 + 0.1 * index, 0.71 + 0.1 * index
        value = settled + (start + vbn_step - settled) * np.exp(-time / vbn_tau)
        value[0] = start
        data[key] = value
    return data


def test_presets_take_the_settled_values_less_the_start_step():
    data = long_table()
    start = injector.presets_from(data)
    assert start["amplitude_v"] == pytest.approx(1.0, rel=2e-3)
    assert start["kick"] == pytest.approx(injector.KICK * 2, rel=5e-3)
    assert start["centre"] == pytest.approx(0.88)
    early = injector.mean_between(data, "vbn", *injector.EARLY_WINDOW)
    assert start["vbn"] == pytest.approx(0.7 + 0.71 - early, abs=2e-4)
    assert start["plate3"] > start["vbn"]


def test_settled_value_extrapolates_an_exponential_and_keeps_a_ramp():
    values = [1.0 - 0.5 * math.exp(-k) for k in range(3)]
    assert injector.settled_from(values) == pytest.approx(1.0, abs=1e-9)
    assert injector.settled_from([0.0, 1.0, 2.0]) == 2.0


def test_presets_refuse_a_short_or_dead_run():
    data = long_table()
    short = {key: value[data["time"] < 20e-9] for key, value in data.items()}
    with pytest.raises(injector.BenchError):
        injector.presets_from(short)
    with pytest.raises(injector.BenchError):
        injector.presets_from(long_table(amplitude=0.01))


def test_ic_line_presets_both_nodes_of_a_pair_and_the_kick():
    line = injector.ic_line({"centre": 0.9, "kick": 0.1, "var_q": 0.85, "amplitude_v": 1.0})
    assert "v(tank_p)=0.950000" in line and "v(tank_n)=0.850000" in line
    assert "v(xvco.var_q)=0.850000" in line and "v(xvco.var_m)=0.850000" in line
    assert "vbn" not in line and "amplitude" not in line


def test_next_kick_from_one_trial_and_from_a_secant():
    assert injector.next_kick([0.1], [0.9], 1.0) == pytest.approx(0.1 * (1 / 0.9) ** 2)
    assert injector.next_kick([0.1, 0.12], [0.9, 0.95], 1.0) == pytest.approx(0.14)
    assert injector.next_kick([0.12, 0.1], [0.95, 0.9], 1.0) == pytest.approx(0.14)


def test_committed_presets_serve_only_the_cells_they_were_taken_on(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco a b\n.ends\n")
    site = {"name": "tt", "netlist": netlist}
    stored = {"cells": injector.cells_digest(site), "centre": 0.9, "kick": 0.1, "amplitude_v": 1.0}
    presets = tmp_path / "presets.json"
    presets.write_text(json.dumps({"corners": {"tt": stored}}))
    monkeypatch.setattr(injector, "PRESETS", presets)
    monkeypatch.setattr(injector, "long_run", lambda site: {"centre": 0.8, "kick": 0.2, "amplitude_v": 0.9})
    assert injector.presets(site)[0]["centre"] == 0.9
    assert injector.presets(dict(site, name="ss_cold"))[0]["centre"] == 0.8
    netlist.write_text(".subckt vco a b c\n.ends\n")
    assert injector.presets(site)[0]["centre"] == 0.8
    assert json.loads(presets.read_text())["corners"]["tt"]["centre"] == 0.9
