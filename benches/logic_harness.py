import json
import math
import os
import sys
from collections import namedtuple
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

TOP = "wanstep_logic"
SEED = 1

# REGISTERS
CTRL, RATIO, BANK, STATUS = range(4)
ENABLE, INJ_EN, OVERRIDE = 0x01, 0x02, 0x04
LOSS_CLEAR = 0x02
RESET, SEARCH, ACQUIRE, HANDOVER, TRACK, FAIL = range(6)
STATE_NAMES = ("RESET", "SEARCH", "ACQUIRE", "HANDOVER", "TRACK", "FAIL", "6", "7")

# CYCLE LIMITS
RESET_CYCLES = 4
LOCK_LIMIT = 4000           # 40 us at 100 MHz, twice the specification's lock time
FAIL_LIMIT = 4000
STEADY_CYCLES = 1280        # 20 lock windows
SLIP_LIMIT = 128            # two lock windows
HOLD_CYCLES = 512
PLAIN_CYCLES = 2000
SETTLE_LIMIT = 8

# The slope decision is latched just after the pulse, a fixed delay after the reference edge.
SLOPE_DELAY_PS = 500
DIV_HIGH_PS = 1000

OUTPUTS = ("state", "lock", "loss", "cal_fail", "bank", "code", "div_rst_n", "preset", "pfd_en", "inj_en", "trk",
           "trk_en")
Cycle = namedtuple("Cycle", OUTPUTS + ("freq_hz", "phase_error_rad", "slope", "wide", "late"))

# SEQUENCE COUNTS
SEARCH_TRIALS = 5
SEARCH_WINDOW = 128
SEARCH_SETTLE = 6           # settling, window start and decision cycles around each window
SHORT_RUN = 256
HANDOVER_CYCLES = 64
LOCK_WINDOW = 64
LOCK_PIPELINE = 2           # window start and flag, each a register behind the TRACK state
SLOW_MARGIN_V = 0.05        # lock vtune inside the upper compliance limit in the slow acquisition
HELD_MARGIN = 2e-3          # target beyond the held code's reach, about a third of a bank step
TIMEOUT_CYCLES = 800        # ACQUIRE's time-out in the RTL
HELD_SLACK = 4              # cycles past one time-out that a held code may still be seen, for the state's own delay


# MEASUREMENT
def lock_index(cycles, start=0):
    """First cycle at or after start with the lock flag set, or None."""
    for index in range(start, len(cycles)):
        if cycles[index].lock:
            return index
    return None


def lock_time_s(cycles, release, period_s):
    """Time from the reset release to the lock flag, or None if the flag never rose."""
    index = lock_index(cycles, release)
    return None if index is None else (index - release) * period_s


def handover_error_hz(cycles, fref_hz, until=None):
    """|f_osc - 2 x code x fref| in the last ACQUIRE cycle before the last HANDOVER ahead of cycle until."""
    until = len(cycles) if until is None else until
    for index in range(min(until, len(cycles)) - 1, 0, -1):
        if cycles[index].state == HANDOVER and cycles[index - 1].state == ACQUIRE:
            last = cycles[index - 1]
            return abs(last.freq_hz - 2 * last.code * fref_hz)
    return None


def failed_cases(records, names):
    """Cases that failed, in the order given; a case with no record failed."""
    failed = []
    for name in names:
        record = records.get(name)
        if record is None or record.get("passed") is not True:
            failed.append(name)
    return failed


def worst_lock(records, names):
    """Name and record of the longest lock time among the named cases; ValueError if one has none."""
    missing = [name for name in names if "lock_time_us" not in records.get(name, {})]
    if missing:
        raise ValueError(f"no lock time from {', '.join(missing)}")
    worst = max(names, key=lambda name: records[name]["lock_time_us"])
    return worst, records[worst]


def segments(cycles, start=0, stop=None):
    """Runs of equal state as (state, first index, index past the end), from start to stop."""
    stop = len(cycles) if stop is None else stop
    runs = []
    for index in range(start, stop):
        state = cycles[index].state
        if runs and runs[-1][0] == state and runs[-1][2] == index:
            runs[-1][2] = index + 1
        else:
            runs.append([state, index, index + 1])
    return [tuple(run) for run in runs]


def sequence_counts(cycles, lock):
    """Counts of the passage through the sequence that ends with the lock flag at cycle lock.

    Returns search_trials (cycles of each SEARCH trial, from its start or the previous decision to its
    decision), short_run (short cycles in a row that ended ACQUIRE), handover (HANDOVER cycles),
    handover_outputs (HANDOVER cycles with inj_en high and trk_en low) and lock_delay (cycles from the start of
    TRACK to the flag). A phase that the passage did not go through is None. Raises ValueError when cycle lock
    is not the first locked cycle of a TRACK state.
    """
    if not 0 < lock < len(cycles) or not cycles[lock].lock or cycles[lock - 1].lock:
        raise ValueError(f"cycle {lock} is not where the lock flag rose")
    runs = segments(cycles, 0, lock + 1)
    if runs[-1][0] != TRACK:
        raise ValueError(f"the lock flag rose in state {STATE_NAMES[runs[-1][0]]}")
    counts = {"search_trials": None, "short_run": None, "handover": None, "handover_outputs": None,
              "lock_delay": lock - runs[-1][1]}
    if len(runs) < 2 or runs[-2][0] != HANDOVER:
        return counts
    _, first, last = runs[-2]
    counts["handover"] = last - first
    counts["handover_outputs"] = sum(1 for cycle in cycles[first:last] if cycle.inj_en and not cycle.trk_en)
    if len(runs) < 3 or runs[-3][0] != ACQUIRE:
        return counts

    # The short run counts from ACQUIRE's start or its last code change, one cycle behind the width flag.
    exit_index = first
    bank = cycles[exit_index - 1].bank
    index = exit_index - 1
    while index >= runs[-3][1] and not cycles[index].wide and cycles[index].bank == bank:
        index -= 1
    counts["short_run"] = exit_index - (index + 1)
    if len(runs) < 4 or runs[-4][0] != SEARCH:
        return counts

    # Every trial but the last sets the next bank bit, so each decision shows as a new bank.
    _, search_first, search_last = runs[-4]
    decisions = [index for index in range(search_first + 1, search_last)
                 if cycles[index].bank != cycles[index - 1].bank] + [search_last]
    starts = [search_first] + decisions[:-1]
    counts["search_trials"] = [decision - begin for begin, decision in zip(starts, decisions)]
    return counts


def sequence_faults(counts):
    """Differences of the counts from the sequence's own numbers, as reasons."""
    reasons = []
    trials = counts["search_trials"]
    if trials is not None:
        expected = SEARCH_WINDOW + SEARCH_SETTLE
        if len(trials) != SEARCH_TRIALS or any(trial != expected for trial in trials):
            reasons.append(f"SEARCH trials of {trials} cycles, expected {SEARCH_TRIALS} of {expected}")
    if counts["short_run"] is not None and counts["short_run"] != SHORT_RUN:
        reasons.append(f"ACQUIRE left after {counts['short_run']} short cycles in a row, expected {SHORT_RUN}")
    if counts["handover"] is not None:
        if counts["handover"] != HANDOVER_CYCLES:
            reasons.append(f"HANDOVER lasted {counts['handover']} cycles, expected {HANDOVER_CYCLES}")
        if counts["handover_outputs"] != counts["handover"]:
            reasons.append(f"inj_en high and trk_en low in only {counts['handover_outputs']} of "
                           f"{counts['handover']} HANDOVER cycles")
    expected = 2 * LOCK_WINDOW + LOCK_PIPELINE
    if counts["lock_delay"] != expected:
        reasons.append(f"lock {counts['lock_delay']} cycles after TRACK began, expected {expected} "
                       f"(two exact windows of {LOCK_WINDOW})")
    return reasons


def phase_cycles(cycles, start, lock):
    """Cycles spent in SEARCH, ACQUIRE and HANDOVER, and in TRACK up to the lock flag, from start to lock."""
    spent = {"search": 0, "acquire": 0, "handover": 0, "track": 0}
    names = {SEARCH: "search", ACQUIRE: "acquire", HANDOVER: "handover", TRACK: "track"}
    for cycle in cycles[start:lock]:
        if cycle.state in names:
            spent[names[cycle.state]] += 1
    return spent


# ANALOG WORLD
class World:
    """Calls the model at every rising reference edge and plays back the divider edges and decisions."""

    def __init__(self, dut, loop, period_ps):
        self.dut = dut
        self.loop = loop
        self.period_ps = period_ps
        self.cycles = []
        self.violations = []
        self.jump_rad = 0.0
        self.error = None
        self.tick = Event()

    def jump(self, radians):
        """Phase step of the oscillator, taken at the next reference edge."""
        self.jump_rad += radians

    async def next(self):
        self.tick.clear()
        await self.tick.wait()
        if self.error:
            raise RuntimeError(f"the analog world stopped: {self.error}")
        return self.cycles[-1]

    def _check(self, out):
        previous = self.cycles[-1] if self.cycles else None
        if previous and out["code"] != previous.code and (out["div_rst_n"] or previous.div_rst_n):
            self.violations.append(f"code changed from {previous.code} to {out['code']} with the divider running "
                                   f"(cycle {len(self.cycles)})")
        expected = out["state"] in (HANDOVER, TRACK)
        if out["inj_en"] != expected:
            self.violations.append(f"inj_en {out['inj_en']} in state {STATE_NAMES[out['state']]} "
                                   f"(cycle {len(self.cycles)})")

    async def run(self):
        from model.loop import Controls

        dut = self.dut
        queue = []
        while True:
            await RisingEdge(dut.clk)
            edge = round(get_sim_time("ps"))
            await ReadOnly()
            try:
                out = {name: int(getattr(dut, name).value) for name in OUTPUTS}
                self._check(out)
                controls = Controls(bank=out["bank"], code=out["code"], div_run=bool(out["div_rst_n"]),
                                    preset=bool(out["preset"]), pfd_en=bool(out["pfd_en"]),
                                    inj_en=bool(out["inj_en"]), trk=bool(out["trk"]), trk_en=bool(out["trk_en"]))
                if self.jump_rad:
                    # the model keeps its phase in oscillator cycles, and the divider counts on that scale
                    self.loop.turns += self.jump_rad / (2 * math.pi)
                    self.jump_rad = 0.0
                seen = self.loop.cycle(controls)
            except Exception as error:   # stop here and let the waiting case fail with the reason
                self.error = f"{type(error).__name__}: {error}"
                self.tick.set()
                return
            self.cycles.append(Cycle(**out, freq_hz=float(seen.freq_hz), phase_error_rad=float(seen.phase_error_rad),
                                     slope=bool(seen.slope), wide=bool(seen.wide), late=bool(seen.late)))

            for when in seen.div_edges:
                rise = edge + max(1, round(float(when) * 1e12))
                queue += [(rise, "div_clk", 1), (rise + DIV_HIGH_PS, "div_clk", 0)]
            queue += [(edge + SLOPE_DELAY_PS, "slope", int(bool(seen.slope))),
                      (edge + self.period_ps // 2, "wide", int(bool(seen.wide))),
                      (edge + self.period_ps // 2, "late", int(bool(seen.late)))]
            queue.sort(key=lambda item: item[0])
            self.tick.set()

            # Events past the next reference edge wait for the next pass.
            await Timer(1, "ps")
            now = edge + 1
            while queue and queue[0][0] < edge + self.period_ps:
                when, name, value = queue.pop(0)
                if when > now:
                    await Timer(when - now, "ps")
                    now = when
                getattr(dut, name).value = value


# BENCH AROUND ONE CASE
class Bench:
    def __init__(self, dut, parameters, fref_hz):
        from model.loop import Loop

        self.dut = dut
        self.parameters = parameters
        self.period_ps = round(1e12 / fref_hz)
        self.fref_hz = 1e12 / self.period_ps
        self.period_s = self.period_ps * 1e-12
        self.world = World(dut, Loop(parameters, self.fref_hz, seed=SEED), self.period_ps)
        self.release = None
        self.tasks = []

    @property
    def cycles(self):
        return self.world.cycles

    async def start(self):
        dut = self.dut
        for name in ("rst_n", "write", "addr", "wdata", "div_clk", "wide", "late", "slope"):
            getattr(dut, name).value = 0
        clock = Clock(dut.clk, self.period_ps, unit="ps", period_high=self.period_ps // 2)
        self.tasks.append(clock.start(start_high=False))
        self.tasks.append(cocotb.start_soon(self.world.run()))
        for _ in range(RESET_CYCLES):
            await self.world.next()
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        self.release = len(self.cycles)

    def stop(self):
        for task in self.tasks:
            task.cancel()

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.addr.value = address
        dut.wdata.value = data
        dut.write.value = 1
        await FallingEdge(dut.clk)
        dut.write.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.clk)
        self.dut.addr.value = address
        await Timer(1, "ps")
        return int(self.dut.rdata.value)

    async def wait(self, condition, limit):
        """Cycles until condition holds for a cycle, or None within limit."""
        for count in range(limit):
            if condition(await self.world.next()):
                return count
        return None

    async def hold(self, condition, cycles):
        """Index of the first cycle in which condition fails, or None if it held throughout."""
        for _ in range(cycles):
            if not condition(await self.world.next()):
                return len(self.cycles) - 1
        return None

    def state(self):
        return STATE_NAMES[self.cycles[-1].state]


# CASES
def check_sequence(bench, record, tag=""):
    """Holds the passage that has just set the lock flag to the sequence's own counts."""
    try:
        counts = sequence_counts(bench.cycles, len(bench.cycles) - 1)
    except ValueError as error:
        record["reasons"].append(f"sequence{tag}: {error}")
        return
    record.setdefault("sequence", []).append(counts)
    record["reasons"] += [f"{reason}{tag}" for reason in sequence_faults(counts)]


async def lock_up(bench, record, control=ENABLE | INJ_EN, tag=""):
    """Enable the loop and wait for the lock flag; True once locked."""
    start = len(bench.cycles)
    await bench.write(CTRL, control)
    if await bench.wait(lambda cycle: cycle.lock, LOCK_LIMIT) is None:
        record["reasons"].append(f"no lock{tag} within {LOCK_LIMIT} cycles, state {bench.state()}, "
                                 f"bank {bench.cycles[-1].bank}")
        return False
    check_sequence(bench, record, tag)
    if "lock_time_us" not in record:
        record["lock_time_us"] = lock_time_s(bench.cycles, bench.release, bench.period_s) * 1e6
        error = handover_error_hz(bench.cycles, bench.fref_hz)
        record["handover_error_hz"] = error
        spent = phase_cycles(bench.cycles, bench.release, len(bench.cycles) - 1)
        record["phases_us"] = {name: count * bench.period_s * 1e6 for name, count in spent.items()}
    if any(cycle.cal_fail for cycle in bench.cycles[start:]):
        record["reasons"].append(f"cal_fail set on the way to lock{tag}")
    return True


async def case_lock(bench, record):
    if not await lock_up(bench, record):
        return
    record["bank"] = bench.cycles[-1].bank
    dropped = await bench.hold(lambda cycle: cycle.lock and not cycle.loss and cycle.state == TRACK, STEADY_CYCLES)
    if dropped is not None:
        cycle = bench.cycles[dropped]
        record["reasons"].append(f"lock not held for {STEADY_CYCLES} cycles: lock {cycle.lock}, loss {cycle.loss}, "
                                 f"state {STATE_NAMES[cycle.state]} at cycle {dropped}")


async def case_fail(bench, record):
    await bench.write(CTRL, ENABLE | INJ_EN)
    if await bench.wait(lambda cycle: cycle.cal_fail, FAIL_LIMIT) is None:
        record["reasons"].append(f"no cal_fail within {FAIL_LIMIT} cycles, state {bench.state()}, "
                                 f"bank {bench.cycles[-1].bank}")
        return
    if bench.cycles[-1].state != FAIL:
        record["reasons"].append(f"cal_fail in state {bench.state()}")
    if any(cycle.lock for cycle in bench.cycles):
        record["reasons"].append("lock set on the way to FAIL")
    record["fail_time_us"] = (len(bench.cycles) - 1 - bench.release) * bench.period_s * 1e6
    record["bank"] = bench.cycles[-1].bank
    await bench.write(CTRL, INJ_EN)
    if await bench.wait(lambda cycle: cycle.state == RESET and not cycle.cal_fail, SETTLE_LIMIT) is None:
        record["reasons"].append(f"FAIL not left for RESET when enable was cleared, state {bench.state()}")


async def slip(bench, record, turns=None):
    """Lock, jump the oscillator by turns cycles (one divider period late if None), expect loss, relock, clear."""
    if not await lock_up(bench, record):
        return
    await bench.hold(lambda cycle: True, 2 * 64)
    # The model cannot jump past its divider's next count, so the jumps are backwards.
    if turns is None:
        turns = -2 * bench.cycles[-1].code
    radians = 2 * math.pi * turns
    bench.world.jump(radians)
    if await bench.wait(lambda cycle: cycle.loss, SLIP_LIMIT) is None:
        record["reasons"].append(f"loss not set within {SLIP_LIMIT} cycles of a {radians:.3f} rad phase jump, "
                                 f"state {bench.state()}, lock {bench.cycles[-1].lock}")
        return
    if bench.cycles[-1].lock:
        record["reasons"].append("lock still set with loss")
    record["relock_start"] = len(bench.cycles)
    if await bench.wait(lambda cycle: cycle.lock, LOCK_LIMIT) is None:
        record["reasons"].append(f"no relock within {LOCK_LIMIT} cycles, state {bench.state()}")
        return
    record["relock_us"] = (len(bench.cycles) - 1 - record.pop("relock_start")) * bench.period_s * 1e6
    check_sequence(bench, record, " in the relock")
    if not bench.cycles[-1].loss:
        record["reasons"].append("loss not sticky through the relock")
    await bench.write(STATUS, LOSS_CLEAR)
    if await bench.wait(lambda cycle: not cycle.loss, SETTLE_LIMIT) is None:
        record["reasons"].append("loss not cleared by writing 1")
    elif not bench.cycles[-1].lock:
        record["reasons"].append("lock dropped when loss was cleared")


async def case_slip_slope(bench, record):
    # Half an oscillator cycle moves the loop to the other lock point, which only the slope decision shows.
    await slip(bench, record, -0.5)


async def case_slip_count(bench, record):
    # One whole divider period takes exactly one count from a lock window, with the slope unchanged.
    await slip(bench, record)


async def case_inj_off(bench, record):
    if not await lock_up(bench, record):
        return
    await bench.write(CTRL, ENABLE)
    if await bench.wait(lambda cycle: cycle.state == ACQUIRE, SETTLE_LIMIT) is None:
        record["reasons"].append(f"clearing inj_en in TRACK did not return to ACQUIRE, state {bench.state()}")
        return
    start = len(bench.cycles) - 1
    left = await bench.hold(lambda cycle: cycle.state == ACQUIRE and not cycle.inj_en, PLAIN_CYCLES)
    if left is not None:
        record["reasons"].append(f"left ACQUIRE as a plain PLL, state {STATE_NAMES[bench.cycles[left].state]}")
        return
    cleared = next((index for index in range(start, len(bench.cycles)) if not bench.cycles[index].lock), None)
    locked = None if cleared is None else lock_index(bench.cycles, cleared)
    if cleared is None:
        record["reasons"].append("lock stayed set through the return to ACQUIRE")
    elif locked is None:
        record["reasons"].append(f"no lock from the PFD within {PLAIN_CYCLES} cycles")
    else:
        record["plain_lock_us"] = (locked - start) * bench.period_s * 1e6
        if not bench.cycles[-1].lock:
            record["reasons"].append("lock from the PFD not held")
    if bench.cycles[-1].loss:
        record["reasons"].append("loss set as a plain PLL")


async def case_ratio_write(bench, record):
    await bench.write(RATIO, 12)
    if not await lock_up(bench, record):
        return
    await bench.write(RATIO, 11)
    moved = await bench.hold(lambda cycle: cycle.code == 12 and cycle.lock and cycle.state == TRACK, HOLD_CYCLES)
    if moved is not None:
        cycle = bench.cycles[moved]
        record["reasons"].append(f"RATIO write acted in lock: code {cycle.code}, state {STATE_NAMES[cycle.state]}")
        return
    await bench.write(CTRL, INJ_EN)
    if await bench.wait(lambda cycle: cycle.state == RESET, SETTLE_LIMIT) is None:
        record["reasons"].append("clearing enable did not reach RESET")
        return
    if not await lock_up(bench, record, tag=" after the ratio change"):
        return
    if bench.cycles[-1].code != 11:
        record["reasons"].append(f"code {bench.cycles[-1].code} after RESET, 11 written")


async def case_bank_write(bench, record):
    if not await lock_up(bench, record):
        return
    chosen = bench.cycles[-1].bank
    other = chosen - 1 if chosen == 31 else chosen + 1
    await bench.write(BANK, other)
    await bench.write(CTRL, ENABLE | INJ_EN | OVERRIDE)
    moved = await bench.hold(lambda cycle: cycle.bank == chosen and cycle.lock and cycle.state == TRACK,
                             HOLD_CYCLES)
    if moved is not None:
        cycle = bench.cycles[moved]
        record["reasons"].append(f"BANK write acted in lock: bank {cycle.bank}, state {STATE_NAMES[cycle.state]}")
        return
    readback = await bench.read(BANK)
    if readback != chosen:
        record["reasons"].append(f"BANK reads {readback} in lock, the chosen code is {chosen}")
    await bench.write(CTRL, INJ_EN | OVERRIDE)
    if await bench.wait(lambda cycle: cycle.state == RESET, SETTLE_LIMIT) is None:
        record["reasons"].append("clearing enable did not reach RESET")
        return
    start = len(bench.cycles)
    if not await lock_up(bench, record, ENABLE | INJ_EN | OVERRIDE, " with the override"):
        return
    if any(cycle.state == SEARCH for cycle in bench.cycles[start:]):
        record["reasons"].append("SEARCH ran with the bank overridden")
    acquired = [cycle.bank for cycle in bench.cycles[start:] if cycle.state == ACQUIRE]
    if not acquired or acquired[0] != other:
        record["reasons"].append(f"ACQUIRE started on bank {acquired[:1]}, {other} written")


async def case_override(bench, record):
    code = fitted_code(bench.parameters, bench.fref_hz)
    record["start_bank"] = code
    await bench.write(BANK, code)
    if not await lock_up(bench, record, ENABLE | INJ_EN | OVERRIDE):
        return
    after = bench.cycles[bench.release:]
    if any(cycle.state == SEARCH for cycle in after):
        record["reasons"].append("SEARCH ran with the bank overridden")
    acquired = [cycle.bank for cycle in after if cycle.state == ACQUIRE]
    if not acquired or acquired[0] != code:
        record["reasons"].append(f"ACQUIRE started on bank {acquired[:1]}, {code} written")
    if bench.cycles[-1].bank != code:
        record["reasons"].append(f"locked on bank {bench.cycles[-1].bank}, {code} written and within reach")


async def held(bench, record, side):
    """Override a code that cannot reach the target, so that the pump holds vtune at one compliance limit."""
    code = held_code(bench.parameters, bench.fref_hz, side)
    expected = code - 1 if side == "high" else code + 1
    record["start_bank"] = code
    await bench.write(BANK, code)
    if not await lock_up(bench, record, ENABLE | INJ_EN | OVERRIDE):
        return
    visited = []
    for cycle in bench.cycles[bench.release:]:
        if cycle.state == ACQUIRE and (not visited or visited[-1] != cycle.bank):
            visited.append(cycle.bank)
    record["banks"] = visited
    if visited != [code, expected]:
        record["reasons"].append(f"ACQUIRE visited banks {visited}, expected {code} then {expected}")
    # vtune sits at the limit from early on, so the PFD is one-sided over the whole first time-out
    stayed = sum(1 for cycle in bench.cycles[bench.release:] if cycle.state == ACQUIRE and cycle.bank == code)
    record["held_cycles"] = stayed
    if stayed > TIMEOUT_CYCLES + HELD_SLACK:
        record["reasons"].append(f"bank {code} was left after {stayed} ACQUIRE cycles, not at the first time-out"
                                 f" of {TIMEOUT_CYCLES}")


async def case_held_high(bench, record):
    await held(bench, record, "high")


async def case_held_low(bench, record):
    await held(bench, record, "low")


async def case_slow_acquire(bench, record):
    # The lock vtune sits just inside the upper compliance limit, so the time-out fires while the loop converges.
    code = fitted_code(bench.parameters, 100e6)
    record["start_bank"] = code
    await bench.write(BANK, code)
    if not await lock_up(bench, record, ENABLE | INJ_EN | OVERRIDE):
        return
    acquired = [cycle.bank for cycle in bench.cycles[bench.release:] if cycle.state == ACQUIRE]
    record["acquire_cycles"] = len(acquired)
    if set(acquired) != {code}:
        record["reasons"].append(f"ACQUIRE moved a converging code: banks {sorted(set(acquired))}, {code} written")


def between_codes(parameters, code=16):
    """Reference that puts 24 x fref midway between two bank codes at the preset vtune."""
    from model import oscillator

    middle = sum(float(oscillator.frequency(parameters, bank, parameters.vpre_v)) for bank in (code, code + 1)) / 2
    return middle / 24


def lock_vtunes(parameters, fref_hz):
    """Lock vtune of every code that reaches 24 x fref inside the pump's compliance."""
    from model import oscillator
    from model.loop import COMPLIANCE_V

    found = {}
    for code in range(32):
        try:
            vtune = oscillator.vtune_for(parameters, code, 24 * fref_hz)
        except ValueError:
            continue
        if COMPLIANCE_V <= vtune <= parameters.vdd_v - COMPLIANCE_V:
            found[code] = vtune
    return found


def fitted_code(parameters, fref_hz):
    """Code of the fit whose lock vtune lies nearest the preset, the override a designer would choose."""
    found = lock_vtunes(parameters, fref_hz)
    if not found:
        raise ValueError(f"no code of the fit reaches {24 * fref_hz / 1e9:.4f} GHz inside the compliance")
    return min(found, key=lambda code: abs(found[code] - parameters.vpre_v))


def held_code(parameters, fref_hz, side):
    """Code nearest to reach that falls short of 24 x fref with vtune at the high or the low compliance limit."""
    from model import oscillator
    from model.loop import COMPLIANCE_V

    target = 24 * fref_hz
    if side == "high":
        limit = parameters.vdd_v - COMPLIANCE_V
        codes = [code for code in range(1, 32) if oscillator.frequency(parameters, code, limit) < target]
        code = min(codes, default=None)
    else:
        limit = COMPLIANCE_V
        codes = [code for code in range(31) if oscillator.frequency(parameters, code, limit) > target]
        code = max(codes, default=None)
    if code is None:
        raise ValueError(f"no code of the fit is held at {limit:.2f} V short of {target / 1e9:.4f} GHz")
    return code


def held_reference(parameters, side):
    """Reference just beyond the reach of the fit's own code for 100 MHz, at the high or the low compliance limit.

    A fixed reference leaves no code short at some corners (at ff_cold every code reaches 2.4 GHz at the high
    limit), so the target is placed from the fit: the code then holds vtune at that limit and its neighbour
    reaches.
    """
    from model import oscillator
    from model.loop import COMPLIANCE_V

    code = fitted_code(parameters, 100e6)
    if side == "high":
        edge = oscillator.frequency(parameters, code, parameters.vdd_v - COMPLIANCE_V) * (1 + HELD_MARGIN)
    else:
        edge = oscillator.frequency(parameters, code, COMPLIANCE_V) * (1 - HELD_MARGIN)
    return float(edge) / 24


def slow_reference(parameters):
    from model import oscillator
    from model.loop import COMPLIANCE_V

    code = fitted_code(parameters, 100e6)
    vtune = parameters.vdd_v - COMPLIANCE_V - SLOW_MARGIN_V
    return float(oscillator.frequency(parameters, code, vtune)) / 24


# name: (reference in Hz or a function of the parameters, case)
CASES = {
    "lock_98": (98e6, case_lock),
    "lock_100": (100e6, case_lock),
    "lock_102": (102e6, case_lock),
    "lock_95": (95e6, case_lock),
    "lock_105": (105e6, case_lock),
    "lock_between_codes": (between_codes, case_lock),
    "fail_85": (85e6, case_fail),
    "fail_120": (120e6, case_fail),
    "slip_slope": (100e6, case_slip_slope),
    "slip_count": (100e6, case_slip_count),
    "inj_off_in_track": (100e6, case_inj_off),
    "ratio_write_in_lock": (105e6, case_ratio_write),
    "bank_write_in_lock": (100e6, case_bank_write),
    "override_skips_search": (100e6, case_override),
    "held_high": (lambda parameters: held_reference(parameters, "high"), case_held_high),
    "held_low": (lambda parameters: held_reference(parameters, "low"), case_held_low),
    "slow_acquire": (slow_reference, case_slow_acquire),
}

# The lock cases that the model bench runs on each corner's own fit.
CORNER_CASES = ("lock_98", "lock_100", "lock_102", "override_skips_search", "slip_slope", "slip_count",
                "held_high", "held_low", "slow_acquire")
LOCK_TIME_CASES = ("lock_98", "lock_100", "lock_102")


async def run_case(dut, name, reference, case):
    from model.params import load

    record = {"case": name, "reasons": []}
    bench = None
    try:
        parameters = load(os.environ["WANSTEP_PARAMETERS"])
        bench = Bench(dut, parameters, reference(parameters) if callable(reference) else reference)
        record["fref_hz"] = bench.fref_hz
        await bench.start()
        await case(bench, record)
    except Exception as error:   # a crash fails the case and keeps its reason
        record["reasons"].append(f"crashed: {type(error).__name__}: {error}")
    if bench is not None:
        bench.stop()
        record["reasons"] += bench.world.violations[:5]
        record["cycles"] = len(bench.cycles)
    record["passed"] = not record["reasons"]

    folder = Path(os.environ["WANSTEP_RECORDS"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
    assert record["passed"], "; ".join(record["reasons"])


def _cocotb_case(name, reference, case):
    async def test(dut):
        await run_case(dut, name, reference, case)

    test.__name__ = test.__qualname__ = name
    return cocotb.test(test)


for _name, (_reference, _case) in CASES.items():
    globals()[_name] = _cocotb_case(_name, _reference, _case)


# BRING-UP CODE
async def bringup_run(bench, record, expected, state):
    """Runs the C bring-up from a bridge thread on the bench's bus and holds its outcome to the logic's outputs."""
    from cocotb.task import bridge, resume

    if str(ROOT / "sw") not in sys.path:
        sys.path.insert(0, str(ROOT / "sw"))
    import bringup

    library = bringup.load(os.environ.get("WANSTEP_BRINGUP_LIBRARY"))
    start = len(bench.cycles)
    outcome = await bridge(bringup.bring_up)(resume(bench.read), resume(bench.write), library=library)
    record["outcome"] = outcome._asdict()
    last = bench.cycles[-1]
    record["bank"] = last.bank

    if outcome.result != expected:
        record["reasons"].append(f"bring-up reported {outcome.result} after {outcome.polls} polls, expected "
                                 f"{expected}; the logic is in {bench.state()} on bank {last.bank}")
    if outcome.state != state or last.state != state:
        record["reasons"].append(f"bring-up read state {STATE_NAMES[outcome.state]}, the logic is in "
                                 f"{bench.state()}, expected {STATE_NAMES[state]}")
    if outcome.bank != last.bank:
        record["reasons"].append(f"bring-up read bank {outcome.bank}, the logic drives {last.bank}")
    if not any(cycle.state == SEARCH for cycle in bench.cycles[start:]):
        record["reasons"].append("SEARCH never ran, so the bank was not the logic's choice")

    locked = lock_index(bench.cycles, start)
    if expected == "locked":
        if locked is None or not last.lock:
            record["reasons"].append("the lock flag was not set when the bring-up returned")
        else:
            record["lock_time_us"] = (locked - bench.release) * bench.period_s * 1e6
    else:
        if locked is not None:
            record["reasons"].append(f"lock set at cycle {locked} on the way to {expected}")
        if not last.cal_fail:
            record["reasons"].append("cal_fail was not set when the bring-up returned")


async def case_bringup_lock(bench, record):
    await bringup_run(bench, record, "locked", TRACK)


async def case_bringup_fail(bench, record):
    await bringup_run(bench, record, "cal_fail", FAIL)


# The names end unlike every case above, because the runner picks tests by the end of their names.
BRINGUP_CASES = {
    "bringup_locked_100mhz": (100e6, case_bringup_lock),
    "bringup_cal_fail_85mhz": (85e6, case_bringup_fail),
}

for _name, (_reference, _case) in BRINGUP_CASES.items():
    globals()[_name] = _cocotb_case(_name, _reference, _case)


# RUNNER
def build(build_dir):
    from cocotb_tools.runner import get_runner

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise RuntimeError("no RTL under rtl/")
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build_dir, always=True, timescale=("1ns", "1ps"),
                 build_args=["-g2012"], log_file=Path(build_dir) / "build.log")
    return runner


def simulate(runner, build_dir, tests, parameters_path, records, extra=None):
    """Runs the named cocotb tests; returns the records that they wrote, by name."""
    # The runner gives the simulator this process's sys.path as PYTHONPATH, so both folders go on it, absolute.
    for folder in (str(ROOT / "benches"), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    environment = {"WANSTEP_PARAMETERS": str(Path(parameters_path).resolve()),
                   "WANSTEP_RECORDS": str(Path(records).resolve())}
    environment.update(extra or {})
    try:
        runner.test(test_module="logic_harness", hdl_toplevel=TOP, testcase=list(tests), seed=SEED,
                    build_dir=build_dir, test_dir=build_dir, extra_env=environment,
                    results_xml=str(Path(build_dir) / "results.xml"), log_file=Path(build_dir) / "sim.log")
    except SystemExit as stop:
        # Under pytest the runner also exits on a failed case, whose record still says why.
        if not os.environ.get("PYTEST_CURRENT_TEST"):
            raise RuntimeError(f"the simulator exited with {stop.code} (see {build_dir}/sim.log)") from None
    found = {}
    for name in tests:
        path = Path(records) / f"{name}.json"
        if path.exists():
            found[name] = json.loads(path.read_text())
    return found


def run_cases(parameters_path, names, out_dir):
    """Runs the named cases on one parameter file; returns their records by name, a case without one left out.

    Raises RuntimeError when the RTL does not build or the simulator stops.
    """
    out = Path(out_dir)
    build_dir = out / "logic_build"
    records = out / "logic_records"
    for stale in records.glob("*.json") if records.exists() else []:
        stale.unlink()
    runner = build(build_dir)
    return simulate(runner, build_dir, names, parameters_path, records)
