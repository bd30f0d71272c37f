# Injector hold runs

The injection must hold the oscillator's phase when the free-running frequency sits 1 MHz either side of
24 × fref. We show it with two transient runs of the injector bench's deck (oscillator, coil, bias, pulse
generator, injector and both samplers at bank code 16 and vtune 0.9 V). The reference is set 1 MHz below and
1 MHz above the oscillator's free-running frequency divided by 24, the pulses start at the second reference
edge, and each run lasts 30 reference cycles. The figure is the peak-to-peak of the output phase against the
reference over the last 10 cycles, and the worse run must stay within 2 ps.

The runs cost about 5 CPU minutes each, more than a CI bench can spend, so they are a make target:

```
make injector-hold CORNER=tt
```

The target runs the bench's pull sweep first, then the free run that sets the reference and the two hold runs.
These three start from the bench's committed presets (benches/injector_presets.json), so they need no 60 ns of
settling. At 3f57b58 the sweep started from the presets as well, and the hold ranges below come from that sweep.

## Results

Schematic: transistor netlists with junction areas and estimated wire loads, ngspice with the kit's models.

| Corner | Commit | Free-running (GHz) | 1 MHz slow reference (ps) | 1 MHz fast reference (ps) | Worse (ps) | Limit (ps) | CPU minutes |
|---|---|---|---|---|---|---|---|
| tt | 3f57b58 | 2.40698 | 53.07 | 10.72 | 53.07 | 2 | 15.49 with the sweep |

The slow reference is the run named hold_fast, in which the oscillator runs fast against it. Neither run holds,
which agrees with the sweep of the same run: the pull curve holds 0.902 MHz one way and 0.919 MHz the other,
both short of 1 MHz (injection_lock_range). Once the detuning is past the hold range the phase walks, so the
peak-to-peak depends on where the walk stands in the last 10 cycles and is no measure of the margin.

The runs were not made at ss_hot or ff_cold. The last figures there came from the CI runs that still held the
hold runs, with a 60 ns settling start in place of the presets: 31.1 ps at ss_hot (commit 415aaa4) and
71.8 ps at ff_cold (commit 88d50b1), and 19.5 ps at tt (commit 88d50b1).
