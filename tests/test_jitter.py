import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import welch

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import isf, jitter, noise, settle  # noqa: E402

F0 = 2.4e9
Q_MAX = 1e-12
PHASES = 12
SPACING = (3 + 1 / PHASES) / F0
FIRST = 1e-9


def gamma(phase):
    """A known ISF: Gamma_rms sqrt(0.2^2 + 1/2), Gamma_dc 0.2, largest just after the rising zero crossing."""
    return 0.2 + np.cos(phase)


def kicked_waveforms(charge=5e-15):
    """A quiet sine and the same sine with phase steps of Gamma(theta) q / q_max at each kick, on a 1 ps grid."""
    kicks = FIRST + SPACING * np.arange(2 * PHASES)
    charges = np.where(np.arange(2 * PHASES) < PHASES, charge, 2 * charge)
    stop = FIRST + 2 * PHASES * SPACING - 1e-12
    time = np.arange(0.0, stop, 1e-12)
    steps = np.zeros(kicks.size)
    phase = np.zeros_like(time)
    for index, when in enumerate(kicks):
        theta = np.mod(2 * math.pi * F0 * when + steps[:index].sum(), 2 * math.pi)
        steps[index] = gamma(theta) * charges[index] / Q_MAX
        phase[time > when] += steps[index]
    quiet = np.sin(2 * math.pi * F0 * time)
    kicked = np.sin(2 * math.pi * F0 * time + phase)
    return time, quiet, kicked, kicks, charges, stop


# ISF FROM KICKS

def test_kicks_give_the_known_isf():
    time, quiet, kicked, kicks, charges, stop = kicked_waveforms()
    found = isf.kick_shifts(time, quiet, kicked, kicks, charges, stop, F0)
    rms, dc = isf.sensitivity(found["phase_rad"], found["shift_rad"], found["charge_c"])
    assert rms * Q_MAX == pytest.approx(math.sqrt(0.04 + 0.5), rel=0.01)
    assert dc * Q_MAX == pytest.approx(0.2, abs=0.01)
    assert isf.linearity(found["shift_rad"], found["charge_c"]) == pytest.approx(1.0, abs=0.01)


def test_an_advance_reads_positive_at_the_rising_crossing():
    time, quiet, kicked, kicks, charges, stop = kicked_waveforms()
    found = isf.kick_shifts(time, quiet, kicked, kicks, charges, stop, F0)
    nearest = np.argmin(np.abs(np.angle(np.exp(1j * found["phase_rad"][:PHASES]))))
    assert found["shift_rad"][nearest] == pytest.approx(1.2 * 5e-15 / Q_MAX, rel=0.05)
    opposite = np.argmin(np.abs(np.angle(np.exp(1j * (found["phase_rad"][:PHASES] - math.pi)))))
    assert found["shift_rad"][opposite] == pytest.approx(-0.8 * 5e-15 / Q_MAX, rel=0.05)


def test_a_sublinear_response_is_caught():
    time, quiet, kicked, kicks, charges, stop = kicked_waveforms()
    found = isf.kick_shifts(time, quiet, kicked, kicks, charges, stop, F0)
    shifts = found["shift_rad"].copy()
    shifts[PHASES:] *= 0.75
    assert isf.linearity(shifts, found["charge_c"]) == pytest.approx(0.75, abs=0.01)
    with pytest.raises(isf.IsfError):
        isf.linearity(found["shift_rad"], np.full(found["charge_c"].size, 5e-15))


def test_kicks_without_crossings_fail():
    time, quiet, kicked, kicks, charges, stop = kicked_waveforms()
    with pytest.raises(isf.IsfError):
        isf.kick_shifts(time, quiet, np.zeros_like(kicked) + 0.5, kicks, charges, stop, F0)
    with pytest.raises(isf.IsfError):
        isf.kick_shifts(time, quiet, kicked, kicks[::-1], charges, stop, F0)
    with pytest.raises(isf.IsfError):
        isf.kick_shifts(time[:2], quiet[:2], kicked[:2], kicks, charges, stop, F0)


# BUDGET

def test_a_flat_source_and_time_errors_add_in_power():
    offsets = noise.offsets((10e3, 50e6), 2000)
    f0 = settle.RATIO * 100e6
    flat = np.full_like(offsets, 1e-12)
    parts = jitter.budget(offsets, 100e6, {"tank": flat}, {"dither": 0.0})
    assert parts["tank"] == pytest.approx(math.sqrt(1e-12 * (50e6 - 10e3)) / (2 * math.pi * f0), rel=1e-3)
    parts = jitter.budget(offsets, 100e6, {}, {"dither": 3e-13, "pump": 4e-13})
    assert parts["total"] == pytest.approx(5e-13)


def test_oscillator_noise_is_high_passed_and_edges_low_passed():
    offsets = np.array([noise.injection_corner(0.1, 100e6)])
    spectra = jitter.output_spectra(offsets, 100e6, 0.1, {"tank": [2.0], "pulse": [1e-30]})
    assert spectra["tank"][0] == pytest.approx(1.0)
    assert spectra["pulse"][0] == pytest.approx(0.5 * (2 * math.pi * 2.4e9) ** 2 * 1e-30)
    assert spectra["reference"][0] == pytest.approx(0.5 * 24 ** 2 * 2 * noise.profile(offsets[0]))


def test_reference_through_the_injection_agrees_with_the_time_domain_model():
    parameters, _ = settle.parameters_from(ROOT / "tests" / "cases" / "model_tt.json", [])
    quiet = dataclasses.replace(parameters, idle_c=0.0)
    errors = jitter.output_error(quiet, 100e6, 2 ** 15, tracking=False, reference_noise=True)
    beta = min(parameters.notes["beta_rising"], parameters.notes["beta_falling"])
    offsets = noise.offsets()
    analytic = jitter.budget(offsets, 100e6, jitter.output_spectra(offsets, 100e6, beta, {}))["reference"]
    assert jitter.band_rms(errors, 100e6) == pytest.approx(analytic, rel=0.2)


# PUMP NOISE SEQUENCE

def test_colored_sequence_has_the_asked_density():
    rate = 100e6
    sequence = jitter.colored_sequence(lambda f: np.full_like(f, 1e-20), 2 ** 16, rate, seed=4)
    frequencies, density = welch(sequence, fs=rate, nperseg=2 ** 10)
    assert np.mean(density[1:-1]) == pytest.approx(1e-20, rel=0.1)
    again = jitter.colored_sequence(lambda f: np.full_like(f, 1e-20), 2 ** 16, rate, seed=4)
    assert np.array_equal(sequence, again)
    sloped = jitter.colored_sequence(lambda f: 1e-20 * 1e6 / f, 2 ** 16, rate, seed=4)
    frequencies, density = welch(sloped, fs=rate, nperseg=2 ** 12)
    low = density[(frequencies > 0.5e6) & (frequencies < 1.5e6)].mean()
    high = density[(frequencies > 5e6) & (frequencies < 15e6)].mean()
    assert low / high == pytest.approx(10, rel=0.3)


# BENCH STEPS

sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402


def test_kick_start_comes_from_the_free_run_presets(tmp_path):
    deck = tmp_path / f"{model_bench.ISF_RUN}.spice"
    nodes = dict(model_bench.START_NODES)
    deck.write_text("title\n.ic v(vtune)=0.9 " + " ".join(f"v({node})={index / 10:.3f}"
                                                         for index, node in enumerate(nodes.values())) + "\n")
    start = model_bench.free_start({"dir": tmp_path})
    assert [start[key] for key in nodes] == pytest.approx([index / 10 for index in range(len(nodes))])
    deck.write_text("title\n.ic v(vtune)=0.9 v(tank_p)=1.0\n")
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.free_start({"dir": tmp_path})
    deck.unlink()
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.free_start({"dir": tmp_path})


def test_kicks_step_once_round_the_cycle_then_double():
    f0 = 2.3e9
    spacing, times, charges, stop = model_bench.kick_times(f0)
    phases = np.mod(f0 * (times[:model_bench.KICK_PHASES] - times[0]), 1.0)
    assert np.diff(phases) == pytest.approx(np.full(model_bench.KICK_PHASES - 1, 1 / model_bench.KICK_PHASES))
    later = f0 * (times[model_bench.KICK_PHASES:] - times[:model_bench.KICK_PHASES])
    assert later - np.round(later) == pytest.approx(np.zeros(model_bench.KICK_PHASES), abs=1e-9)
    assert set(charges[:model_bench.KICK_PHASES]) == {model_bench.KICK_CHARGE}
    assert set(charges[model_bench.KICK_PHASES:]) == {2 * model_bench.KICK_CHARGE}
    assert times[-1] < stop < times[-1] + spacing


def test_corner_temperature_reads_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot\n.temp 125\n")
    assert model_bench.corner_temperature({"header": header}) == pytest.approx(398.15)
    header.write_text("* no temperature\n")
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.corner_temperature({"header": header})


def ramp_raw(path, bias, own):
    """An ascii noise raw file with a flat bias and own contribution, in V/sqrt(Hz) at 1 V/A."""
    names = ["frequency", "onoise.m.xbias.xm4.msky", "onoise.m.xpulsegen.xss.msky", "onoise_spectrum"]
    frequencies = np.logspace(3, 9, 7)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {frequencies.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, frequency in enumerate(frequencies):
        lines += [f" {index}\t{frequency:.6e}", f"\t{bias:.6e}", f"\t{own:.6e}", f"\t{math.hypot(bias, own):.6e}"]
    path.write_text("\n".join(lines) + "\n")


def pulse_folder(tmp_path, start=(1e-11, 1e-11), end=(1e-11, 1e-11), sclk=(1e-11, 1e-11)):
    folder = tmp_path / "pulse"
    folder.mkdir(parents=True)
    for edge, (bias, own) in (("start", start), ("end", end), ("sclk", sclk)):
        ramp_raw(folder / f"noise_pulse_{edge}.raw", bias, own)
    (folder / "noise_pulse.log").write_text("start_ua = 100\nend_ua = 100\nsclk_ua = 100\nstart_ff = 30\n"
                                            "end_ff = 30\nsclk_ff = 30\n")
    return {"pulse": folder / "noise_pulse.spice"}


def ramps(folder):
    return model_bench.ramp_timings(folder, noise.offsets(), 300.0, 1.8)


def test_common_ramp_noise_adds_in_amplitude_and_cancels_at_the_sampler(tmp_path):
    offsets = noise.offsets()
    found = ramps(pulse_folder(tmp_path, start=(2e-11, 1e-11), end=(2e-11, 1e-11), sclk=(2e-11, 1e-11)))
    common = noise.ramp_timing(offsets, 100e-6, 30e-15, 0.9, 4e-22, 0.0, 100e6, 0.0)
    own = noise.ramp_timing(offsets, 100e-6, 30e-15, 0.9, 1e-22, 0.0, 100e6, 300.0)
    assert found["start"]["common"] == pytest.approx(common) and found["sclk"]["own"] == pytest.approx(own)
    assert model_bench.pulse_timing(found) == pytest.approx(common + own / 2, rel=1e-9)
    assert model_bench.sampler_timing(found) == pytest.approx(1.5 * own, rel=1e-9)


def test_pulse_timing_is_the_same_with_the_ramps_swapped(tmp_path):
    first = ramps(pulse_folder(tmp_path / "a", start=(1e-11, 1e-11), end=(4e-11, 3e-11)))
    second = ramps(pulse_folder(tmp_path / "b", start=(4e-11, 3e-11), end=(1e-11, 1e-11)))
    assert model_bench.pulse_timing(first) == pytest.approx(model_bench.pulse_timing(second), rel=1e-9)
    assert model_bench.sampler_timing(first) == pytest.approx(model_bench.sampler_timing(second), rel=1e-9)
    quiet = ramps(pulse_folder(tmp_path / "c"))
    assert np.all(model_bench.pulse_timing(first) > model_bench.pulse_timing(quiet))


def test_ramp_timing_without_its_inputs_fails(tmp_path):
    decks = pulse_folder(tmp_path / "a")
    (decks["pulse"].parent / "noise_pulse.log").write_text("start_ua = 100\n")
    with pytest.raises(model_bench.ch.CharacteriseError) as caught:
        ramps(decks)
    assert "end_ua" in str(caught.value)
    decks = pulse_folder(tmp_path / "b")
    (decks["pulse"].parent / "noise_pulse_sclk.raw").unlink()
    with pytest.raises(noise.NoiseFileError):
        ramps(decks)
    decks = pulse_folder(tmp_path / "c")
    path = decks["pulse"].parent / "noise_pulse_end.raw"
    path.write_text(path.read_text().replace("xbias", "xother"))
    with pytest.raises(model_bench.ModelBenchError):
        ramps(decks)


# TRACKING LOOP WITH NOISE

def test_sampler_timing_noise_reaches_the_output_only_when_present():
    parameters, _ = settle.parameters_from(ROOT / "tests" / "cases" / "model_tt.json", [])
    quiet = jitter.sampler_rms(parameters, 100e6, lambda f: np.zeros_like(f), cycles=2 ** 15)
    assert quiet == pytest.approx(jitter.dither_rms(parameters, 100e6, cycles=2 ** 15), rel=1e-12)
    loud = jitter.sampler_rms(parameters, 100e6, lambda f: np.full_like(f, 1e-30), cycles=2 ** 15)
    assert loud > 1.05 * quiet
