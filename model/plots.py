import argparse
import dataclasses
import io
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.cm import ScalarMappable
from matplotlib.colors import Normalize
from matplotlib.figure import Figure
from PIL import Image

from model import oscillator, params
from model.loop import COMPLIANCE_V, Controls, Loop

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "tests" / "cases" / "model_tt.json"
MEASUREMENTS = ROOT / "tests" / "cases" / "measurements_tt.json"

RATIO = 24
CODE = RATIO // 2
FREF_HZ = 100e6
BAND_HZ = (2.352e9, 2.448e9)
SIZE_IN = (6.0, 4.0)
DPI = 100

# STATE LENGTHS, IN REFERENCE CYCLES
RESET_CYCLES = 8                 # reset, the enable write and the code held with the divider stopped
SEARCH_TRIALS = 5
SEARCH_WINDOW = 128
SEARCH_SETTLE = 6                # settling, window start and decision around each window
SHORT_RUN = 256
TIMEOUT = 800
HANDOVER_CYCLES = 64
LOCK_DELAY = 2 * 64 + 2          # two exact lock windows and the flag's own registers
TRACK_CYCLES = 400

STATES = ("RESET", "SEARCH", "ACQUIRE", "HANDOVER", "TRACK")
SHADES = ("#eeeeee", "#dde8f4", "#f6e6d0", "#e4f1dc", "#ffffff")
COLOURS = 128


def save(figure, path):
    """PNG on a palette, which keeps a plot of many antialiased lines to a few tens of kB."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(COLOURS).save(path, optimize=True)


# TUNING CURVES
def tuning_curves(parameters, measurements, path):
    low, high = COMPLIANCE_V, parameters.vdd_v - COMPLIANCE_V
    vtunes = np.linspace(low, high, 101)
    colours = matplotlib.colormaps["viridis"]

    figure = Figure(figsize=SIZE_IN, dpi=DPI)
    axes = figure.subplots()
    for bank in range(32):
        freq = oscillator.frequency(parameters, bank, vtunes)
        axes.plot(vtunes, freq / 1e9, color=colours(bank / 31), linewidth=0.9)

    # the grid the fit rests on
    vco = measurements["vco"]
    for bank, row in zip(vco["codes"], vco["freq_hz"]):
        measured = [(vtune, value) for vtune, value in zip(vco["vtune_v"], row) if value is not None]
        axes.plot([item[0] for item in measured], [item[1] / 1e9 for item in measured], "o", markersize=3.5,
                  markerfacecolor="none", markeredgecolor="black", markeredgewidth=0.8, clip_on=False)

    for edge in BAND_HZ:
        axes.axhline(edge / 1e9, color="tab:red", linestyle="--", linewidth=0.8)
    axes.set_xlim(low, high)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("free-running frequency (GHz)")
    axes.set_title("Every bank code at tt, model fitted to the schematic oscillator\n"
                   "circles: schematic points of the fit, dashed: 2.352 and 2.448 GHz", fontsize=9)
    scale = ScalarMappable(cmap=colours, norm=Normalize(0, 31))
    figure.colorbar(scale, ax=axes, label="bank code", ticks=[0, 8, 16, 24, 31])
    figure.tight_layout()
    save(figure, path)


# LOCK TRANSIENT
@dataclasses.dataclass
class Trace:
    states: list
    vtune: list
    error_hz: list
    lock_cycle: int


def run_sequence(parameters, fref_hz=FREF_HZ, seed=1):
    """The model stepped through the start-up states with the RTL's cycle counts.

    The states are stepped here rather than by the RTL, so the RTL's one-cycle output registers and the
    ACQUIRE time-out's code move are left out. A run whose ACQUIRE reaches the time-out raises RuntimeError.
    """
    loop = Loop(parameters, fref_hz, seed=seed)
    target = RATIO * fref_hz
    trace = Trace([], [], [], 0)

    def step(state, controls):
        seen = loop.cycle(controls)
        trace.states.append(state)
        trace.vtune.append(seen.vtune)
        trace.error_hz.append(seen.freq_hz - target)
        return seen

    # RESET
    bank = 16
    for _ in range(RESET_CYCLES):
        step("RESET", Controls(bank=bank, code=CODE, preset=True))

    # SEARCH
    for trial in range(SEARCH_TRIALS - 1, -1, -1):
        bank |= 1 << trial
        count = 0
        for index in range(SEARCH_WINDOW + SEARCH_SETTLE):
            seen = step("SEARCH", Controls(bank=bank, code=CODE, preset=True, div_run=True))
            if SEARCH_SETTLE // 2 <= index < SEARCH_SETTLE // 2 + SEARCH_WINDOW:
                count += len(seen.div_edges)
        if count < SEARCH_WINDOW:
            bank &= ~(1 << trial)

    # ACQUIRE
    short_run = 0
    acquired = 0
    while short_run < SHORT_RUN:
        if acquired == TIMEOUT:
            raise RuntimeError(f"ACQUIRE reached its {TIMEOUT}-cycle time-out on bank {bank}")
        seen = step("ACQUIRE", Controls(bank=bank, code=CODE, div_run=True, pfd_en=True))
        short_run = 0 if seen.wide else short_run + 1
        acquired += 1

    # HANDOVER AND TRACK
    for _ in range(HANDOVER_CYCLES):
        step("HANDOVER", Controls(bank=bank, code=CODE, div_run=True, inj_en=True, trk=True))
    trace.lock_cycle = len(trace.states) + LOCK_DELAY
    for _ in range(TRACK_CYCLES):
        step("TRACK", Controls(bank=bank, code=CODE, div_run=True, inj_en=True, trk=True, trk_en=True))
    return trace


def state_spans(states):
    spans = []
    for index, state in enumerate(states):
        if spans and spans[-1][0] == state:
            spans[-1][2] = index + 1
        else:
            spans.append([state, index, index + 1])
    return spans


def lock_transient(parameters, path, fref_hz=FREF_HZ):
    trace = run_sequence(parameters, fref_hz)
    period_us = 1e6 / fref_hz
    time_us = (np.arange(len(trace.states)) + 1) * period_us

    figure = Figure(figsize=SIZE_IN, dpi=DPI)
    upper, lower = figure.subplots(2, 1, sharex=True)
    for state, first, last in state_spans(trace.states):
        shade = SHADES[STATES.index(state)]
        for axes in (upper, lower):
            axes.axvspan(first * period_us, last * period_us, color=shade, linewidth=0)
        if last - first < 0.02 * len(trace.states):
            continue
        upper.text((first + last) / 2 * period_us, 1.02, state, transform=upper.get_xaxis_transform(),
                   ha="center", va="bottom", fontsize=6.5)

    upper.plot(time_us, trace.vtune, color="tab:blue", linewidth=0.9)
    upper.set_ylabel("vtune (V)")
    lower.plot(time_us, np.array(trace.error_hz) / 1e6, color="tab:orange", linewidth=0.9)
    lower.set_yscale("symlog", linthresh=0.1)
    lower.set_ylabel("free-running f\n- 24 fref (MHz)")
    lower.set_xlabel("time from reset (us)")
    for axes in (upper, lower):
        axes.axvline(trace.lock_cycle * period_us, color="black", linestyle=":", linewidth=0.8)
    lower.text(trace.lock_cycle * period_us, 0.05, " lock", transform=lower.get_xaxis_transform(), fontsize=7)
    lower.set_xlim(0, time_us[-1])

    figure.suptitle(f"Start-up at {fref_hz / 1e6:.0f} MHz, tt (model, states stepped in Python, not the RTL)",
                    fontsize=9)
    figure.tight_layout()
    save(figure, path)
    return trace


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's tuning curves and lock transient.")
    parser.add_argument("folder", type=Path, nargs="?", default=ROOT / "doc")
    parser.add_argument("--parameters", type=Path, default=PARAMETERS,
                        help="the model's fit at tt, by default the one kept in tests/cases")
    parser.add_argument("--measurements", type=Path, default=MEASUREMENTS,
                        help="the characterisation that the fit was made from")
    arguments = parser.parse_args(argv)

    parameters = params.load(arguments.parameters)
    measurements = json.loads(arguments.measurements.read_text())
    tuning_curves(parameters, measurements, arguments.folder / "tuning_curves.png")
    trace = lock_transient(parameters, arguments.folder / "lock_transient.png")

    period_us = 1e6 / FREF_HZ
    for state, first, last in state_spans(trace.states):
        print(f"{state:9s} {first * period_us:7.2f} to {last * period_us:7.2f} us")
    print(f"lock flag at {trace.lock_cycle * period_us:.2f} us (model, tt, {FREF_HZ / 1e6:.0f} MHz)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
