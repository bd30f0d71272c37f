import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import jv

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spur_measure  # noqa: E402

F_REF = 100e6
F_OUT = 24 * F_REF
PERIODS = 4
CASES = Path(__file__).resolve().parent / "cases"


def crossings_of(modulation, periods=PERIODS, start=0.3e-9):
    """Zero crossings of sin(2 pi F_OUT t + phi(t)), found by fixed-point iteration."""
    order = np.arange(2 * 24 * (periods + 1))
    times = start + order / (2 * F_OUT)
    for _ in range(8):
        times = start + (order * math.pi - modulation(times)) / (2 * math.pi * F_OUT)
    return times, np.where(order % 2 == 0, 1, -1)


def spur_of(tmp_path, modulation, periods=PERIODS):
    path = tmp_path / "crossings.txt"
    spur_measure.write_crossings(path, *crossings_of(modulation, periods))
    return spur_measure.spur_dbc(path, F_REF, 0.0, periods)


def levels_of(modulation):
    times, _ = crossings_of(modulation)
    return spur_measure.sidebands(spur_measure.phase_by_period(times, F_REF, 0.0, PERIODS))


def sine(peak, order=1, sign=1):
    return lambda t: sign * peak * np.sin(2 * math.pi * order * F_REF * t)


def sawtooth(peak):
    """Rising ramp from -peak to +peak over each reference period."""
    return lambda t: peak * (2 * ((t * F_REF + 0.5) % 1.0) - 1)


# SINE

@pytest.mark.parametrize("peak", [0.002, 0.02, 0.4])
def test_sine_gives_the_bessel_ratio(tmp_path, peak):
    expected = 20 * math.log10(jv(1, peak) / jv(0, peak))
    assert spur_of(tmp_path, sine(peak))["dbc"] == pytest.approx(expected, abs=0.1)


def test_small_sine_gives_half_its_peak(tmp_path):
    assert spur_of(tmp_path, sine(0.02))["dbc"] == pytest.approx(-40.0, abs=0.1)


def test_large_sine_is_not_the_small_signal_estimate(tmp_path):
    assert abs(spur_of(tmp_path, sine(0.4))["dbc"] - 20 * math.log10(0.2)) > 0.15


def test_double_amplitude_is_6_db(tmp_path):
    single = spur_of(tmp_path, sine(0.003))["dbc"]
    double = spur_of(tmp_path, sine(0.006))["dbc"]
    assert double - single == pytest.approx(6.02, abs=0.1)


def test_sign_of_the_modulation_does_not_change_the_spur(tmp_path):
    def uneven(sign):
        return lambda t: sign * (0.05 * np.sin(2 * math.pi * F_REF * t) + 0.1 * np.sin(4 * math.pi * F_REF * t))
    plus, minus = levels_of(uneven(1)), levels_of(uneven(-1))
    assert abs(plus[1] - plus[-1]) > 0.3
    assert plus[1] == pytest.approx(minus[-1], abs=0.1)
    assert spur_of(tmp_path, uneven(1))["dbc"] == pytest.approx(spur_of(tmp_path, uneven(-1))["dbc"], abs=0.1)


@pytest.mark.parametrize("first, second", [(0.01, 0.004), (0.004, 0.01)])
def test_worst_harmonic_in_either_order(tmp_path, first, second):
    def both(t):
        return first * np.sin(2 * math.pi * F_REF * t) + second * np.sin(4 * math.pi * F_REF * t)
    found = spur_of(tmp_path, both)
    assert abs(found["order"]) == (1 if first > second else 2)
    assert found["dbc"] == pytest.approx(20 * math.log10(max(first, second) / 2), abs=0.1)


def test_clean_crossings_have_no_spur(tmp_path):
    found = spur_of(tmp_path, lambda t: 0 * t)
    assert found["dbc"] < -150
    assert found["drift_rad"] == pytest.approx(0.0, abs=1e-12)


# SAWTOOTH

@pytest.mark.parametrize("order", [1, 2, 3])
def test_sawtooth_harmonics(order):
    peak = 1e-3
    levels = levels_of(sawtooth(peak))
    expected = 20 * math.log10(peak / (math.pi * order))
    assert levels[order] == pytest.approx(expected, abs=0.1)
    assert levels[-order] == pytest.approx(expected, abs=0.1)


def test_sawtooth_worst_is_the_fundamental(tmp_path):
    found = spur_of(tmp_path, sawtooth(1e-3))
    assert abs(found["order"]) == 1
    assert found["dbc"] == pytest.approx(20 * math.log10(1e-3 / math.pi), abs=0.1)


# DRIFT

def test_frequency_offset_shows_as_drift(tmp_path):
    offset = 1e3
    found = spur_of(tmp_path, lambda t: 2 * math.pi * offset * t)
    assert found["drift_rad"] == pytest.approx(2 * math.pi * offset / F_REF, rel=1e-3)


# BAD INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(spur_measure.SpurError):
        spur_measure.spur_dbc(tmp_path / "none.txt", F_REF, 0.0, PERIODS)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "crossings.txt"
    path.write_text("# time_s direction\n")
    with pytest.raises(spur_measure.SpurError):
        spur_measure.spur_dbc(path, F_REF, 0.0, PERIODS)


@pytest.mark.parametrize("case", ["crossings_garbled.txt", "crossings_not_alternating.txt",
                                  "crossings_backwards.txt"])
def test_garbled_file_fails(case):
    with pytest.raises(spur_measure.SpurError):
        spur_measure.read_crossings(CASES / case)


def test_missing_crossing_fails(tmp_path):
    times, directions = crossings_of(lambda t: 0 * t)
    path = tmp_path / "crossings.txt"
    spur_measure.write_crossings(path, np.delete(times, [40, 41]), np.delete(directions, [40, 41]))
    with pytest.raises(spur_measure.SpurError):
        spur_measure.spur_dbc(path, F_REF, 0.0, PERIODS)


def test_too_few_periods_fail(tmp_path):
    path = tmp_path / "crossings.txt"
    spur_measure.write_crossings(path, *crossings_of(sine(0.01), periods=2))
    with pytest.raises(spur_measure.SpurError):
        spur_measure.spur_dbc(path, F_REF, 0.0, 4)
    with pytest.raises(spur_measure.SpurError):
        spur_measure.spur_dbc(path, F_REF, 0.0, 2)


# WAVEFORM CROSSINGS

def test_waveform_crossings_of_a_sine():
    time = np.arange(0, 3e-9, 1e-12)
    times, directions = spur_measure.waveform_crossings(time, np.sin(2 * math.pi * F_OUT * time + 0.3))
    expected = (np.arange(times.size) * math.pi + math.pi - 0.3) / (2 * math.pi * F_OUT)
    assert times == pytest.approx(expected, abs=1e-15)
    assert directions[0] == -1 and directions[1] == 1


# TRACKING STEP

def staircase(steps, drift=0.0, edges=(10e-9, 20e-9)):
    time = np.arange(0, 30e-9, 5e-12)
    vtune = 0.9 + drift * time + sum(step * (time > edge) for step, edge in zip(steps, edges))
    return time, vtune


WINDOWS = ((5e-9, 9e-9), (15e-9, 19e-9), (25e-9, 29e-9))
INSTANTS = (10e-9, 20e-9)


@pytest.mark.parametrize("drift", [0.0, 2e3, -2e3])
def test_vtune_steps_of_a_staircase(drift):
    time, vtune = staircase((30e-6, -25e-6), drift)
    assert spur_measure.vtune_steps(time, vtune, WINDOWS, INSTANTS) == pytest.approx([30e-6, -25e-6], abs=1e-8)


@pytest.mark.parametrize("up, down", [(30e-6, -25e-6), (25e-6, -30e-6)])
def test_step_takes_the_larger_either_way(up, down):
    assert spur_measure.step_hz([up, down], 200e6) == pytest.approx(6e3)


def test_step_doubles_with_the_gain():
    single = spur_measure.step_hz([30e-6, -30e-6], 200e6)
    assert spur_measure.step_hz([30e-6, -30e-6], 400e6) == pytest.approx(2 * single)


@pytest.mark.parametrize("steps", [[30e-6, 25e-6], [-30e-6, -25e-6], [-30e-6, 25e-6], [30e-6]])
def test_steps_of_the_wrong_sign_fail(steps):
    with pytest.raises(spur_measure.SpurError):
        spur_measure.step_hz(steps, 200e6)


def test_gain_of_a_falling_tuning_is_negative():
    assert spur_measure.gain_hz_per_v(2.41e9, 2.40e9, 0.85, 0.95) == pytest.approx(-1e8)
    with pytest.raises(spur_measure.SpurError):
        spur_measure.gain_hz_per_v(2.40e9, 2.41e9, 0.95, 0.85)


def test_window_without_samples_fails():
    time, vtune = staircase((30e-6, -25e-6))
    with pytest.raises(spur_measure.SpurError):
        spur_measure.vtune_steps(time, vtune, ((40e-9, 45e-9), (15e-9, 19e-9)), (10e-9,))


def test_step_outside_its_windows_fails():
    time, vtune = staircase((30e-6, -25e-6))
    with pytest.raises(spur_measure.SpurError):
        spur_measure.vtune_steps(time, vtune, WINDOWS, (10e-9, 27e-9))


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10e-9, 1001)
    assert spur_measure.window_mean(time, 1e8 * time, 1.995e-9, 6.005e-9) == pytest.approx(0.4, rel=1e-6)


# DETUNING BETWEEN PULSES

@pytest.mark.parametrize("offset", [4e3, -4e3, 8e3])
def test_detuning_between_pulses(offset):
    pulses = 0.7e-9 + np.arange(PERIODS + 1) / F_REF

    def sawtooth_with_offset(t):
        since = (t - pulses[0]) % (1 / F_REF)
        return 2 * math.pi * offset * since

    times, _ = crossings_of(sawtooth_with_offset)
    found = spur_measure.between_pulses_hz(times, F_REF, pulses, 2e-9, 0.2e-9)
    assert found == pytest.approx(offset, rel=0.01)


def test_detuning_needs_two_pulses():
    times, _ = crossings_of(lambda t: 0 * t)
    with pytest.raises(spur_measure.SpurError):
        spur_measure.between_pulses_hz(times, F_REF, [1e-9], 2e-9, 0.2e-9)


# SNAPSHOT

COIL_OHMS = 4.35
SNAP_OMEGA = 2 * math.pi * 2.4e9
SNAP_INDUCTANCE = 3e-9


def snapshot_table(path, amplitude=1.2, header=None, steps=400):
    """Tank voltage A cos(wt) with its coil current A sin(wt) / (w L), and a node that ramps with time."""
    time = np.linspace(0, 1e-9, steps)
    difference = amplitude * np.cos(SNAP_OMEGA * time)
    current = amplitude * np.sin(SNAP_OMEGA * time) / (SNAP_OMEGA * SNAP_INDUCTANCE)
    columns = {"time": time, "tank_p": 0.9 + difference / 2, "tank_n": 0.9 - difference / 2,
               "l.xcoil.ls#branch": current, "xvco.var_q": 0.5 + 1e8 * time, "vdd": 1.8 + 0 * time,
               "xvco.xv1.cg_int1": 1e20 + 0 * time, "time ": time}
    names = header or ["time", "tank_p", "tank_n", "l.xcoil.ls#branch", "xvco.var_q", "vdd", "xvco.xv1.cg_int1"]
    rows = [" ".join(names + ["time"])]
    rows += [" ".join(f"{columns[name][index]:.12e}" for name in names) + f" {time[index]:.12e}"
             for index in range(steps)]
    Path(path).write_text("\n".join(rows) + "\n")


def test_snapshot_at_the_resistive_drop(tmp_path):
    snapshot_table(tmp_path / "snap.txt")
    instant, state = spur_measure.snapshot(tmp_path / "snap.txt", COIL_OHMS, left_out=("vdd",))
    angle = math.atan(SNAP_OMEGA * SNAP_INDUCTANCE / COIL_OHMS)
    assert instant == pytest.approx(angle / SNAP_OMEGA, abs=0.5e-12)
    assert state["tank_p"] - state["tank_n"] == pytest.approx(1.2 * math.cos(angle), abs=2e-3)
    assert state["xvco.var_q"] == pytest.approx(0.5 + 1e8 * instant, abs=1e-6)
    assert set(state) == {"tank_p", "tank_n", "xvco.var_q"}


def test_snapshot_is_before_a_falling_crossing(tmp_path):
    snapshot_table(tmp_path / "snap.txt", amplitude=-1.2)
    instant, state = spur_measure.snapshot(tmp_path / "snap.txt", COIL_OHMS)
    assert state["tank_p"] > state["tank_n"]
    assert instant > 0.25 / 2.4e9


def test_snapshot_missing_file_fails(tmp_path):
    with pytest.raises(spur_measure.SpurError):
        spur_measure.snapshot(tmp_path / "none.txt", COIL_OHMS)


def test_snapshot_without_the_coil_current_fails(tmp_path):
    snapshot_table(tmp_path / "snap.txt", header=["time", "tank_p", "tank_n", "xvco.var_q"])
    with pytest.raises(spur_measure.SpurError):
        spur_measure.snapshot(tmp_path / "snap.txt", COIL_OHMS)


def test_snapshot_garbled_fails(tmp_path):
    snapshot_table(tmp_path / "snap.txt")
    lines = (tmp_path / "snap.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 3)
    (tmp_path / "snap.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(spur_measure.SpurError):
        spur_measure.snapshot(tmp_path / "snap.txt", COIL_OHMS)


def test_snapshot_of_a_stopped_tank_fails(tmp_path):
    snapshot_table(tmp_path / "snap.txt", amplitude=0.0)
    with pytest.raises(spur_measure.SpurError):
        spur_measure.snapshot(tmp_path / "snap.txt", COIL_OHMS)
