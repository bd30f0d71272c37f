import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic_harness as harness  # noqa: E402
import reset  # noqa: E402


def cycles(states, locks, freqs=None, code=12):
    freqs = freqs or [0.0] * len(states)
    fill = dict(loss=0, cal_fail=0, bank=16, code=code, div_rst_n=1, preset=0, pfd_en=0, inj_en=0, trk=0, trk_en=0,
                phase_error_rad=0.0, slope=False)
    return [harness.Cycle(state=state, lock=lock, freq_hz=freq, **fill)
            for state, lock, freq in zip(states, locks, freqs)]


def test_lock_time_counts_from_the_release():
    trace = cycles([0] * 10, [0, 0, 0, 0, 0, 0, 1, 1, 0, 1])
    assert harness.lock_time_s(trace, 2, 10e-9) == pytest.approx(40e-9)
    assert harness.lock_index(trace, 7) == 7
    assert harness.lock_index(trace, 8) == 9


def test_lock_time_is_none_without_lock():
    assert harness.lock_time_s(cycles([4] * 5, [0] * 5), 0, 10e-9) is None


def test_handover_error_reads_the_last_acquire_cycle():
    A, H, T = harness.ACQUIRE, harness.HANDOVER, harness.TRACK
    fref = 100e6
    trace = cycles([A, A, H, H, T, A, A, H, T], [0] * 9,
                   [2.0e9, 2.41e9, 0, 0, 0, 2.3e9, 2.4003e9, 0, 0])
    assert harness.handover_error_hz(trace, fref) == pytest.approx(300e3)
    assert harness.handover_error_hz(trace, fref, until=4) == pytest.approx(10e6)
    assert harness.handover_error_hz(cycles([A, A], [0, 0]), fref) is None


def test_failed_cases_count_missing_and_failed_records():
    records = {"a": {"passed": True}, "b": {"passed": False}, "d": {}}
    assert harness.failed_cases(records, ["a", "b", "c", "d"]) == ["b", "c", "d"]


def reset_log(**changes):
    lines = {name: "0" * width for name, width in reset.OUTPUTS.items()}
    lines.update({f"rdata{address}": "00000000" for address in reset.ADDRESSES})
    lines.update(changes)
    return "\n".join(f"{name} {value}" for name, value in lines.items() if value is not None) + "\ndone\n"


def test_reset_counts_unknown_bits():
    unknown = reset.unknown_bits(reset_log(bank="0x0z1", rdata3="xxxxxxxx"))
    assert sum(unknown.values()) == 10
    assert unknown["bank"] == 2


def test_reset_rejects_a_missing_or_short_line():
    with pytest.raises(ValueError, match="lock"):
        reset.unknown_bits(reset_log(lock=None))
    with pytest.raises(ValueError, match="state"):
        reset.unknown_bits(reset_log(state="01"))
    with pytest.raises(ValueError, match="finish"):
        reset.unknown_bits(reset_log().replace("done", ""))


def test_run_lock_raises_when_the_parameters_are_missing(tmp_path):
    with pytest.raises(RuntimeError, match="failed: crashed"):
        harness.run_lock(tmp_path / "absent.json", 100e6, tmp_path)
