import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic_harness as harness  # noqa: E402
import reset  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import params  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def cycles(states, locks, freqs=None, code=12):
    freqs = freqs or [0.0] * len(states)
    fill = dict(loss=0, cal_fail=0, bank=16, code=code, div_rst_n=1, preset=0, pfd_en=0, inj_en=0, trk=0, trk_en=0,
                phase_error_rad=0.0, slope=False, wide=False, late=False)
    return [harness.Cycle(state=state, lock=lock, freq_hz=freq, **fill)
            for state, lock, freq in zip(states, locks, freqs)]


def passage(trials=(134,) * 5, wide=300, short=256, handover=64, lock_delay=130, banks=(16, 8, 12, 14, 13)):
    """A trace from RESET to the lock flag with the given counts."""
    R, S, A, H, T = harness.RESET, harness.SEARCH, harness.ACQUIRE, harness.HANDOVER, harness.TRACK
    trace = [dict(state=R, bank=16)] * 4
    for trial, bank in zip(trials, banks):
        trace += [dict(state=S, bank=bank)] * trial
    trace += [dict(state=A, bank=13, wide=True, late=True)] * wide + [dict(state=A, bank=13)] * short
    trace += [dict(state=H, bank=13, inj_en=1, trk=1)] * handover
    trace += [dict(state=T, bank=13, inj_en=1, trk=1, trk_en=1)] * lock_delay
    trace += [dict(state=T, bank=13, inj_en=1, trk=1, trk_en=1, lock=1)] * 3
    empty = cycles([0], [0])[0]
    return [empty._replace(**values) for values in trace], len(trace) - 3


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


def test_sequence_counts_of_a_known_passage():
    trace, lock = passage()
    counts = harness.sequence_counts(trace, lock)
    assert counts["search_trials"] == [134] * 5
    assert counts["short_run"] == 256
    assert counts["handover"] == counts["handover_outputs"] == 64
    assert counts["lock_delay"] == 130
    assert harness.sequence_faults(counts) == []


@pytest.mark.parametrize("changes, fault", [
    (dict(trials=(70,) * 5), "SEARCH trials"),
    (dict(trials=(262,) * 5), "SEARCH trials"),
    (dict(trials=(134,) * 4, banks=(16, 8, 12, 14)), "SEARCH trials"),
    (dict(short=128), "after 128 short cycles"),
    (dict(short=512), "after 512 short cycles"),
    (dict(handover=32), "HANDOVER lasted 32"),
    (dict(handover=128), "HANDOVER lasted 128"),
    (dict(lock_delay=66), "lock 66 cycles after TRACK"),
    (dict(lock_delay=258), "lock 258 cycles after TRACK"),
])
def test_sequence_faults_catch_a_factor_of_two(changes, fault):
    trace, lock = passage(**changes)
    faults = harness.sequence_faults(harness.sequence_counts(trace, lock))
    assert len(faults) == 1 and fault in faults[0]


def test_short_run_restarts_at_a_code_change_and_at_a_wide_cycle():
    trace, lock = passage(wide=0, short=600)
    start = 4 + 5 * 134
    # a code change 256 cycles before the exit restarts the count, so the exit is right
    trace[start:start + 344] = [cycle._replace(bank=14) for cycle in trace[start:start + 344]]
    assert harness.sequence_counts(trace, lock)["short_run"] == 256
    trace[start + 400] = trace[start + 400]._replace(wide=True)
    assert harness.sequence_counts(trace, lock)["short_run"] == 199


def test_handover_outputs_must_hold_every_cycle():
    trace, lock = passage()
    index = next(i for i, cycle in enumerate(trace) if cycle.state == harness.HANDOVER) + 10
    trace[index] = trace[index]._replace(trk_en=1)
    faults = harness.sequence_faults(harness.sequence_counts(trace, lock))
    assert faults == ["inj_en high and trk_en low in only 63 of 64 HANDOVER cycles"]


def test_sequence_counts_need_the_rise_of_the_flag():
    trace, lock = passage()
    with pytest.raises(ValueError, match="not where the lock flag rose"):
        harness.sequence_counts(trace, lock + 1)
    with pytest.raises(ValueError, match="not where the lock flag rose"):
        harness.sequence_counts(trace, lock - 1)
    trace[lock] = trace[lock]._replace(state=harness.ACQUIRE)
    with pytest.raises(ValueError, match="in state ACQUIRE"):
        harness.sequence_counts(trace, lock)


def test_phase_cycles_split_the_lock_time():
    trace, lock = passage(wide=100)
    assert harness.phase_cycles(trace, 4, lock) == {"search": 670, "acquire": 356, "handover": 64, "track": 130}


def test_worst_lock_in_both_orders():
    slow, fast = {"lock_time_us": 16.5}, {"lock_time_us": 14.2}
    assert harness.worst_lock({"a": slow, "b": fast}, ["a", "b"]) == ("a", slow)
    assert harness.worst_lock({"a": fast, "b": slow}, ["a", "b"]) == ("b", slow)
    with pytest.raises(ValueError, match="no lock time from b"):
        harness.worst_lock({"a": slow, "b": {"passed": False}}, ["a", "b"])


def test_codes_from_the_tt_fit():
    parameters = params.load(CASES / "model_tt.json")
    # lock vtunes at 100 MHz: code 16 at 0.915 V beside a preset of 0.906 V, code 11 at 0.384 V, code 21 at 1.466 V
    assert harness.fitted_code(parameters, 100e6) == 16
    assert harness.held_code(parameters, 100e6, "high") == 21
    assert harness.held_code(parameters, 100e6, "low") == 11
    with pytest.raises(ValueError, match="no code of the fit"):
        harness.fitted_code(parameters, 120e6)
    with pytest.raises(ValueError, match="no code of the fit"):
        harness.held_code(parameters, 85e6, "high")


def reset_log(changes=None, samples=reset.SAMPLES):
    changes = changes or {}
    lines = {name: "0" * width for name, width in reset.OUTPUTS.items()}
    lines.update({f"rdata{address}": "00000000" for address in reset.ADDRESSES})
    text = ""
    for sample in range(samples):
        values = dict(lines)
        values.update(changes.get(sample, {}))
        text += "".join(f"{sample} {name} {value}\n" for name, value in values.items() if value is not None)
    return text + "done\n"


def test_reset_counts_unknown_outputs_while_held_and_after():
    unknown, first = reset.unknown_bits(reset_log({0: dict(bank="0x0z1", rdata3="xxxxxxxx"), 20: dict(lock="x")}))
    assert unknown["bank"] == 2 and unknown["rdata3"] == 8 and unknown["lock"] == 1
    assert first == {"bank": 0, "rdata3": 0, "lock": 20}
    last = reset.SAMPLES - 1
    unknown, first = reset.unknown_bits(reset_log({last: dict(inj_en="z")}))
    assert first == {"inj_en": last}


def test_reset_rejects_a_missing_or_short_line():
    with pytest.raises(ValueError, match="lock in sample 3"):
        reset.unknown_bits(reset_log({3: dict(lock=None)}))
    with pytest.raises(ValueError, match="state has 2 bits"):
        reset.unknown_bits(reset_log({0: dict(state="01")}))
    with pytest.raises(ValueError, match="finish"):
        reset.unknown_bits(reset_log().replace("done", ""))
    with pytest.raises(ValueError, match="no value for bank in sample 40"):
        reset.unknown_bits(reset_log(samples=40))


def test_run_cases_records_a_crash(tmp_path):
    found = harness.run_cases(tmp_path / "absent.json", ["lock_100"], tmp_path)
    assert harness.failed_cases(found, ["lock_100"]) == ["lock_100"]
    assert found["lock_100"]["reasons"][0].startswith("crashed")
