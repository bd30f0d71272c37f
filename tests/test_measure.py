import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

F_OUT = 2.4e9
F_REF = 100e6


def sine(frequency, duration, phase=0.0, step=1e-12):
    t = np.arange(0.0, duration, step)
    return t, np.sin(2 * math.pi * frequency * t + phase)


def edges(frequency, start, stop, shift=0.0):
    count = int((stop - start) * frequency) + 2
    return start + shift + np.arange(count) / frequency


# CROSSINGS

def test_rising_crossings_of_a_sine():
    t, v = sine(F_OUT, 5e-9, phase=-math.pi / 2)
    found = measure.crossings(t, v, 0.0, "rise")
    expected = (0.25 + np.arange(found.size)) / F_OUT
    assert found.size == 12
    assert np.max(np.abs(found - expected)) < 0.05e-12


def test_falling_crossings_differ_from_rising():
    t, v = sine(F_OUT, 5e-9, phase=-math.pi / 2)
    rising, falling = measure.crossings(t, v, 0.0, "rise"), measure.crossings(t, v, 0.0, "fall")
    assert abs((falling[0] - rising[0]) * F_OUT - 0.5) < 1e-3


def test_crossing_level_is_used():
    t = np.linspace(0, 1, 1001)
    assert measure.crossings(t, t, 0.25)[0] == pytest.approx(0.25)
    assert measure.crossings(t, t, 0.75)[0] == pytest.approx(0.75)


def test_frequency_is_not_off_by_two():
    t, v = sine(F_OUT, 10e-9)
    assert measure.frequency(t, v) == pytest.approx(F_OUT, rel=1e-4)
    t, v = sine(F_OUT / 2, 10e-9)
    assert measure.frequency(t, v) == pytest.approx(F_OUT / 2, rel=1e-4)


def test_bad_edge_name_and_short_input_fail():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(measure.MeasureError):
        measure.crossings([0], [0])
    with pytest.raises(measure.MeasureError):
        measure.frequency(np.linspace(0, 1, 10), np.zeros(10))


# COUNTS

def test_cycle_counts_find_a_missing_edge():
    ref = np.arange(4) / F_REF
    osc = edges(F_OUT, -0.1e-9, 3.1 / F_REF)
    counts = measure.cycle_counts(ref, osc)
    assert list(counts) == [24, 24, 24]
    dropped = np.delete(osc, 30)
    assert list(measure.cycle_counts(ref, dropped)) == [24, 23, 24]


def test_cycle_counts_need_spanning_edges():
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(np.arange(4) / F_REF, edges(F_OUT, 1e-9, 2e-8))


# PHASE

def test_locked_output_has_constant_phase():
    ref = np.arange(10) / F_REF
    osc = edges(F_OUT, -1e-9, 10.1 / F_REF, shift=0.1e-12)
    phase = measure.phase_error_ps(osc, ref, F_OUT)
    assert measure.peak_to_peak(phase) < 1e-3


def test_phase_sign_early_is_positive():
    ref = np.arange(10) / F_REF
    on_time = measure.phase_error_ps(edges(F_OUT, -1e-9, 11 / F_REF), ref, F_OUT)
    early = measure.phase_error_ps(edges(F_OUT, -1e-9, 11 / F_REF, shift=-10e-12), ref, F_OUT)
    assert np.mean(early - on_time) == pytest.approx(10.0, abs=1e-6)


def test_phase_of_a_detuned_output_ramps():
    ref = np.arange(11) / F_REF
    osc = edges(F_OUT * (1 + 1e-4), -1e-9, 11 / F_REF)
    phase = measure.phase_error_ps(osc, ref, F_OUT)
    drift = 1e-4 * 1e-8 * 1e12
    assert phase[-1] - phase[0] == pytest.approx(10 * drift, rel=1e-3)


def test_phase_unwraps_through_whole_cycles():
    ref = np.arange(21) / F_REF
    osc = edges(F_OUT * (1 + 3e-3), -1e-9, 21 / F_REF)
    phase = measure.phase_error_ps(osc, ref, F_OUT)
    assert np.all(np.diff(phase) > 0)
    assert phase[-1] - phase[0] > 1e12 / F_OUT


def test_phase_needs_spanning_edges():
    with pytest.raises(measure.MeasureError):
        measure.phase_error_ps(edges(F_OUT, 1e-9, 2e-8), np.arange(3) / F_REF, F_OUT)
    with pytest.raises(measure.MeasureError):
        measure.phase_error_ps(edges(F_OUT, 0, 2e-8), np.arange(3) / F_REF, 0)


# WORST

@pytest.mark.parametrize("values", [(1.5, 3.0), (3.0, 1.5)])
def test_worst_picks_the_largest_in_either_order(values):
    assert measure.worst(values, "max") == 3.0


@pytest.mark.parametrize("values", [(50.0, 61.0), (61.0, 50.0)])
def test_worst_picks_the_smallest_in_either_order(values):
    assert measure.worst(values, "min") == 50.0


def test_worst_refuses_a_missing_figure():
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, None], "max")
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")], "min")
    with pytest.raises(measure.MeasureError):
        measure.worst([], "max")
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak([])


# DUTY

@pytest.mark.parametrize("duty", [40.0, 60.0])
def test_duty_of_a_square_wave(duty):
    t = np.arange(0, 10e-9, 0.5e-12)
    v = np.where((t * F_OUT) % 1.0 < duty / 100, 1.8, 0.0)
    assert measure.duty_pct(t, v, 0.9) == pytest.approx(duty, abs=0.1)


def test_duty_of_a_flat_line_fails():
    with pytest.raises(measure.MeasureError):
        measure.duty_pct(np.linspace(0, 1e-9, 100), np.zeros(100), 0.9)


# SPUR

@pytest.mark.parametrize("peak, expected", [(0.02, -40.0), (0.002, -60.0)])
def test_spur_of_a_known_phase_modulation(peak, expected):
    count = np.arange(24 * 40)
    ideal = count / F_OUT
    modulated = ideal - peak * np.sin(2 * math.pi * F_REF * ideal) / (2 * math.pi * F_OUT)
    assert measure.spur_dbc(modulated, F_REF) == pytest.approx(expected, abs=0.2)


def test_spur_finds_the_second_harmonic():
    ideal = np.arange(24 * 40) / F_OUT
    modulated = ideal - 0.02 * np.sin(2 * math.pi * 2 * F_REF * ideal) / (2 * math.pi * F_OUT)
    assert measure.spur_dbc(modulated, F_REF) == pytest.approx(-40.0, abs=0.2)


def test_clean_output_has_no_spur():
    assert measure.spur_dbc(np.arange(24 * 40) / F_OUT, F_REF) < -150


def test_spur_needs_a_whole_reference_period():
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(np.arange(10) / F_OUT, F_REF)


# TABLES

def test_read_table_both_layouts(tmp_path):
    single = tmp_path / "single.txt"
    single.write_text("0 1 2\n1e-12 3 4\n")
    columns = measure.read_table(single, ["a", "b"])
    assert list(columns["b"]) == [2.0, 4.0]
    paired = tmp_path / "paired.txt"
    paired.write_text("0 1 0 2\n1e-12 3 1e-12 4\n")
    columns = measure.read_table(paired, ["a", "b"])
    assert list(columns["a"]) == [1.0, 3.0]
    assert list(columns["time"]) == [0.0, 1e-12]


def test_read_table_skips_a_header(tmp_path):
    path = tmp_path / "named.txt"
    path.write_text("time v(a)\n0 1\n1e-12 2\n")
    assert list(measure.read_table(path, ["a"])["a"]) == [1.0, 2.0]


@pytest.mark.parametrize("text", ["", "0 1\n1e-12\n", "0 x\n1 2\n", "1 1\n0 2\n"])
def test_read_table_refuses_garbled_input(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["a"])


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", ["a"])
