import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
from scipy.signal import welch

from model import noise, oscillator, settle
from model.loop import Controls, Loop

BAND = (10e3, 50e6)
SEGMENT = 2 ** 14               # 6.1 kHz resolution at 100 MHz, under the band's lower edge
SETTLE_CYCLES = 2000


def band_rms(samples, fs, band=BAND):
    """rms over the band of a sequence sampled at fs, from its Welch spectrum."""
    frequencies, density = welch(np.asarray(samples) - np.mean(samples), fs=fs, nperseg=SEGMENT,
                                 window="hann", detrend="linear")
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    return math.sqrt(np.trapezoid(density[inside], frequencies[inside]))


def output_error(parameters, fref_hz, cycles, tracking=True, reference_noise=True, seed=1):
    """Time error of the oscillator against an ideal clock at 24 x fref, read at every reference edge in lock."""
    target = settle.RATIO * fref_hz
    bank = settle.lock_bank(parameters, target)
    loop = Loop(parameters, fref_hz, seed=seed, reference_noise=reference_noise)
    loop.vtune = oscillator.vtune_for(parameters, bank, target)
    loop.phase_rad = loop.pull.lock_point("rising")
    controls = Controls(bank=bank, code=settle.RATIO // 2, inj_en=True, trk=True, trk_en=tracking)
    errors = np.empty(cycles)
    for index in range(SETTLE_CYCLES + cycles):
        if index >= SETTLE_CYCLES:
            errors[index - SETTLE_CYCLES] = (loop.turns - target * loop.time) / target
        loop.cycle(controls)
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output jitter of the model in lock, from the reference's "
                                                 "stated phase noise and the tracking dither.")
    parser.add_argument("file", type=Path, help="parameter file, or measurement file to fit")
    parser.add_argument("--fref", type=float, default=100e6)
    parser.add_argument("--cycles", type=int, default=2 ** 16)
    parser.add_argument("--assume", nargs="*", default=[], metavar="SECTION.KEY=VALUE")
    arguments = parser.parse_args(argv)
    parameters, filled = settle.parameters_from(arguments.file, arguments.assume)
    for key in filled:
        print(f"assumed, not measured: {key}")

    print(f"reference alone, stated profile: {noise.jitter_rms(arguments.fref) * 1e12:.3f} ps rms")
    # With the stepper off nothing holds vtune against the pump's idle current, so that case leaves it out.
    quiet_pump = dataclasses.replace(parameters, idle_c=0.0)
    cases = (("reference through the injection, tracking off, no idle current", quiet_pump, False, True),
             ("tracking dither alone, no reference noise", parameters, True, False),
             ("reference and tracking", parameters, True, True))
    for name, case, tracking, reference_noise in cases:
        errors = output_error(case, arguments.fref, arguments.cycles, tracking, reference_noise)
        print(f"{name}: {band_rms(errors, arguments.fref) * 1e12:.3f} ps rms over 10 kHz to 50 MHz "
              f"({arguments.cycles} cycles, estimate from the model)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
