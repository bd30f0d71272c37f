"""The loop bench's small deck of the oscillator and pulse path, and the stand-in oscillator fitted on it."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import injector  # noqa: E402
import measure  # noqa: E402
import topdeck as top  # noqa: E402

F_OUT = top.RATIO * top.F_REF
IREF = 20e-6
IREF_LOW, IREF_HIGH = 16e-6, 24e-6
KICK = 0.05
LONG_STOP = 36e-9              # the varactor bias settles within about 25 ns
LONG_WINDOW = (26e-9, 36e-9)
SETTLE_WINDOWS = ((18e-9, 24e-9), (24e-9, 30e-9), (30e-9, 36e-9))
EXTRAPOLATE_LIMIT = 0.9
EARLY_WINDOW = (2e-9, 4e-9)
FIRST_SWING = 0.6e-9
SHORT_STOP = 14.0007e-9          # off a whole picosecond, where the varactor model can abort
SHORT_WINDOW = (6e-9, 14e-9)
FIRE = 3e-9                    # first ref edge of a pull run, which starts from a preset
PULL_STOP = FIRE + 10.0007e-9
QUIET_AFTER = 0.5e-9           # crossings compared from this long after both samplers' clocks fall
QUIET_CYCLES = 4
PHASES = 8
PROBES = ("tank", "centre", "vbn", "switch", "ref", "sclk")
SAVED = "v(tank_p) v(tank_n) v(vbn) v(xinjector.gate) v(ref) v(sclk)"
VCO_DEFAULTS = {"cfix": 1.3e-12, "clsb": 17.5e-15, "ytune": 33.3e-3, "swing": 0.53, "vmid": 0.9, "vspan": 0.7,
                "gloss": 0.0, "ymean": 0.0, "ampslope": 0.0, "aref": 1.4, "wnorm": 2 * math.pi * F_OUT * 1e-9}
GLOSS_TRIAL = 0.4e-3           # about a fifth of the coil's own loss
AMPSLOPE_TRIAL = -40e-3        # about -14 MHz per 100 mV
SWING_EXPONENT = 1.5           # the stand-in's swing went about as amplitude to the -1.5
CUT_SHARE = 0.45               # share of the switch's open time in which the stand-in's pairs are cut
VMID_SPAN = np.arange(-1.5, 1.5001, 0.005)   # vmid searched about the middle vtune


# DECK

def write_deck(site, name, cells, *, bank, vtune, stop, tmax, iref=IREF, fire=None, inject=True, start=None):
    """Oscillator, coil, bias, pulse path, samplers and buffer as wired at the top level, with one ref edge at
    fire (none if fire is None). The injector is enabled where there is a ref edge and inject is set.

    start gives the tank's common mode and the presets of vbn and the varactor bias from a long free run (see
    settled_start).
    """
    start = start or {}
    pairs = varactor_pairs(cells)
    centre = start.get("centre", site["vdd"] / 2)
    kick = start.get("kick", KICK)
    half = 0.5 / top.F_REF
    source = "0" if fire is None else f"pulse(0 {{vdd}} {fire - top.EDGE_MID:.6e} 50p 50p {half:.6e} 1)"
    lines = [
        f"Wanstep oscillator and pulse path at bank code {bank} and vtune {vtune:.4f} V",
        "",
        "* INCLUDE",
        f'.include "{site["header"]}"',
        f'.include "{cells}"',
        ".option method=trap klu",
        "",
        "* FORCE",
        "vdd vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        "* the source's own 10 Mohm stands for its output resistance",
        f"iiref vdrv iref {iref:.6g}",
        "riref vdrv iref 10meg",
        f"vtune_set vtune_set 0 {vtune:.6f}",
        "* the loop filter's C2 behind 100 ohm holds vtune against the varactors' rectified current",
        "rtune vtune_set vtune 100",
        "ctune vtune 0 7p",
        *(f"vbank{bit} bank{bit} 0 {'{vdd}' if (bank >> bit) & 1 else 0}" for bit in range(5)),
        f"vref ref_ideal 0 {source}",
        "xref1 ref_ideal 0 0 vdrv vdrv ref_mid sky130_fd_sc_hd__buf_2",
        "xref2 ref_mid 0 0 vdrv vdrv ref sky130_fd_sc_hd__buf_4",
        f"venable enable_set 0 {'{vdd}' if fire is not None and inject else 0}",
        "xenable enable_set 0 0 vdrv vdrv inj_en sky130_fd_sc_hd__buf_2",
        "",
        "* DUT",
        "xcoil tank_p tank_n coil",
        block_instance(cells, "vco", "xvco"),
        "xpulsegen ref inj_en ib pulse sclk sclk_late vdd 0 pulsegen",
        block_instance(cells, "injector", "xinjector"),
        "xphase tank_p tank_n sclk phase phase_b vdd 0 sampler",
        "xslope tank_p tank_n sclk_late slope slope_b vdd 0 sampler",
        "xbias iref vbn ib vpre vdd 0 bias",
        "xbuffer tank_p tank_n clk_ser clk_div vbn vdd 0 buffer",
        "",
        "* LOADS",
        "* wires as at the top level",
        "cw_tank_p tank_p 0 5f",
        "cw_tank_n tank_n 0 5f",
        "cw_tail tail 0 3f",
        *(["cw_head head 0 3f"] if "head" in block_ports(cells, "vco") else []),
        "cw_pulse pulse 0 3f",
        "cw_sclk sclk 0 3f",
        "cw_sclk_late sclk_late 0 3f",
        "cw_vbn vbn 0 10f",
        "cw_ib ib 0 10f",
        "cw_vpre vpre 0 2f",
        "cw_ref ref 0 10f",
        "cw_clk_div clk_div 0 4f",
        "* stepper, PFD, logic and divider inputs",
        "cl_phase phase 0 5f",
        "cl_slope slope 0 5f",
        "cl_ref ref 0 5f",
        "cl_clk_div clk_div 0 5f",
        "cser clk_ser 0 150f",
        "",
        "* START",
        f".ic v(vtune)={vtune:.6f} v(tank_p)={centre + kick / 2:.4f} v(tank_n)={centre - kick / 2:.4f}"
        + (f" v(vbn)={start['vbn']:.6f}" if "vbn" in start else "") + top.varactor_start(start.get("varactors"), "xvco")
        + top.flux_start(site, cells, "xvco", kick),
        "",
        "* CONTROL",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set numdgt=12",
        f"save {SAVED}" + "".join(f" v(xvco.{node})" for pair in pairs for node in pair),
        f"tran 1p {stop:.6e} 0 {tmax}",
        "let tank = v(tank_p)-v(tank_n)",
        "let centre = (v(tank_p)+v(tank_n))/2",
        "let vbn = v(vbn)",
        "let switch = v(xinjector.gate)",
        "let ref = v(ref)",
        "let sclk = v(sclk)",
        f"wrdata {name}.dat {' '.join(PROBES)}",
        *(f"let {first} = (v(xvco.{first})+v(xvco.{second}))/2" for first, second in pairs),
        *([f"wrdata {name}_varactors.dat {' '.join(first for first, _ in pairs)}"] if pairs else []),
        ".endc",
        ".end",
    ]
    path = site["dir"] / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def table(site, name):
    return measure.read_table(site["dir"] / f"{name}.dat", list(PROBES))


def block_ports(cells, name):
    """Ports of a block's subcircuit in cells, in order."""
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*(?:\n\+.*)*)", Path(cells).read_text())
    if not match:
        raise measure.MeasureError(f"{cells}: no definition of {name}")
    return [word for word in match.group(1).replace("\n+", " ").split() if "=" not in word]


def block_instance(cells, name, instance):
    """Instance of a block with each port on the deck's net of the same name, so that a port the block gains (head)
    is wired as at the top level."""
    return f"{instance} {' '.join('0' if port == 'vss' else port for port in block_ports(cells, name))} {name}"


def varactor_pairs(cells):
    """The coupled varactor nodes of the transistor oscillator in cells, or none for the stand-in."""
    text = Path(cells).read_text()
    body = re.search(r"(?ims)^\.subckt\s+vco\s.*?^\.ends\b", text)
    if not body:
        raise measure.MeasureError(f"{cells}: no definition of vco")
    return [pair for pair in top.VARACTOR_PAIRS if all(re.search(rf"\b{node}\b", body.group(0)) for node in pair)]


# FREE RUNS

def free_figures(data, window):
    """Frequency, its drift from the first to the second half of window, amplitude, bias and common mode."""
    start, stop = window
    time = data["time"]
    middle = 0.5 * (start + stop)
    inside = (time >= start) & (time <= stop)
    if time[-1] < stop - 1e-12 or np.count_nonzero(inside) < 10:
        raise measure.MeasureError(f"run ends at {time[-1]:.4g} s, before the window {start:.4g} to {stop:.4g} s")
    first = (time >= start) & (time <= middle)
    second = (time >= middle) & (time <= stop)
    frequency = measure.frequency(time[inside], data["tank"][inside])
    drift = (measure.frequency(time[second], data["tank"][second])
             - measure.frequency(time[first], data["tank"][first]))
    tank = data["tank"][inside]
    return {
        "frequency": frequency,
        "drift": drift,
        "amplitude": float(tank.max() - tank.min()) / 2,
        "vbn": top.mean_between(data, "vbn", start, stop),
        "centre": top.mean_between(data, "centre", start, stop),
    }


def settled_from(values):
    """Final value of a quantity that settles exponentially, from its values over three equal, evenly spaced
    windows. One that is not settling as an exponential gives its last value."""
    first, second = values[1] - values[0], values[2] - values[1]
    if first == 0 or not 0 < second / first < EXTRAPOLATE_LIMIT:
        return values[2]
    ratio = second / first
    return values[2] + second * ratio / (1 - ratio)


def settled_value(data, column, windows=SETTLE_WINDOWS):
    """Final value of a column that settles exponentially, from its means over windows."""
    return settled_from([top.mean_between(data, column, start, stop) for start, stop in windows])


def long_figures(data):
    """free_figures of a long run, with the frequency and amplitude taken to their settled values.

    A run at another tail current than its preset's starts with the varactor bias off its settled value, and
    its frequency was still moving 300 kHz in 10 ns at the end of a 36 ns run.
    """
    figures = free_figures(data, LONG_WINDOW)
    windows = [free_figures(data, window) for window in SETTLE_WINDOWS]
    for key in ("frequency", "amplitude"):
        figures[key] = settled_from([window[key] for window in windows])
    return figures


def settled_start(data, varactors=None):
    """Tank common mode, kick and the presets of vbn and the varactor bias that start a run with the bias
    settled, from a long free run.

    Once the tank swings, the tail drain couples a fast step into vbn, and the varactors' charge a step into
    their coupled nodes, which then settle behind their bias resistors. Each preset is the settled value less
    that step, and the first preset run corrects vbn (see corrected_start). The kick is scaled to start the
    tank near its settled swing.
    """
    late = long_figures(data)
    settled = settled_value(data, "vbn")
    early = top.mean_between(data, "vbn", *EARLY_WINDOW)
    # the coil's first current, and so the first swing, scales with the kick
    first = data["time"] <= FIRST_SWING
    kick = KICK * late["amplitude"] / (float(data["tank"][first].max() - data["tank"][first].min()) / 2)
    start = {"vbn": float(data["vbn"][0] + settled - early), "settled_vbn": settled, "centre": late["centre"],
             "kick": kick}
    if varactors:
        start["varactors"] = {name: float(column[0] + settled_value(varactors, name)
                                          - top.mean_between(varactors, name, *EARLY_WINDOW))
                              for name, column in varactors.items() if name != "time"}
    return start


def corrected_start(start, data):
    """The preset start moved by what vbn missed its settled value by, early in a run started from it."""
    early = top.mean_between(data, "vbn", *EARLY_WINDOW)
    return dict(start, vbn=start["vbn"] + start["settled_vbn"] - early)


def free_decks(site, tag, runs, tmax, start=None, long=False):
    """Free runs of (cells, bank, vtune, iref)."""
    stop = LONG_STOP if long else SHORT_STOP
    return [write_deck(site, f"{tag}_{index}", cells, bank=bank, vtune=vtune, stop=stop, tmax=tmax, iref=iref,
                       start=start)
            for index, (cells, bank, vtune, iref) in enumerate(runs)]


def free_runs(site, tag, runs, tmax, start=None, long=False):
    """Runs free_decks all at once. Returns their figures, with the preset start of each long run, and the CPU
    seconds."""
    decks = free_decks(site, tag, runs, tmax, start, long)
    cpu = top.run(decks)
    found = []
    for deck, (cells, *_) in zip(decks, runs):
        data = table(site, deck.stem)
        figures = long_figures(data) if long else free_figures(data, SHORT_WINDOW)
        if long:
            pairs = varactor_pairs(cells)
            varactors = (measure.read_table(site["dir"] / f"{deck.stem}_varactors.dat", [first for first, _ in pairs])
                         if pairs else None)
            figures["start"] = settled_start(data, varactors)
        found.append(figures)
    return found, cpu


def slope_hz_per_volt(low, high):
    """Amplitude-to-frequency slope from free runs at two tail currents."""
    change = high["amplitude"] - low["amplitude"]
    if abs(change) < 1e-3:
        raise measure.MeasureError(f"the tail currents moved the amplitude by only {change * 1e3:.2f} mV")
    return (high["frequency"] - low["frequency"]) / change


def solve_vtune(volts, frequencies, target=F_OUT):
    """vtune at which the fitted frequency is target."""
    fit = np.polyfit(volts, np.asarray(frequencies) - target, min(2, len(volts) - 1))
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-9]
    if not roots:
        raise measure.MeasureError("frequency never reaches the target")
    return float(min(roots, key=lambda root: abs(root - np.mean(volts))))


def gain_at(volts, frequencies, vtune):
    fit = np.polyfit(volts, frequencies, min(2, len(volts) - 1))
    return float(np.polyval(np.polyder(fit), vtune))


# PULL CURVE

def pull_decks(site, tag, cells, bank, vtune, tmax, start):
    """Free run with no ref edge, idle run with a ref edge and the injector off, and one run for each pulse
    phase."""
    decks = [write_deck(site, f"{tag}_free", cells, bank=bank, vtune=vtune, stop=PULL_STOP, tmax=tmax, start=start),
             write_deck(site, f"{tag}_idle", cells, bank=bank, vtune=vtune, stop=PULL_STOP, tmax=tmax, fire=FIRE,
                        inject=False, start=start)]
    for k in range(PHASES):
        fire = pulse_time(k)
        decks.append(write_deck(site, f"{tag}_{k}", cells, bank=bank, vtune=vtune, stop=PULL_STOP + fire - FIRE,
                                tmax=tmax, fire=fire, start=start))
    return decks


def quiet_start(data, vdd, edge):
    """First time after the ref edge at which both samplers are back in precharge, with QUIET_AFTER added."""
    falls = measure.crossings(data["time"], data["sclk"], vdd / 2, "fall")
    falls = falls[falls > edge]
    if not falls.size:
        raise measure.MeasureError("sclk never fell after the ref edge")
    return falls[0] + QUIET_AFTER


def phase_gain(reference, data, start, f0):
    """Phase that data leads reference by over the rising crossings after start, in rad; positive is early."""
    edges_ref = measure.crossings(reference["time"], reference["tank"], 0.0, "rise")
    edges = measure.crossings(data["time"], data["tank"], 0.0, "rise")
    stop = min(edges[-1], edges_ref[-1]) - 0.5 / f0
    edges_ref = edges_ref[(edges_ref > start) & (edges_ref < stop)]
    if edges_ref.size < QUIET_CYCLES:
        raise measure.MeasureError(f"{edges_ref.size} crossings after {start:.4g} s, {QUIET_CYCLES} needed")
    nearest = edges[np.searchsorted(edges, edges_ref - 0.5 / f0)]
    return -2 * math.pi * f0 * float(np.mean(nearest - edges_ref))


def pull_curve(site, tag, vdd):
    """Pull per pulse against pulse phase from the runs of pull_decks, the delay from the ref pin's edge to the
    middle of the injector's switching, the delay from the ideal source to the ref pin, and the phase that one ref
    edge costs with the injector off.

    While sclk is high the samplers' input pairs load the tank, and at tt the oscillator lost about 34 mrad over
    the 6 ns of each edge's evaluation. The loop has that with or without the pulses, so the pulls are taken
    against the idle run, and only once both runs' samplers are back in precharge, because the idle run's edge
    falls up to an eighth of a period away from each pulse run's.
    """
    free = table(site, f"{tag}_free")
    idle = table(site, f"{tag}_idle")
    f0 = measure.frequency(free["time"], free["tank"], 0.0, FIRE / 2)
    rising = measure.crossings(free["time"], free["tank"], 0.0, "rise")
    idle_edge = top.ref_edges(idle, vdd)
    if not idle_edge.size:
        raise measure.MeasureError(f"{tag}_idle: no ref edge")
    idle_quiet = quiet_start(idle, vdd, idle_edge[0])
    sampler = phase_gain(free, idle, idle_quiet, f0)
    phases, pulls, delays, buffers, widths = [], [], [], [], []
    for k in range(PHASES):
        data = table(site, f"{tag}_{k}")
        edge = top.ref_edges(data, vdd)
        if not edge.size:
            raise measure.MeasureError(f"{tag}_{k}: no ref edge")
        centre, width = injector.switch_centre(data, vdd, edge[0])
        widths.append(width)
        phases.append(injector.oscillator_phase(rising, centre, f0))
        pulls.append(phase_gain(idle, data, max(idle_quiet, quiet_start(data, vdd, edge[0])), f0))
        delays.append(centre - edge[0])
        buffers.append(edge[0] - pulse_time(k))
    return {"phases": phases, "pulls": pulls, "f0": f0, "delay": float(np.median(delays)),
            "ref_delay": float(np.median(buffers)), "width": float(np.median(widths)), "sampler": sampler,
            "sampler_hz": sampler * top.F_REF / (2 * math.pi),
            **pull_summary(phases, pulls)}


def pulse_time(k):
    """Middle of the ideal source's edge in pull run k."""
    return FIRE + k / (PHASES * F_OUT)


def pull_summary(phases, pulls):
    """beta at each stable lock point, the least of them, the mean pull, the smaller extreme and the swing, the
    amplitude of the curve's part that repeats every half period (the injection's own, whatever the mean).

    phases must run once round the circle in order, as the pulses were placed.
    """
    if len(phases) != len(pulls) or len(phases) < 4:
        raise measure.MeasureError("a pull curve needs at least four phases")
    locks = {}
    for phase, slope in injector.stable_zeros(list(phases), list(pulls)):
        name = "rising" if abs(_wrap(phase)) < math.pi / 2 else "falling"
        if name in locks:
            raise measure.MeasureError(f"two {name} lock points")
        locks[name] = {"phase": phase, "beta": -slope}
    pulls = np.asarray(pulls, dtype=float)
    return {
        "locks": locks,
        "beta": min((lock["beta"] for lock in locks.values()), default=float("nan")),
        "mean": float(np.mean(pulls)),
        "extreme": float(min(pulls.max(), -pulls.min())),
        "swing": float(2 * abs(np.mean(pulls * np.exp(-2j * np.asarray(phases, dtype=float))))),
    }


def _wrap(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


# STAND-IN FIT

def secant(x0, y0, x1, y1, target):
    """x at which the line through (x0, y0) and (x1, y1) reaches target."""
    if y1 == y0:
        raise measure.MeasureError(f"the trial values {x0:.4g} and {x1:.4g} gave the same result {y0:.6g}")
    return x0 + (target - y0) * (x1 - x0) / (y1 - y0)


def amplitude_for_swing(amplitudes, swings, target, exponent=SWING_EXPONENT, limit=2.0):
    """Stand-in amplitude that gives the target pull-curve swing, taking the swing as a power of the amplitude.
    Two trials give the power, and one trial takes exponent. The answer stays within limit of the first
    amplitude."""
    values = [*amplitudes, *swings, target]
    if (not 1 <= len(amplitudes) <= 2 or len(swings) != len(amplitudes)
            or not all(math.isfinite(value) and value > 0 for value in values)):
        raise measure.MeasureError(f"no stand-in amplitude from swings {swings} at {amplitudes} V for {target}")
    logs = [math.log(value) for value in values]
    if len(amplitudes) == 2:
        found = math.exp(secant(logs[0], logs[2], logs[1], logs[3], logs[4]))
    else:
        found = math.exp(logs[0] + (logs[1] - logs[2]) / exponent)
    return float(np.clip(found, amplitudes[0] / limit, amplitudes[0] * limit))


def mean_gain(curve, capacitance):
    """Pull-curve mean per S of ymean: the tuning current that ymean adds while the pairs are cut, about
    CUT_SHARE of the switch's open time, moves the phase by 1e9 ymean time / (2 omega C)."""
    omega = 2 * math.pi * curve["f0"]
    return 1e9 * CUT_SHARE * curve["width"] / (2 * omega * capacitance)


def tank_capacitance(frequency, coil, parameters, vtune):
    """Differential tank capacitance of the stand-in that runs at frequency, from its inductive terms."""
    inverse = 1 / coil + 1e9 * parameters["ytune"] * float(tank_shape([vtune], parameters)[0])
    return inverse / (2 * math.pi * frequency) ** 2


def ampslope_for(trials, slopes, target, gain=None):
    """ampslope that gives the target slope, and the slope's gain in ampslope. Two trials give the gain, and one
    trial needs it given."""
    if len(trials) != len(slopes) or not 1 <= len(trials) <= 2:
        raise measure.MeasureError(f"{len(slopes)} slopes for {len(trials)} trials of ampslope")
    if gain is None:
        if len(trials) < 2:
            raise measure.MeasureError("one trial of ampslope and no gain")
        gain = (slopes[1] - slopes[0]) / (trials[1] - trials[0])
    if not gain:
        raise measure.MeasureError("ampslope does not move the stand-in's amplitude-to-phase slope")
    return trials[-1] + (target - slopes[-1]) / gain, gain


def tank_shape(volts, parameters):
    volts = np.asarray(volts, dtype=float)
    return 1 + parameters["swing"] * np.tanh((volts - parameters["vmid"]) / parameters["vspan"])


def fit_tank(bank, volts, trial, target, parameters):
    """cfix, ytune and, from three or more vtunes, vmid of the stand-in that give the target frequencies at volts.

    The stand-in obeys (2 pi f)^2 (cfix + bank clsb + load) = 1/L + 1e9 ytune shape(vtune). The trial
    frequencies, run with parameters, give 1/L and the load, which are then held while cfix and ytune are fitted
    to the target frequencies. Both fits are linear. vmid sets the curvature of the tuning, so it is searched on
    a grid, each point with its own linear fit. Returns the new parameters, the coil in H and the load in F.
    """
    if not len(volts) == len(trial) == len(target) >= 2:
        raise measure.MeasureError("the tank fit needs at least two frequencies at each vtune")
    shape = tank_shape(volts, parameters)
    banked = bank * parameters["clsb"]

    # (2 pi f)^2 in 1e20/s^2, capacitance in pF, 1/L in 1/(10 nH) and ytune in mS keep both fits well conditioned
    omega = (2 * math.pi * np.asarray(trial, dtype=float)) ** 2 * 1e-20
    matrix = np.column_stack([omega, -np.ones_like(omega)])
    (total, inverse), *_ = np.linalg.lstsq(matrix, parameters["ytune"] * 10 * shape, rcond=None)
    load = total * 1e-12 - parameters["cfix"] - banked

    omega = (2 * math.pi * np.asarray(target, dtype=float)) ** 2 * 1e-20
    wanted = inverse - omega * (banked + load) * 1e12
    centre = float(np.mean(volts))
    middles = centre + VMID_SPAN if len(volts) >= 3 else [parameters["vmid"]]
    best = None
    for middle in middles:
        trial_shape = tank_shape(volts, dict(parameters, vmid=middle))
        matrix = np.column_stack([omega, -trial_shape * 1e-2])
        (cfix, ytune), *_ = np.linalg.lstsq(matrix, wanted, rcond=None)
        error = float(np.sum((matrix @ [cfix, ytune] - wanted) ** 2))
        if cfix > 0 and ytune > 0 and (best is None or error < best[0]):
            best = (error, float(middle), float(cfix), float(ytune))
    if best is None:
        raise measure.MeasureError("the tank fit gave no positive cfix and ytune")
    _, middle, cfix, ytune = best
    fitted = dict(parameters, cfix=cfix * 1e-12, ytune=ytune * 1e-3, vmid=middle)
    return fitted, 1e-8 / inverse, load
