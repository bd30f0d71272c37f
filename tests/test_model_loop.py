import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import oscillator, params  # noqa: E402
from model.injection import PullCurve  # noqa: E402
from model.loop import Controls, Loop  # noqa: E402

FREF = 100e6
TARGET = 24 * FREF
BANK = 16
BETA = 0.09
RISING = 2 * math.pi - 0.2


def parameters(**changes):
    phases = np.arange(64) * 2 * math.pi / 64
    curve = PullCurve.sinusoid(BETA, -0.0024, rising_rad=RISING)
    values = dict(
        corner="tt", source="test case with known answers",
        inductance_h=3e-9, c_fixed_f=1.25e-12, c_step_f=13.7e-15, c_varactor_f=[-0.15e-12], vtune_centre_v=0.9,
        amplitude_v=1.1, pull_phase_rad=phases.tolist(), pull_rad=curve(phases).tolist(), pulse_s=100e-12,
        sampler_offset_v=0.0, sampler_skew_s=0.0, slope_delay_s=104e-12,
        pump_up_a=20e-6, pump_dn_a=19e-6, qstep_up_c=2.85e-15, qstep_dn_c=2.82e-15, idle_c=0.0,
        r_ohm=26e3, c1_f=63e-12, c2_f=7e-12, vpre_v=0.9, vdd_v=1.8, divider_delay_s=0.0, pfdwidth_threshold_s=80e-12)
    values.update(changes)
    return params.validate(values)


def loop_at(p, frequency, phase=None):
    loop = Loop(p, FREF, reference_noise=False)
    loop.vtune = oscillator.vtune_for(p, BANK, frequency)
    if phase is not None:
        loop.phase_rad = phase
    return loop


TRACKING = Controls(bank=BANK, code=12, inj_en=True, trk=True, trk_en=True)
FREE = Controls(bank=BANK, code=12)
ACQUIRE = Controls(bank=BANK, code=12, div_run=True, pfd_en=True)


# FREE RUN

@pytest.mark.parametrize("detuning", [200e3, -350e3])
def test_free_run_drifts_by_the_detuning(detuning):
    p = parameters()
    loop = loop_at(p, TARGET + detuning, phase=RISING)
    errors = [loop.cycle(FREE).phase_error_rad for _ in range(11)]
    # 2 pi x detuning x T a cycle: 12.6 mrad at 200 kHz
    expected = 2 * math.pi * detuning / FREF * np.arange(11)
    assert np.array(errors) - errors[0] == pytest.approx(expected, abs=1e-9)


# INJECTION

@pytest.mark.parametrize("lock", [RISING, RISING - math.pi])
@pytest.mark.parametrize("step", [0.02, -0.03])
def test_phase_step_decays_by_one_minus_beta(lock, step):
    p = parameters()
    loop = loop_at(p, TARGET, phase=lock + step)
    errors = np.array([loop.cycle(Controls(bank=BANK, code=12, inj_en=True)).phase_error_rad
                       for _ in range(21)])
    assert errors[0] == pytest.approx(step, abs=1e-6)
    assert errors[1] / errors[0] == pytest.approx(1 - BETA, abs=2e-3)
    assert errors[20] / errors[0] == pytest.approx((1 - BETA) ** 20, rel=0.03)


def test_detuned_lock_rests_where_the_pull_cancels_the_drift():
    p = parameters()
    detuning = 100e3
    loop = loop_at(p, TARGET + detuning, phase=RISING)
    for _ in range(300):
        error = loop.cycle(Controls(bank=BANK, code=12, inj_en=True)).phase_error_rad
    # a fast oscillator rests early, where each pulse takes back 2 pi x detuning x T
    assert error == pytest.approx(2 * math.pi * detuning / FREF / BETA, rel=0.02)


# SAMPLERS AND STEPPER

@pytest.mark.parametrize("lock, slope", [(RISING, True), (RISING - math.pi, False)])
@pytest.mark.parametrize("offset, up", [(-0.05, True), (0.05, False)])
def test_stepper_moves_towards_lock_at_both_lock_points(lock, slope, offset, up):
    p = parameters()
    loop = loop_at(p, TARGET, phase=lock + offset)
    before = loop.vtune
    seen = loop.cycle(TRACKING)
    assert seen.slope is slope
    assert seen.phase is (slope != up)
    step = p.qstep_up_c if up else -p.qstep_dn_c
    assert seen.vtune - before == pytest.approx(step / (p.c1_f + p.c2_f), rel=1e-9)


def test_late_sampler_reads_the_oscillator_early():
    skew = 5e-12
    shift = 2 * math.pi * TARGET * skew
    p = parameters(sampler_skew_s=skew)
    assert loop_at(p, TARGET, phase=RISING - shift / 2).cycle(TRACKING).phase is True
    assert loop_at(p, TARGET, phase=RISING - 1.5 * shift).cycle(TRACKING).phase is False
    unskewed = parameters()
    assert loop_at(unskewed, TARGET, phase=RISING - shift / 2).cycle(TRACKING).phase is False


def test_sampler_offset_moves_the_decision():
    # 10 mV on 1.1 V moves the flip by asin(10/1100) rad, 9.1 mrad
    p = parameters(sampler_offset_v=0.01)
    assert loop_at(p, TARGET, phase=RISING + 0.005).cycle(TRACKING).phase is False
    assert loop_at(p, TARGET, phase=RISING + 0.013).cycle(TRACKING).phase is True


def test_tracking_settles_a_detuned_start():
    p = parameters()
    loop = loop_at(p, TARGET + 100e3, phase=RISING + 0.5)
    seen = [loop.cycle(TRACKING) for _ in range(400)]
    step = oscillator.gain(p, BANK, loop.vtune) * p.qstep_up_c / (p.c1_f + p.c2_f)
    # the stepper never rests, so the loop ends in a limit cycle of a few steps about lock
    assert max(abs(item.freq_hz - TARGET) for item in seen[-100:]) < 6 * step
    assert max(abs(item.phase_error_rad) for item in seen[-100:]) < 0.01


# PFD PATH

def charge(loop):
    return loop.parameters.c1_f * loop.c1_v + loop.parameters.c2_f * loop.c2_v


def test_pfd_pulse_charge_up_and_down():
    p = parameters()
    fast = loop_at(p, 2.45e9, phase=0.0)
    before = charge(fast)
    seen = fast.cycle(ACQUIRE)
    # the count of 24 ends 9.80 ns after the first rising crossing, so a down pulse runs to the cycle's end
    assert len(seen.div_edges) == 1
    assert charge(fast) - before == pytest.approx(-p.pump_dn_a * (1 / FREF - seen.div_edges[0]), rel=1e-6)

    slow = loop_at(p, 2.35e9, phase=0.0)
    assert slow.cycle(ACQUIRE).div_edges == []
    before = charge(slow)
    seen = slow.cycle(ACQUIRE)
    assert charge(slow) - before == pytest.approx(p.pump_up_a * seen.div_edges[0], rel=1e-6)


def test_pfd_raises_a_slow_oscillator_from_the_first_cycle():
    p = parameters()
    loop = loop_at(p, 2.39e9)
    charges, seen = [charge(loop)], []
    for _ in range(20):
        seen.append(loop.cycle(ACQUIRE))
        charges.append(charge(loop))
    # vtune itself falls back after the first pulse's kick across R, so the filter's charge is what rises
    assert all(later > earlier for earlier, later in zip(charges, charges[1:]))
    assert seen[-1].freq_hz > 2.39e9
    assert seen[1].wide and not seen[2].wide   # 10.035 ns, then 63 ps against 80 ps


@pytest.mark.parametrize("fref, late", [(120e6, True), (85e6, False)])
def test_width_detector_names_the_wide_side(fref, late):
    # With vtune held at a compliance limit the error wraps once every few cycles and only the wraps are short.
    loop = Loop(parameters(), fref, reference_noise=False)
    seen = [loop.cycle(ACQUIRE) for _ in range(800)][400:]
    wide = [item for item in seen if item.wide]
    assert len(wide) > 0.75 * len(seen)
    assert all(item.late is late for item in wide)
    assert not any(item.late for item in seen if not item.wide)


def test_late_holds_while_the_pfd_is_gated():
    loop = loop_at(parameters(), 2.39e9, phase=0.0)
    for _ in range(10):
        seen = loop.cycle(ACQUIRE)
    assert seen.wide and seen.late
    gated = [loop.cycle(Controls(bank=BANK, code=12, div_run=True)) for _ in range(5)]
    assert all(item.wide and item.late for item in gated)


@pytest.mark.parametrize("start", [2.39e9, 2.41e9])
def test_pfd_pulls_the_frequency_to_lock(start):
    # A fast start first pumps up: the first reference edge comes before any divider edge, and the PFD takes
    # every later divider edge as late until the divider gains a whole cycle.
    p = parameters()
    loop = loop_at(p, start)
    seen = [loop.cycle(ACQUIRE) for _ in range(1500)]
    assert abs(seen[-1].freq_hz - TARGET) < 10e3
    assert (seen[-1].vtune > seen[0].vtune) is (start < TARGET)
    assert not seen[-1].wide
    assert all(0 <= edge < 1 / FREF for item in seen for edge in item.div_edges)


@pytest.mark.parametrize("fref, bound", [(120e6, 1.4), (85e6, 0.4)])
def test_pfd_stops_at_the_pump_compliance(fref, bound):
    # no code reaches 24 x 85 or 24 x 120 MHz, so the pump runs into one end of its range and stays there
    loop = Loop(parameters(), fref, reference_noise=False)
    seen = [loop.cycle(ACQUIRE).vtune for _ in range(800)]
    assert seen[-1] == pytest.approx(bound, abs=1e-3)   # C2 shares charge with C1 between pulses
    assert 0.4 - 1e-9 <= min(seen) and max(seen) <= 1.4 + 1e-9


def test_stepper_stops_at_the_pump_compliance():
    loop = loop_at(parameters(), TARGET, phase=RISING)
    loop.vtune = 1.4
    loop.phase, loop.slope = True, False
    loop._falling(Controls(bank=BANK, code=12, trk=True, trk_en=True))
    assert loop.vtune == pytest.approx(1.4, abs=1e-12)


def test_filter_update_is_exact():
    p = parameters(r_ohm=26e3)
    loop = loop_at(p, TARGET)
    loop.c1_v, loop.c2_v = 0.85, 0.93
    current, span = 20e-6, 3e-9

    def slope(_, v):
        into_c1 = (v[1] - v[0]) / p.r_ohm
        return [into_c1 / p.c1_f, (current - into_c1) / p.c2_f]

    solved = solve_ivp(slope, (0, span), [0.85, 0.93], rtol=1e-12, atol=1e-15).y[:, -1]
    assert loop._filter(0.85, 0.93, current, span, bypass=False) == pytest.approx(tuple(solved), abs=1e-9)


# DIVIDER, PRESET AND CONTROLS

def test_divider_counts_twice_the_code():
    p = parameters(divider_delay_s=300e-12)
    loop = loop_at(p, TARGET, phase=0.0)
    edges = [loop.cycle(Controls(bank=BANK, code=6, div_run=True)).div_edges for _ in range(5)]
    assert all(len(cycle) == 2 for cycle in edges[1:])
    assert edges[2][1] - edges[2][0] == pytest.approx(12 / TARGET, abs=1e-15)
    assert all(0 <= edge < 1 / FREF for cycle in edges for edge in cycle)
    assert loop.cycle(Controls(bank=BANK, code=6, div_run=False)).div_edges == []


def test_divider_delay_shifts_every_edge():
    early = loop_at(parameters(), TARGET, phase=0.0)
    late = loop_at(parameters(divider_delay_s=300e-12), TARGET, phase=0.0)
    controls = Controls(bank=BANK, code=12, div_run=True)
    for _ in range(3):
        first, second = early.cycle(controls).div_edges, late.cycle(controls).div_edges
    assert second[0] - first[0] == pytest.approx(300e-12, abs=1e-15)


def test_preset_holds_vtune_at_vpre():
    p = parameters()
    loop = loop_at(p, 2.45e9)
    seen = [loop.cycle(Controls(bank=BANK, code=12, div_run=True, preset=True, pfd_en=True)) for _ in range(3)]
    assert all(item.vtune == pytest.approx(p.vpre_v, abs=1e-12) for item in seen)


@pytest.mark.parametrize("bank, code", [(32, 12), (-1, 12), (16, 2), (16, 16)])
def test_controls_out_of_range_fail(bank, code):
    with pytest.raises(ValueError):
        loop_at(parameters(), TARGET).cycle(Controls(bank=bank, code=code))


def test_reference_noise_repeats_with_its_seed():
    p = parameters()
    runs = []
    for _ in range(2):
        loop = Loop(p, FREF, seed=7)
        loop.vtune = oscillator.vtune_for(p, BANK, TARGET)
        runs.append([loop.cycle(FREE).phase_error_rad for _ in range(50)])
    quiet = loop_at(p, TARGET)
    clean = [quiet.cycle(FREE).phase_error_rad for _ in range(50)]
    assert runs[0] == runs[1]
    assert runs[0] != pytest.approx(clean, abs=1e-6)


def test_parameters_are_not_changed_by_a_run():
    p = parameters()
    copy = dataclasses.replace(p)
    loop = loop_at(p, TARGET)
    for _ in range(5):
        loop.cycle(TRACKING)
    assert p == copy


# SETTLE SCRIPT

def test_settle_helpers_set_beta_and_step():
    from model import settle
    p = parameters()
    scaled = settle.with_beta(p, 0.12)
    curve = PullCurve(scaled.pull_phase_rad, scaled.pull_rad)
    assert curve.beta("rising") == pytest.approx(0.12, rel=1e-6)
    assert curve.mean() == pytest.approx(-0.0024, abs=1e-9)
    vtune = oscillator.vtune_for(p, BANK, TARGET)
    stepped = settle.with_step(p, BANK, vtune, 9e3)
    mean = 0.5 * (stepped.qstep_up_c + stepped.qstep_dn_c)
    assert oscillator.gain(p, BANK, vtune) * mean / (p.c1_f + p.c2_f) == pytest.approx(9e3, rel=1e-6)
    assert stepped.qstep_up_c / stepped.qstep_dn_c == pytest.approx(2.85 / 2.82, rel=1e-9)


def test_settle_peak_to_peak_of_a_known_track():
    from model import settle
    from model.loop import Observation
    seen = [Observation(phase_error_rad=0.0) for _ in range(61)]
    seen[55] = Observation(phase_error_rad=2 * math.pi * TARGET * 1e-12)    # 1 ps
    seen[49] = Observation(phase_error_rad=-1.0)                            # outside the window
    assert settle.peak_to_peak_ps(seen, FREF) == pytest.approx(1.0, rel=1e-9)
