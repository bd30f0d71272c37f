# Random jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter of Wanstep is an estimate. The model bench builds it at every corner from an impulse sensitivity function (ISF) taken with charge kicks, from `.noise` at the cycle's bias points, and from the time-domain model. No figure here comes from a noise simulation, and every one is tagged model.

## Method

We take the ISF on the free-running oscillator at code 16 and vtune 0.9 V, started from the characterisation's presets for that point. Free running is the state that Hajimiri's relation describes, and it avoids reading each shift before the next pulse pulls it back. One transient (`benches/noise_isf.spice`) gives 24 kicks into the tank, 12 phases over the cycle at 10 fC and the same 12 phases again at 20 fC, spaced 3 1/12 cycles apart. A second run of the same deck with no charge is the reference, and each kick's shift is the change of the crossing offset between the two runs across that kick. The ISF is Gamma = q_max dphi/dq, with q_max the tank's differential capacitance times its peak swing, so a cosine ISF has a Gamma_rms of 1/sqrt(2). The bench fails if twice the charge does not give twice the shift within 10 % or if the kicks leave a gap in the cycle.

The noise sources come from three `.noise` decks. The default sparse solver is used because KLU breaks `.noise`.

- Tank (`benches/noise_tank.spice`). Both tank nodes are held at the oscillation's common mode, which is the state of every zero crossing, where the ISF peaks. The floating noise current into the tank is half the difference of the two holding currents. Its level near the carrier weights the ISF rms, and its flicker part at the offset weights the ISF dc value.
- Tail. The sum of the holding currents in the same deck carries the noise of the injector's tail source and of vbn. At the balanced point it is common mode, so it is taken as fully steered into one side at every phase, an upper bound.
- Loop filter and pump (`benches/noise_filter.spice`). vtune is held at 0.9 V by a noiseless inductor with trk high. The filter's own noise goes through the oscillator gain open loop. The pump's and the bias's noise is a current into C1 + C2, so it drives the time-domain model's tracking loop as a seeded charge sequence, and only the rise over the dither alone is counted.
- Pulse path (`benches/noise_pulse.spice`). The start, end and sclk ramps of the pulse generator are held at the buffer threshold with ref high. Their current noise, their capacitance and the reset's kT/C give each edge's timing noise. The part that comes from the bias block through ib is common to every ramp and adds in amplitude, and each ramp's own part adds in power.
- Samplers. The injection carries the oscillator with the pulse centre, so the samplers' decisions move with sclk's timing against that centre, in which part of the common ib cancels. That timing drives the time-domain model's samplers as a seeded delay sequence, and only the rise over the dither alone is counted.

The injection pulls the phase once a reference cycle by the share beta, which is a first-order corner at beta fref / 2 pi. The oscillator's own noise (tank, tail, filter) is high-passed at that corner, and the reference's stated profile times 24 and the pulse timing are low-passed by it. The tracking dither is the time-domain model's limit cycle with no noise source, so it is deterministic and is listed apart from the random parts. The buffer's own noise is not estimated, and the pulse centre's and sclk's parts are added in power although both follow the same ramps.

## Results

The figures below come from the model bench at commit 7f039d2 (`signoff sim signoff/wanstep.toml model --corner CORNER`) on the schematic's characterisation. Jitter is rms from 10 kHz to 50 MHz in ps.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ISF rms (Gamma_rms) | 0.732 | 0.720 | 0.727 |
| ISF dc (Gamma_dc) | -0.002 | -0.003 | -0.001 |
| kick linearity (2q shift / 2 x q shift) | 1.000 | 0.999 | 1.002 |
| tank noise current near the carrier (pA/sqrt(Hz)) | 14.8 | 16.6 | 13.6 |
| injection corner (MHz) | 1.43 | 1.20 | 1.36 |
| pulse centre timing (fs rms) | 622 | 604 | 674 |
| sclk against the pulse centre (fs rms) | 964 | 1032 | 925 |
| reference | 0.113 | 0.104 | 0.110 |
| tank | 0.075 | 0.119 | 0.065 |
| injector tail (bound) | 0.064 | 0.084 | 0.061 |
| loop filter | 0.019 | 0.026 | 0.010 |
| pump through tracking | 0.000 | 0.000 | 0.028 |
| pulse path | 0.248 | 0.203 | 0.297 |
| sclk through tracking | 0.338 | 0.364 | 0.335 |
| tracking dither | 0.076 | 0.092 | 0.060 |
| total (limit 1.5, stretch 1.1) | 0.452 | 0.464 | 0.474 |
| L at 1 MHz, spectral parts (dBc/Hz) | -116.5 | -116.6 | -115.7 |
| CPU minutes of the jitter step | 1.80 | 1.65 | 1.87 |

The pulse generator sets most of the jitter at every corner. The bias block's noise on ib moves every ramp, and it cancels only partly between sclk and the pulse centre because the sclk ramp is slower (52 fF against 28 and 37 fF at the start and end ramps at tt, all at 124 uA). The samplers then see about 1 ps rms, which the tracking loop passes to the output at low offsets. A quieter ib or matched ramp durations would reduce both parts. doc/phase_noise.png shows the spectral parts at tt (make phase-noise-plot).

The reference part agrees with the time-domain model. On the tt fit with tracking off, the model's edge-by-edge run gave 0.117 ps and the analytic low-pass 0.113 ps.
