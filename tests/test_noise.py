import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import noise  # noqa: E402

BAND = (10e3, 50e6)


# INTEGRATION

def test_flat_phase_noise_integrates_to_its_rms():
    offsets = noise.offsets(BAND, 2000)
    density = np.full_like(offsets, 1e-12)
    expected = math.sqrt(1e-12 * (BAND[1] - BAND[0]))
    assert noise.band_rms(offsets, density, BAND) == pytest.approx(expected, rel=1e-3)


def test_integration_needs_the_whole_band():
    offsets = noise.offsets((100e3, 50e6))
    with pytest.raises(ValueError):
        noise.band_rms(offsets, np.ones_like(offsets), BAND)


# OSCILLATOR

def test_white_current_into_a_known_tank_gives_the_known_phase_noise():
    # 1 pF and 1 V give q_max 1 pC, and a cosine ISF has Gamma_rms 1/sqrt(2)
    q_max = 1e-12
    level = noise.hajimiri(1e6, (1 / math.sqrt(2)) / q_max, 0.0, 1e-22)
    expected = 0.5 * 1e-22 / (q_max ** 2 * 2 * (2 * math.pi * 1e6) ** 2)
    assert level == pytest.approx(expected, rel=1e-9)
    assert 10 * math.log10(level) == pytest.approx(-122.0, abs=0.05)
    assert noise.hajimiri(2e6, 1 / math.sqrt(2) / q_max, 0.0, 1e-22) == pytest.approx(level / 4, rel=1e-9)


def test_flicker_corner_of_the_phase_noise_follows_the_isf_dc_value():
    white, corner = 1e-22, 1e6
    rms, dc = 0.7e12, 0.2e12
    flicker = lambda offset: white * corner / offset  # noqa: E731
    up_converted = corner * (dc / rms) ** 2
    at = noise.hajimiri(up_converted, rms, dc, white, flicker(up_converted))
    assert at == pytest.approx(2 * noise.hajimiri(up_converted, rms, dc, white), rel=1e-9)
    # no dc value, no up-conversion
    assert noise.hajimiri(1e4, rms, 0.0, white, flicker(1e4)) == pytest.approx(noise.hajimiri(1e4, rms, 0.0, white))


# INJECTION

def test_injection_high_pass_halves_the_noise_power_at_its_corner():
    corner = noise.injection_corner(0.1, 100e6)
    assert corner == pytest.approx(0.1 * 100e6 / (2 * math.pi))
    assert noise.high_pass(corner, corner) == pytest.approx(0.5)
    assert noise.low_pass(corner, corner) == pytest.approx(0.5)
    assert noise.high_pass(corner / 10, corner) == pytest.approx(1 / 101)
    assert noise.low_pass(corner / 10, corner) == pytest.approx(100 / 101)


def test_twice_the_beta_moves_the_corner_by_two():
    assert noise.injection_corner(0.18, 100e6) == pytest.approx(2 * noise.injection_corner(0.09, 100e6))
    corner = noise.injection_corner(0.09, 100e6)
    assert noise.high_pass(2 * corner, noise.injection_corner(0.18, 100e6)) == pytest.approx(0.5)


# VTUNE AND RAMPS

def test_vtune_noise_through_the_oscillator_gain():
    assert noise.vtune_phase(1e6, 100e6, 1e-16) == pytest.approx(1e-12)
    assert noise.vtune_phase(2e6, 100e6, 1e-16) == pytest.approx(0.25e-12)


def test_ramp_timing_from_white_current_and_reset_noise():
    current, capacitance, swing, white, fref, kelvin = 100e-6, 30e-15, 0.9, 1e-22, 100e6, 300.0
    duration = capacitance * swing / current
    variance = white * duration / (2 * current ** 2) + noise.BOLTZMANN * kelvin * capacitance / current ** 2
    found = noise.ramp_timing(np.array([1e5]), current, capacitance, swing, white, 0.0, fref, kelvin)
    assert found[0] == pytest.approx(2 * variance / fref, rel=1e-9)
    flicker = noise.ramp_timing(np.array([1e5]), current, capacitance, swing, 0.0, 1e-20, fref, 0.0)
    assert flicker[0] == pytest.approx((duration / current) ** 2 * 1e-20, rel=1e-9)


# NGSPICE OUTPUT

def raw_text(names, rows, plot="Noise Spectral Density Curves"):
    lines = ["Title: test", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


NAMES = ["frequency", "inoise_spectrum", "onoise.m.xvco.xmn1.msky", "onoise.m.xvco.xmn1.msky.1overf",
         "onoise.m.xvco.xmn1.msky.id", "onoise_r.xcoil.rs1", "onoise_r.xcoil.rs1_1overf",
         "onoise_r.xcoil.rs1_thermal", "onoise.m.xinjector.xtail.msky", "onoise_riref", "onoise_spectrum"]
ROWS = [[1e3, 1.0, 3e-10, 2e-10, 1e-10, 4e-11, 0.0, 4e-11, 1e-11, 1e-13, 5e-10],
        [1e9, 1.0, 1e-11, 1e-14, 1e-11, 4e-11, 0.0, 4e-11, 2e-11, 1e-13, 5e-11]]


def test_raw_noise_groups_by_instance_and_keeps_the_flicker_part(tmp_path):
    path = tmp_path / "tank.raw"
    path.write_text(raw_text(NAMES, ROWS))
    vectors = noise.read_raw(path)
    assert vectors["frequency"].tolist() == [1e3, 1e9]
    total, flicker = noise.group_noise(vectors)
    assert set(total) == {"xvco", "xcoil", "xinjector", "bench"}
    assert total["xvco"][0] == pytest.approx(9e-20)
    assert flicker["xvco"][0] == pytest.approx(4e-20)
    assert total["xcoil"][1] == pytest.approx(1.6e-21)
    assert total["xinjector"][1] == pytest.approx(4e-22)
    assert "xinjector" not in flicker


@pytest.mark.parametrize("damage", ["truncate", "garble", "integrated", "missing"])
def test_damaged_raw_noise_fails(tmp_path, damage):
    path = tmp_path / "tank.raw"
    text = raw_text(NAMES, ROWS, "Integrated Noise" if damage == "integrated" else "Noise Spectral Density Curves")
    if damage == "truncate":
        text = text[:-40]
    if damage == "garble":
        text = text.replace("3.000000e-10", "3.0x0000e-10")
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(noise.NoiseFileError):
        noise.read_raw(path)


def test_raw_noise_without_its_output_spectrum_fails(tmp_path):
    path = tmp_path / "tank.raw"
    path.write_text(raw_text(NAMES[:-1], [row[:-1] for row in ROWS]))
    with pytest.raises(noise.NoiseFileError):
        noise.group_noise(noise.read_raw(path))


def test_spectrum_file_reads_and_rejects_damage(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" 1.0e3  2.0e-10\n 1.0e4  1.0e-10\n")
    frequency, density = noise.read_spectrum(good)
    assert frequency.tolist() == [1e3, 1e4] and density.tolist() == [2e-10, 1e-10]
    for name, text in (("empty", ""), ("garbled", "1e3 2e-10\n1e4 nope\n"), ("one column", "1e3\n1e4\n"),
                       ("falling", "1e4 1e-10\n1e3 2e-10\n")):
        path = tmp_path / f"{name}.dat"
        path.write_text(text)
        with pytest.raises(noise.NoiseFileError):
            noise.read_spectrum(path)
    with pytest.raises(noise.NoiseFileError):
        noise.read_spectrum(tmp_path / "absent.dat")


def test_density_interpolates_on_log_axes():
    frequency = np.array([1e3, 1e5])
    power = np.array([1e-18, 1e-22])
    assert noise.density_at(frequency, power, [1e4])[0] == pytest.approx(1e-20, rel=1e-9)
