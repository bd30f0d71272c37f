"""Decks of the whole Wanstep top level and their runs, shared by the loop and acquisition benches."""

import concurrent.futures
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CELLS = ["coil", "vco", "injector", "pulsegen", "sampler", "stepper", "pfd", "pfdwidth", "chargepump", "loopfilter", "bias",
         "buffer", "div2", "counter", "divider"]
OSCILLATOR_AND_DIVIDERS = ["vco", "div2", "counter", "divider"]
# Levels above the listed cells. signoff gives only the leaf cells, because a listed parent would hide the
# layout of its own cells, so each parent's subcircuit is added to the corner's cells here.
PARENTS = {"divider": Path(__file__).resolve().parent.parent / "blocks" / "divider.spice"}

F_REF = 100e6
RATIO = 24
COUNTER_CODE = 12
SLOTS = 3
# Keep TMAX off a divisor of the stand-ins' round delays. An XSPICE event that falls 1e-24 s after an
# accepted time point stops ngspice with "timestep too small".
TMAX = "1.99p"
# The stand-in tank is fitted at the step it runs at, which takes up the integration's frequency shift. Nearly
# every step of a settling run sits at TMAX, so 5.99 ps costs about a quarter less than 3.99 ps.
TMAX_STAND_IN = "5.99p"
# coupled varactor nodes of the transistor oscillator, preset as pairs
VARACTOR_PAIRS = (("var_p", "var_n"), ("var_q", "var_m"))
EDGE_MID = 25e-12              # half the ideal source's 50 ps edge
# The divider is held in reset through the operating point, which does not converge with its TSPC stages
# running, and released soon after.
RELEASE = 1e-9

MODES = {
    "free": {"inj_en": 0, "pfd_en": 0, "trk_en": 0, "trk": 1, "preset": 0},
    "track": {"inj_en": 1, "pfd_en": 0, "trk_en": 1, "trk": 1, "preset": 0},
    "acquire": {"inj_en": 0, "pfd_en": 1, "trk_en": 0, "trk": 0, "preset": 0},
    "inject": {"inj_en": 1, "pfd_en": 0, "trk_en": 0, "trk": 1, "preset": 0},
}

PROBES = {
    "tank": "v(xip.tank_p)-v(xip.tank_n)",
    "ref": "v(ref)",
    "vtune": "v(xip.vtune)",
    "filter": "v(xip.xloopfilter.zero)",
    "sclk": "v(xip.sclk)",
    "phase": "v(phase)",
    "switch": "v(xip.xinjector.gate)",
    "centre": "(v(xip.tank_p)+v(xip.tank_n))/2",
    "div": "v(div)",
    "vbn": "v(xip.vbn)",
    "idd": "-i(vip)",
}

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|Unable to open input file|"
                    r"^Undefined parameter|"
                    r"^Too (few|many) parameters for subcircuit", re.M)


class BenchError(RuntimeError):
    """A simulation or a figure that failed."""


# CORNER

def corner():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not started by signoff: {', '.join(missing)} unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    return {
        "name": os.environ.get("SIGNOFF_CORNER", "tt"),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "1.8")),
        "dir": folder,
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": with_parents(Path(os.environ["SIGNOFF_NETLIST"]), folder),
        "top": Path("blocks/wanstep.spice").resolve(),
        "stand_ins": Path("blocks/behavioural").resolve(),
    }


def requested_stand_ins():
    """Blocks named in WANSTEP_BEHAVIOURAL (comma separated), for work on the loop before every block is ready."""
    names = [name.strip() for name in os.environ.get("WANSTEP_BEHAVIOURAL", "").split(",") if name.strip()]
    unknown = [name for name in names if name not in CELLS or name == "coil"]
    if unknown:
        raise BenchError(f"no stand-in for {', '.join(unknown)}")
    return names


def settling_on_transistors():
    """True where WANSTEP_SETTLING is "transistors", as make loop-transistors sets it."""
    value = os.environ.get("WANSTEP_SETTLING", "stand-in")
    if value not in ("stand-in", "transistors"):
        raise BenchError(f"WANSTEP_SETTLING is {value!r}, not stand-in or transistors")
    return value == "transistors"


# NETLISTS

def with_parents(leaves, folder, parents=None):
    """The leaf cells that signoff gave, followed by every parent's own subcircuit, written to the run's folder.

    A netlist that already defines a parent means that the parent is listed as a cell, which hides the layout
    of its cells, so that stops the bench.
    """
    parents = PARENTS if parents is None else parents
    text = Path(leaves).read_text()
    parts = [text.rstrip("\n") + "\n"]
    for name, path in parents.items():
        if re.search(rf"(?im)^\.subckt\s+{name}\s", text):
            raise BenchError(f"{leaves} defines {name}, which must not be listed as a cell: a listed parent hides"
                             f" the layout of its cells")
        body = Path(path).read_text()
        if not re.search(rf"(?im)^\.subckt\s+{name}\s", body):
            raise BenchError(f"{path}: no definition of {name}")
        parts.append(body.rstrip("\n") + "\n")
    path = Path(folder) / "leaves_and_parents.spice"
    path.write_text("\n".join(parts))
    return path


def netlist(site, stand_ins=(), vco_parameters=None, tag="cells"):
    """The corner's cells, with the named blocks replaced by their stand-ins.

    ngspice keeps the first definition of a subcircuit, so every copy of a replaced block is cut out of the text
    rather than defined again. A parent's cells can bring a second copy (divider brings div2 and counter).
    """
    if not stand_ins:
        return site["netlist"]
    text = site["netlist"].read_text()
    for name in stand_ins:
        text, count = re.subn(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n?", "", text)
        if not count:
            raise BenchError(f"{site['netlist']}: no definition of {name}")
    parts = [text]
    for name in stand_ins:
        body = (site["stand_ins"] / f"{name}.spice").read_text()
        if name == "vco" and vco_parameters:
            for key, value in vco_parameters.items():
                body, count = re.subn(rf"(?m)(^\+.*\b{key}=)\S+", rf"\g<1>{value:.6g}", body)
                if count != 1:
                    raise BenchError(f"stand-in vco has no parameter {key}")
        parts.append(body)
    path = site["dir"] / f"{tag}.spice"
    path.write_text("\n".join(parts))
    return path


# DECKS

def flux_start(site, cells, instance, kick):
    """.ic term that starts the stand-in oscillator's flux integrator with the coil, or nothing for transistors.

    The kick leaves the coil carrying kick/R at the start. Unless the stand-in's own inductive current starts in
    the same proportion (the same flux), the two trade a circulating current that decays over the integrator's
    10 ns leak and moved the stand-in's frequency by several MHz.
    """
    if not re.search(r"(?m)^gflux\s", Path(cells).read_text()):
        return ""
    resistance, inductance = coil(site)
    return f" v({instance}.flux)={1e9 * inductance * kick / resistance:.6f}"


def varactor_start(varactors, instance):
    """.ic terms that preset each pair of coupled varactor nodes, named by its first node, at one value."""
    pairs = dict(VARACTOR_PAIRS)
    return "".join(f" v({instance}.{node})={value:.6f}" for first, value in (varactors or {}).items()
                   for node in (first, pairs[first]))


def coil(site):
    """Series resistance and inductance of the coil, from one AC point at 10 MHz."""
    if site["dir"] not in _coils:
        deck = site["dir"] / "coil.spice"
        deck.write_text("\n".join([
            "Wanstep coil at 10 MHz",
            f'.include "{site["header"]}"',
            f'.include "{site["netlist"]}"',
            "xcoil p 0 coil",
            "vtest p 0 dc 0 ac 1",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "ac lin 1 10meg 10meg",
            "let resistance = real(-1/i(vtest))",
            "let reactance = imag(-1/i(vtest))",
            "wrdata coil.dat resistance reactance",
            ".endc",
            ".end",
        ]) + "\n")
        _one(deck)
        data = measure.read_table(deck.with_suffix(".dat"), ["resistance", "reactance"])
        resistance, reactance = float(data["resistance"][0]), float(data["reactance"][0])
        if not resistance > 0 or not reactance > 0:
            raise BenchError(f"coil: {resistance} ohm and {reactance} ohm at 10 MHz")
        _coils[site["dir"]] = (resistance, reactance / (2 * np.pi * 10e6))
    return _coils[site["dir"]]


def bank_bits(code):
    if not 0 <= code <= 31:
        raise BenchError(f"bank code {code} out of range")
    return {f"bank{bit}": (code >> bit) & 1 for bit in range(5)}


def code_bits(code):
    return {f"code{bit}": (code >> bit) & 1 for bit in range(4)}


def write_deck(site, name, title, cells, *, mode, bank, vtune, ref_start, stop, probes=("tank", "ref", "vtune"),
               kick=0.05, centre=None, levels=None, release=RELEASE, vbn=None, varactors=None, tmax=TMAX,
               edges=None, high=None):
    """One transient of the top level. Returns the deck's path; the run writes NAME.dat with the probes.

    The tank starts with kick volts across it about centre, its common mode. A wrong centre couples through
    the varactors into vtune, and the charge stays on the filter, so give the measured one where it is known.
    vbn and varactors, where given, preset the bias (see oscillator.settled_start). edges, where given, are the
    starts of the ideal source's rising edges, each held high for high, in place of the steady reference from
    ref_start.
    """
    centre = site["vdd"] / 2 if centre is None else centre
    preset = "" if vbn is None else f" v(xip.vbn)={vbn:.6f}"
    inputs = {"rst_n": 1, **MODES[mode], **bank_bits(bank), **code_bits(COUNTER_CODE), **(levels or {})}
    half = 0.5 / F_REF
    lines = [
        title,
        "",
        "* INCLUDE",
        f'.include "{site["header"]}"',
        f'.include "{cells}"',
        f'.include "{site["top"]}"',
        ".option method=trap klu",
        "",
        "* FORCE",
        "vip vdd_ip 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        "* the source's own 10 Mohm stands for its output resistance",
        "iiref vdrv iref 20u",
        "riref vdrv iref 10meg",
        ref_source(ref_start, half, edges, high),
        "xref1 ref_ideal 0 0 vdrv vdrv ref_mid sky130_fd_sc_hd__buf_2",
        "xref2 ref_mid 0 0 vdrv vdrv ref sky130_fd_sc_hd__buf_4",
    ]
    lines += [
        "* one kit buffer drives every static input of each level",
        "vhigh high_set 0 {vdd}",
        "xdhigh high_set 0 0 vdrv vdrv high sky130_fd_sc_hd__buf_2",
        "vlow low_set 0 0",
        "xdlow low_set 0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2",
    ]
    if release:
        lines += [f"vrelease rst_set 0 pwl(0 0 {release:.6e} 0 {release + 50e-12:.6e} {site['vdd']})",
                  "xdrst rst_set 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2"]
    nets = {port: "rst_n" if port == "rst_n" and release else ("high" if level else "low")
            for port, level in inputs.items()}
    lines += [
        "",
        "* DUT",
        "xip ref {rst_n} iref clk_ser div phase slope {inj_en} {pfd_en} {trk_en} {trk} {preset}".format(**nets),
        "+ {bank4} {bank3} {bank2} {bank1} {bank0} {code3} {code2} {code1} {code0} wide late vdd_ip 0 wanstep".format(**nets),
        "",
        "* LOADS",
        "cser clk_ser 0 150f",
        "xlref ref 0 0 vdrv vdrv nc_ref sky130_fd_sc_hd__buf_1",
        "xldiv div 0 0 vdrv vdrv nc_div sky130_fd_sc_hd__buf_1",
        "xlphase phase 0 0 vdrv vdrv nc_phase sky130_fd_sc_hd__buf_1",
        "xlslope slope 0 0 vdrv vdrv nc_slope sky130_fd_sc_hd__buf_1",
        "",
        "* START",
        f".ic v(xip.vtune)={vtune:.6f} v(xip.tank_p)={centre + kick / 2:.4f} v(xip.tank_n)={centre - kick / 2:.4f}"
        + preset + varactor_start(varactors, "xip.xvco") + flux_start(site, cells, "xip.xvco", kick),
        "",
        "* CONTROL",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set numdgt=12",
        "save " + " ".join(_saved(probe) for probe in probes),
        f"tran 1p {stop:.6e} 0 {tmax}",
        *(f"let {probe} = {PROBES[probe]}" for probe in probes),
        f"wrdata {name}.dat " + " ".join(probes),
        ".endc",
        ".end",
    ]
    path = site["dir"] / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def ref_source(start, half, edges=None, high=None):
    """The ideal reference: a steady square wave from start, or single pulses at edges, each high for high."""
    if edges is None:
        return f"vref ref_ideal 0 pulse(0 {{vdd}} {start:.6e} 50p 50p {half - 50e-12:.6e} {2 * half:.6e})"
    edges = [float(edge) for edge in edges]
    if not edges or high is None or high <= 50e-12:
        raise BenchError("single reference pulses need their edges and a high time over 50 ps")
    if any(later - earlier <= high + 100e-12 for earlier, later in zip(edges[:-1], edges[1:])) or edges[0] <= 0:
        raise BenchError("reference pulses overlap or start at zero")
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + 50e-12:.6e} {{vdd}}", f"{edge + high:.6e} {{vdd}}",
                   f"{edge + high + 50e-12:.6e} 0"]
    return "vref ref_ideal 0 pwl(" + "\n+ ".join(" ".join(points[k:k + 4]) for k in range(0, len(points), 4)) + ")"


def _saved(probe):
    if probe == "idd":
        return "vip#branch"
    return " ".join(re.findall(r"v\([^)]*\)", PROBES[probe]))


# RUNS

_pool = concurrent.futures.ThreadPoolExecutor(max_workers=SLOTS)
_running = set()
_coils = {}


def submit(deck):
    """Starts a deck in the bench's own pool of SLOTS ngspice runs. The future gives its CPU seconds."""
    return _pool.submit(_one, deck)


def run(decks):
    """Runs the decks in the pool, each ngspice on one thread. Returns {deck stem: CPU seconds}."""
    futures = [submit(deck) for deck in decks]
    return {deck.stem: future.result() for deck, future in zip(decks, futures)}


def stop():
    """Ends the bench's own runs after a failure, so that none outlives it."""
    _pool.shutdown(wait=False, cancel_futures=True)
    for process in list(_running):
        process.kill()


def _terminated(number, frame):
    stop()
    sys.exit(1)


# a time-out ends the runs as well as the bench
signal.signal(signal.SIGTERM, _terminated)


def _one(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                                   stderr=subprocess.STDOUT)
        _running.add(process)
        _, status, usage = os.wait4(process.pid, 0)
        _running.discard(process)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if _ERROR.search(line)]
    if process.returncode != 0 or errors or not deck.with_suffix(".dat").is_file():
        detail = errors[0] if errors else f"exit code {process.returncode}"
        raise BenchError(f"{deck.name}: {detail.strip()[:200]}; see {log}")
    return usage.ru_utime + usage.ru_stime


def table(site, name, probes=("tank", "ref", "vtune")):
    return measure.read_table(site["dir"] / f"{name}.dat", list(probes))


# MEASUREMENTS

def ref_edges(data, vdd):
    return measure.crossings(data["time"], data["ref"], vdd / 2, "rise")


def tank_edges(data, edge="rise"):
    return measure.crossings(data["time"], data["tank"], 0.0, edge)


def value_at(data, column, times):
    return np.interp(times, data["time"], data[column])


def mean_between(data, column, start, stop):
    """Time average of a column, which removes the tank's ripple on vtune when the span holds whole periods."""
    window = (data["time"] >= start) & (data["time"] <= stop)
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError(f"no samples of {column} between {start:.4g} and {stop:.4g} s")
    time = data["time"][window]
    return float(np.trapezoid(data[column][window], time) / (time[-1] - time[0]))
