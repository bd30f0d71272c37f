# Loop runs

The loop bench (benches/loop.py) settles the closed loop twice at each corner, once near each lock point of
the injection, and then runs ten reference cycles on transistors started in lock. In CI the two settling runs
use the stand-in oscillator and dividers (blocks/behavioural/), fitted inside the bench at its corner. The
settling runs with every block as transistors are too long for CI, so they are a make target whose results
are kept here.

## How the bench runs

We characterise the transistor oscillator on a small deck first: oscillator, coil, bias, pulse generator,
injector, both samplers and the clock buffer, wired and loaded as at the top level. It gives the bank code and
vtune of 24 x f_ref, the tuning over +-0.1 V, the amplitude, the amplitude-to-phase slope from free runs at
reference currents of 16 and 24 uA into the bias, and the pull curve from eight pulse phases. One short
top-level run on transistors then gives the offset from the small deck to the top level, and serves as the
pilot of the run started in lock.

The stand-in is fitted on the same small deck at its own TMAX (3.99 ps), in two passes:

| Parameter | Fitted to | Runs |
|---|---|---|
| gloss | amplitude, then in the second pass the transistors' beta | two long free runs |
| ampslope | amplitude-to-phase slope | four long free runs at two reference currents |
| cfix, ytune | tuning at three vtunes | three short free runs a round, two or three rounds |

Every loop run starts from a preset of vbn and of the tank's swing taken from a long free run, and its first
reference edge comes 10 ns after the start. The preset is corrected once from the first short run that uses
it. Each run's pilot prints the frequency drift over the 5 ns before that edge.

## Loop bench at tt

The bench was run with `signoff sim signoff/wanstep.toml loop --corner tt` on the first loop's blocks
(schematic), on a machine shared with other runs. It took 43.3 CPU minutes and 18.4 minutes wall.

| Figure | Value | Run |
|---|---|---|
| start_error_deg | 58.6 | settle_rise (67.8 in settle_fall) |
| settled_pp_ps | 8.65 | settle_rise (0.52 in settle_fall) |
| detuning_removed_pct | -155.3 | settle_fall (-146.5 in settle_rise) |
| miscounts | 0 | lock |
| pull_ps | -1.49 | lock, towards the rising lock point of the transistor pull curve |
| power_mw | 10.58 | lock |

Both settling runs on the stand-in held the phase within 10 ps of the aimed lock points (83.4 against 82.4 ps
and 299.2 against 290.7 ps after a rising crossing), while the tracking loop walked vtune away from lock by
about 1.5 times the starting detuning. The run started in lock on transistors, 11.4 degrees from the rising
lock point, drifted 1.5 ps further away in ten cycles.

| Oscillator | Amplitude | Slope | beta | Mean pull | Smaller extreme |
|---|---|---|---|---|---|
| transistors | 1.367 V | -12.9 MHz per 100 mV | 0.107 | +11.3 mrad | 43.7 mrad |
| stand-in, first pass | 1.367 V | fitted | 0.065 | +15.4 mrad | 27.2 mrad |
| stand-in, second pass | 0.827 V | fitted | 0.114 | -0.9 mrad | 62.8 mrad |

The stand-in's tuning came within 125 kHz of the transistors' at the three vtunes. The two-parameter tank fit
cannot follow the curvature of the varactor curve over +-0.1 V, so the remaining error is a bow.

| Part | CPU minutes |
|---|---|
| small transistor deck and top-level check | 8.85 |
| stand-in fit, both passes | 9.66 |
| pilots of the settling runs | 0.47 |
| settle_rise | 9.03 |
| settle_fall | 9.19 |
| lock | 6.04 |

## Cost

A 12 ns copy of the tt settling deck (stand-in oscillator and dividers, TMAX 1.99 ps) took 6062 time points,
209 a output cycle and all at TMAX, with three Newton iterations a point. Device evaluation took 72 % of the
analysis time. The stepper, PFD, pump and filter cost about a third of it, measured by replacing them with
resistors. The buffer and the samplers showed no clear share on the loaded machine. The whole top level on
transistors ran at about 3.8 CPU seconds a nanosecond.

| Option | Analysis time of the 12 ns copy | Effect on the waveform |
|---|---|---|
| sparse (the default) | 21.7 s | |
| klu | 16.1 s | crossings within 1e-5 fs of sparse |
| klu and bypass=1 | 13.0 s | 1.36 MHz fast, 4.7 ps after 12 ns |

Every deck of the loop and acquisition benches uses KLU. Device bypass is not used.

## Settling runs on transistors

`make loop-transistors CORNER=tt` runs the same bench with WANSTEP_SETTLING=transistors. The settling runs
then use the transistor oscillator and dividers at TMAX 1.99 ps, and the run started in lock is left out. At
the top level on transistors a nanosecond costs about 3.5 to 4 CPU seconds, so each 60-cycle settling run
needs about 40 CPU minutes.

| Run | Corner | Result |
|---|---|---|
| make loop-transistors | tt | not run yet |

## Stand-in with no amplitude-to-phase slope

We ran a scratch copy of the bench at tt (schematic) with the stand-in's amplitude-to-phase slope fitted to zero
(ampslope 19.6 mS/V against its own -6.2 MHz per 100 mV), as the repaired oscillator is meant to have. That copy
predates the second pass of the fit and the re-aimed settling runs, so the stand-in kept the transistors'
amplitude (beta 0.053, mean -27.8 mrad) and the runs started 71 and 31 tracking steps low.

The run near the falling lock point settled to 10.6 ps peak-to-peak over the last 11 cycles, with vtune still
rising by about 1.6 steps a cycle. The run near the rising lock point was still moving 5 ps a cycle after 60
cycles. The pulses held the phase while the tracking loop kept walking vtune, as the +21 ps skew of the first
loop's sampler predicts.

## Stand-in at 3.99 ps against 1.99 ps

The stand-in tank runs at TMAX 3.99 ps in CI, and is fitted at that step. We ran a scratch copy of the bench at
tt (schematic) with the stand-in fitted and run at 1.99 ps, and compared its settling runs with those of the
bench run above. Both fits gave the same pull curve (beta 0.114, mean -0.9 mrad) and came within 127 kHz of the
transistor tuning.

| Run | Settled phase at 3.99 ps | Settled phase at 1.99 ps | Difference | Peak-to-peak at 3.99 / 1.99 ps |
|---|---|---|---|---|
| settle_rise | 83.42 ps | 82.92 ps | 0.49 ps | 8.65 / 8.68 ps |
| settle_fall | 299.20 ps | 299.36 ps | -0.17 ps | 0.52 / 0.44 ps |

The settled phase is the mean over the last 11 reference edges, after a rising crossing. The phase tracks of
the two steps stayed within 0.9 ps of each other over all 60 cycles. A settling run took 17.2 to 17.5 CPU
minutes at 1.99 ps against 9.0 to 9.2 at 3.99 ps.

An earlier scratch copy, with the stand-in at the transistors' amplitude and a rising run that did not settle,
gave phase tracks within 2.7 ps of each other at the two steps.
