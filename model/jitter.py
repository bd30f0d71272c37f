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


class NoisyLoop(Loop):
    """The loop with a charge of the pump's own noise added to the filter once a reference cycle, and a
    timing error of the samplers' clock at each decision."""

    def __init__(self, parameters, fref_hz, charges=(), delays=(), **options):
        super().__init__(parameters, fref_hz, **options)
        self.charges = iter(charges)
        self.delays = iter(delays)

    def _decide(self, phase, freq):
        return super()._decide(phase + 2 * math.pi * freq * next(self.delays, 0.0), freq)

    def _falling(self, controls):
        super()._falling(controls)
        p = self.parameters
        charge = next(self.charges, 0.0)
        if controls.trk or p.r_ohm == 0.0:
            self.vtune = self.c2_v + charge / (p.c1_f + p.c2_f)
        else:
            self.c2_v += charge / p.c2_f


def colored_sequence(density, count, rate_hz, seed=1):
    """count samples at rate_hz of a Gaussian sequence whose one-sided density is density(f), fixed seed.

    A white sequence of unit variance has a one-sided density of 2/rate, so each bin is scaled by
    sqrt(density * rate / 2).
    """
    white = np.random.default_rng(seed).standard_normal(count)
    spectrum = np.fft.rfft(white)
    frequencies = np.fft.rfftfreq(count, 1 / rate_hz)
    scale = np.zeros_like(frequencies)
    scale[1:] = np.sqrt(np.asarray(density(frequencies[1:]), dtype=float) * rate_hz / 2)
    return np.fft.irfft(spectrum * scale, count)


def output_error(parameters, fref_hz, cycles, tracking=True, reference_noise=True, seed=1, pump_charges=None,
                 sampler_delays=None):
    """Time error of the oscillator against an ideal clock at 24 x fref, read at every reference edge in lock.
    pump_charges (one charge a cycle into the filter) and sampler_delays (one delay of the samplers' clock a
    cycle) start with the first cycle read."""
    target = settle.RATIO * fref_hz
    bank = settle.lock_bank(parameters, target)
    if pump_charges is None and sampler_delays is None:
        loop = Loop(parameters, fref_hz, seed=seed, reference_noise=reference_noise)
    else:
        quiet = np.zeros(SETTLE_CYCLES)
        charges = np.concatenate([quiet, pump_charges if pump_charges is not None else []])
        delays = np.concatenate([quiet, sampler_delays if sampler_delays is not None else []])
        loop = NoisyLoop(parameters, fref_hz, charges, delays, seed=seed, reference_noise=reference_noise)
    loop.vtune = oscillator.vtune_for(parameters, bank, target)
    loop.phase_rad = loop.pull.lock_point("rising")
    controls = Controls(bank=bank, code=settle.RATIO // 2, inj_en=True, trk=True, trk_en=tracking)
    errors = np.empty(cycles)
    for index in range(SETTLE_CYCLES + cycles):
        if index >= SETTLE_CYCLES:
            errors[index - SETTLE_CYCLES] = (loop.turns - target * loop.time) / target
        loop.cycle(controls)
    return errors


def dither_rms(parameters, fref_hz, cycles=2 ** 16):
    """rms output time error of the tracking dither alone over the band, in s, from the time-domain model."""
    return band_rms(output_error(parameters, fref_hz, cycles, tracking=True, reference_noise=False), fref_hz)


def pump_rms(parameters, fref_hz, current_density, cycles=2 ** 16, seed=2):
    """rms output time error over the band of the tracking loop with the pump's noise current, in s.

    current_density(f) is the pump's one-sided noise current density in A^2/Hz. Its charge over each cycle
    drives the filter in the time-domain model, so the tracking loop works against it as it would in lock.
    """
    charges = colored_sequence(current_density, cycles, fref_hz, seed) / fref_hz
    errors = output_error(parameters, fref_hz, cycles, tracking=True, reference_noise=False, pump_charges=charges)
    return band_rms(errors, fref_hz)


def sampler_rms(parameters, fref_hz, timing_density, cycles=2 ** 16, seed=3):
    """rms output time error over the band of the tracking loop with the samplers' clock timing noise, in s.

    timing_density(f) is the one-sided density of the clock's time in s^2/Hz, sampled once a cycle. It moves
    only the decisions, so it reaches the output through the tracking loop alone.
    """
    delays = colored_sequence(timing_density, cycles, fref_hz, seed)
    errors = output_error(parameters, fref_hz, cycles, tracking=True, reference_noise=False, sampler_delays=delays)
    return band_rms(errors, fref_hz)


# BUDGET BY SOURCE
# Each source's one-sided phase noise density at the output, S_phi in rad^2/Hz, on one grid of offsets.

def output_spectra(offset_hz, fref_hz, beta, sources):
    """Output phase noise density of each source in lock.

    sources holds any of:
        tank, injector   free-running S_phi of the oscillator from a current into the tank (noise.hajimiri)
        filter           free-running S_phi from noise on vtune (noise.vtune_phase)
        pulse            one-sided density of the injection pulse centre's time, s^2/Hz (noise.ramp_timing)
    The reference's stated profile is always added. The oscillator's own noise is high-passed and the injected
    edges' noise low-passed at the injection corner.
    """
    f0 = settle.RATIO * fref_hz
    corner = noise.injection_corner(beta, fref_hz)
    high, low = noise.high_pass(offset_hz, corner), noise.low_pass(offset_hz, corner)
    spectra = {"reference": settle.RATIO ** 2 * 2 * noise.profile(offset_hz) * low}
    for name in ("tank", "injector", "filter"):
        if name in sources:
            spectra[name] = np.asarray(sources[name], dtype=float) * high
    if "pulse" in sources:
        spectra["pulse"] = (2 * math.pi * f0) ** 2 * np.asarray(sources["pulse"], dtype=float) * low
    return spectra


def budget(offset_hz, fref_hz, spectra, integrated=None):
    """rms time jitter over the band of each source and of all together, in s. integrated holds time errors of
    the time-domain model (the dither, the pump), already taken over the band, which add in power."""
    f0 = settle.RATIO * fref_hz
    parts = {name: noise.band_rms(offset_hz, density, BAND) / (2 * math.pi * f0) for name, density in spectra.items()}
    parts.update(integrated or {})
    parts["total"] = math.sqrt(sum(value ** 2 for value in parts.values()))
    return parts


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
