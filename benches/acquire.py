import json
import os
import re
import resource
import signal
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import topdeck as top  # noqa: E402

DECK = Path(__file__).resolve().with_name("acquire.spice")
PRESETS = Path(__file__).resolve().with_name("acquire_presets.json")
F_REF = 100e6
F_OUT = 24 * F_REF
OSCILLATOR = ("vco", "coil", "injector", "bias")

# The ends of the bank and of the pump's compliance put the oscillator 6 to 12 % off 24 x f_ref at every
# corner, so the sign of the error is known without a search.
STARTS = {"early": (0, 1.4), "late": (31, 0.4)}
RELEASE = 0.5e-9
# The first PFD error aimed, about 7 mV on vtune. The divider's count can start a few output cycles apart when
# the operating point changes, so the aim leaves 2 ns either way.
LEAD = 2.5e-9
COUNT_LEAST = 4e-9             # no count ends sooner after the release, as 24 output cycles take 8.7 ns
LEAST_LEAD = 0.5e-9            # least first error that the run accepts as the intended start
PFD_LEAD = 2e-9                # pfd_en rises this long before the first edge
READ = 0.8e-9                  # wide and late are read this long after the falling ref edge
MARGIN_V = 1e-3                # least vtune step that counts as a correction
WINDOW = 1e-9                  # vtune is averaged over whole tank periods in a window this long
QUIET = 0.3e-9                 # after the PFD's reset before vtune is read
# The width detector's threshold lies within 50 to 110 ps at every corner, so an error above WIDE_PS must be
# wide and one below NARROW_PS must not. Errors between them are not judged.
WIDE_PS, NARROW_PS = 110.0, 50.0
# Only the side of lock and the PFD's ns-wide pulses are read, so the tank takes 4 ps steps rather than the
# 2 ps that its frequency and phase benches need. Trap's shift is then about 1 MHz, against 6 to 12 % of detuning.
# A step of exactly 4 ps landed 5e-24 s short of the long run's 40 ns stop and ngspice gave up there.
TMAX = "3.99p"

# preset runs
LONG_STOP = 40e-9
PASS_STOP = 14e-9
PASSES = 2
KICK = 0.05                    # across the tank at the start, which leaves the coil carrying kick/R
EARLY = (2e-9, 4e-9)
SETTLED = 4e-9                 # averaged at the end of the long run
FIRST_SWING = 0.6e-9
PRESET_NODES = ("vtune", "centre", "vbn", "var_p", "var_q", "gate", "bias_gate", "bias_high", "bias_low",
                "plate0", "plate1", "plate2", "plate3", "plate4")
ROUGH = {"vtune": None, "centre": 0.8, "vbn": 0.7, "var_p": 1.3, "var_q": 0.8, "gate": 1.4, "bias_gate": 1.45,
         "bias_high": 1.37, "bias_low": 0.87, "plate0": 1.7, "plate1": 1.7, "plate2": 1.7, "plate3": 1.7,
         "plate4": 1.7}
COLUMNS = ("tank", "centre", "ref", "div", "vtune", "filter", "up", "dn", "wide", "late", "vbn", "var_p", "var_q",
           "gate", "bias_gate", "bias_high", "bias_low", "plate0", "plate1", "plate2", "plate3", "plate4")

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Unable to open input file|^Undefined parameter|"
                    r"^Too (few|many) parameters for subcircuit", re.M)
_running = []


class AcquireError(RuntimeError):
    """A run that failed or did not start as intended."""


class StartError(AcquireError):
    """A run whose first divider edge came too close to the ref edge, or on its other side."""


# RUNS

def run(site, name, values):
    """One run of the plain deck in its own folder, with the corner's includes and this run's values as .param
    lines beside it. Returns the table and the CPU seconds."""
    folder = site["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(site["includes"])
    lines = [" ".join(f"{key}={value}" for key, value in group.items()) for group in values]
    (folder / "run.param").write_text("".join(f".param {line}\n" for line in lines))
    log = folder / "acquire.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(DECK)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _running.append(process)
        _, status, usage = os.wait4(process.pid, 0)
        _running.remove(process)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if _ERROR.search(line)]
    code = os.waitstatus_to_exitcode(status)
    if code != 0 or errors or not (folder / "acquire.dat").is_file():
        detail = errors[0].strip()[:200] if errors else f"exit code {code}"
        raise AcquireError(f"{name}: {detail}; see {log}")
    return measure.read_table(folder / "acquire.dat", list(COLUMNS)), usage.ru_utime + usage.ru_stime


def stop(number=None, frame=None):
    for process in list(_running):
        process.kill()
    if number is not None:
        sys.exit(1)


def values(name, start, timing, pfd_on):
    """The run's .param groups: bank and PFD, start, presets and timing."""
    bank, vtune = STARTS[name]
    bits = {f"bank{bit}": (bank >> bit) & 1 for bit in range(5)}
    return [
        {"fref": f"{F_REF:.6g}", **bits, "pfd_on": pfd_on, "pfd_at": f"{timing.get('enable', 1.0):.6e}"},
        {"vtune0": f"{vtune:.4f}", "kick": f"{start['kick']:.5f}", "wide0": 0, "late0": int(name == "early")},
        {f"p_{node}": f"{start['presets'][node]:.6f}" for node in PRESET_NODES},
        {"release": f"{RELEASE:.4e}", "ref_delay": f"{timing['ref']:.6e}", "stop": f"{timing['stop']:.6e}",
         "tmax": TMAX},
    ]


# PRESETS

def mean_between(data, column, start, stop):
    """Time average of a column, which takes out the tank's ripple where the span holds whole periods."""
    window = (data["time"] >= start) & (data["time"] <= stop)
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError(f"no samples of {column} between {start:.4g} and {stop:.4g} s")
    time = data["time"][window]
    return float(np.trapezoid(data[column][window], time) / (time[-1] - time[0]))


def window_means(data, names, start, stop):
    return {name: mean_between(data, name, start, stop) for name in names}


def long_run(site, corner, name, cpu):
    """Presets for one start from the bench's own long run and PASSES short passes after it.

    The long run starts from rough presets with a small kick and gives the settled value of every slow node and
    the tank's settled swing. Each pass then starts at full swing and moves every preset by what that node still
    moved between its early window and the settled value. The presets of the last pass are kept with the delay
    from the divider's release to its first counted edge in that pass, because the acquisition run repeats the
    pass exactly up to the PFD's enable.
    """
    bank, vtune = STARTS[name]
    start = {"kick": KICK, "presets": {key: (vtune if value is None else value) for key, value in ROUGH.items()}}
    data, cpu[f"{name}_long"] = run(site, f"{name}_long", values(name, start, {"ref": 1.0, "stop": LONG_STOP}, 0))
    time = data["time"]
    settled = window_means(data, PRESET_NODES, time[-1] - SETTLED, time[-1])
    swing = float(np.ptp(data["tank"][time >= time[-1] - SETTLED]))
    first = float(np.ptp(data["tank"][time <= FIRST_SWING]))
    start = {"kick": KICK * swing / first, "presets": dict(settled)}

    for index in range(PASSES):
        if index:
            early = window_means(data, PRESET_NODES, *EARLY)
            start["presets"] = {key: start["presets"][key] + settled[key] - early[key] for key in PRESET_NODES}
        data, cpu[f"{name}_pass{index}"] = run(site, f"{name}_pass{index}", values(
            name, start, {"ref": 1.0, "stop": PASS_STOP}, 0))
    start["divider_delay_s"] = first_count(data, site["vdd"]) - RELEASE
    start["generated"] = (f"by benches/acquire.py from its long run and {PASSES} passes at {corner}, bank code "
                          f"{bank}, vtune {vtune} V")
    return start


def first_count(data, vdd):
    """The divider's first counted edge. A runt can follow the release, long before a count could end."""
    divs = measure.crossings(data["time"], data["div"], vdd / 2, "rise")
    divs = divs[divs > RELEASE + COUNT_LEAST]
    if divs.size == 0:
        raise measure.MeasureError("no counted divider edge")
    return float(divs[0])


def presets(site, cpu):
    """Presets of both starts, stored for the corner in PRESETS, or made here by the long runs where the corner
    has none or ACQUIRE_PRESETS is "long"."""
    corner = site["name"]
    stored = json.loads(PRESETS.read_text()) if PRESETS.is_file() else {}
    mode = os.environ.get("ACQUIRE_PRESETS", "stored")
    if mode not in ("stored", "long"):
        raise AcquireError(f"ACQUIRE_PRESETS is {mode!r}, not stored or long")
    if mode == "stored" and corner in stored:
        print(f"presets of {corner} from {PRESETS.name}")
        return stored[corner]
    print(f"presets of {corner} from this run's own long runs")
    made = {name: long_run(site, corner, name, cpu) for name in STARTS}
    (site["dir"] / "presets.json").write_text(json.dumps({corner: made}, indent=2) + "\n")
    return made


# FIGURES

def tank_window(data, start, stop):
    """Start and end of the whole tank periods inside [start, stop]."""
    edges = measure.crossings(data["time"], data["tank"], 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise measure.MeasureError(f"no whole tank period between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return edges[0], edges[-1]


def pfd_cycle(data, vdd, after):
    """Rising edges of up and dn in the first PFD cycle after a time, and the end of its reset."""
    time = data["time"]
    ups = measure.crossings(time, data["up"], vdd / 2, "rise")
    dns = measure.crossings(time, data["dn"], vdd / 2, "rise")
    ups, dns = ups[ups >= after], dns[dns >= after]
    if ups.size == 0 or dns.size == 0:
        raise measure.MeasureError(f"the PFD gave {ups.size} up and {dns.size} dn edges after "
                                   f"{after * 1e9:.2f} ns, where one of each is needed")
    lagging = max(ups[0], dns[0])
    ends = np.concatenate([measure.crossings(time, data[name], vdd / 2, "fall") for name in ("up", "dn")])
    ends = ends[ends > lagging]
    if ends.size == 0:
        raise measure.MeasureError("the PFD's outputs did not reset")
    return {"up": float(ups[0]), "dn": float(dns[0]), "reset": float(ends.min())}


def direction(data, name, vdd, enable):
    """vtune's step across the first PFD cycle, the PFD error that made it and the oscillator's side of lock.

    vtune is read over whole tank periods before the first edge and after the PFD's reset, so the pump's
    current through R, which lifts vtune only during the pulse, is not in the step.
    """
    refs = measure.crossings(data["time"], data["ref"], vdd / 2, "rise")
    divs = measure.crossings(data["time"], data["div"], vdd / 2, "rise")
    refs, divs = refs[refs > enable], divs[divs > enable]
    if refs.size == 0 or divs.size == 0:
        raise measure.MeasureError(f"{name}: {refs.size} reference and {divs.size} divider edges")
    lead = divs[0] - refs[0]
    if (lead if name == "late" else -lead) < LEAST_LEAD:
        raise StartError(f"{name}: the first divider edge comes {lead * 1e9:.2f} ns after the first ref edge")
    first = min(refs[0], divs[0])
    cycle = pfd_cycle(data, vdd, first - 0.2e-9)
    frequency = measure.frequency(*_span(data, first - 4e-9, first))
    if (frequency > F_OUT) != (name == "early"):
        raise AcquireError(f"{name} starts at {frequency / 1e9:.4f} GHz, on the wrong side of lock")
    before = mean_between(data, "vtune", *tank_window(data, first - WINDOW - 0.2e-9, first - 0.2e-9))
    settle = cycle["reset"] + QUIET
    after = mean_between(data, "vtune", *tank_window(data, settle, settle + WINDOW))
    return {"step": after - before, "lead": float(lead), "frequency": frequency, "cycle": cycle}


def _span(data, start, stop):
    window = (data["time"] >= start) & (data["time"] <= stop)
    return data["time"][window], data["tank"][window]


def width_decision(data, vdd, cycle):
    """The width detector's flags after the falling ref edge that follows a PFD cycle, against its error.

    Returns the error in ps (positive where up led, the divider late), wide and late as read, and whether each
    is right. A wide flag is undecided for an error between NARROW_PS and WIDE_PS, and late is judged only in a
    wide cycle.
    """
    time = data["time"]
    falls = measure.crossings(time, data["ref"], vdd / 2, "fall")
    falls = falls[falls > max(cycle["up"], cycle["dn"])]
    if falls.size == 0 or falls[0] + READ > time[-1]:
        raise measure.MeasureError("no falling ref edge read after the PFD cycle")
    when = falls[0] + READ
    wide = bool(np.interp(when, time, data["wide"]) > vdd / 2)
    late = bool(np.interp(when, time, data["late"]) > vdd / 2)
    error_ps = (cycle["dn"] - cycle["up"]) * 1e12
    if abs(error_ps) > WIDE_PS:
        wide_right = wide
        late_right = late == (error_ps > 0)
    elif abs(error_ps) < NARROW_PS:
        wide_right, late_right = not wide, None
    else:
        wide_right, late_right = None, None
    return {"error_ps": error_ps, "wide": wide, "late": late, "wide_right": wide_right, "late_right": late_right}


def wrong_moves(figures):
    """Runs whose vtune step is not towards lock by MARGIN_V: down where the oscillator started fast."""
    return sum(1 for name, item in figures.items() if item["step"] * (-1 if name == "early" else 1) < MARGIN_V)


def timing(name, start):
    """First ref edge, PFD enable and stop of one run: the ref edge LEAD after the first divider edge where the
    oscillator is fast and LEAD before it where slow, the enable PFD_LEAD before the earlier of the two, and the
    stop READ after the falling ref edge that follows the PFD cycle."""
    divider = RELEASE + start["divider_delay_s"]
    ref = divider + LEAD if name == "early" else divider - LEAD
    lagging = max(ref, divider)
    fall = ref + 0.5 / F_REF
    if fall < lagging:
        fall += 1 / F_REF
    return {"ref": ref, "enable": min(ref, divider) - PFD_LEAD, "stop": fall + READ + 0.6e-9}


# MAIN

def acquisition(site, name, start, cpu):
    """One acquisition run and its figures.

    Where the divider's first count ends more than LEAD - LEAST_LEAD away from the stored delay, as after a
    change of the blocks, the run is made once more with the ref edge aimed at the count that it showed. The
    divider's start does not depend on the ref or PFD timing, so the second run repeats it.
    """
    aimed = timing(name, start)
    data, cpu[name] = run(site, name, values(name, start, aimed, 1))
    try:
        found = direction(data, name, site["vdd"], aimed["enable"])
    except StartError as error:
        delay = first_count(data, site["vdd"]) - RELEASE
        print(f"{error}; run again with the divider's delay {delay * 1e9:.3f} ns in place of the stored "
              f"{start['divider_delay_s'] * 1e9:.3f} ns")
        start = {**start, "divider_delay_s": delay}
        aimed = timing(name, start)
        data, cpu[f"{name}_again"] = run(site, f"{name}_again", values(name, start, aimed, 1))
        found = direction(data, name, site["vdd"], aimed["enable"])
    found.update(width_decision(data, site["vdd"], found["cycle"]))
    return found


def main():
    signal.signal(signal.SIGTERM, stop)
    site = top.corner()
    requested = top.requested_stand_ins()
    if any(name in requested for name in OSCILLATOR):
        raise AcquireError("the acquisition runs need the transistor oscillator")
    cells = top.netlist(site, requested)
    site["includes"] = "".join(f'.include "{item}"\n' for item in (site["header"], cells, site["top"]))
    cpu = {}
    starts = presets(site, cpu)

    # RUNS
    figures = {}
    for name in STARTS:
        figures[name] = acquisition(site, name, starts[name], cpu)

    # JUDGEMENT
    wrong = wrong_moves(figures)
    judged = [figures[name][key] for name in STARTS for key in ("wide_right", "late_right")
              if figures[name][key] is not None]
    if not judged:
        raise AcquireError("no PFD error was far enough from the width detector's threshold to judge")

    for name in STARTS:
        item = figures[name]
        print(f"vtune_step_{name}_mv = {item['step'] * 1e3:.3f}")
        print(f"first_error_{name}_ns = {abs(item['lead']) * 1e9:.3f}")
        print(f"start_{name}_ghz = {item['frequency'] / 1e9:.4f}")
        print(f"pfd_error_{name}_ps = {item['error_ps']:.1f}")
        print(f"wide_{name} = {int(item['wide'])}")
        print(f"late_{name} = {int(item['late'])}")
    print(f"wrong_moves = {wrong}")
    print(f"width_decisions = {len(judged)}")
    print(f"width_wrong = {judged.count(False)}")
    print("CPU seconds of each run: " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in cpu.items()))
    if requested:
        print(f"run with stand-ins for {', '.join(requested)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (AcquireError, top.BenchError, measure.MeasureError, OSError, ValueError) as error:
        stop()
        print(f"acquire bench failed: {error}", file=sys.stderr)
        sys.exit(1)
