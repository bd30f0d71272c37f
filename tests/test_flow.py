import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def run_folder(tmp_path, route="route_clean.log"):
    """A finished run folder put together from the cases."""
    logs = tmp_path / flow.LOGS
    logs.mkdir(parents=True)
    shutil.copy(CASES / route, logs / "5_2_route.log")
    shutil.copy(CASES / "report.json", logs / "6_report.json")
    for corner in flow.CORNERS:
        shutil.copy(CASES / f"timing_{corner}.log", tmp_path / f"timing_{corner}.log")
        shutil.copy(CASES / "timed.sdc", tmp_path / f"timed_{corner}.sdc")
    return tmp_path


# ROUTE
def test_route_count_is_the_last_iteration():
    assert flow.route_violations(text("route_clean.log")) == 0
    assert flow.route_violations(text("route_left.log")) == 3


@pytest.mark.parametrize("log", [text("route_garbled.log"), "", "[INFO DRT-0198] Complete detail routing.\n"])
def test_route_count_garbled_or_missing_fails(log):
    with pytest.raises(ValueError):
        flow.route_violations(log)


# SLACK
def test_corner_slack_reads_known_values():
    assert flow.corner_slack(text("timing_slow.log")) == ("slow", -2.4755, 0.5315)
    assert flow.corner_slack(text("timing_fast.log")) == ("fast", 1.8302, 0.1642)


@pytest.mark.parametrize("log", [
    text("timing_garbled.log"),
    text("timing_unconstrained.log"),
    text("timing_slow.log").replace("hold_slack_ns = 0.5315\n", ""),
    text("timing_slow.log") + "setup_slack_ns = 1.0\n",
    "",
])
def test_corner_slack_garbled_missing_or_untimed_fails(log):
    with pytest.raises(ValueError):
        flow.corner_slack(log)


def test_worst_slack_in_both_orders():
    slow = ("slow", -2.4755, 0.5315)
    fast = ("fast", 1.8302, 0.1642)
    assert flow.worst([slow, fast]) == (-2.4755, 0.1642)
    assert flow.worst([fast, slow]) == (-2.4755, 0.1642)


@pytest.mark.parametrize("corners", [
    [("slow", 1.0, 0.2)],
    [("slow", 1.0, 0.2), ("slow", 1.5, 0.3)],
    [("slow", 1.0, 0.2), ("typical", 1.5, 0.3)],
])
def test_worst_slack_needs_both_corners(corners):
    with pytest.raises(ValueError):
        flow.worst(corners)


# DERATE
@pytest.mark.parametrize("name, percent", [
    ("timed.sdc", 5.0),
    ("timed_early_short.sdc", 3.0),
    ("timed_late_first.sdc", 2.0),
])
def test_derate_is_the_smaller_side(name, percent):
    assert flow.derate_pct(text(name)) == pytest.approx(percent)


@pytest.mark.parametrize("name", ["timed_no_late.sdc", "timed_cell_derate.sdc"])
def test_derate_missing_or_on_one_cell_fails(name):
    with pytest.raises(ValueError):
        flow.derate_pct(text(name))


# RUN FOLDER
def test_figures_of_a_run_folder(tmp_path):
    result = flow.figures(run_folder(tmp_path))
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == -2.4755
    assert result["hold_slack_ns"] == 0.1642
    assert result["derate_pct"] == pytest.approx(5.0)
    assert (result["cells"], result["area_um2"]) == (1373, 11253.3)


@pytest.mark.parametrize("missing", ["timing_fast.log", "timed_slow.sdc", flow.LOGS / "5_2_route.log",
                                     flow.LOGS / "6_report.json"])
def test_figures_with_a_missing_report_fail(tmp_path, missing):
    folder = run_folder(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(ValueError):
        flow.figures(folder)


def test_figures_with_a_corner_timed_twice_fail(tmp_path):
    folder = run_folder(tmp_path)
    shutil.copy(CASES / "timing_slow.log", folder / "timing_fast.log")
    with pytest.raises(ValueError):
        flow.figures(folder)


def test_figures_with_a_garbled_report_fail(tmp_path):
    folder = run_folder(tmp_path, route="route_garbled.log")
    with pytest.raises(ValueError):
        flow.figures(folder)
    folder = run_folder(tmp_path / "metrics")
    (folder / flow.LOGS / "6_report.json").write_text('{"finish__design__instance__count__stdcell": 1373')
    with pytest.raises(ValueError):
        flow.figures(folder)
