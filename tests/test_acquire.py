import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import acquire  # noqa: E402
import measure  # noqa: E402

VDD = 1.8
STEP = 1e-12
EDGE = 40e-12
ENABLE = 5e-9


def level(time, rises, falls):
    """0 to VDD with 40 ps ramps, high from each rise to the next fall."""
    wave = np.zeros_like(time)
    for rise in rises:
        fall = min([value for value in falls if value > rise], default=time[-1] + 1)
        wave += np.clip((time - rise) / EDGE, 0, 1) - np.clip((time - fall) / EDGE, 0, 1)
    return VDD * wave


def run(name="early", frequency=2.7e9, lead=1.5e-9, step_v=-4e-3, wide=True, late=None, stop=20e-9):
    """A run whose first PFD cycle is lead wide, with the dn pulse first where name is early, and vtune stepping
    by step_v across it. A divider runt follows the release, before the PFD is enabled. wide and late switch to
    the given levels 0.3 ns after the falling ref edge."""
    time = np.arange(0.0, stop, STEP)
    divider = 9e-9
    ref = divider + lead if name == "early" else divider - lead
    reset = max(ref, divider) + 0.2e-9
    late = (name == "late") if late is None else late
    fall = ref + 5e-9
    refs = [ref, ref + 10e-9]
    data = {
        "time": time,
        "tank": np.sin(2 * np.pi * frequency * time),
        "ref": level(time, refs, [ref - 5e-9, fall, fall + 10e-9]),
        "div": level(time, [1.4e-9, divider], [1.6e-9, divider + 4e-9]),
        "up": level(time, [ref], [reset]),
        "dn": level(time, [divider], [reset]),
        "wide": level(time, [fall + 0.3e-9] if wide else [], []),
        "late": level(time, [fall + 0.3e-9] if late else [], []),
    }
    # vtune steps at the pulse, and the pump's current through R lifts it by 0.5 V while the pulse lasts
    first = min(ref, divider)
    vtune = 1.0 + step_v * np.clip((time - first) / (reset - first), 0, 1)
    sign = 1 if name == "late" else -1
    vtune += sign * 0.5 * ((time > first) & (time < reset))
    data["vtune"] = vtune + 2e-3 * np.sin(2 * np.pi * frequency * time)
    return data


# DIRECTION

@pytest.mark.parametrize("name, frequency, step", [("early", 2.7e9, -4e-3), ("late", 2.2e9, 3e-3)])
def test_step_across_the_first_pfd_cycle(name, frequency, step):
    found = acquire.direction(run(name, frequency, step_v=step), name, VDD, ENABLE)
    assert found["step"] == pytest.approx(step, abs=0.05e-3)
    assert found["lead"] == pytest.approx(1.5e-9 if name == "late" else -1.5e-9, abs=5e-12)
    assert found["frequency"] == pytest.approx(frequency, rel=1e-3)


def test_a_move_away_from_lock_counts_in_either_run():
    early = acquire.direction(run("early", step_v=2e-3), "early", VDD, ENABLE)
    late = acquire.direction(run("late", 2.2e9, step_v=-2e-3), "late", VDD, ENABLE)
    right_early = acquire.direction(run("early", step_v=-2e-3), "early", VDD, ENABLE)
    right_late = acquire.direction(run("late", 2.2e9, step_v=2e-3), "late", VDD, ENABLE)
    assert acquire.wrong_moves({"early": early, "late": right_late}) == 1
    assert acquire.wrong_moves({"early": right_early, "late": late}) == 1
    assert acquire.wrong_moves({"early": right_early, "late": right_late}) == 0
    # a step under the margin is no correction
    small = acquire.direction(run("early", step_v=-0.5e-3), "early", VDD, ENABLE)
    assert acquire.wrong_moves({"early": small, "late": right_late}) == 1


def test_a_start_other_than_intended_fails():
    with pytest.raises(acquire.AcquireError):
        acquire.direction(run("early", lead=0.2e-9), "early", VDD, ENABLE)
    with pytest.raises(acquire.AcquireError):
        acquire.direction(run("early", 2.2e9), "early", VDD, ENABLE)
    with pytest.raises(acquire.AcquireError):
        acquire.direction(run("late", 2.7e9, step_v=3e-3), "late", VDD, ENABLE)


def test_missing_edges_fail():
    data = run()
    data["div"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        acquire.direction(data, "early", VDD, ENABLE)
    data = run()
    data["up"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        acquire.direction(data, "early", VDD, ENABLE)


# WIDTH DECISION

@pytest.mark.parametrize("name", ["early", "late"])
def test_a_wide_cycle_on_the_right_side(name):
    data = run(name, 2.7e9 if name == "early" else 2.2e9)
    cycle = acquire.pfd_cycle(data, VDD, 0.0)
    found = acquire.width_decision(data, VDD, cycle)
    assert found["error_ps"] == pytest.approx(1500 if name == "late" else -1500, abs=5)
    assert found["wide"] and found["late"] == (name == "late")
    assert found["wide_right"] is True and found["late_right"] is True


@pytest.mark.parametrize("name, wide, late", [("early", True, True), ("late", True, False), ("early", False, False)])
def test_a_wrong_flag_is_caught(name, wide, late):
    data = run(name, 2.7e9 if name == "early" else 2.2e9, wide=wide, late=late)
    found = acquire.width_decision(data, VDD, acquire.pfd_cycle(data, VDD, 0.0))
    assert [found["wide_right"], found["late_right"]].count(False) >= 1


@pytest.mark.parametrize("lead, wide, right", [(30e-12, False, True), (30e-12, True, False), (80e-12, True, None)])
def test_a_short_error_must_not_be_wide(lead, wide, right):
    data = run("late", 2.2e9, lead=lead, wide=wide)
    found = acquire.width_decision(data, VDD, acquire.pfd_cycle(data, VDD, 0.0))
    assert found["wide_right"] is right
    assert found["late_right"] is None


def test_no_falling_edge_read_fails():
    data = run("late", 2.2e9, stop=12.6e-9)
    with pytest.raises(measure.MeasureError):
        acquire.width_decision(data, VDD, acquire.pfd_cycle(data, VDD, 0.0))


def test_the_first_counted_edge_skips_the_runt_after_release():
    assert acquire.first_count(run(), VDD) == pytest.approx(9e-9, abs=EDGE)


# TIMING

def test_the_first_edges_are_aimed_either_side_of_the_divider():
    start = {"divider_delay_s": 9e-9}
    early, late = acquire.timing("early", start), acquire.timing("late", start)
    divider = acquire.RELEASE + 9e-9
    assert early["ref"] == pytest.approx(divider + acquire.LEAD)
    assert late["ref"] == pytest.approx(divider - acquire.LEAD)
    assert early["enable"] == pytest.approx(divider - acquire.PFD_LEAD)
    assert late["enable"] == pytest.approx(divider - acquire.LEAD - acquire.PFD_LEAD)
    for found in (early, late):
        assert found["stop"] == pytest.approx(found["ref"] + 5e-9 + acquire.READ + 0.6e-9)


# A STORED DELAY THAT NO LONGER FITS

def test_a_stale_divider_delay_is_aimed_again_from_the_run(monkeypatch):
    made = []

    def fake(site, name, values):
        ref = float(values[3]["ref_delay"])
        made.append(name)
        return run("early", lead=ref - 9e-9), 1.0

    monkeypatch.setattr(acquire, "run", fake)
    stale = {"divider_delay_s": 6e-9 - acquire.RELEASE, "kick": 0.1,
             "presets": dict.fromkeys(acquire.PRESET_NODES, 0.9)}
    found = acquire.acquisition({"vdd": VDD}, "early", stale, {})
    assert made == ["early", "early_again"]
    assert found["lead"] == pytest.approx(-acquire.LEAD, abs=EDGE)
    assert found["wide_right"] and found["late_right"]


# PRESETS

def stored_entry(digest="abc"):
    start = {"kick": 0.1, "presets": {node: 0.9 for node in acquire.PRESET_NODES}, "divider_delay_s": 9e-9}
    return {"cells": digest, "early": dict(start), "late": dict(start, divider_delay_s=9.8e-9)}


def test_presets_of_these_cells_are_used(tmp_path):
    path = tmp_path / "presets.json"
    path.write_text(json.dumps({"note": "n", "tt": stored_entry(), "ss_hot": stored_entry("abd")}))
    assert acquire.stored_presets(path, "tt", "abc")["late"]["divider_delay_s"] == 9.8e-9
    assert acquire.stored_presets(path, "ss_hot", "abd")["cells"] == "abd"


def test_presets_of_other_or_unnamed_cells_are_not_used(tmp_path):
    path = tmp_path / "presets.json"
    unnamed = stored_entry()
    del unnamed["cells"]
    path.write_text(json.dumps({"tt": stored_entry(), "ss_hot": unnamed}))
    assert acquire.stored_presets(path, "tt", "abd") is None
    assert acquire.stored_presets(path, "ss_hot", "abc") is None
    assert acquire.stored_presets(path, "ff_cold", "abc") is None
    assert acquire.stored_presets(tmp_path / "none.json", "tt", "abc") is None


def test_garbled_or_incomplete_presets_stop_the_bench(tmp_path):
    path = tmp_path / "presets.json"
    path.write_text('{"tt": ')
    with pytest.raises(acquire.AcquireError):
        acquire.stored_presets(path, "tt", "abc")
    path.write_text('["tt"]')
    with pytest.raises(acquire.AcquireError):
        acquire.stored_presets(path, "tt", "abc")
    entry = stored_entry()
    del entry["late"]["divider_delay_s"]
    path.write_text(json.dumps({"tt": entry}))
    with pytest.raises(acquire.AcquireError, match="late"):
        acquire.stored_presets(path, "tt", "abc")


def test_the_digest_follows_the_long_run_settings(tmp_path, monkeypatch):
    for name in ("header", "cells", "top"):
        (tmp_path / f"{name}.spice").write_text(f"* {name}\n")
    site = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "top": tmp_path / "top.spice"}
    digest = acquire.presets_digest(site)
    assert acquire.presets_digest(site) == digest
    monkeypatch.setattr(acquire, "LONG_STOP", 2 * acquire.LONG_STOP)
    assert acquire.presets_digest(site) != digest


def test_committed_presets_keep_the_note():
    stored = json.loads(acquire.PRESETS.read_text())
    assert stored["note"] == acquire.PRESET_NOTE
