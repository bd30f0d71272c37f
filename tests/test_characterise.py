import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import characterise as ch  # noqa: E402


# LOG FIGURES

def test_log_figures_reads_named_values():
    text = "Note: something\naperture_ps = 92.245\noffset_mv = -0.5\nother = 3\n"
    assert ch.log_figures(text, ["aperture_ps", "offset_mv"]) == {"aperture_ps": 92.245, "offset_mv": -0.5}


def test_log_figures_missing_name_fails():
    with pytest.raises(ch.CharacteriseError, match="offset_mv"):
        ch.log_figures("aperture_ps = 92.2\noffset_mv failed: decision code 3\n", ["aperture_ps", "offset_mv"])


def test_log_figures_garbled_value_fails():
    with pytest.raises(ch.CharacteriseError, match="unparsed"):
        ch.log_figures("offset_mv = 1.2.3\n", ["offset_mv"])
    with pytest.raises(ch.CharacteriseError):
        ch.log_figures("offset_mv = nan\n", ["offset_mv"])


# PHASE STEPS

def crossings_with_steps(f0, steps, gaps, stop):
    """Rising and falling crossings of a tone at f0 whose phase jumps by steps (rad) at the gaps."""
    time = np.arange(0, stop, 1 / (64 * f0))
    phase = 2 * math.pi * f0 * time + 0.3
    for step, gap in zip(steps, gaps):
        phase = phase + step * (time > gap)
    signal = np.sin(phase)
    import measure
    return measure.crossings(time, signal, 0.0, "rise"), measure.crossings(time, signal, 0.0, "fall")


@pytest.mark.parametrize("steps", [(0.1, -0.05, 0.2), (-0.12, 0.0, 0.07)])
def test_phase_steps_known_answer(steps):
    f0 = 2.4e9
    gaps = (3e-9, 6e-9, 9e-9)
    rising, falling = crossings_with_steps(f0, steps, gaps, 12e-9)
    windows = [(0.2e-9, 2.8e-9), (3.2e-9, 5.8e-9), (6.2e-9, 8.8e-9), (9.2e-9, 11.8e-9)]
    found, phases = ch.phase_steps(rising, falling, f0, windows)
    assert found == pytest.approx(steps, abs=2e-3)
    # a rising crossing sits at phase zero, so the tone's start phase of 0.3 rad shows as 0.3 / 2 pi cycles
    assert (phases[0] - 0.3 / (2 * math.pi)) % 1 == pytest.approx(0, abs=1e-3)


def test_window_with_too_few_crossings_fails():
    with pytest.raises(ch.CharacteriseError, match="crossings"):
        ch.window_phase(np.array([1e-9, 1.4e-9]), 2.4e9, 0.0, 2e-9)


def test_periodic_mean_of_offset_sine():
    phases = np.linspace(0, 2 * math.pi, 10, endpoint=False) + 0.2
    shuffled = np.random.default_rng(1).permutation(phases)
    assert ch.periodic_mean(shuffled, 0.004 + 0.1 * np.sin(shuffled)) == pytest.approx(0.004, abs=1e-4)
    assert ch.periodic_mean(phases, -0.006 + 0.1 * np.cos(phases)) == pytest.approx(-0.006, abs=1e-4)


# FILTER

def admittance(r, c1, c2, frequency):
    omega = 2 * math.pi * frequency
    return 1j * omega * c2 + 1 / (r + 1 / (1j * omega * c1))


def test_filter_values_known_answer():
    r, c1, c2 = 26e3, 63e-12, 7e-12
    low, high = (admittance(r, c1, c2, frequency) for frequency in ch.FILTER_FREQUENCIES)
    assert ch.filter_values(low, high) == pytest.approx((r, c1, c2), rel=1e-6)


def test_filter_values_reject_a_non_rc_answer():
    with pytest.raises(ch.CharacteriseError):
        ch.filter_values(complex(1e-5, -2e-5), complex(4e-5, 4e-3))


# DIVIDER

def square(times, period, start, stop):
    wave = ((times - start) % period < period / 2) & (times >= start) & (times < stop)
    return wave.astype(float) * 1.8


@pytest.mark.parametrize("delay", [120e-12, 470e-12])
def test_divider_delay_known_answer(delay):
    times = np.arange(0, 16e-9, 1e-12)
    runs = []
    for clock in ch.DIVIDER_CLOCKS:
        period = 1 / clock
        # the 21st rising clock edge after the start causes the first div edge
        edge = ch.DIVIDER_START + 20 * period
        runs.append(((times, square(times, period, ch.DIVIDER_START, 1)),
                     (times, 1.8 * (times >= edge + delay))))
    assert ch.divider_delay(runs, 1.8) == pytest.approx(delay, abs=2e-12)


def test_divider_delay_without_a_common_count_fails():
    times = np.arange(0, 16e-9, 1e-12)
    runs = []
    for clock, extra in zip(ch.DIVIDER_CLOCKS, (0.0, 17e-12)):
        period = 1 / clock
        runs.append(((times, square(times, period, ch.DIVIDER_START, 1)),
                     (times, 1.8 * (times >= ch.DIVIDER_START + 20 * period + 100e-12 + extra))))
    with pytest.raises(ch.CharacteriseError, match="one delay"):
        ch.divider_delay(runs, 1.8)


# WIDTH DETECTOR

def test_width_threshold_known_answer():
    wide = [0, 0, 0, 0, 1, 1, 1, 1, 1, 1]
    assert ch.width_threshold(wide) == pytest.approx(ch.WIDTH_FIRST + 40e-12)


def test_width_threshold_ignores_an_early_glitch():
    assert ch.width_threshold([0, 1, 0, 0, 0, 1, 1, 1, 1, 1]) == pytest.approx(ch.WIDTH_FIRST + 50e-12)


@pytest.mark.parametrize("wide", [[0] * 10, [1] * 10, [0, 0, 1, 1, 0], []])
def test_width_threshold_out_of_range_fails(wide):
    with pytest.raises(ch.CharacteriseError):
        ch.width_threshold(wide)


def width_table(late_ps, early_ps, first, cycles, vdd=1.8):
    """wide of each pair set from the cycle whose error reaches its threshold."""
    time = np.arange(0.0, 2e-9 + (cycles + 0.2) * 10e-9, 50e-12)
    cycle = np.floor((time - 2e-9) / 10e-9)
    error = first + ch.WIDTH_STEP * cycle
    return {"time": time, "widelate": vdd * ((cycle >= 0) & (error >= late_ps * 1e-12 - 1e-15)),
            "wideearly": vdd * ((cycle >= 0) & (error >= early_ps * 1e-12 - 1e-15))}


def test_width_thresholds_of_both_pairs_in_order():
    table = width_table(80, 100, ch.WIDTH_FIRST, ch.WIDTH_CYCLES)
    assert ch.width_thresholds(table, 1.8) == pytest.approx([80e-12, 100e-12])
    table = width_table(100, 80, ch.WIDTH_FIRST, ch.WIDTH_CYCLES)
    assert ch.width_thresholds(table, 1.8) == pytest.approx([100e-12, 80e-12])


def test_width_span_from_kept_thresholds_gives_the_same_answer():
    assert ch.width_span() == (ch.WIDTH_FIRST, ch.WIDTH_CYCLES)
    assert ch.width_span([80.0, 100.0]) == ch.width_span([100.0, 80.0])
    first, cycles = ch.width_span([100.0, 80.0])
    assert first == pytest.approx(ch.WIDTH_FIRST)
    assert cycles == 9
    assert ch.width_span([80.0, 80.0]) == (ch.WIDTH_FIRST, 7)
    assert ch.width_span([150.0, 80.0]) == (ch.WIDTH_FIRST, ch.WIDTH_CYCLES)
    table = width_table(80, 100, first, cycles)
    assert ch.width_thresholds(table, 1.8, first, cycles) == pytest.approx([80e-12, 100e-12])


def test_width_span_refuses_a_garbled_record():
    with pytest.raises(ch.CharacteriseError):
        ch.width_span([30.0, 80.0])
    with pytest.raises((ValueError, TypeError)):
        ch.width_span([80.0])
    with pytest.raises((ValueError, TypeError)):
        ch.width_span(["80", None])


def test_width_threshold_moved_first_and_a_wide_first_cycle_fails():
    assert ch.width_threshold([0, 1, 1], 70e-12) == pytest.approx(80e-12)
    with pytest.raises(ch.CharacteriseError, match="already set at 70 ps"):
        ch.width_threshold([1, 1, 1], 70e-12)


# SAMPLER SEARCHES

def test_sampler_values_of_the_full_searches():
    values = ch.sampler_values()
    assert values["aperture_lo"] == pytest.approx(10e-12)
    assert values["aperture_hi"] == pytest.approx(200e-12)
    assert values["flip0_lo"] == pytest.approx(-50e-3)
    assert values["flip1_hi"] == pytest.approx(50e-3)
    assert values["aperture_halvings"] == values["offset_halvings"] == ch.SAMPLER_STEPS


def test_sampler_brackets_kept_and_read_back():
    figures = {"aperture_ps": 94.25, "offset_mv": 0.0, "aperture_lo_ps": 93.88, "aperture_hi_ps": 94.62,
               "flip0_lo_mv": -0.390625, "flip0_hi_mv": 0.0, "flip1_lo_mv": 0.0, "flip1_hi_mv": 0.390625}
    kept = ch.sampler_brackets(figures)
    assert kept == {"aperture_ps": [93.88, 94.62], "flips_mv": [[-0.390625, 0.0], [0.0, 0.390625]]}
    values = ch.sampler_values(kept)
    assert values["aperture_lo"] == pytest.approx(93.88e-12)
    assert values["aperture_hi"] == pytest.approx(94.62e-12)
    assert values["flip0_lo"] == pytest.approx(-0.390625e-3)
    assert values["flip1_hi"] == pytest.approx(0.390625e-3)
    assert values["aperture_halvings"] == values["offset_halvings"] == 0


@pytest.mark.parametrize("kept", [
    {"aperture_ps": [94.62, 93.88], "flips_mv": [[-0.4, 0.0], [0.0, 0.4]]},
    {"aperture_ps": [93.88, 94.62], "flips_mv": [[0.0, -0.4], [0.0, 0.4]]},
    {"aperture_ps": [93.88, 94.62], "flips_mv": [[-0.4, 0.0]]},
])
def test_sampler_values_refuse_a_garbled_bracket(kept):
    with pytest.raises(ch.CharacteriseError):
        ch.sampler_values(kept)


def test_sampler_values_refuse_a_missing_bracket():
    with pytest.raises(KeyError):
        ch.sampler_values({"aperture_ps": [93.88, 94.62]})


# PUMP AND SKEW

def test_pump_figures_signs():
    figures = {"up_ua": 19.6, "dn_ua": 19.5, "idle_high_fc": 0.02, "idle_low_fc": -0.2, "charge1_fc": 2.6,
               "charge2_fc": -2.8, "charge3_fc": 2.7, "charge4_fc": -2.8}
    found = ch.pump_figures(figures)
    assert found["qstep_up_fc"] == pytest.approx(2.65)
    assert found["qstep_dn_fc"] == pytest.approx(2.8)
    assert found["idle_fc"] == pytest.approx(-0.2)
    with pytest.raises(ch.CharacteriseError, match="wrong sign"):
        ch.pump_figures(dict(figures, charge2_fc=2.8))


@pytest.mark.parametrize("aperture, sign", [(120e-12, 1), (60e-12, -1)])
def test_skew_sign(aperture, sign):
    f0 = 2.4e9
    # the lock point 10 degrees after the crossing, the switch centre 82 ps after sclk
    locks = {"rising": {"phase": math.radians(10)}, "falling": {"phase": math.radians(190)}}
    found = ch.skew({"sclk_to_centre": 82e-12}, locks, aperture, f0)
    expected = aperture - 82e-12 + math.radians(10) / (2 * math.pi * f0)
    assert found["rising"] == pytest.approx(expected)
    assert found["falling"] == pytest.approx(expected)
    assert math.copysign(1, found["rising"]) == sign


# SLOW NODES

CELLS = """.subckt vco tank_p tank_n vtune bank4 bank3 bank2 bank1 bank0 tail vdd vss
xcg1 tank_n gate_n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcg2 tank_p gate_p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc0p tank_p a0 sky130_fd_pr__cap_mim_m3_1 w=4.02 l=4
xc0n tank_n b0 sky130_fd_pr__cap_mim_m3_1 w=4.02 l=4
xc1p tank_p a1 sky130_fd_pr__cap_mim_m3_1 w=4.02 l=4
xc1n tank_n b1 sky130_fd_pr__cap_mim_m3_1 w=4.02 l=4
.ends
"""

DECK = """Oscillator
.ic v(vtune)=0.9 v(tank_p)=0.92 v(tank_n)=0.88
.control
save v(tank_p) v(tank_n)
tran 1p 8n 0 1.99p
wrdata run.dat tank
.endc
.end
"""


def test_slow_pairs_found_by_name(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    assert ch.slow_pairs(cells) == {"gate": (("gate_n", "gate_p"), None), "plate0": (("a0", "b0"), 0),
                                    "plate1": (("a1", "b1"), 1)}


def test_slow_pairs_without_vco_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt coil p n\n.ends\n")
    with pytest.raises(ch.CharacteriseError, match="no definition of vco"):
        ch.slow_pairs(cells)


def test_slow_nodes_preset_only_plates_that_are_off(tmp_path):
    cells, deck = tmp_path / "cells.spice", tmp_path / "run.spice"
    cells.write_text(CELLS)
    deck.write_text(DECK)
    start = {"slow": {"gate": 1.45, "plate0": 1.77, "plate1": 1.76}}
    text = ch.with_slow_nodes({"netlist": cells}, deck, "run", 1, start).read_text()
    assert "v(xvco.gate_n)=1.450000 v(xvco.gate_p)=1.450000" in text
    assert "v(xvco.a1)=1.760000" in text
    assert "v(xvco.a0)=" not in text
    assert "wrdata run_slow.dat gate plate0 plate1" in text
    assert "save v(tank_p) v(tank_n) v(xvco.gate_n) v(xvco.gate_p) v(xvco.a0)" in text


def test_cells_digest_ignores_the_run_folder_and_follows_the_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco a b\n.ends\n")
    first, second = tmp_path / "one.spice", tmp_path / "two.spice"
    first.write_text('title\n.include "/run/one/header.spice"\nxvco a b vco\n')
    second.write_text('title\n.include "/run/two/header.spice"\nxvco a b vco\n')
    site = {"netlist": netlist}
    digest = ch.cells_digest(site, first)
    assert ch.cells_digest(site, second) == digest
    second.write_text('title\n.include "/run/two/header.spice"\nxvco b a vco\n')
    assert ch.cells_digest(site, second) != digest
    netlist.write_text(".subckt vco a b c\n.ends\n")
    assert ch.cells_digest(site, first) != digest


def digest_of(tmp_path, netlist, deck='title\n.include "/run/header.spice"\nxvco a b vco\n'):
    (tmp_path / "cells.spice").write_text(netlist)
    (tmp_path / "long.spice").write_text(deck)
    return ch.cells_digest({"netlist": tmp_path / "cells.spice"}, tmp_path / "long.spice")


def test_cells_digest_ignores_comment_lines_of_the_netlist(tmp_path):
    digest = digest_of(tmp_path, "* The cells of bench model\n.subckt vco a b\n.ends\n")
    assert digest_of(tmp_path, "* The cells of bench compare\n.subckt vco a b\n  * coil\n.ends\n") == digest
    assert digest_of(tmp_path, "* The cells of bench compare\n.subckt vco a b\nr1 a b 1k\n.ends\n") != digest


def test_cells_digest_follows_only_the_blocks_the_deck_reaches(tmp_path):
    cells = {"vco": ".subckt vco a b\nxtail a b tail\n.ends vco\n", "tail": ".subckt tail a b\nr1 a b 1k\n.ends\n",
             "filter": ".subckt filter a b\nc1 a b 1p\n.ends\n"}
    digest = digest_of(tmp_path, "".join(cells.values()))
    assert digest_of(tmp_path, cells["vco"] + cells["tail"] + cells["filter"].replace("1p", "2p")) == digest
    assert digest_of(tmp_path, cells["vco"] + cells["tail"].replace("1k", "2k") + cells["filter"]) != digest
    assert digest_of(tmp_path, ".param scale=2\n" + "".join(cells.values())) != digest


def test_reached_cells_keep_every_definition_in_order():
    netlist = (".subckt inv a y\nm1 y a 0 0 n\n.ends\n.subckt top a y\nxi a y inv\n.ends\n"
               ".subckt inv a y\nm2 y a 0 0 n\n.ends\n")
    lines = ch.reached_cells(netlist, "xt a y top\n")
    assert [line for line in lines if line.startswith("m")] == ["m1 y a 0 0 n", "m2 y a 0 0 n"]
    assert ch.reached_cells(netlist, "r1 a 0 1k\n") == []


# SLOTS

@pytest.mark.parametrize("value, slots", [(None, 3), ("1", 1), ("2", 2)])
def test_slots_from_the_environment(monkeypatch, value, slots):
    if value is None:
        monkeypatch.delenv("CHARACTERISE_JOBS", raising=False)
    else:
        monkeypatch.setenv("CHARACTERISE_JOBS", value)
    assert ch.slots() == slots


@pytest.mark.parametrize("value", ["0", "4", "two", ""])
def test_slots_out_of_range_fail(monkeypatch, value):
    monkeypatch.setenv("CHARACTERISE_JOBS", value)
    with pytest.raises(ch.CharacteriseError):
        ch.slots()
