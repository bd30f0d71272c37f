#!/usr/bin/env python3
"""Free-running frequency of the oscillator over bank code and vtune."""

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CODES = range(32)
VTUNE_ENDS = (0.4, 0.9, 1.4)
VTUNE_FINE = tuple(round(0.4 + 0.1 * k, 2) for k in range(11))
BAND_GHZ = (2.352, 2.448)
TARGET_GHZ = 2.4
STOP, SKIP = 6.5e-9, 3.5e-9        # the tank has settled within 3 ns of the kick
KICK = 0.02                        # V across the coil at the start
LOAD_F = 25e-15                    # buffer and both sampler inputs on each side
FIGURE = Path("doc/vco_tuning.png")

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Unable to open input file|^Undefined parameter", re.M)


class BenchError(RuntimeError):
    """A simulation or a figure that failed."""


# CORNER

def site():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not started by signoff: {', '.join(missing)} unset")
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "1.8")),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "injector": _defines(Path(os.environ["SIGNOFF_NETLIST"]), "injector"),
    }


def _defines(netlist, name):
    text = netlist.read_text(errors="replace")
    return re.search(rf"(?im)^\.subckt\s+{name}\s", text) is not None


# DECK

def write_deck(place, name, code, vtune):
    """One transient from a small kick across the coil, with the bank and vtune held."""
    lines = [
        f"Oscillator free-running frequency at bank code {code} and vtune {vtune:.2f} V",
        "",
        "* INCLUDE",
        f'.include "{place["header"]}"',
        f'.include "{place["netlist"]}"',
        ".option method=trap",
        "",
        "* FORCE",
        "vosc vdd 0 {vdd}",
        "vaux vaux 0 {vdd}",
        f"vtune_set vtune_set 0 {vtune:.4f}",
        "* the loop filter's C2, held through 100 ohm so that varactor rectification settles within the skip",
        "rtune vtune_set vtune 100",
        "ctune vtune 0 7p",
    ]
    for bit in range(5):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"vbank{bit} bank{bit}_set 0 {level}")
        lines.append(f"xdbank{bit} bank{bit}_set 0 0 vaux vaux bank{bit} sky130_fd_sc_hd__buf_2")
    lines += [
        "",
        "* TAIL",
        "* 20 uA into a unit diode gives vbn, as the bias block does",
        "ibias vaux vbn 20u",
        "xmbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "* Decouple vbn so that the tail ripple coupled into the 2 pF mirror gate settles within the skip.",
        "cvbn vbn 0 20p",
    ]
    if place["injector"]:
        lines += [
            "vpulse pulse_set 0 0",
            "xdpulse pulse_set 0 0 vaux vaux pulse sky130_fd_sc_hd__buf_2",
            "xinj tail pulse vbn vaux 0 injector",
        ]
    else:
        lines.append("xmtail tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=500 l=0.5 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.1")
    centre = 1.06
    lines += [
        "",
        "* DUT",
        "xosc tank_p tank_n vtune bank4 bank3 bank2 bank1 bank0 tail vdd 0 vco",
        "xcoil tank_p tank_n coil",
        "",
        "* LOADS",
        f"cload_p tank_p 0 {LOAD_F:.3g}",
        f"cload_n tank_n 0 {LOAD_F:.3g}",
        "",
        "* START",
        f".ic v(tank_p)={centre + KICK / 2:.4f} v(tank_n)={centre - KICK / 2:.4f}",
        "",
        "* CONTROL",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set numdgt=12",
        "save v(tank_p) v(tank_n) vosc#branch",
        f"tran 1p {STOP:.4e} 0 2p",
        "let tank = v(tank_p)-v(tank_n)",
        "let idd = -i(vosc)",
        f"wrdata {name}.dat tank idd",
        ".endc",
        ".end",
    ]
    path = place["dir"] / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(place, name, code, vtune):
    deck = write_deck(place, name, code, vtune)
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    errors = [line for line in log.read_text(errors="replace").splitlines() if _ERROR.search(line)]
    if status != 0 or errors:
        detail = errors[0] if errors else f"exit code {status}"
        raise BenchError(f"{deck.name}: {detail.strip()[:200]}; see {log}")
    data = measure.read_table(deck.with_suffix(".dat"), ("tank", "idd"))
    t, tank = data["time"], data["tank"]
    edges = measure.crossings(t, tank, 0.0, "rise")
    edges = edges[edges >= SKIP]
    if edges.size < 4:
        raise BenchError(f"{deck.name}: the tank does not oscillate")
    whole = (t >= edges[0]) & (t <= edges[-1])
    span = edges[-1] - edges[0]
    return {
        "code": code,
        "vtune": vtune,
        "f_ghz": measure.frequency(t, tank, 0.0, SKIP) / 1e9,
        "amplitude_v": float(tank[whole].max() - tank[whole].min()) / 2,
        "power_mw": float(np.trapezoid(data["idd"][whole], t[whole]) / span) * place["vdd"] * 1e3,
    }


# FIGURES

def code_range(points, code):
    ends = [points[(code, vtune)]["f_ghz"] for vtune in (VTUNE_ENDS[0], VTUNE_ENDS[-1])]
    return min(ends), max(ends)


def overlap_mhz(points):
    """Least overlap of neighbouring codes, over every pair in which either code reaches the band."""
    low, high = BAND_GHZ
    overlaps = []
    for code in CODES[:-1]:
        upper, lower = code_range(points, code), code_range(points, code + 1)
        if any(bottom <= high and top >= low for bottom, top in (upper, lower)):
            overlaps.append((min(upper[1], lower[1]) - max(upper[0], lower[0])) * 1e3)
    return measure.worst(overlaps, "min")


def reach_steps(points):
    """Least reach of any code either side of its frequency at vtune 0.9 V, in local bank steps."""
    middle = {code: points[(code, 0.9)]["f_ghz"] for code in CODES}
    reaches = []
    for code in CODES:
        neighbours = [abs(middle[code] - middle[other]) for other in (code - 1, code + 1) if other in middle]
        step = float(np.mean(neighbours))
        if step <= 0:
            raise BenchError(f"code {code} has no bank step")
        bottom, top = code_range(points, code)
        reaches += [(middle[code] - bottom) / step, (top - middle[code]) / step]
    return measure.worst(reaches, "min")


def target_point(fine):
    """vtune of exactly TARGET_GHZ on the fine curve, and the slope there in MHz/V."""
    vtunes = np.array(VTUNE_FINE)
    frequencies = np.array([fine[vtune]["f_ghz"] for vtune in VTUNE_FINE])
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError("frequency does not rise with vtune")
    if not frequencies[0] <= TARGET_GHZ <= frequencies[-1]:
        vtune = 0.9
    else:
        vtune = float(np.interp(TARGET_GHZ, frequencies, vtunes))
    slopes = np.diff(frequencies) / np.diff(vtunes) * 1e3
    centres = (vtunes[:-1] + vtunes[1:]) / 2
    return vtune, float(np.interp(vtune, centres, slopes))


def plot(points, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    vtunes = sorted({vtune for _, vtune in points})
    for code in CODES:
        series = [(vtune, points[(code, vtune)]["f_ghz"]) for vtune in vtunes if (code, vtune) in points]
        axes.plot(*zip(*series), color="tab:blue" if code % 2 else "tab:orange", linewidth=0.8)
    axes.axhspan(*BAND_GHZ, color="0.85", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Oscillator tuning, every bank code, {corner}")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    FIGURE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(FIGURE)
    plt.close(figure)


# MAIN

def main():
    place = site()
    points = {}
    for code in CODES:
        for vtune in VTUNE_ENDS:
            points[(code, vtune)] = simulate(place, f"code{code}_v{vtune:.2f}", code, vtune)

    middle = {code: points[(code, 0.9)]["f_ghz"] for code in CODES}
    nearest = min(CODES, key=lambda code: abs(middle[code] - TARGET_GHZ))
    fine = {}
    for vtune in VTUNE_FINE:
        if (nearest, vtune) not in points:
            points[(nearest, vtune)] = simulate(place, f"code{nearest}_v{vtune:.2f}", nearest, vtune)
        fine[vtune] = points[(nearest, vtune)]
    vtune_target, kvco = target_point(fine)

    table = place["dir"] / "vco_tuning.csv"
    with open(table, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["code", "vtune_v", "f_ghz", "amplitude_v", "power_mw"])
        for key in sorted(points):
            point = points[key]
            writer.writerow([point["code"], f"{point['vtune']:.2f}", f"{point['f_ghz']:.5f}",
                             f"{point['amplitude_v']:.4f}", f"{point['power_mw']:.4f}"])

    plot(points, place["corner"])
    if not FIGURE.is_file() or FIGURE.stat().st_size == 0:
        raise BenchError(f"{FIGURE} was not written")

    reference = points[(nearest, 0.9)]
    frequencies = [point["f_ghz"] for point in points.values()]
    print(f"tail source: {'injector' if place['injector'] else 'bench mirror'}")
    print(f"low_ghz = {min(frequencies):.4f}")
    print(f"high_ghz = {max(frequencies):.4f}")
    print(f"overlap_mhz = {overlap_mhz(points):.2f}")
    print(f"reach_steps = {reach_steps(points):.3f}")
    print(f"code_2g4 = {nearest}")
    print(f"vtune_2g4_v = {vtune_target:.4f}")
    print(f"kvco_mhz_per_v = {kvco:.2f}")
    print(f"amplitude_v = {reference['amplitude_v']:.4f}")
    print(f"power_mw = {reference['power_mw']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
