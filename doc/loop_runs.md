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

The long free runs last 36 ns. Their frequency and amplitude are taken to their settled values from three
6 ns windows (18 to 36 ns), because a run at another reference current than its preset's still moved
300 kHz in its last 10 ns. The short runs are read from 10 to 20 ns.

The stand-in is fitted on the same small deck at its own TMAX (3.99 ps), in two passes:

| Pass | Parameter | Fitted to | Runs |
|---|---|---|---|
| first | gloss | amplitude | two long free runs |
| first | ampslope | amplitude-to-phase slope | four long free runs at two reference currents |
| first | amplitude | the transistors' beta | pull curves at the transistors' amplitude and at 0.75 of it, untuned |
| second | ampslope | amplitude-to-phase slope, with the first pass's gain | two long free runs |
| second | cfix, ytune, vmid | tuning at three vtunes | three short free runs a round, at most three rounds |

beta is taken as a power of the stand-in's amplitude between the two first-pass pull curves. vmid, the
middle of the stand-in's tanh tuning curve, is searched on a 5 mV grid with cfix and ytune fitted linearly at
each point, so the fit follows the curvature of the varactor curve. Only the second pass's pull curve is
reported.

Every loop run starts from a preset taken from a long free run: vbn, the tank's swing and, on transistors, the
coupled varactor nodes (var_p and var_n, var_q and var_m, each pair at one value). The preset of vbn is
corrected once from the first short run that uses it. The first reference edge comes 10 ns after the start,
and each run's pilot prints the frequency drift over the 5 ns before that edge.

## Varactor bias preset

The new oscillator couples its varactors to the tank through MIMs and biases them through 5 kohm. When the
tank starts, the varactors' charge steps the coupled nodes about 10 mV below their bias, and the frequency then
falls as they return over tens of ns. We ran a scratch copy of the small deck at code 10 and 0.9 V (tt,
schematic) from the preset of vbn alone, and again with the varactor nodes preset as well.

Frequencies are given against the settled 2.468932 GHz, each over twelve output periods.

| Start | 5 ns | 15 ns | 35 ns |
|---|---|---|---|
| vbn preset | +449 kHz | +218 kHz | +41 kHz |
| vbn and varactor nodes preset | -111 kHz | -12 kHz | 0 kHz |

The short tuning runs of the earlier bench were read at 6 to 16 ns, so they read the transistors about 300 kHz
fast (20 tracking steps), and the stand-in was fitted to that.

## Loop bench at tt

The bench was run with `signoff sim signoff/wanstep.toml loop --corner tt` on the redesigned oscillator, pulse
generator and injector with the sampler clock ramps trimmed to the new lock point (schematic), on a machine
shared with other runs. It took 41.7 CPU minutes and 16.5 minutes wall.

| Figure | Value | Run |
|---|---|---|
| start_error_deg | 59.4 | settle_rise (93.2 in settle_fall) |
| settled_pp_ps | 11.47 | settle_rise (3.68 in settle_fall) |
| detuning_removed_pct | -206.9 | settle_rise (-204.0 in settle_fall) |
| miscounts | 0 | lock |
| pull_ps | 12.4 | lock, towards the rising lock point of the transistor pull curve |
| power_mw | 11.76 | lock |

The loop did not lock. In settle_rise the pulses pulled the phase from 313 ps to 240 ps after a rising
crossing by cycle 20, near the aimed 244.3 ps, while vtune rose by about 1.7 tracking steps a cycle over the
whole run, from 23.5 steps below lock to 62 steps above it. The phase then slid late again, to 272 ps at
cycle 60. settle_fall started 24.8 steps above lock, and vtune still rose at the same rate for 35 cycles, until
the phase had slipped to near 70 ps. It then fell by 1.7 steps a cycle, with the phase held near 74 ps against
the aimed 36.2 ps. The run started in lock on transistors moved from 264.9 to 252.5 ps, onto the rising lock
point at 251.8 ps, but vtune rose by about 1.7 steps a cycle from cycle 3 on. So the tracking decision reads
the oscillator as slow at the rising lock point, on transistors as well as on the stand-in, and the loop can
only rest where the decision changes sign.

We probed a 44 ns scratch copy of the run started in lock (tt, schematic, four reference cycles). At every
reference edge the sclk pin crossed 0.9 V 477 ps after the ref pin and 89 to 94 ps before a rising tank
crossing, with the tank at -1.05 V, near its trough. Both sampler outputs stayed at 1.8 V in all four cycles.
The sampler's own delay from sclk to its decision was not measured.

| Oscillator | Amplitude | Slope | beta | Mean pull | Smaller extreme | Lock points |
|---|---|---|---|---|---|---|
| transistors | 1.081 V | -0.36 MHz per 100 mV | 0.0749 | -24.4 mrad | 19.2 mrad | 328.7 and 146.8 deg |
| stand-in, first pass, untuned | 1.081 V | fitted at 1.081 V | 0.0620 | -34.7 mrad | 16.6 mrad | |
| stand-in, first pass, untuned | 0.810 V | fitted at 1.081 V | 0.0792 | -47.1 mrad | 8.7 mrad | |
| stand-in, second pass | 0.865 V | fitted | 0.0786 | -38.7 mrad | 14.0 mrad | 321.4 and 141.6 deg |

The stand-in's tuning came within 29.7 kHz of the transistors' at the three vtunes after one round, with vmid
at 1.173 V. beta matches within 5 %, but the stand-in's pull curve sits about 14 mrad lower than the
transistors', and its lock points come 7 and 5 degrees earlier. Its amplitude is the only parameter that
moves the pull curve, so it cannot match the mean and beta together.

| Part | CPU minutes |
|---|---|
| small transistor deck and top-level check | 7.59 |
| stand-in fit, both passes | 7.81 |
| pilots of the settling runs | 0.53 |
| settle_rise | 10.02 |
| settle_fall | 9.69 |
| lock | 6.06 |

The two settling runs and the run started in lock cost 25.8 CPU minutes by themselves, and each is fixed by its
length (60 and 10 reference cycles) and TMAX. The bench therefore misses 30 CPU minutes a corner while the
characterisation and the fit stay on transistors and on the small deck. The wall time is the characterisation
and fit (about 6 minutes) followed by the longest settling run.

## Earlier run on the first loop's blocks

The same bench, before the varactor preset and the changes to the fit, took 43.3 CPU minutes and 18.4 minutes
wall on the first loop's blocks (start_error_deg 58.6, settled_pp_ps 8.65, detuning_removed_pct -155.3,
miscounts 0, pull_ps -1.49, power_mw 10.58). Both settling runs held the phase within 10 ps of the aimed lock
points while tracking walked vtune away by about 1.5 times the starting detuning. Its parts cost 8.85 CPU
minutes for the transistor deck, 9.66 for the fit, 0.47 for the pilots, 9.03 and 9.19 for the settling runs
and 6.04 for the run started in lock.

| Oscillator | Amplitude | Slope | beta | Mean pull | Smaller extreme |
|---|---|---|---|---|---|
| transistors | 1.367 V | -12.9 MHz per 100 mV | 0.107 | +11.3 mrad | 43.7 mrad |
| stand-in, second pass | 0.827 V | fitted | 0.114 | -0.9 mrad | 62.8 mrad |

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

A 60 ns scratch copy of a settling deck on the new blocks (tt, schematic, stand-in at its default parameters)
took 73.6 CPU seconds at TMAX 3.99 ps, 69.2 at 5.99 ps and 59.7 at 7.99 ps, on the loaded machine. The stand-in's
TMAX is therefore not what limits the step, and it stays at 3.99 ps.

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
earlier run on the first loop's blocks. Both fits gave the same pull curve (beta 0.114, mean -0.9 mrad) and
came within 127 kHz of the transistor tuning.

| Run | Settled phase at 3.99 ps | Settled phase at 1.99 ps | Difference | Peak-to-peak at 3.99 / 1.99 ps |
|---|---|---|---|---|
| settle_rise | 83.42 ps | 82.92 ps | 0.49 ps | 8.65 / 8.68 ps |
| settle_fall | 299.20 ps | 299.36 ps | -0.17 ps | 0.52 / 0.44 ps |

The settled phase is the mean over the last 11 reference edges, after a rising crossing. The phase tracks of
the two steps stayed within 0.9 ps of each other over all 60 cycles. A settling run took 17.2 to 17.5 CPU
minutes at 1.99 ps against 9.0 to 9.2 at 3.99 ps.

An earlier scratch copy, with the stand-in at the transistors' amplitude and a rising run that did not settle,
gave phase tracks within 2.7 ps of each other at the two steps.

## Clean-clone run at three corners

.ci/run on a clean clone of commit eb490a5 ran the loop bench at all three corners (schematic), beside every
other bench on 8 cores.

| Corner | Result | CPU minutes |
|---|---|---|
| tt | start 59.4 deg, settled 11.47 ps (rise) and 3.68 ps (fall), detuning removed -206.9 %, 0 miscounts, pull 12.4 ps, 11.76 mW | 54.1 |
| ss_hot | stopped in the stand-in fit: pull curves at two amplitudes gave beta 0.058 and 0.061, and the transistor pull curve gave no beta to aim at | |
| ff_cold | stopped in a settling pilot: the stand-in's tuning expression overflowed (3.2e277 to a power) | |

At tt the transistors' pull curve on the bench's deck had beta 0.075, mean -24.4 mrad and smaller extreme
19.2 mrad, and the stand-in 0.079, -38.7 and 14.0.

## Tracking sign, scratch check

Two scratch copies of the tt run started in lock (transistors, ten cycles) were run with the phase and slope
decisions and both pump inputs saved. With trk_en low, vtune stayed within 0.1 mV over the ten cycles, so no
leakage moves it. With trk_en high, the phase decision settled at 0 (oscillator late) after three cycles with
the slope decision at 1, and the stepper gave one up pulse in every later cycle, which is the right sign.
vtune rose about 0.2 mV a cycle. We read the settling runs' negative detuning figure as measured against a
lock vtune found with the pulses off, while on this deck the pulses slow the oscillator. No run has proved
that reading yet.
