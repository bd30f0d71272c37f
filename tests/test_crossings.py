import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402

ROWS = [
    {"name": "bias_tail", "figure": "bias.tail_ma", "min": 2.2, "max": 2.9, "unit": "mA"},
    {"name": "bias_preset", "figure": "bias.vpre_v", "min": 0.8, "max": 1.0, "unit": "V"},
    {"name": "injection_pulse", "figure": "injector.pulse_ps", "min": 80, "max": 120, "unit": "ps"},
    {"name": "injection_stretch", "figure": "injector.pulse_ps", "min": 90, "stretch": True},
]
PLAN = {"bias": ["ss_cold"], "injector": ["ff_hot"]}

BIAS_PRINTED = """bias ss_cold: vbn_v=0.79697, tail_ma=2.2392, vpre_v=1.05
row bias_tail, met on the schematic: 2.23921 mA (at least 2.2, at most 2.9) at ss_cold
row bias_preset, missed on the schematic: 1.05 V (at least 0.8, at most 1) at ss_cold
Not a sign-off. Schematic of bias; runs in build/crossings/bias_ss_cold/spec
"""
INJECTOR_PRINTED = """injector_serial ff_hot: pulse_ps=96.5
row serial_injection_pulse, met on the schematic: 96.5 ps (at least 80, at most 120) at ff_hot
"""


def results(bias=BIAS_PRINTED, bias_exit=1):
    return {("bias", "ss_cold"): ({"exit": bias_exit}, bias), ("injector", "ff_hot"): ({"exit": 0}, INJECTOR_PRINTED)}


# TABLE

def test_known_table():
    lines, faults = crossings.table(ROWS, PLAN, results())
    assert faults == []
    assert "| bias | ss_cold | bias_tail | at least 2.2, at most 2.9 | 2.23921 mA | met on the schematic |" in lines
    assert "| bias | ss_cold | bias_preset | at least 0.8, at most 1 | 1.05 V | missed on the schematic |" in lines
    assert "| injector | ff_hot | injection_pulse | at least 80, at most 120 | 96.5 ps | met on the schematic |" in lines
    assert not any("injection_stretch |" in line for line in lines)


def test_every_other_corner_says_not_run():
    lines, _ = crossings.table(ROWS, PLAN, results())
    not_run = [line for line in lines if line.endswith("| not run |")]
    assert len(not_run) == 2 * 4 + 1 * 4
    assert "| bias | ff_hot | bias_tail | at least 2.2, at most 2.9 | | not run |" in not_run


def test_missing_figure_fails():
    printed = "\n".join(line for line in BIAS_PRINTED.splitlines() if "bias_preset" not in line)
    lines, faults = crossings.table(ROWS, PLAN, results(printed, bias_exit=0))
    assert len(faults) == 1 and "bias_preset" in faults[0]
    assert "| bias | ss_cold | bias_preset | at least 0.8, at most 1 | | not measured |" in lines


def test_row_not_measured_fails():
    printed = BIAS_PRINTED.replace("row bias_tail, met on the schematic: 2.23921 mA (at least 2.2, at most 2.9) at ss_cold",
                                   "row bias_tail, not measured: ngspice exit 1")
    _, faults = crossings.table(ROWS, PLAN, results(printed))
    assert any("bias_tail not measured" in fault for fault in faults)


def test_crash_fails_even_with_rows():
    _, faults = crossings.table(ROWS, PLAN, results(bias_exit=2))
    assert faults == ["bias at ss_cold: signoff sim exit 2"]


def test_unexplained_exit_fails():
    printed = BIAS_PRINTED.replace("missed on the schematic: 1.05", "met on the schematic: 0.95")
    _, faults = crossings.table(ROWS, PLAN, results(printed, bias_exit=1))
    assert faults == ["bias at ss_cold: signoff sim exit 1 with every row met"]


def test_garbled_output_fails():
    _, faults = crossings.table(ROWS, PLAN, results("Traceback (most recent call last):", bias_exit=1))
    assert len(faults) == 2 and all("not measured" in fault for fault in faults)


def test_bench_without_rows_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.table(ROWS, {"nobench": ["ss_cold"]}, {})


def test_spread_of_samples_is_kept():
    detail = "47.61 % (at least 48, at most 52) at ss_cold, seed 2; 2 values from 47.61 to 49.02, 1 outside"
    assert crossings.figure_of(detail) == "47.61 % (2 values from 47.61 to 49.02)"


# CONFIGURATION

def test_configuration_adds_corners_and_serial_rows(monkeypatch):
    monkeypatch.setattr(crossings, "bench_entry", lambda name: {"cell": ["vco", "injector"], "minutes": 60})
    data = tomllib.loads(crossings.config_text(ROWS))
    assert data["include"] == "signoff/wanstep.toml"
    corners = {corner["name"]: corner for corner in data["corner"]}
    assert corners["ff_hot"] == {"name": "ff_hot", "process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"}
    assert corners["ff_cold_rc_high"]["vdd"] == 1.89 and corners["ff_cold_rc_high"]["res"] == "high"
    assert len(corners) == 5
    assert corners["ff_hot_vdd_high"] == {"name": "ff_hot_vdd_high", "process": "ff", "vdd": 1.89, "temp": 125,
                                         "res": "low", "cap": "low"}
    copied = {row["name"]: row for row in data["spec"]}
    assert copied["serial_injection_pulse"] == {"name": "serial_injection_pulse", "figure": "injector_serial.pulse_ps",
                                                "min": 80, "max": 120, "unit": "ps"}
    assert copied["serial_injection_stretch"]["stretch"] is True
    assert "serial_bias_tail" not in copied


def test_matrix_puts_each_corner_in_a_column():
    lines, _ = crossings.table(ROWS, PLAN, results())
    rows = crossings.matrix(lines)
    assert rows[0] == "| Bench | Row | Limit | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high | ff_hot_vdd_high |"
    assert "| bias | bias_tail | at least 2.2, at most 2.9 | 2.23921 mA | not run | not run | not run | not run |" in rows
    assert "| bias | bias_preset | at least 0.8, at most 1 | **1.05 V** | not run | not run | not run | not run |" in rows
    assert "| injector | injection_pulse | at least 80, at most 120 | not run | 96.5 ps | not run | not run | not run |" in rows
