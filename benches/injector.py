"""Injection law of the Wanstep oscillator: phase pull per pulse against pulse phase, and sampler skew."""

import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

RATIO = 24
BANK = 16
VTUNE = 0.9
PHASES = 16
FIRE = 6e-9                    # first ref edge; the tank has settled its amplitude by then
SETTLE_AFTER = 2e-9            # crossings compared from this long after the pulse
CYCLES_AFTER = 16
DECIDE_AFTER = 1.5e-9          # the phase sampler's latch is read this long after the ref edge
BISECTIONS = 4
FIGURE = Path("doc/injector_pull.png")
WORKERS = 3
SETTLE = 60e-9                 # vbn and the amplitude settle for about 40 ns after start-up
SETTLE_READ = 10e-9            # free-running frequency read over the last 10 ns of the settling run
HOLD_CYCLES = 30
HOLD_DETUNING = 1e6
HOLD_TAIL = 10
F_GUESS = 2.4e9


class BenchError(RuntimeError):
    pass


# DECKS

def deck_text(name, fire, enable, stop, vdd, f_ref=None, enable_at=None):
    bits = [(BANK >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
    banks = "\n".join(f"vbank{4 - index} bank{4 - index} 0 {{{'vdd' if bit else '0'}}}"
                      for index, bit in enumerate(bits))
    level = "{vdd}" if enable else "0"
    if f_ref is None:
        title = f"Wanstep injector, one pulse at {fire * 1e12:.1f} ps"
        ref = f"vref ref_source 0 pulse(0 {{vdd}} {fire - 25e-12:.6e} 50p 50p 5n 1)"
        control = f"""tran 1p {stop:.6e} 0 2p
let tank = v(tank_p) - v(tank_n)
let switch = v(xinjector.gate)
set wr_singlescale
wrdata {name}.txt tank v(pulse) switch v(phase) v(sclk)"""
    else:
        title = f"Wanstep injector, reference at {f_ref / 1e6:.4f} MHz"
        period = 1 / f_ref
        ref = (f"vref ref_source 0 pulse(0 {{vdd}} {fire - 25e-12:.6e} 50p 50p "
               f"{period / 2 - 50e-12:.6e} {period:.6e})")
        if enable_at is not None:
            level = f"pwl(0 0 {enable_at:.6e} 0 {enable_at + 50e-12:.6e} {{vdd}})"
        control = f"""tran 1p {stop:.6e} 0 2p
let tank = v(tank_p) - v(tank_n)
set wr_singlescale
wrdata {name}.txt tank v(ref)"""
    return f"""{title}
* INCLUDE
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}

* FORCE
vdd vdd 0 {{vdd}}
* iref source with its own output resistance, as at the top level
iiref vdd iref 20u
riref vdd iref 10meg
vtune vtune_source 0 {VTUNE}
rtune vtune_source vtune 1k
{banks}
* ref and inj_en through kit buffers, ref through the top level's two
{ref}
xref1 ref_source 0 0 vdd vdd ref_mid sky130_fd_sc_hd__buf_2
xref ref_mid 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4
venable enable_source 0 {level}
xenable enable_source 0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_2
* start-up kick, gone long before the pulse
ikick tank_n tank_p pulse(0 2m 0.1n 20p 20p 200p 1)

* DUT
xbias iref vbn ib vpre vdd 0 bias
xcoil tank_p tank_n coil
xvco tank_p tank_n vtune bank4 bank3 bank2 bank1 bank0 tail vdd 0 vco
xpulsegen ref inj_en ib pulse sclk sclk_late vdd 0 pulsegen
xinjector tail pulse vbn vdd 0 injector
xphase tank_p tank_n sclk phase phase_b vdd 0 sampler
xslope tank_p tank_n sclk_late slope slope_b vdd 0 sampler
cw_tank_p tank_p 0 5f   $ wire
cw_tank_n tank_n 0 5f   $ wire
cw_pulse pulse 0 3f     $ wire
cw_sclk sclk 0 3f       $ wire
cw_late sclk_late 0 3f  $ wire
cw_vbn vbn 0 10f        $ wire
cw_ib ib 0 10f          $ wire
* stepper and logic inputs
cl_phase phase 0 5f
cl_slope slope 0 5f

* CONTROL
.control
set num_threads=1
option method=trap
{control}
.endc
.end
"""


RUN_MINUTES = {}


def run_deck(site, name, text):
    deck = site / f"{name}.spice"
    deck.write_text(text)
    with open(site / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=site, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    RUN_MINUTES[name] = (usage.ru_utime + usage.ru_stime) / 60
    if process.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {process.returncode}")


def simulate(site, name, fire, enable, stop):
    # A stop time on a whole picosecond left the varactor model a last step of 1e-24 s, which aborted the run.
    stop = round(stop, 12) + 0.7e-12
    run_deck(site, name, deck_text(name, fire, enable, stop, float(os.environ.get("SIGNOFF_VDD", "1.8"))))
    return measure.read_table(site / f"{name}.txt", ("tank", "pulse", "switch", "phase", "sclk"))


def simulate_reference(site, name, f_ref, enable_at, stop):
    stop = round(stop, 12) + 0.7e-12
    first_edge = 1 / f_ref
    text = deck_text(name, first_edge, enable_at is not None, stop, float(os.environ.get("SIGNOFF_VDD", "1.8")),
                     f_ref=f_ref, enable_at=enable_at)
    run_deck(site, name, text)
    return measure.read_table(site / f"{name}.txt", ("tank", "ref"))


# MEASUREMENTS

def switch_open(data, vdd, after):
    """Opening and closing time of the injector's switch: its gate below half supply, first time after after."""
    falls = measure.crossings(data["time"], data["switch"], vdd / 2, "fall")
    rises = measure.crossings(data["time"], data["switch"], vdd / 2, "rise")
    falls = falls[falls > after]
    if falls.size == 0:
        raise BenchError("the switch never opened")
    rises = rises[rises > falls[0]]
    if rises.size == 0:
        raise BenchError("the switch never closed")
    return falls[0], rises[0]


def switch_centre(data, vdd, after):
    """Centre and length of the interval in which the injector's switch is open."""
    opened, closed = switch_open(data, vdd, after)
    return 0.5 * (opened + closed), closed - opened


def pulse_width(data, vdd, after):
    rises = measure.crossings(data["time"], data["pulse"], vdd / 2, "rise")
    falls = measure.crossings(data["time"], data["pulse"], vdd / 2, "fall")
    rises = rises[rises > after]
    if rises.size == 0:
        raise BenchError("no pulse")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise BenchError("the pulse never ended")
    return falls[0] - rises[0]


def gate_swing(data, vdd, after):
    """Lowest gate voltage while the switch is open and the closed level just before it opens."""
    opened, closed = switch_open(data, vdd, after)
    time = data["time"]
    open_window = (time >= opened) & (time <= closed)
    closed_window = (time >= opened - 200e-12) & (time <= opened - 100e-12)
    if not open_window.any() or not closed_window.any():
        raise BenchError("no samples around the switch's opening")
    return float(data["switch"][open_window].min()), float(data["switch"][closed_window].mean())


def pull_figures(pulls, f_ref):
    """Mean and smaller extreme of a pull curve in rad, its frequency shift and the hold range each way in Hz."""
    pulls = np.asarray(pulls, dtype=float)
    if pulls.size < 4 or not np.all(np.isfinite(pulls)) or f_ref <= 0:
        raise BenchError("pull curve missing or broken")
    largest, smallest = float(pulls.max()), float(pulls.min())
    if largest <= 0 or smallest >= 0:
        raise BenchError("pull curve does not cross zero")
    to_hz = f_ref / (2 * math.pi)
    return {
        "mean": float(pulls.mean()),
        "extreme": min(largest, -smallest),
        "shift": float(pulls.mean()) * to_hz,
        "hold_fast": -smallest * to_hz,
        "hold_slow": largest * to_hz,
    }


def settle_pp_ps(osc_edges, ref_edges, f_out, cycles=HOLD_TAIL):
    """Peak-to-peak of the output phase against the reference over the last cycles reference cycles, in ps."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < cycles + 1:
        raise BenchError(f"{ref_edges.size} reference edges, {cycles + 1} needed")
    return measure.peak_to_peak(measure.phase_error_ps(osc_edges, ref_edges[-(cycles + 1):], f_out))


def hold_pp_ps(data, vdd, f_ref, enable_at):
    osc_edges = measure.crossings(data["time"], data["tank"], 0.0, "rise")
    ref_edges = measure.crossings(data["time"], data["ref"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > enable_at]
    if ref_edges.size < HOLD_CYCLES:
        raise BenchError(f"hold run has {ref_edges.size} reference edges after enable, {HOLD_CYCLES} expected")
    return settle_pp_ps(osc_edges, ref_edges, RATIO * f_ref)


def oscillator_phase(edges, time, f0):
    """Phase in rad of the free-running oscillator at time, counted from the last rising zero crossing."""
    before = edges[edges <= time]
    if before.size == 0:
        raise BenchError("no rising crossing before the pulse")
    return 2 * math.pi * f0 * (time - before[-1])


def pull_rad(reference, data, start, f0):
    """Phase gained by the oscillator after the pulse, against the run without it; positive is early."""
    shifts = []
    for edge in ("rise", "fall"):
        edges_ref = measure.crossings(reference["time"], reference["tank"], 0.0, edge)
        edges = measure.crossings(data["time"], data["tank"], 0.0, edge)
        edges_ref = edges_ref[(edges_ref > start) & (edges_ref < min(edges[-1], edges_ref[-1]) - 0.5 / f0)]
        if edges_ref.size < 10:
            raise BenchError("too few crossings after the pulse")
        nearest = edges[np.searchsorted(edges, edges_ref - 0.5 / f0)]
        shifts.append(nearest - edges_ref)
    return -2 * math.pi * f0 * float(np.mean(np.concatenate(shifts)))


def decision(data, vdd, fire):
    index = np.searchsorted(data["time"], fire + DECIDE_AFTER)
    if index >= data["time"].size:
        raise BenchError("run too short for the sampler's decision")
    return 1 if data["phase"][index] > vdd / 2 else 0


def stable_zeros(phases, pulls):
    """Zero crossings of the pull curve with negative slope, as (phase, slope), from a local cubic."""
    found = []
    count = len(phases)
    for k in range(count):
        a, b = pulls[k], pulls[(k + 1) % count]
        if a > 0 >= b:
            window = [(k + j) % count for j in (-1, 0, 1, 2)]
            x = np.unwrap(np.array([phases[i] for i in window]))
            x = x - 2 * math.pi * np.floor(x[1] / (2 * math.pi))
            y = np.array([pulls[i] for i in window])
            fit = np.polyfit(x - x[1], y, 3)
            roots = [r.real for r in np.roots(fit) if abs(r.imag) < 1e-9 and -1e-9 <= r.real <= x[2] - x[1] + 1e-9]
            if not roots:
                raise BenchError("pull curve zero not resolved")
            root = roots[0]
            slope = np.polyval(np.polyder(fit), root)
            found.append(((x[1] + root) % (2 * math.pi), float(slope)))
    return found


def wrap(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


# PLOT

def plot(phases, pulls, locks, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    order = np.argsort(phases)
    figure, axis = plt.subplots(figsize=(6, 4), dpi=80)
    axis.plot(np.degrees(np.array(phases)[order]), np.array(pulls)[order] * 1e3, "o-", label="pull per pulse")
    for name, (phase, _) in locks.items():
        axis.axvline(math.degrees(phase), color="red", linestyle="--")
        axis.annotate(f"{name} lock", (math.degrees(phase), 0), textcoords="offset points", xytext=(4, 8))
    axis.axhline(0, color="black", linewidth=0.8)
    axis.set_xlabel("pulse phase after the rising zero crossing (deg)")
    axis.set_ylabel("phase pull per pulse (mrad)")
    axis.set_xlim(0, 360)
    axis.set_title(f"phase pull per pulse, schematic at {corner}")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{path} was not written")


# SWEEP

def hold_run(site, name, f_ref, vdd):
    period = 1 / f_ref
    enable_at = (math.ceil(SETTLE / period) + 0.75) * period
    stop = enable_at + (HOLD_CYCLES + 0.5) * period
    data = simulate_reference(site, name, f_ref, enable_at, stop)
    return hold_pp_ps(data, vdd, f_ref, enable_at)


def main():
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        sweep(pool)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def sweep(pool):
    site = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    root = Path.cwd()

    # free runs, one short for the sweep and one past the bias settling for the hold runs
    stop = FIRE + SETTLE_AFTER + (CYCLES_AFTER + 2) / 2.2e9
    settled_job = pool.submit(simulate_reference, site, "settled", F_GUESS / RATIO, None, SETTLE)
    reference = simulate(site, "free", FIRE, False, stop + 0.5e-9)
    f0 = measure.frequency(reference["time"], reference["tank"], 0.0, 3e-9)
    period = 1 / f0
    rising = measure.crossings(reference["time"], reference["tank"], 0.0, "rise")

    # hold runs against the settled frequency
    settled = settled_job.result()
    f_settled = measure.frequency(settled["time"], settled["tank"], 0.0, SETTLE - SETTLE_READ)
    f_early = measure.frequency(settled["time"][settled["time"] < SETTLE - SETTLE_READ],
                                settled["tank"][settled["time"] < SETTLE - SETTLE_READ], 0.0, SETTLE - 2 * SETTLE_READ)
    holds = {"fast": pool.submit(hold_run, site, "hold_fast", (f_settled - HOLD_DETUNING) / RATIO, vdd),
             "slow": pool.submit(hold_run, site, "hold_slow", (f_settled + HOLD_DETUNING) / RATIO, vdd)}

    # one pulse at each phase
    fires = [FIRE + k * period / PHASES for k in range(PHASES)]
    runs = [pool.submit(simulate, site, f"phase{k:02d}", fire, True, stop + period) for k, fire in enumerate(fires)]
    phases, pulls, decisions = [], [], []
    width = swing = None
    for fire, run in zip(fires, runs):
        data = run.result()
        centre, _ = switch_centre(data, vdd, fire)
        if width is None:
            width = pulse_width(data, vdd, fire)
            swing = gate_swing(data, vdd, fire)
        phases.append(oscillator_phase(rising, centre, f0))
        pulls.append(pull_rad(reference, data, fire + SETTLE_AFTER, f0))
        decisions.append(decision(data, vdd, fire))
    offset = np.angle(np.mean([np.exp(1j * (phase - 2 * math.pi * f0 * (fire - FIRE)))
                               for phase, fire in zip(phases, fires)]))

    # lock points
    zeros = stable_zeros(phases, pulls)
    locks = {}
    for phase, slope in zeros:
        name = "rising" if abs(wrap(phase)) < math.pi / 2 else "falling"
        if name in locks:
            raise BenchError(f"two {name} lock points")
        locks[name] = (phase, slope)

    # sampler flips by bisection on the ref edge time
    def bisect(k):
        low, high = fires[k], fires[k] + period / PHASES
        for step in range(BISECTIONS):
            middle = 0.5 * (low + high)
            data = simulate(site, f"flip{k:02d}_{step}", middle, True, middle + DECIDE_AFTER + 0.1e-9)
            if decision(data, vdd, middle) == decisions[k]:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    searches = {k: pool.submit(bisect, k) for k in range(PHASES) if decisions[k] != decisions[(k + 1) % PHASES]}
    flips = {}
    for k, search in searches.items():
        phase = (offset + 2 * math.pi * f0 * (search.result() - FIRE)) % (2 * math.pi)
        flips["rising" if abs(wrap(phase)) < math.pi / 2 else "falling"] = phase

    hold = {name: job.result() for name, job in holds.items()}

    # figures
    f_ref = f0 / RATIO
    curve = pull_figures(pulls, f_ref)
    skews = {name: wrap(locks[name][0] - flips[name]) / (2 * math.pi * f0)
             for name in ("rising", "falling") if name in locks and name in flips}

    with open(site / "pull.csv", "w") as table:
        table.write("phase_rad,pull_rad,decision\n")
        for phase, pull, bit in zip(phases, pulls, decisions):
            table.write(f"{phase:.6f},{pull:.6e},{bit}\n")
    # every corner plots in its run folder, and only tt replaces the committed figure
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    plot(phases, pulls, locks, site / FIGURE.name, corner)
    if corner == "tt":
        shutil.copyfile(site / FIGURE.name, root / FIGURE)

    print(f"f0_ghz = {f0 / 1e9:.4f}")
    print(f"f0_settled_ghz = {f_settled / 1e9:.5f}")
    print(f"settling_drift_mhz = {(f_settled - f_early) / 1e6:.3f}")
    print(f"pulse_ps = {width * 1e12:.1f}")
    print(f"gate_low_v = {swing[0]:.3f}")
    print(f"gate_high_v = {swing[1]:.3f}")
    print(f"gate_swing_pct = {(swing[1] - swing[0]) / vdd * 100:.1f}")
    print(f"both_lock_points = {1 if len(locks) == 2 else 0}")
    for name in ("rising", "falling"):
        if name in locks:
            print(f"beta_{name} = {-locks[name][1]:.4f}")
            print(f"lock_{name}_deg = {math.degrees(locks[name][0]):.1f}")
        if name in skews:
            print(f"skew_{name}_ps = {skews[name] * 1e12:.2f}")
    print(f"lock_range_mhz = {curve['extreme'] * f_ref / (2 * math.pi) / 1e6:.3f}")
    print(f"pull_mean_mrad = {curve['mean'] * 1e3:.1f}")
    print(f"pull_max_mrad = {max(pulls) * 1e3:.1f}")
    print(f"pull_min_mrad = {min(pulls) * 1e3:.1f}")
    print(f"pull_extreme_mrad = {curve['extreme'] * 1e3:.1f}")
    print(f"shift_mhz = {curve['shift'] / 1e6:.3f}")
    print(f"hold_fast_mhz = {curve['hold_fast'] / 1e6:.3f}")
    print(f"hold_slow_mhz = {curve['hold_slow'] / 1e6:.3f}")
    print(f"hold_fast_pp_ps = {hold['fast']:.2f}")
    print(f"hold_slow_pp_ps = {hold['slow']:.2f}")
    print(f"hold_pp_ps = {measure.worst(hold.values(), 'max'):.2f}")
    print(f"run_cpu_minutes_max = {max(RUN_MINUTES.values()):.2f}")
    print(f"cpu_minutes = {sum(RUN_MINUTES.values()):.2f}")
    if len(locks) != 2 or len(skews) != 2:
        raise BenchError("a lock point or a sampler flip is missing")
    beta = min(-slope for _, slope in locks.values())
    skew = max(skews.values(), key=abs)
    print(f"beta = {beta:.4f}")
    print(f"beta_max = {max(-slope for _, slope in locks.values()):.4f}")
    print(f"skew_ps = {skew * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, KeyError, OSError) as error:
        print(f"injector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
