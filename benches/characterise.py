import hashlib
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import injector  # noqa: E402
import measure  # noqa: E402
import oscillator as osc  # noqa: E402
import topdeck as top  # noqa: E402

BENCHES = Path(__file__).resolve().parent
PRESETS = BENCHES / "characterise_presets.json"
SLOTS = 3
CODES = (0, 16, 31)
VTUNES = (0.4, 0.9, 1.4)
PULL_CODE, PULL_VTUNE = 16, 0.9
# The runs start from the long run's presets, corrected from CORRECTIONS short runs in turn. Those are kept per
# corner in characterise_presets.json (make characterise-presets), and a corner or cells that the file does not
# hold get the long run and the corrections again.
CORRECTIONS = 2
FREE_STOP = 6.0007e-9
FREE_WINDOW = (3e-9, 6e-9)

# PULSE TRAIN
# The pulses come every TRAIN_CYCLES + 1/PULSES oscillator periods, so they step once round the cycle. The idle
# edges at the end clock the samplers with the injector off, and their phase steps are taken out of every pull.
# ref stays low for about 5 ns as at 100 MHz, because the ramp that ends sclk recovers only while ref is low,
# and at ss_hot sclk shrank from 1.5 to 0.3 ns over three edges with 2.1 ns low and then stopped.
PULSES = 8
IDLE_EDGES = 2
TRAIN_CYCLES = 18
TRAIN_HIGH = 2.5e-9
TRAIN_FIRST = 6e-9
FREQUENCY_WINDOW = (2e-9, 6e-9)
QUIET_AFTER = 0.5e-9           # after sclk falls
TRAIN_TAIL = 4.6e-9            # sclk falls up to 2.1 ns after the last edge, then one window
LEAST_CROSSINGS = 3
F_REF_SLOWEST = 98e6

# FILTER
FILTER_FREQUENCIES = (100e3, 100e6)

# DIVIDER
DIVIDER_CODE = 12
DIVIDER_CLOCKS = (2.3e9, 2.5e9)
DIVIDER_START = 2e-9
DIVIDER_RELEASE = 1e-9

# WIDTH DETECTOR
WIDTH_FIRST = 40e-12
WIDTH_CYCLES = 10
WIDTH_STEP = 10e-12

# SAMPLER
# A search runs in full for make characterise-presets, or where the digest kept with its bracket differs.
# Otherwise it starts from the final bracket that the full search kept, and checking that bracket's two ends
# gives the full search's answer.
SAMPLER_STEPS = 8              # halvings of each search, from the sampler bench's 10
APERTURE_BRACKET = (10e-12, 200e-12)
OFFSET_BRACKET = (-50e-3, 50e-3)
# the searches whose results the presets keep, each under the digest of its own deck and cells
SEARCH_DECKS = {"sampler": "char_sampler.spice", "width": "char_pfdwidth.spice"}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class CharacteriseError(RuntimeError):
    """A run or a figure of the characterisation that failed."""


# LOG FIGURES

def log_figures(text, names):
    """Figures printed as "name = number" in an ngspice log; a missing or unparsed one is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise CharacteriseError(f"{match.group(1)}: unparsed value {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise CharacteriseError(f"{match.group(1)} is {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f"no {', '.join(missing)} in the log")
    return found


# DECKS

def includes(site):
    return [f'.include "{site["header"]}"', f'.include "{site["netlist"]}"']


def plain(site, name, **values):
    """The block's plain deck copied into the run folder, with the corner's includes and its values beside it."""
    (site["dir"] / "corner.spice").write_text("\n".join(includes(site)) + "\n")
    (site["dir"] / f"{name}.param").write_text(
        ".param " + " ".join(f"{key}={value:.9e}" for key, value in values.items()) + "\n")
    path = site["dir"] / f"{name}.spice"
    path.write_text((BENCHES / f"char_{name}.spice").read_text())
    return path


def pump_deck(site):
    """Pump currents and idle current as the chargepump bench takes them, and the step charge of the stepper's
    own pulses into the pump."""
    return plain(site, "pump", fref_slowest=F_REF_SLOWEST)


def pump_figures(figures):
    """Currents and charges of the pump deck, with each tracking step in its own direction. The idle charge is the
    largest over the tuning range, with its sign (positive into vtune)."""
    ups = [figures["charge1_fc"], figures["charge3_fc"]]
    downs = [-figures["charge2_fc"], -figures["charge4_fc"]]
    if min(ups + downs) <= 0 or figures["up_ua"] <= 0 or figures["dn_ua"] <= 0:
        raise CharacteriseError(f"pump steps or currents of the wrong sign: up {ups} fC, down {downs} fC,"
                                f" {figures['up_ua']:.3f} and {figures['dn_ua']:.3f} uA")
    return {"up_ua": figures["up_ua"], "dn_ua": figures["dn_ua"], "qstep_up_fc": float(np.mean(ups)),
            "qstep_dn_fc": float(np.mean(downs)),
            "idle_fc": max(figures["idle_high_fc"], figures["idle_low_fc"], key=abs)}



def filter_deck(site):
    low, high = FILTER_FREQUENCIES
    return plain(site, "filter", f_low=low, f_high=high)


def filter_values(low, high, frequencies=FILTER_FREQUENCIES, passes=20):
    """R, C1 and C2 of C2 across R in series with C1, from the admittance at a low and a high frequency."""
    omega_low, omega_high = (2 * math.pi * frequency for frequency in frequencies)
    if not (low.imag > 0 and high.imag > 0 and high.real > 0):
        raise CharacteriseError(f"filter admittances {low} and {high} S are not an RC network's")
    c2 = high.imag / omega_high
    for _ in range(passes):
        series = 1 / (low - 1j * omega_low * c2)
        r, c1 = series.real, -1 / (omega_low * series.imag)
        c2 = (high - 1 / (r + 1 / (1j * omega_high * c1))).imag / omega_high
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise CharacteriseError(f"filter fit gave R {r:.4g} ohm, C1 {c1:.4g} F, C2 {c2:.4g} F")
    return r, c1, c2


def divider_deck(site):
    """Two dividers at two clock rates from the same release, for the delay from the clock edge to div."""
    # the first div edge comes about 2 x code - 3 clock periods and the delay after the clock starts
    stop = DIVIDER_START + (2 * DIVIDER_CODE + 0.5) / min(DIVIDER_CLOCKS)
    return plain(site, "divider", release_s=DIVIDER_RELEASE, start_s=DIVIDER_START, clock0_hz=DIVIDER_CLOCKS[0],
                 clock1_hz=DIVIDER_CLOCKS[1], stop_s=stop)


def divider_delay(runs, vdd):
    """Delay from the clock pin's rising edge to div's first rising edge after release, the same in both runs.

    Both dividers count the same number of clock edges to that div edge, so the count is the one that gives
    both runs the same delay.
    """
    delays = []
    for clock, div in runs:
        edges = measure.crossings(clock[0], clock[1], vdd / 2, "rise")
        outputs = measure.crossings(div[0], div[1], vdd / 2, "rise")
        outputs = outputs[outputs > DIVIDER_START]
        if not outputs.size or edges.size < 2:
            raise CharacteriseError("the divider gave no output edge")
        delays.append(outputs[0] - edges[edges < outputs[0]])
    count = min(len(delay) for delay in delays)
    first, second = (delay[:count] for delay in delays)
    index = int(np.argmin(np.abs(first - second)))
    spread = abs(first[index] - second[index])
    if spread > 0.25 * abs(1 / DIVIDER_CLOCKS[0] - 1 / DIVIDER_CLOCKS[1]):
        raise CharacteriseError(f"no count gives both dividers one delay (closest {spread * 1e12:.1f} ps apart)")
    return float((first[index] + second[index]) / 2)


def width_span(kept=None):
    """First PFD error and number of cycles of the width deck: WIDTH_CYCLES from WIDTH_FIRST, or as many as reach
    two steps past the higher of the two thresholds kept.

    The first cycle stays at WIDTH_FIRST, because a deck started next to the threshold read wide in its first
    cycle at 70 ps where the full deck read narrow in its fourth.
    """
    if kept is None:
        return WIDTH_FIRST, WIDTH_CYCLES
    low, high = sorted(value * 1e-12 for value in kept)
    if not WIDTH_FIRST < low:
        raise CharacteriseError(f"kept width thresholds of {kept} ps")
    return WIDTH_FIRST, min(WIDTH_CYCLES, round((high - WIDTH_FIRST) / WIDTH_STEP) + 3)


def pfdwidth_deck(site, first, cycles):
    """The width detector behind the PFD, with the divider 10 ps a cycle further late in one pair and early in
    the other, from first."""
    return plain(site, "pfdwidth", first_s=first, stop_s=2e-9 + (cycles + 0.2) * 10e-9)


def width_threshold(wide, first=WIDTH_FIRST):
    """First PFD error from which every later cycle reads wide, in s, from wide read before each next ref edge."""
    wide = [bool(value) for value in wide]
    if not wide or not wide[-1]:
        raise CharacteriseError(f"wide never stays set up to {(first + WIDTH_STEP * (len(wide) - 1)) * 1e12:.0f} ps")
    index = len(wide) - 1
    while index > 0 and wide[index - 1]:
        index -= 1
    if index == 0:
        raise CharacteriseError(f"wide already set at {first * 1e12:.0f} ps")
    return first + WIDTH_STEP * index


def width_thresholds(table, vdd, first=WIDTH_FIRST, cycles=WIDTH_CYCLES):
    """Thresholds of the late and the early pair, in s."""
    times = 2e-9 + (np.arange(cycles) + 1) * 10e-9 - 0.1e-9
    return [width_threshold(np.interp(times, table["time"], table[column]) > vdd / 2, first)
            for column in ("widelate", "wideearly")]


# SAMPLER

def sampler_values(kept=None):
    """The sampler deck's brackets and halvings: the full searches, or the final brackets kept (in ps and mV)."""
    if kept is None:
        return dict(aperture_lo=APERTURE_BRACKET[0], aperture_hi=APERTURE_BRACKET[1], aperture_halvings=SAMPLER_STEPS,
                    flip0_lo=OFFSET_BRACKET[0], flip0_hi=OFFSET_BRACKET[1], flip1_lo=OFFSET_BRACKET[0],
                    flip1_hi=OFFSET_BRACKET[1], offset_halvings=SAMPLER_STEPS)
    (low, high), flips = kept["aperture_ps"], kept["flips_mv"]
    if not low < high or len(flips) != 2 or not all(len(pair) == 2 and pair[0] < pair[1] for pair in flips):
        raise CharacteriseError(f"kept sampler brackets {kept} are not two ordered ends each")
    return dict(aperture_lo=low * 1e-12, aperture_hi=high * 1e-12, aperture_halvings=0,
                flip0_lo=flips[0][0] * 1e-3, flip0_hi=flips[0][1] * 1e-3, flip1_lo=flips[1][0] * 1e-3,
                flip1_hi=flips[1][1] * 1e-3, offset_halvings=0)


def sampler_brackets(figures):
    """The final brackets of the sampler's searches, as the presets keep them."""
    return {"aperture_ps": [figures["aperture_lo_ps"], figures["aperture_hi_ps"]],
            "flips_mv": [[figures[f"flip{k}_lo_mv"], figures[f"flip{k}_hi_mv"]] for k in (0, 1)]}


# OSCILLATOR

def free_deck(site, name, code, vtune, start, stop=FREE_STOP):
    deck = osc.write_deck(site, name, site["netlist"], bank=code, vtune=vtune, stop=stop, tmax=top.TMAX,
                          start=start)
    return with_slow_nodes(site, deck, name, code, start)


# SLOW NODES
# The oscillator deck presets vbn and the varactor pairs only. The cross-coupled gates and the plates of the
# bank bits that are off also step when the tank starts and then drift for tens of ns. At tt the short run at
# code 16 read 0.23 MHz below the long run with the varactors corrected and 0.15 MHz below with these pairs
# preset as well, so they are saved here and corrected the same way.

def slow_pairs(cells):
    """Slow coupled node pairs of the transistor oscillator in cells, by name, with the bank bit of each plate."""
    body = re.search(r"(?ims)^\.subckt\s+vco\s.*?^\.ends\b", Path(cells).read_text())
    if not body:
        raise CharacteriseError(f"{cells}: no definition of vco")
    candidates = {"gate": (("gate_n", "gate_p"), None),
                  **{f"plate{bit}": ((f"a{bit}", f"b{bit}"), bit) for bit in range(5)}}
    return {name: pair for name, pair in candidates.items()
            if all(re.search(rf"\b{node}\b", body.group(0)) for node in pair[0])}


def with_slow_nodes(site, deck, name, code, start):
    """The deck with the slow pairs saved to NAME_slow.dat as pair means, and those that start gives preset. A
    plate is preset only while its bit is off."""
    pairs = slow_pairs(site["netlist"])
    if not pairs:
        return deck
    text = deck.read_text()
    nodes = "".join(f" v(xvco.{node})" for pair, _ in pairs.values() for node in pair)
    text = substitute(text, r"^(save .*)$", r"\1" + nodes)
    means = [f"let {key} = (v(xvco.{first})+v(xvco.{second}))/2" for key, ((first, second), _) in pairs.items()]
    text = text.replace(".endc", "\n".join(means) + f"\nwrdata {name}_slow.dat {' '.join(pairs)}\n.endc", 1)
    presets = start.get("slow", {})
    terms = "".join(f" v(xvco.{node})={presets[key]:.6f}" for key, (pair, bit) in pairs.items()
                    if key in presets and (bit is None or not (code >> bit) & 1) for node in pair)
    if terms:
        text = substitute(text, r"^(\.ic .*)$", r"\1" + terms)
    deck.write_text(text)
    return deck


def slow_presets(site, long_name, short_name, code, previous):
    """Presets of the slow pairs: each pair's previous preset (its operating point where none) moved by what the
    short run missed the long run's late mean by. A plate whose bit was on in both runs takes the mean move, from
    the mean preset of the others where it had none."""
    pairs = slow_pairs(site["netlist"])
    long = measure.read_table(site["dir"] / f"{long_name}_slow.dat", list(pairs))
    short = measure.read_table(site["dir"] / f"{short_name}_slow.dat", list(pairs))
    presets, moves = {}, {}
    for key, (_, bit) in pairs.items():
        if bit is not None and (code >> bit) & 1:
            continue
        moves[key] = top.mean_between(long, key, *osc.LONG_WINDOW) - top.mean_between(short, key, *FREE_WINDOW)
        presets[key] = previous.get(key, float(long[key][0])) + moves[key]
    plates = [key for key in moves if key.startswith("plate")]
    for key in pairs:
        if key not in presets and plates:
            base = previous.get(key, float(np.mean([long[other][0] for other in plates])))
            presets[key] = base + float(np.mean([moves[other] for other in plates]))
    return presets


def substitute(text, pattern, line):
    text, count = re.subn(pattern, line, text, flags=re.M)
    if count != 1:
        raise CharacteriseError(f"the oscillator deck has {count} lines matching {pattern!r}")
    return text


def train_deck(site, name, start, f0):
    """The oscillator deck with a train of ref edges: PULSES with the injector on, then IDLE_EDGES with it off.

    The ref source and inj_en are rewritten in the deck that the oscillator bench's writer gives, so the blocks
    stay wired as that writer wires them, and sclk_late and the pulse are written to a second table.
    """
    spacing = (TRAIN_CYCLES + 1 / PULSES) / f0
    stop = TRAIN_FIRST + (PULSES + IDLE_EDGES - 1) * spacing + TRAIN_TAIL + 0.0007e-9
    deck = osc.write_deck(site, name, site["netlist"], bank=PULL_CODE, vtune=PULL_VTUNE, stop=stop, tmax=top.TMAX,
                          fire=TRAIN_FIRST, start=start)
    text = deck.read_text()
    text = substitute(text, r"^vref ref_ideal 0 .*$",
                      f"vref ref_ideal 0 pulse(0 {{vdd}} {TRAIN_FIRST - top.EDGE_MID:.6e} 50p 50p"
                      f" {TRAIN_HIGH - 50e-12:.6e} {spacing:.6e})")
    off = TRAIN_FIRST + (PULSES - 0.5) * spacing
    text = substitute(text, r"^venable enable_set 0 .*$",
                      f"venable enable_set 0 pwl(0 {{vdd}} {off:.6e} {{vdd}} {off + 50e-12:.6e} 0)")
    text = substitute(text, r"^(save .*)$", r"\1 v(sclk_late) v(pulse)")
    text = text.replace(".endc", f"wrdata {name}_late.dat v(sclk_late) v(pulse)\n.endc", 1)
    deck.write_text(text)
    return with_slow_nodes(site, deck, name, PULL_CODE, start), spacing


def window_phase(crossings, f0, start, stop, offset=0.0):
    """Phase of the oscillator in cycles over a window, as c in n = f0 t + c, from the crossings inside it.

    offset is 0 for rising crossings and 0.5 for falling ones. n is each crossing's whole cycle count, which
    the mean phase of the window fixes, so a window needs no crossing before it.
    """
    inside = crossings[(crossings > start) & (crossings < stop)]
    if inside.size < LEAST_CROSSINGS:
        raise CharacteriseError(f"{inside.size} crossings between {start * 1e9:.3f} and {stop * 1e9:.3f} ns,"
                                f" {LEAST_CROSSINGS} needed")
    fractions = offset - f0 * inside
    rough = math.atan2(np.mean(np.sin(2 * math.pi * fractions)), np.mean(np.cos(2 * math.pi * fractions)))
    rough /= 2 * math.pi
    residuals = fractions - rough
    return float(rough + np.mean(residuals - np.round(residuals)))


def phase_steps(rising, falling, f0, windows):
    """Phase step across each gap between successive windows, in rad (positive advances), and the rising phase
    of each window in cycles."""
    phases = {name: [window_phase(edges, f0, *window, offset) for window in windows]
              for name, edges, offset in (("rise", rising, 0.0), ("fall", falling, 0.5))}
    steps = []
    for k in range(len(windows) - 1):
        pair = [phases[name][k + 1] - phases[name][k] for name in ("rise", "fall")]
        pair = [value - round(value) for value in pair]
        steps.append(2 * math.pi * float(np.mean(pair)))
    return steps, phases["rise"]


def periodic_mean(phases, values):
    """Mean over one cycle of a periodic curve sampled at phases, by the trapezoid rule."""
    order = np.argsort(np.mod(phases, 2 * math.pi))
    x = np.mod(np.asarray(phases, dtype=float)[order], 2 * math.pi)
    y = np.asarray(values, dtype=float)[order]
    x, y = np.append(x, x[0] + 2 * math.pi), np.append(y, y[0])
    return float(np.trapezoid(y, x) / (x[-1] - x[0]))


def train_figures(data, late, f0, vdd):
    """Pull per pulse against pulse phase, the samplers' step per idle edge, and the pulse path's timing."""
    time = data["time"]
    edges = top.ref_edges(data, vdd)
    edges = edges[edges > TRAIN_FIRST - 0.2e-9]
    if edges.size != PULSES + IDLE_EDGES:
        raise CharacteriseError(f"{edges.size} ref edges in the train, {PULSES + IDLE_EDGES} expected")
    sclk_rises = measure.crossings(time, data["sclk"], vdd / 2, "rise")
    sclk_falls = measure.crossings(time, data["sclk"], vdd / 2, "fall")
    late_rises = measure.crossings(late["time"], late["sclk_late"], vdd / 2, "rise")
    pulse_rises = measure.crossings(late["time"], late["pulse"], vdd / 2, "rise")
    pulse_falls = measure.crossings(late["time"], late["pulse"], vdd / 2, "fall")

    def first_after(times, after, what):
        later = times[times > after]
        if not later.size:
            raise CharacteriseError(f"no {what} after the ref edge at {after * 1e9:.3f} ns")
        return float(later[0])

    windows, centres, sclks, slope_delays, widths = [], [], [], [], []
    start = FREQUENCY_WINDOW[0]
    for k, edge in enumerate(edges):
        windows.append((start, edge))
        sclk = first_after(sclk_rises, edge, "sclk")
        sclks.append(sclk)
        slope_delays.append(first_after(late_rises, edge, "sclk_late") - sclk)
        if k < PULSES:
            centre, _ = injector.switch_centre(data, vdd, edge)
            centres.append(centre)
            rise = first_after(pulse_rises, edge, "pulse")
            widths.append(first_after(pulse_falls, rise, "pulse end") - rise)
        start = first_after(sclk_falls, sclk, "sclk fall") + QUIET_AFTER
    windows.append((start, time[-1]))

    rising = measure.crossings(time, data["tank"], 0.0, "rise")
    falling = measure.crossings(time, data["tank"], 0.0, "fall")
    steps, rise_phases = phase_steps(rising, falling, f0, windows)
    idle = steps[PULSES:]
    sampler = float(np.mean(idle))
    pulls = [step - sampler for step in steps[:PULSES]]
    phases = [float(np.mod(2 * math.pi * (f0 * centre + rise_phases[k]), 2 * math.pi))
              for k, centre in enumerate(centres)]
    return {"phases": phases, "pulls": pulls, "sampler": sampler, "idle_steps": idle,
            "sclk_to_centre": float(np.median(np.array(centres) - np.array(sclks[:PULSES]))),
            "slope_delay": float(np.median(slope_delays)), "pulse": float(np.median(widths))}


def lock_points(phases, pulls):
    order = np.argsort(phases)
    summary = osc.pull_summary([phases[k] for k in order], [pulls[k] for k in order])
    missing = [name for name in ("rising", "falling") if name not in summary["locks"]]
    if missing:
        raise CharacteriseError(f"the pull curve has no {' or '.join(missing)} lock point")
    return summary


def skew(train, locks, aperture, f0):
    """Sampling instant against the injection lock point at each crossing, in s; positive samples late.

    At a lock point the pulse centre sits at the lock phase after its crossing (less half a cycle for the
    falling one), and the sampling instant is the sclk pin's edge plus the sampler's aperture delay.
    """
    found = {}
    for name, lock in locks.items():
        phase = injector.wrap(lock["phase"] - (math.pi if name == "falling" else 0.0))
        found[name] = aperture - train["sclk_to_centre"] + phase / (2 * math.pi * f0)
    return found


def corrected_start(start, site, name, long_varactors):
    """The preset start moved by what the short run name missed the long run's settled values by: vbn over the
    early window, as the loop bench corrects it, and each varactor pair over the read window."""
    start = osc.corrected_start(start, osc.table(site, name))
    if long_varactors is None:
        return start
    names = list(start["varactors"])
    short = measure.read_table(site["dir"] / f"{name}_varactors.dat", names)
    start["varactors"] = {key: value + osc.settled_value(long_varactors, key)
                          - top.mean_between(short, key, *FREE_WINDOW)
                          for key, value in start["varactors"].items()}
    return start


def settled_start(site, runs, long_run, note):
    """Presets from the long run, corrected from CORRECTIONS short runs in turn. Returns them with the long run's
    settled frequency and what each short run missed it by."""
    long_run.result()
    data = osc.table(site, "long")
    pairs = [first for first, _ in osc.varactor_pairs(site["netlist"])]
    varactor_table = measure.read_table(site["dir"] / "long_varactors.dat", pairs) if pairs else None
    settled = osc.long_figures(data)
    start = osc.settled_start(data, varactor_table)
    note(f"long run: code {PULL_CODE} at {PULL_VTUNE} V settles at {settled['frequency'] / 1e9:.6f} GHz and"
         f" {settled['amplitude']:.4f} V")
    missed = []
    for attempt in range(CORRECTIONS):
        name = f"preset{attempt}"
        runs.submit(free_deck(site, name, PULL_CODE, PULL_VTUNE, start)).result()
        missed.append(osc.free_figures(osc.table(site, name), FREE_WINDOW)["frequency"] - settled["frequency"])
        start = dict(corrected_start(start, site, name, varactor_table),
                     slow=slow_presets(site, "long", name, PULL_CODE, start.get("slow", {})))
    return start, settled["frequency"], missed


def uncommented(text):
    return [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def reached_cells(netlist_text, deck_text):
    """Lines of the netlist that the deck uses: those outside any subcircuit, and every definition of each
    subcircuit named in the deck or in a subcircuit it reaches, in the netlist's order. Comment lines are left
    out, because the netlist's first line names the bench that wrote it."""
    outside, blocks, current = [], [], None
    for line in uncommented(netlist_text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            current = (words[1], [line])
            blocks.append(current)
        elif current is not None:
            current[1].append(line)
            if words[0].lower() == ".ends":
                current = None
        else:
            outside.append(line)
    names = {name for name, _ in blocks}
    reached, waiting = set(), [uncommented(deck_text)]
    while waiting:
        for line in waiting.pop():
            for word in set(line.split()) & names - reached:
                reached.add(word)
                waiting.extend(lines for name, lines in blocks if name == word)
    return outside + [line for name, lines in blocks if name in reached for line in lines]


def cells_digest(site, deck):
    """Digest of the deck without its include lines, which name the run's folder, and of the parts of the
    netlist that it reaches, so that a change to a block that the deck does not use keeps the presets."""
    _, *lines = Path(deck).read_text().splitlines()
    text = "\n".join(line for line in uncommented("\n".join(lines)) if not line.startswith(".include"))
    cells = reached_cells(Path(site["netlist"]).read_text(), text)
    return hashlib.sha256("\n".join([*cells, text]).encode()).hexdigest()[:16]


# RUNS

def slots():
    """ngspice runs at once: SLOTS, or as few as CHARACTERISE_JOBS gives on a shared machine."""
    value = os.environ.get("CHARACTERISE_JOBS", str(SLOTS))
    if not value.isdigit() or not 1 <= int(value) <= SLOTS:
        raise CharacteriseError(f"CHARACTERISE_JOBS is {value!r}, not 1 to {SLOTS}")
    return int(value)


class Runs:
    """The characterisation's ngspice runs, at most slots() at once, with their CPU seconds."""

    def __init__(self):
        self.pool = ThreadPoolExecutor(max_workers=slots())
        self.cpu = {}

    def submit(self, deck):
        future = self.pool.submit(top._one, deck)
        future.add_done_callback(lambda done: self.cpu.__setitem__(deck.stem, done.result())
                                 if not done.exception() else None)
        return future

    def close(self):
        self.pool.shutdown(wait=False, cancel_futures=True)
        top.stop()


def characterise(site, note=print):
    """Every run of the characterisation at the corner. Returns the measurement file's content and a record of
    the checks made on the way."""
    runs = Runs()
    try:
        return _characterise(site, runs, note)
    finally:
        runs.close()
        site["cpu_seconds"] = sum(runs.cpu.values())
        site["cpu_runs"] = dict(runs.cpu)


def _characterise(site, runs, note):
    vdd = site["vdd"]

    # SETTLED START
    long_deck = with_slow_nodes(site, osc.write_deck(site, "long", site["netlist"], bank=PULL_CODE, vtune=PULL_VTUNE,
                                                     stop=osc.LONG_STOP, tmax=top.TMAX), "long", PULL_CODE, {})
    digest = cells_digest(site, long_deck)
    stored = json.loads(PRESETS.read_text()) if PRESETS.is_file() else {"corners": {}}
    kept = stored["corners"].get(site["name"])
    make = os.environ.get("CHARACTERISE_PRESETS") == "1"
    long_run = None if kept and kept["cells"] == digest and not make else runs.submit(long_deck)
    searches = {name: cells_digest(site, BENCHES / deck) for name, deck in SEARCH_DECKS.items()}
    held = {name: kept[name] for name, value in searches.items()
            if kept and not make and name in kept and kept[name]["cells"] == value}
    if held:
        note(f"{' and '.join(sorted(held))} searches from the brackets kept for these cells")
    train_run = None
    if long_run is None:
        start, settled_hz, missed = kept["start"], kept["settled_hz"], kept["missed_hz"]
        note(f"presets of {site['name']} from the committed file, settled at {settled_hz / 1e9:.6f} GHz")
        # the pulse train is the longest run, so it goes first
        train, spacing = train_deck(site, "train", start, settled_hz)
        train_run = runs.submit(train)
    width_first, width_cycles = width_span(held["width"]["thresholds_ps"] if "width" in held else None)
    blocks = {name: runs.submit(deck) for name, deck in (
        ("sampler", plain(site, "sampler", **sampler_values(held.get("sampler")))),
        ("pump", pump_deck(site)),
        ("filter", filter_deck(site)),
        ("pfdwidth", pfdwidth_deck(site, width_first, width_cycles)),
        ("divider", divider_deck(site)),
    )}
    if long_run is not None:
        if kept and not make:
            note(f"the committed presets of {site['name']} were taken on other cells, so the long run is made")
        start, settled_hz, missed = settled_start(site, runs, long_run, note)

    # PULSE TRAIN AND FREE RUNS
    if train_run is None:
        train, spacing = train_deck(site, "train", start, settled_hz)
        train_run = runs.submit(train)
    points = {}
    for code in CODES:
        for vtune in VTUNES:
            points[(code, vtune)] = runs.submit(free_deck(site, f"free{code}_v{vtune:.1f}", code, vtune, start))
    for key, future in points.items():
        future.result()
        points[key] = osc.free_figures(osc.table(site, f"free{key[0]}_v{key[1]:.1f}"), FREE_WINDOW)
    short = points[(PULL_CODE, PULL_VTUNE)]["frequency"]
    note(f"settling: code {PULL_CODE} at {PULL_VTUNE} V reads {short / 1e9:.6f} GHz over"
         f" {FREE_WINDOW[0] * 1e9:.0f} to {FREE_WINDOW[1] * 1e9:.0f} ns from the corrected presets"
         f" ({', '.join(f'{value / 1e6:+.3f}' for value in missed)} MHz before each correction) against"
         f" {settled_hz / 1e9:.6f} GHz settled in the long run")

    # BLOCKS
    block = {}
    for name, future in blocks.items():
        future.result()
        block[name] = (site["dir"] / f"{name}.log").read_text(errors="replace")
    try:
        sampler = log_figures(block["sampler"], ["aperture_ps", "offset_mv", "aperture_lo_ps", "aperture_hi_ps",
                                                 *(f"flip{k}_{end}_mv" for k in (0, 1) for end in ("lo", "hi"))])
    except CharacteriseError as error:
        kept_note = " from the kept brackets (renewed by make characterise-presets)" if "sampler" in held else ""
        raise CharacteriseError(f"sampler searches{kept_note}: {error}") from None
    pump = pump_figures(log_figures(block["pump"], ["up_ua", "dn_ua", "idle_high_fc", "idle_low_fc",
                                                    *(f"charge{k}_fc" for k in range(1, 5))]))
    admittance = log_figures(block["filter"], ["vpre_v", "y0_re", "y0_im", "y1_re", "y1_im"])
    r, c1, c2 = filter_values(complex(admittance["y0_re"], admittance["y0_im"]),
                              complex(admittance["y1_re"], admittance["y1_im"]))
    widths = width_thresholds(measure.read_table(site["dir"] / "pfdwidth.dat", ["widelate", "wideearly"]), vdd,
                              width_first, width_cycles)
    threshold = float(np.mean(widths))
    if make:
        stored["generator"] = ("make characterise-presets: the long run, preset corrections and full sampler and"
                               " width searches of benches/characterise.py at each corner, written by the bench"
                               " and never edited by hand")
        stored["corners"][site["name"]] = {"cells": digest, "settled_hz": settled_hz, "missed_hz": missed,
                                          "start": start,
                                          "sampler": dict(sampler_brackets(sampler), cells=searches["sampler"]),
                                          "width": {"cells": searches["width"],
                                                    "thresholds_ps": [value * 1e12 for value in widths]}}
        stored["corners"] = dict(sorted(stored["corners"].items()))
        PRESETS.write_text(json.dumps(stored, indent=2) + "\n")
    table = measure.read_table(site["dir"] / "divider.dat", ["clk0", "div0", "clk1", "div1"])
    delay = divider_delay([((table["time"], table[f"clk{k}"]), (table["time"], table[f"div{k}"])) for k in (0, 1)],
                          vdd)

    # PULL CURVE
    train_run.result()
    data = measure.read_table(site["dir"] / "train.dat", list(osc.PROBES))
    late = measure.read_table(site["dir"] / "train_late.dat", ["sclk_late", "pulse"])
    window = (data["time"] >= FREQUENCY_WINDOW[0]) & (data["time"] <= FREQUENCY_WINDOW[1])
    f0 = measure.frequency(data["time"][window], data["tank"][window])
    found = train_figures(data, late, f0, vdd)
    summary = lock_points(found["phases"], found["pulls"])
    mean = periodic_mean(found["phases"], found["pulls"])
    skews = skew(found, summary["locks"], sampler["aperture_ps"] * 1e-12, f0)
    f_ref = f0 / top.RATIO

    measurements = {
        "corner": site["name"],
        "source": f"benches/characterise.py at {site['name']} on the schematic netlist {site['netlist'].name}"
                  " (every block as transistors)",
        "vdd_v": site["vdd"],
        "vco": {
            "codes": list(CODES),
            "vtune_v": list(VTUNES),
            "freq_hz": [[points[(code, vtune)]["frequency"] for vtune in VTUNES] for code in CODES],
            "amplitude_v": [[points[(code, vtune)]["amplitude"] for vtune in VTUNES] for code in CODES],
        },
        "pull": {
            "phase_rad": found["phases"],
            "pull_rad": found["pulls"],
            "pulse_ps": found["pulse"] * 1e12,
            "shift_hz": mean * f_ref / (2 * math.pi),
        },
        "sampler": {
            "offset_mv": sampler["offset_mv"],
            "skew_ps": skews["rising"] * 1e12,
            "slope_delay_ps": found["slope_delay"] * 1e12,
        },
        "pump": pump,
        "filter": {"r_ohm": r, "c1_f": c1, "c2_f": c2, "vpre_v": admittance["vpre_v"]},
        "divider": {"delay_ps": delay * 1e12},
        "pfdwidth": {"threshold_ps": threshold * 1e12},
    }
    record = {
        "settled_hz": settled_hz, "short_hz": short, "uncorrected_hz": settled_hz + missed[0],
        "train_f0_hz": f0, "spacing_s": spacing,
        "beta": summary["beta"], "betas": {name: lock["beta"] for name, lock in summary["locks"].items()},
        "lock_deg": {name: math.degrees(lock["phase"]) for name, lock in summary["locks"].items()},
        "mean_rad": mean, "extreme_rad": summary["extreme"], "sampler_rad": found["sampler"],
        "idle_steps_rad": found["idle_steps"], "skew_falling_ps": skews["falling"] * 1e12,
        "aperture_ps": sampler["aperture_ps"], "sclk_to_centre_ps": found["sclk_to_centre"] * 1e12,
    }
    return measurements, record


def write_measurements(measurements, path):
    Path(path).write_text(json.dumps(measurements, indent=2) + "\n")
    return path
