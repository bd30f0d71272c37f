import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sw"))
sys.path.insert(0, str(ROOT / "benches"))
import bringup  # noqa: E402
import logic_harness as harness  # noqa: E402

PARAMETERS = ROOT / "tests" / "cases" / "model_tt.json"

CTRL, RATIO, BANK, STATUS = range(4)
LOCK, LOSS, CAL_FAIL = 0x01, 0x02, 0x04
RESET, SEARCH, ACQUIRE, TRACK, FAIL = 0, 1, 2, 4, 5


@pytest.fixture(scope="module")
def library():
    subprocess.run(["make", "-s", "sw"], cwd=ROOT, check=True)
    return bringup.load()


def test_compiles_as_plain_c(tmp_path):
    source = ROOT / "sw" / "wanstep_bringup.c"
    subprocess.run(["gcc", "-std=c99", "-pedantic", "-Wall", "-Wextra", "-Werror", "-c", "-o",
                    str(tmp_path / "bringup.o"), str(source)], check=True)


# REGISTER MODEL
class Registers:
    """The register map of the logic, with a sequencer that takes a given number of STATUS reads to finish."""

    def __init__(self, reads_to_end=5, end="lock", chosen_bank=13):
        self.reads_to_end = reads_to_end
        self.end = end
        self.chosen_bank = chosen_bank
        self.ctrl = 0x02
        self.ratio = 12
        self.override = 16
        self.loss = True            # left from an earlier run
        self.state = RESET
        self.status_reads = 0
        self.log = []

    def status(self):
        lock = cal_fail = 0
        if self.ctrl & 0x01:
            self.status_reads += 1
            if self.status_reads >= self.reads_to_end and self.end == "lock":
                self.state, lock = TRACK, LOCK
            elif self.status_reads >= self.reads_to_end and self.end == "cal_fail":
                self.state, cal_fail = FAIL, CAL_FAIL
            else:
                self.state = ACQUIRE
        return self.state << 4 | cal_fail | (LOSS if self.loss else 0) | lock

    def bank(self):
        if self.ctrl & 0x04:
            return self.override
        return 0 if self.end == "cal_fail" else self.chosen_bank

    def read(self, address):
        value = {CTRL: lambda: self.ctrl, RATIO: lambda: self.ratio, BANK: self.bank, STATUS: self.status}[address]()
        self.log.append(("read", address, value))
        return value

    def write(self, address, data):
        self.log.append(("write", address, data))
        if address == CTRL:
            self.ctrl = data & 0x07
            if not data & 0x01:
                self.state, self.status_reads = RESET, 0
        elif address == RATIO:
            self.ratio = max(3, data & 0x0f)
        elif address == BANK:
            self.override = data & 0x1f
        elif address == STATUS:
            if data & LOSS:
                self.loss = False
        else:
            raise KeyError(f"write to address {address}")

    def writes(self):
        return [(address, data) for kind, address, data in self.log if kind == "write"]


# WRAPPER ALONE
def test_locks_with_the_chosen_bank(library):
    registers = Registers(reads_to_end=7, chosen_bank=13)
    outcome = bringup.bring_up(registers.read, registers.write, library=library)
    assert outcome == bringup.Outcome("locked", TRACK << 4 | LOCK, TRACK, 13, 7)
    assert registers.writes() == [(CTRL, 0x02), (STATUS, LOSS), (CTRL, 0x03)]
    assert registers.log[-1] == ("read", BANK, 13)


def test_ratio_and_bank_override(library):
    registers = Registers(reads_to_end=3)
    outcome = bringup.bring_up(registers.read, registers.write, ratio=11, bank=21, library=library)
    assert outcome.result == "locked" and outcome.bank == 21 and outcome.polls == 3
    assert registers.writes() == [(CTRL, 0x02), (RATIO, 11), (BANK, 21), (STATUS, LOSS), (CTRL, 0x07)]


def test_reports_cal_fail(library):
    registers = Registers(reads_to_end=9, end="cal_fail")
    outcome = bringup.bring_up(registers.read, registers.write, library=library)
    assert outcome == bringup.Outcome("cal_fail", FAIL << 4 | CAL_FAIL, FAIL, 0, 9)


def test_lock_wins_over_cal_fail_and_loss_is_reported(library):
    registers = Registers(reads_to_end=4)
    real = registers.status

    def status():
        registers.loss = registers.status_reads >= 2
        return real()

    registers.status = status
    outcome = bringup.bring_up(registers.read, registers.write, library=library)
    assert outcome.result == "locked" and outcome.status & LOSS and outcome.polls == 4


def test_timeout_after_exactly_the_poll_limit(library):
    for limit in (1, 50):
        registers = Registers(reads_to_end=10**6)
        outcome = bringup.bring_up(registers.read, registers.write, polls=limit, library=library)
        assert outcome.result == "timeout" and outcome.polls == limit
        assert registers.status_reads == limit
        assert outcome.state == ACQUIRE and outcome.bank == 13


def test_default_poll_limit(library):
    registers = Registers(reads_to_end=10**6)
    outcome = bringup.bring_up(registers.read, registers.write, library=library)
    assert outcome.result == "timeout" and outcome.polls == registers.status_reads == 4000


def test_ends_one_poll_before_the_limit(library):
    registers = Registers(reads_to_end=50)
    assert bringup.bring_up(registers.read, registers.write, polls=50, library=library).result == "locked"
    registers = Registers(reads_to_end=51)
    assert bringup.bring_up(registers.read, registers.write, polls=50, library=library).result == "timeout"


def test_waits_for_reset_before_writing(library):
    registers = Registers()
    registers.ctrl, registers.state = 0x03, TRACK
    reads = []
    real = registers.status

    def status():
        # the logic leaves TRACK two reads after enable is cleared, and the lock flag a read later
        reads.append(1)
        if len(reads) < 3:
            return TRACK << 4 | LOCK
        if len(reads) == 3:
            return RESET << 4 | LOCK
        return real()

    registers.status = status
    outcome = bringup.bring_up(registers.read, registers.write, library=library)
    assert outcome.result == "locked"
    first_status = next(index for index, entry in enumerate(registers.log) if entry[:2] == ("write", STATUS))
    assert len([entry for entry in registers.log[:first_status] if entry[:2] == ("read", STATUS)]) == 4


def test_reset_never_reached_is_a_timeout(library):
    registers = Registers()
    registers.status = lambda: TRACK << 4 | LOCK
    outcome = bringup.bring_up(registers.read, registers.write, library=library)
    assert outcome.result == "timeout" and outcome.polls == 0
    assert registers.writes() == [(CTRL, 0x02)]


# WRONG ADDRESSES AND GARBLED READS
class SwappedMap(Registers):
    """CTRL and STATUS at each other's addresses."""

    def read(self, address):
        return super().read({CTRL: STATUS, STATUS: CTRL}.get(address, address))

    def write(self, address, data):
        super().write({CTRL: STATUS, STATUS: CTRL}.get(address, address), data)


class ShiftedMap(Registers):
    """Registers at 0x10 to 0x13, so that 0x0 to 0x3 are not decoded."""

    def read(self, address):
        if address < 0x10:
            raise KeyError(f"read of undecoded address {address}")
        return super().read(address - 0x10)

    def write(self, address, data):
        if address < 0x10:
            raise KeyError(f"write to undecoded address {address}")
        super().write(address - 0x10, data)


def test_swapped_addresses_are_caught(library):
    registers = SwappedMap()
    with pytest.raises(bringup.BusError, match="readback"):
        bringup.bring_up(registers.read, registers.write, library=library)


def test_undecoded_addresses_are_caught(library):
    registers = ShiftedMap()
    with pytest.raises(bringup.BusError, match="undecoded address 0") as caught:
        bringup.bring_up(registers.read, registers.write, library=library)
    assert isinstance(caught.value.__cause__, KeyError)


def test_ratio_readback_must_match(library):
    registers = Registers()
    registers.write = lambda address, data: Registers.write(registers, address, data if address != RATIO else 9)
    with pytest.raises(bringup.BusError, match="readback"):
        bringup.bring_up(registers.read, registers.write, ratio=10, library=library)


@pytest.mark.parametrize("value", [0x88, 0x108, -1, "x"])
def test_garbled_status_is_a_bus_error(library, value):
    registers = Registers()
    registers.status = lambda: value
    with pytest.raises(bringup.BusError):
        bringup.bring_up(registers.read, registers.write, library=library)


def test_bank_out_of_range_is_a_bus_error(library):
    registers = Registers(chosen_bank=32)
    with pytest.raises(bringup.BusError):
        bringup.bring_up(registers.read, registers.write, library=library)


@pytest.mark.parametrize("arguments", [dict(ratio=2), dict(ratio=16), dict(bank=-2), dict(bank=32), dict(polls=0)])
def test_arguments_out_of_range(library, arguments):
    registers = Registers()
    with pytest.raises(ValueError):
        bringup.bring_up(registers.read, registers.write, library=library, **arguments)
    assert registers.log == []


def test_missing_library_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bringup.load(tmp_path / "libwanstep_bringup.so")


# AGAINST THE LOGIC
def test_bringup_against_the_logic(tmp_path, library):
    names = list(harness.BRINGUP_CASES)
    found = harness.run_cases(PARAMETERS, names, tmp_path)
    assert harness.failed_cases(found, names) == [], {name: found.get(name, {}).get("reasons") for name in names}

    locked = found["bringup_locked_100mhz"]
    assert locked["outcome"]["result"] == "locked"
    assert locked["outcome"]["bank"] == locked["bank"]
    assert 0 < locked["outcome"]["polls"] < bringup.load().wanstep_poll_limit()
    assert 0 < locked["lock_time_us"] <= 40

    failed = found["bringup_cal_fail_85mhz"]
    assert failed["outcome"]["result"] == "cal_fail"
    # the higher codes are the slower ones, so 85 MHz runs off the top code
    assert failed["outcome"]["bank"] == failed["bank"] == 31
