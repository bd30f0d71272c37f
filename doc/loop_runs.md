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
300 kHz in its last 10 ns. The short runs start from the preset and are read from 6 to 14 ns.

Each pull curve has two reference runs beside its eight pulse runs: a free run with no ref edge, and an idle
run with the ref edge and the injector off. The pulls are taken against the idle run, once both samplers are
back in precharge, so the curve holds the pulses' own pull and not the samplers' load on the tank. The idle
run against the free run gives the samplers' shift, the frequency that the oscillator loses once the ref runs.
Every lock vtune of the loop runs includes that shift, because the pilots that place lock never clock the
samplers. The curve's swing is the amplitude of its part that repeats every half period, which is defined
whether or not the curve has lock points.

The stand-in is fitted on the same small deck at its own TMAX (3.99 ps), in two passes:

| Pass | Parameter | Fitted to | Runs |
|---|---|---|---|
| first | gloss | amplitude | two long free runs |
| first | ampslope | amplitude-to-phase slope | four long free runs at two reference currents |
| first | | pull curve at the transistors' amplitude, untuned | ten runs |
| second | amplitude (aref and gloss) | the transistors' beta (their swing where a curve lacks lock points), as amplitude to the -1.5 | |
| second | ymean | the transistors' mean, from the tuning current that ymean adds while the switch is open | |
| second | ampslope | amplitude-to-phase slope, with the first pass's gain | two long free runs |
| second | cfix, ytune, vmid | tuning at three vtunes | three short free runs a round, at most three rounds |
| second | | the reported pull curve | ten runs |
| correction | amplitude and ymean | beta within 10 % and mean within 3 mrad, by secants through both curves | ten runs, only where needed |

ymean adds a tuning current while the pairs carry almost no current, that is while the injector's switch is
open, so it moves every pulse's pull alike and leaves the free-running oscillator alone. vmid, the middle of
the stand-in's tanh tuning curve, is searched on a 5 mV grid with cfix and ytune fitted linearly at each point,
so the fit follows the curvature of the varactor curve. The bench stops with a message where the transistors'
or the fitted stand-in's pull curve lacks a rising or a falling lock point, because the pulses then cannot hold
the oscillator at zero detuning.

Every loop run starts from a preset taken from a long free run: vbn, the tank's swing and, on transistors, the
coupled varactor nodes (var_p and var_n, var_q and var_m, each pair at one value). The preset of vbn is
corrected once from the first short run that uses it. The first reference edge comes 10 ns after the start,
and each run's pilot prints the frequency drift over the 5 ns before that edge.

## Compare bench and settling runs from the predicted rest

benches/compare_bench.py serves the compare bench in CI (`python3 benches/compare_bench.py compare`) and two
make targets: `make loop-rest` (`... loop`), which settles the closed loop twice from the rest that the fitted
model predicts and then makes the run step on transistors, and `make loop-presets`, which writes the presets
that both start from. Each characterises the blocks and fits the model for itself. The settling runs from the
predicted rest are the plan's own scheme, but they missed lock_tt at tt (below), so the loop bench in CI keeps
its settling runs from 100 kHz of detuning, described above. In the tables below, "loop" names a run of
`benches/compare_bench.py loop`, made while it was still the loop bench's script (benches/loop.py on its own
branch).

### How these runs are made

- The characterisation of benches/characterise.py gives the measurement file, and model/fit.py fits the model
  to it.
- Two pilots on the loop's own top-level deck (every block as transistors) run from the recorded presets with
  the reference held low for 8 ns. The first gives one ref edge with the pulses off, which shows the samplers'
  phase step and the delay to sclk, and its free run gives the top level's frequency against the model's at the
  same code and vtune. The second gives two ref edges with the pulses on, aimed 25 degrees either side of the
  characterised rising lock point, which show the top level's pull there and the delay from sclk to the middle
  of the injector's cut.
- The characterised pull curve is scaled and shifted in phase until it passes through the two top-level pulls,
  and the samplers' step is added to every point. The phase sampler's skew is taken against that curve's rising
  lock point from the aperture delay and the top level's sclk, and the tuning is moved by the top level's
  offset. The model is fitted again to that file, and model/rest.py gives the rest point of the tracking loop
  at each lock point (code, vtune, detuning and phase).
- The stand-in is fitted in closed form, with no stand-in run, from the transistors' figures of this bench and
  the recorded response of the stand-in to its own parameters at the corner (see below). One short stand-in
  pilot with the reference held low then gives its frequency at the rest vtune.
- The two settling runs start from the rest of each lock point, moved four tracking steps (down at the rising
  lock point, up at the falling one) and 60 degrees. The pulses run from the first edge with trk_en low for 40
  reference cycles, and the stepper then tracks for 20, 60 cycles in all. They run side by side.
- The transistor run starts at the model's rest at the rising lock point with tracking on, and from its third
  reference edge (edge 2) the reference comes 30 degrees of the output cycle early.

Every run is a plain deck in benches/ (loop_lock.spice on transistors, loop_settle.spice with the stand-in),
copied into its own folder beside corner.spice, which includes the corner's header and cells, and run.param,
which holds its values as .param lines.

### Figures

| Figure | Run | Meaning |
|---|---|---|
| start_error_deg | settle_rise, settle_fall | phase error at the first edge against the settled phase, the smaller of the two |
| settled_pp_ps | settle_rise, settle_fall | peak-to-peak of the unwrapped phase over the last 10 cycles, the larger |
| rest_error_steps | settle_rise, settle_fall | final mean detuning (last 10 cycles) against the model's rest for that lock point, in tracking steps, the larger |
| settled_runs | settle_rise, settle_fall | runs in which vtune turned at least twice in the 20 tracking cycles |
| step_over_beta_khz | settle_rise, settle_fall | larger median step of vtune over the transistors' beta |
| miscounts | step | reference cycles whose output count is not 24 |
| pull_ps | step | distance from lock at the step's edge less that at the last edge, lock being the phase before the step moved by the step |
| power_mw | step | supply power over the 12 cycles |
| step_start_error_deg, step_pp_ps | step | start error against the predicted rest phase, peak-to-peak over the last 10 cycles |
| compare.phase_step_error_pct | step and the model | largest phase difference over the 10 cycles after the step, in percent of the step |
| compare.vtune_error_pct | step and the model | largest difference of vtune's cycle means, in percent of the larger span |
| compare.decay_error_pct | step and the model | difference of the per-cycle decay rates of the phase error, in percent of the larger |

The detuning of a settling run is read from its vtune through the stand-in pilot's frequency and the model's
tuning slope at the rest vtune, so the stand-in's own tuning offset drops out.

### Presets and the stand-in's response

`make loop-presets CORNER=c` writes benches/loop_presets/c.json, which is committed, from runs on the oscillator
deck of benches/oscillator.py. It must be rerun at every corner after a change to the oscillator, the injector,
the pulse path, the samplers or the bias.

| Record | Runs |
|---|---|
| transistor presets (vbn, tank common mode and kick, varactor pairs) and amplitude | one long free run at code 16, 0.9 V |
| transistor amplitude-to-phase slope | two long free runs at 16 and 24 uA into the bias |
| stand-in amplitude against gloss | two long free runs |
| stand-in slope against ampslope | four long free runs |
| stand-in presets | one long free run |
| stand-in load and coil for the tuning fit | three short free runs at 0.8, 0.9 and 1.0 V |
| stand-in pull curve at ymean 0 and 6 mS | twenty pull runs |

In the bench the stand-in's amplitude takes the transistors' beta with beta going as amplitude to the -1.5,
gloss follows from 1/amplitude being linear in gloss, ymean puts the stand-in's lock points on the transistors' (both move
linearly with ymean in the two recorded curves), ampslope gives the recorded transistor slope, and cfix, ytune and vmid are fitted linearly to the
model's tuning at code 16 with the recorded load. The bank step is set so that one code moves the stand-in as
it moves the model.

### Runs at tt

Every run below was `signoff sim signoff/wanstep.toml loop --corner tt` or `... compare --corner tt` on the
schematic, beside other runs at a load of 5 to 6 on 8 cores. The settling figures come from the stand-in
oscillator and dividers, the count, pull, power and comparison from the run step on transistors alone, and the
comparison's other side from the model.

| Figure | loop f4115e9 | loop 5db9efe | loop b3c58d3 | compare 6c70158 | compare f1d894b |
|---|---|---|---|---|---|
| pilot skew (ps) | -9.66 | -4.35 | -4.35 | -9.66 | -4.35 |
| pilot pull scale, shift (deg) | | 0.9405, +5.66 | 0.9405, +5.66 | | 0.9405, +5.66 |
| model rest, rising (kHz, steps of 2.89 kHz) | +206.9, 71.6 | +88.1, 30.5 | +88.1, 30.5 | +206.9, 71.6 | +88.1, 30.5 |
| start_error_deg | 49.12 | 56.2 (settle_fall) | 53.73 | | |
| settled_pp_ps | 2.325 | 2.251 (settle_fall) | 2.21 | | |
| rest_error_steps | 26.68 | 26.65 | 26.65 | | |
| settled_runs | 0 | 0 | 0 | | |
| step_over_beta_khz | 59.73 | stopped the bench | not measured | | |
| miscounts | 0 | | 0 | | |
| pull_ps | 27.71 | | 23.92 | | |
| power_mw | 12.822 | | 12.822 | | |
| phase_step_error_pct | | | | 19.04 | 11.39 |
| vtune_error_pct | | | | 28.16 | 27.90 |
| decay_error_pct | | | | 40.09 | 26.25 |
| cpu_minutes | 48.01 | 32.18 (stopped) | 37.83 | 14.25 | 14.50 |

- f4115e9 fitted the stand-in's ymean to the transistors' mean pull. Its lock points then fell about 8 degrees
  after the transistors', and both runs walked up.
- 5db9efe placed the stand-in's lock points on the transistors' on the oscillator deck and moved the model's
  pull curve to the top level with the two aimed pilot pulses. The bench stopped at the tracking step, which
  no run had taken downwards, before the run step.
- b3c58d3 also moved the stand-in's top-level lock point onto the transistors' with its own pilots (it was
  8.05 degrees early). The two settling runs ended with the same vtune as in 5db9efe.

In every settling run the stepper stepped up in every one of its 20 tracking cycles, at both lock points, so
neither run reached its limit cycle and the final detuning shows only how far the runs walked. The run step on
transistors, started at the same predicted rest, held its phase within 0.3 ps over the two cycles before the
step. The stand-in's tank sits at a common mode of 1.22 V against the transistors' 0.89 V, and the samplers
and the buffer see it. That is the difference we suspect, but no run has shown it yet.

The comparison misses on vtune and on the decay rate. After the step the transistors' vtune moved about
90 uV more than the model's in the first cycle, which is the filter's turn (the step lands on C2 and reaches C1
through the bypass), and the model holds the bypass as a short. The transistors' phase moved 3.04 ps in the
first cycle after the step against the model's 2.52 ps.

| Part (CPU minutes, b3c58d3) | |
|---|---|
| characterisation | 4.37 |
| pilots on transistors | 0.80 and 1.47 |
| pilots on the stand-in | 0.27 and 0.46 |
| settle_rise, settle_fall | 11.04, 11.31 |
| step | 8.05 |
| whole bench | 37.83 |

### Runs at ss_hot

`signoff sim signoff/wanstep.toml loop --corner ss_hot` ran at c4c4da5 (schematic, the same bench as b3c58d3).

| Figure | Value | Run |
|---|---|---|
| settled_pp_ps | 4.642 | settle_rise (3.685 in settle_fall) |
| start_error_deg | 13.68 | settle_fall (106.1 in settle_rise) |
| rest_error_steps | 26.34 | settle_fall (18.38 in settle_rise), steps of 2.66 kHz |
| settled_runs | 0 | |
| step_over_beta_khz | not measured | no run stepped down |
| miscounts | 0 | step |
| pull_ps | 12.82 | step |
| power_mw | 11.27 | step |
| step_start_error_deg, step_pp_ps | 1.3, 52.07 | step |
| cpu_minutes | 36.71 | characterisation 4.32, pilots 0.67, 1.19, 0.26 and 0.46, settling 11.55 and 11.25, step 6.95 |

The pilot at code 9 read the top level 1.648 MHz below the oscillator deck with 0.253 MHz of drift over its free
window, because the recorded presets are those of code 16. Its two pulses landed at 3.3 and 305.1 degrees and
pulled -15.9 and +62.6 mrad, where the characterised curve gives -31.6 and +33.2, so the fit took a scale of
1.958 (the bound is 2) and a shift of 20.8 degrees, and the model's rest came out at -340.8 kHz at the rising
lock point. The stand-in's own pilots then put its lock point 30.35 degrees early, and the start phases missed
their aim by about 46 degrees. As at tt, both settling runs stepped up in every tracking cycle. In the run
step the phase drifted 1 to 3 ps a cycle before the step, so that run did not start at its rest either.

`signoff sim signoff/wanstep.toml compare --corner ss_hot` at c4c4da5 gave phase_step_error_pct 79.81,
vtune_error_pct 76.34 and decay_error_pct 66.97 (decay rate 0.368 a cycle on transistors against 0.122 in the
model) in 13.29 CPU minutes (characterisation 4.38, pilots 0.72 and 1.24, step 6.93). Its pilot gave the same
scale and shift as the loop bench's, so the model's pull curve at ss_hot rests on a fit at its bound.

## Cost of the compare and model benches

We ran `signoff sim signoff/wanstep.toml model --corner tt` and `... compare --corner tt` (schematic) at e4270ad
and again at 0155d11, beside other runs at a load of 3 to 6 on 8 cores. At 0155d11 the characterisation runs
three decks at once with the pulse train first, the sampler's searches and the width deck start from what the
full searches kept with the presets, and the compare bench no longer makes the long run, whose presets it
missed because the netlist's first line names the bench. Every figure either bench printed is the same in both
runs, to the last digit printed.

| Figure (tt) | e4270ad | 0155d11 |
|---|---|---|
| model: lock_time_us, handover_error_mhz, logic_failures | 16.428, 0.0146, 0 | 16.428, 0.0146, 0 |
| model: char_aperture_ps, char_width_threshold_ps, beta | 94.25, 80.0, 0.0895 | 94.25, 80.0, 0.0895 |
| compare: phase_step_error_pct, vtune_error_pct, decay_error_pct | 14.21, 27.95, 31.62 | 14.21, 27.95, 31.62 |
| model CPU minutes (characterisation) | 3.74 (3.52) | 3.51 (3.27) |
| model wall minutes | 3.7 | 1.6 |
| compare CPU minutes | 17.18 | 16.65 |
| compare characterisation, pilot, pilot_pull, step | 4.35, 1.27, 2.05, 9.47 | 3.78, 1.26, 2.32, 9.26 |

The model bench's decks at 0155d11 took 82 CPU seconds for the pulse train, 8 to 9 for each of the nine free
runs, 13 for the width deck, 12 for the divider, 10 for the pump and 6 for the sampler (24 before). The pilots
and the run step vary by about 10 % with the load. With its transistor runs at 3.99 ps the compare bench took
10.65 CPU minutes, but its figures moved (phase_step_error_pct 22.32, decay_error_pct 45.14), so they stay at
1.99 ps.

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

## Tracking step from the lowest beta

The tracking step is now sized from the lowest beta that any loop run has measured, 0.069 at ss_hot on the
loop bench's own deck. Its budget is 65 kHz of step over beta, so the step must stay under 4.5 kHz at ss_hot.
The tracking source and sink were cut from about 4.2 uA to 2.5 and 2.7 uA, and the sink was made longer
(0.8 um in place of 0.5 um) so that its step charge follows the up step's over corners. t_step is unchanged.

The figures come from `signoff sim signoff/wanstep.toml chargepump --corner C` and `... stepper --corner C` at
commit e35ba9b (schematic).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| tracking step up (qstep_up_fc) | 1.85 fC | 1.90 fC | 1.71 fC |
| tracking step down (qstep_dn_fc) | 1.89 fC | 1.86 fC | 1.98 fC |
| up against down (qstep_ratio) | 0.977 | 1.021 | 0.862 |
| idle charge against the smaller step (idle_share) | 0.123 | 0.150 | 0.171 |
| PFD-path mismatch (mismatch_pct) | 1.73 % | 4.49 % | 1.98 % |
| tracking current up and down (itrk_up_ua, itrk_dn_ua) | 2.56 and 2.78 uA | 2.47 and 2.66 uA | 2.49 and 2.97 uA |
| t_step up and down | 619 and 622 ps | 690 and 692 ps | 508 and 510 ps |

The pump bench's check that each tracking input drives the pump now asks for three quarters of the 2.5 uA
tracking current (1.875 uA) in place of 3.75 uA, the same share as for the 20 uA inputs. The loop bench now
prints the step it measures on vtune in both settling runs and its ratio to the transistors' beta
(step_over_beta_khz, row loop_step_beta). At ss_hot it read 3.66 kHz up and 3.36 kHz down, 52.9 kHz over beta
(see Loop bench at ss_hot on the 2.5 uA step). At tt we ran scratch copies of both settling decks of the
clean-clone run of commit 415aaa4 (stand-in fitted at tt, schematic), cut to 25 cycles, with the pump of commit
e35ba9b in place of the old one. They read 3.71 kHz up and 3.17 kHz down at 127.3 MHz/V, 48.5 kHz over beta
0.0765, against 5.69 and 5.15 kHz (74.4 kHz over beta) in the full runs with the old pump. Up and down differ
by 17 % on vtune while the pump bench gives 2 %, because the idle current of about 15 nA adds about 0.3 kHz to
every up step and takes it from every down step. Each copy took 9 to 12 CPU minutes (read from the process table,
not logged). ff_cold has not been read on the loop bench.

The step follows beta. With the head switch aimed at beta 0.11 or more at every corner, the tracking current
can rise in proportion to the lowest beta measured, to about 4 uA at 0.11, which keeps 15 % below the budget.
A larger step settles faster (see below), so the current should be raised once the new beta is measured at
every corner, not before.

## Settling time of the tracking loop

We fitted a cycle model to the two tt settling runs of the clean-clone run of commit 415aaa4 and used it to see
how long the loop needs to settle. The phase p (ps, at each ref edge) follows

    p[n+1] = p[n] + a * pull(p[n] - P0) + c * kvco * (v[n] - v_lock)

with pull the stand-in's pull curve of that run (eight points, interpolated), kvco 127.3 MHz/V, v_lock the
bench's lock vtune, v[n] the measured cycle means of vtune and c = 1/(f_ref f0). The scale a and the zero
P0 were fitted by least squares. The model then closes the loop with a step up or down each cycle, by the sign
of p against the sampler's threshold, and with the jump of the filter's bypass at each turn.

| Run | a | P0 against the aimed lock point | Phase error, rms | Phase at the turn, against P0 |
|---|---|---|---|---|
| settle_rise | 1.12 | +0.9 ps | 0.43 ps | +5.3 ps |
| settle_fall | 1.18 | +1.2 ps | 0.95 ps | +4.1 ps |

The model gives three results.

- From 60 degrees with the detuning against the pull-in, the first 20 to 30 cycles step away from lock, and
  the loop needs 140 to 170 cycles to reach its limit cycle, whose half period is 8 to 10 cycles. That holds
  for steps of 0.35 to 0.7 times the old 5.7 kHz (the new step is about 0.65 times), for beta 0.069 and
  0.0765, and for a start of 48 degrees. The old step took longer. With the detuning on the same side as the
  pull-in the loop removes 85 % of it by cycle 100 but turns twice only by about cycle 150. No run of 60
  cycles settles, so every settling run so far ended while vtune still ramped one step a cycle.
- The loop rests where the phase sampler's decision turns, which the tt runs place 4 to 5.5 ps after P0. With
  beta 0.08 that is a static detuning of 67 to 118 kHz, more than half the 100 kHz start detuning of the
  settling runs, so detuning_removed_pct stays under 50 % however long the runs are. With no skew the model
  removes 93 to 99 % after 150 cycles at both corners.
- At beta 0.11 and a step of 6 kHz (85 % of 65 kHz times beta) the loop settles in about 100 cycles, and at
  0.13 and 7.2 kHz in about 80.

The model is a scratch script outside the project, and its pull curve is the stand-in's at tt, scaled to
beta for ss_hot. The bench now counts the turns of vtune in each settling run's last 20 cycles and prints
settled_runs, the runs with at least two turns (row loop_settled), so that a run that still ramps is never
read as settled.

## Loop bench at ss_hot on the 2.5 uA step

`signoff sim signoff/wanstep.toml loop --corner ss_hot` ran at commit aba3003 (stand-in oscillator and
dividers fitted at ss_hot, every other block on transistors). The next commit gave the tracking source its
drain perimeter for the new width, which moved the pump bench's step charge by 0.3 % at most. It shared the machine with other runs at a load of
8 to 10 on 8 cores, took 111.6 CPU minutes and 52.5 minutes wall, and each settling run took about 29 CPU
minutes, over the 20 allowed.

| Figure | Value | Run |
|---|---|---|
| step_over_beta_khz | 52.9 | both settling runs: 3.66 kHz up and 3.36 kHz down at 128.7 MHz/V, beta 0.0692 |
| settled_runs | 0 | neither run turned in its last 20 cycles |
| start_error_deg | 59.0 | settle_rise (74.3 in settle_fall) |
| settled_pp_ps | 4.44 | settle_fall (0.54 in settle_rise) |
| detuning_removed_pct | -218.6 | settle_fall (99.4 in settle_rise) |
| lock_start_deg | 11.2 | lock |
| miscounts | 0 | lock |
| pull_ps | -9.10 | lock, towards the rising lock point of the transistor pull curve |
| power_mw | 11.27 | lock |

| Pull curve | beta | Mean | Swing | Smaller extreme | Samplers' shift | Lock points |
|---|---|---|---|---|---|---|
| transistors | 0.0692 | -6.0 mrad | 40.7 mrad | 38.8 mrad | -0.177 MHz | 339.0 and 151.7 deg |
| stand-in | 0.0671 | -4.3 mrad | 42.1 mrad | 40.4 mrad | -0.170 MHz | 339.6 and 159.6 deg |

The step meets its budget at ss_hot, where it was 89 kHz before, and up and down differ by 9 %. Neither run
settled. settle_rise stepped down for 16 cycles and then up to the end, and its 99.4 % comes from passing the lock
vtune at cycle 60 while still rising one step a cycle. settle_fall stepped up in all 60 cycles, 1.76 mV
(226 kHz) further from the lock vtune, while its phase crossed the pull curve's lock point and ran on 17 ps
past it, still moving 0.44 ps a cycle at the end.

The cycle model fitted to these runs (0.36 and 0.39 ps rms) puts the lock points 4.0 and 3.5 ps after the
aimed ones, and settle_rise turned 22.4 ps after its lock point. So the phase sampler's decision at ss_hot
turns about 20 ps from the injection lock point on the loop's deck, against 4 to 5.5 ps at tt, and
settle_fall never reached it. At beta 0.069 that skew rests the tracking loop near 0.35 MHz from lock, which no
settling run can remove. The run started in lock on transistors says nothing about that skew. It started 16 ps
after the lock point and moved 9.1 ps further away in ten cycles while stepping down in every cycle, so it ran
several hundred kHz fast, a lock vtune error (its pilot drifted 0.12 MHz over the 5 ns before the first edge).

| Part (CPU minutes, load 8 to 10) | ss_hot |
|---|---|
| small transistor deck | 18.40 |
| top-level check | 1.86 |
| stand-in fit | 15.63 |
| pilots | 1.32 |
| settle_rise | 29.05 |
| settle_fall | 29.27 |
| lock | 16.06 |
| total | 111.6 |

The loop bench was not run at tt or ff_cold on this commit, because each of their settling runs would also
exceed 20 CPU minutes at this load.

## Cost against a settled run

On a quiet machine a settling run costs about 14 CPU seconds a reference cycle, and under CI's load about
twice that. A run that reaches its limit cycle needs about 150 cycles (see Settling time of the tracking loop),
so about 35 CPU minutes quiet, and two of them alone exceed the 25 CPU minutes a corner that CI's 30 minutes on
8 cores leave for this bench. The cost per cycle has to fall about threefold before the settling runs can both
settle and fit. The stand-in's TMAX is not the lever, as a 60 ns copy ran only 19 % faster at 7.99 ps than at
3.99 ps, because the transistor blocks around the tank set the step. The characterisation and fit (37 CPU
minutes here, a third of the bench) were not cut in this change.

## Why tracking walked vtune away at tt

The settling runs and the run started in lock held the phase on the bench's rising lock point while the
tracking raised vtune every cycle. We found that the sampler was right and the bench's lock point and lock
vtune were not. While sclk is high (from about 0.5 ns after each ref edge to about 1.5 ns after its fall), the
samplers' input pairs load the tank and slow the oscillator. The bench took its lock vtune from pilots whose
ref never rose, and its pull curve against a free run with no ref edge, so that loss was left out of the lock
vtune and counted as injection pull.

We ran the loop bench's characterisation at tt (schematic) and then the run started in lock on transistors
with the sampler and the injector probed, once with tracking and once with trk_en low. The aperture centre is
the sclk pin's 0.9 V crossing plus 94.1 ps, the aperture delay that the sampler bench printed at tt. The
pulse phase is the middle of the switch's open interval (gate below 0.9 V) after the rising crossing, taken
from the crossings of the 3.5 ns before the switch opens.

| Cycle | Crossing after aperture centre | Tank at aperture centre | Phase decision | Step | Switch centre to crossing | Pulse phase |
|---|---|---|---|---|---|---|
| 0 | -5.5 ps | +87 mV | 1 | down | -18.6 ps | 341.5 deg |
| 1 | -3.8 ps | +61 mV | 1 | down | -21.2 ps | 339.2 deg |
| 2 | -1.8 ps | +29 mV | 1 | down | -23.4 ps | 337.3 deg |
| 3 | +0.2 ps | -4 mV | 0 | up | -25.5 ps | 335.4 deg |
| 4 | +1.9 ps | -30 mV | 0 | up | -27.3 ps | 333.9 deg |
| 6 | +4.0 ps | -64 mV | 0 | up | -29.5 ps | 331.9 deg |
| 8 | +5.3 ps | -84 mV | 0 | up | -30.8 ps | 330.8 deg |
| 10 | +6.0 ps | -94 mV | 0 | none | -31.5 ps | 330.2 deg |

The decision changed sign between cycles 2 and 3, where the crossing passed the aperture centre, so the
sampler decides where the sampler bench puts its aperture (within 1 ps) and steps the right way. The slope
decision was 1 throughout. The phase settled towards the bench's lock point at 328.7 deg, where the crossing
comes about 7 ps after the aperture centre, and so every later decision read the oscillator as late.

Copies of the small deck's pull runs (tt, schematic) showed where the mean of -24.4 mrad came from. A run with
the ref edge and the injector off lost 33.8 mrad against the run with no edge, at a steady 5.7 mrad/ns while
sclk was high, and nothing once it fell. The same run with both samplers' clocks tied low lost 0.0 mrad. A
pulse at one phase pulled -43.1 mrad against either reference, with the samplers clocking or not. The bench
read each pull from 2 to 8.7 ns after the pulse, which took in about 24 of the 34 mrad.

| Pull curve (small deck, tt) | Mean | Smaller extreme | beta | Rising lock point | Falling lock point |
|---|---|---|---|---|---|
| against a run with no ref edge (the bench's) | -24.4 mrad | 19.2 mrad | 0.075 | 328.7 deg | 146.8 deg |
| against a run with the ref edge and the injector off | +3.8 mrad | 43.1 mrad | 0.084 | 348.4 deg | 166.5 deg |

So the oscillator in tracking runs 0.54 MHz (36 steps of 15 kHz) slower than the pilots saw, and the tracking
was right to raise vtune. Two more ten-cycle runs on transistors took the cause out. Both started at the lock
vtune with the samplers' shift added (4.2 mV above the bench's).

| Run | Start | Decisions over ten cycles | vtune over ten cycles | Phase |
|---|---|---|---|---|
| at the corrected lock point | 348.4 deg, 0 Hz | early in every cycle, one step down each | -1.74 mV | moved 7.7 ps late |
| at the sampler's flip | 335.7 deg, 0.25 MHz slow, the pull there | late for 6, then early for 4 | turned after six cycles, cycle means within 1.8 mV | held within 2.2 ps |

With the samplers' shift in the lock vtune the walk reverses. The phase sampler then reads the oscillator as
early at the injection's rising lock point, because its aperture centre lies 13.2 ps after the tank's crossing
there (top level, tt, schematic), against the injector bench's -1.1 ps. The loop rests where the decision
changes, 12.7 deg before the lock point, with a static detuning of about 0.25 MHz (a pull of +15.7 mrad at
each pulse). The injector bench's deck put the lock point about 14 ps earlier than the top level does. sclk
has since been trimmed on the top level in lock, and the samplers' clocks now end about 1.4 ns after they
rise, which cuts the samplers' shift to about a third (see Sampler timing). The loop bench has not
been run on those blocks.

The characterisation took 24.3 CPU minutes with the probed runs, which took 7.8 to 9.0 CPU minutes each on
the shared machine.

## Tracking step of 5 kHz

The tracking step used to be a full 20 uA step of about 0.6 ns, 12 fC or 21 kHz at tt, and the settling runs
ended in a limit cycle of 8 to 10 ps. up_trk and dn_trk now steer a source and a sink of about 4 uA of their
own, and the PFD inputs alone steer the 20 uA pair, so the acquisition path keeps its current and filter. The
tracking source and sink switch into the sources of the main cascodes, which the bleeds keep on, so they need
no cascode or bleed of their own. The up bleed now mirrors a second copy of the down bleed, so the two follow
one reference and cancel on vtune at every corner. t_step is unchanged.

The figures below come from `signoff sim signoff/wanstep.toml chargepump --corner C` and `... stepper --corner
C` at commit 4bad0c4 (schematic). The step charge is taken from a 0.6 ns pulse at vtune 0.9 V, and the idle
charge is the largest idle current over vtune 0.4 to 1.4 V times one cycle of a 98 MHz reference.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| tracking step up (qstep_up_fc) | 2.85 fC | 3.07 fC | 2.64 fC |
| tracking step down (qstep_dn_fc) | 2.82 fC | 2.74 fC | 2.94 fC |
| up against down (qstep_ratio) | 1.009 | 1.123 | 0.898 |
| idle current at 0.9 V (idle_na) | 15.5 nA | 8.6 nA | 24.7 nA |
| largest idle charge a cycle (idle_fc) | 0.23 fC | 0.28 fC | 0.29 fC |
| idle charge against the smaller step (idle_share) | 0.081 | 0.102 | 0.111 |
| PFD-path mismatch (mismatch_pct) | 1.73 % | 4.49 % | 1.98 % |
| t_step up and down | 619 and 622 ps | 690 and 692 ps | 508 and 510 ps |

The bench no longer measures the charge of a 20 uA step, since its pulses drive the tracking inputs.
Before the change (commit b1180c1) the step was 12.4 and 12.0 fC at tt, the idle current at 0.9 V was +91 nA at
tt, +190 nA at ss_hot and -106 nA at ff_cold, and the PFD-path mismatch was 2.43, 4.44 and 1.52 %.

### Clean-clone run of commit 415aaa4

.ci/run on a clean clone of commit 415aaa4 ran the loop bench at all three corners (schematic), on the 5 kHz
tracking step and the trimmed sampler clocks, beside every other bench on 8 cores (load 18 to 20).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| start_error_deg | 62.1 | 56.4 | 64.9 |
| settled_pp_ps, settle_rise | 1.809 | 1.931 | 0.957 |
| settled_pp_ps, settle_fall | 1.063 | 5.108 | 0.812 |
| detuning_removed_pct, settle_rise | 73.8 | 23.9 | 13.2 |
| detuning_removed_pct, settle_fall | -43.8 | -325.3 | -12.9 |
| miscounts | 0 | 0 | 0 |
| pull_ps | 11.78 | -8.60 | 5.23 |
| power_mw | 12.82 | 11.27 | 14.58 |
| transistor beta (small deck) | 0.0765 | 0.0692 | 0.0898 |
| CPU minutes (longest run) | 112.5 (27.4) | 111.3 (27.3) | 117.4 (28.3) |

The tt figures are the same as those of a run of the same blocks at a load of about 5 (80.7 CPU minutes),
since the decks are the same. In that run we read the cycle means of vtune: settle_rise stepped down for its
first 20 cycles, 0.88 mV further from lock, and then up in each of its last 25 cycles, and settle_fall stepped
up for 30 cycles and then down in each of its last 25. So the phase is held within 2 ps while vtune still
ramps one step a cycle, and neither run has reached the tracking loop's limit cycle in 60 cycles. The first
cycles step away from lock because the pulses are still pulling the phase in from 60 degrees, which the
stepper's wait of 64 cycles after injection starts is meant to keep out; that wait belongs to the logic, which
is not built. At ss_hot, where beta is lowest and t_step longest, the falling run swings 5.1 ps.

## Loop bench at tt

`signoff sim signoff/wanstep.toml loop --corner tt --out /work/runs/h_step/loop_tt` ran at commit 4bad0c4
(stand-in oscillator and dividers fitted at tt, every other block on transistors). It shared the machine with
other runs at a load of 12 to 15 on 8 cores, took 114.8 CPU minutes and 59.4 minutes wall, and its longest
run took 30.1 CPU minutes, over the 20 allowed. The same runs took 13.7 to 14.0 CPU minutes on the earlier
run.

| Figure | Value | Run |
|---|---|---|
| start_error_deg | 63.9 | settle_fall (70.2 in settle_rise) |
| settled_pp_ps | 1.587 | settle_fall (0.641 in settle_rise) |
| detuning_removed_pct | -110.8 | settle_rise (87.2 in settle_fall) |
| lock_start_deg | 11.4 | lock |
| miscounts | 0 | lock |
| pull_ps | 11.9 | lock, towards the rising lock point of the transistor pull curve |
| power_mw | 11.77 | lock |
| kvco_mhz_per_v | 127.3 | small deck |
| transistor beta | 0.0764 | small deck |

The cycle means of vtune in the settling runs moved 44.8 uV a cycle up and 40.7 uV down, which is 5.70 and
5.18 kHz at 127.3 MHz/V. Against this run's beta of 0.0764, step over beta is 68 to 75 kHz, still 5 to 15 %
over the 65 kHz budget. The difference between up and down (about 2 uV a cycle, 0.13 fC over the filter) is
the pump's idle current of about 15 nA into vtune, which adds to every up step and takes from every down
step.

At each change of direction the cycle mean of vtune jumped by about 130 uV more than a step, over two cycles.
The pump gives the same charge at the turn, so we put it down to the filter. A step lands on C2 first and reaches C1 through the bypass, so while the
loop steps one way vtune runs ahead of C1 by the mean current times the bypass resistance, and the sign of that
offset turns with the direction. A scratch deck with the stepper driving the pump into a fixed vtune (tt,
schematic) gave 2.84 fC in each of 20 up cycles and -2.72 fC in each of the 20 down cycles after them, with no
change at the turn.

Neither settling run reached its limit cycle in 60 cycles. settle_rise stepped down for its first 40
cycles, 1.7 mV further from the lock vtune, and at cycle 60 it was still rising by one step a cycle, 1.6 mV
below the lock vtune. The injection holds the phase while vtune ramps, so its last ten cycles of phase stay
within 0.64 ps. settle_fall stepped up for 19 cycles and was still falling by one step a cycle at cycle 60.

A long pull-in from 70 degrees is not why settle_rise walked away. We ran scratch copies of both settling decks
(tt, stand-in, 35 cycles, 16.3 and 16.1 CPU minutes) with the first ref edge moved 60 degrees towards lock, so
that they started within 10 ps and 1 ps of their settled phase. Both stepped down in every cycle from the
second on. The rising run turned only after 26 cycles, 2.0 mV (256 kHz) below the bench's lock vtune, and the
falling run passed the lock vtune after 17 cycles and was still falling after 35, 0.8 mV below it. So the
tracking loop rests about 2 mV below the bench's lock vtune, more than the 0.8 mV (100 kHz) of starting
detuning, and detuning_removed_pct is measured against a point that the loop does not aim at. That offset
matches the static detuning of about 0.25 MHz that the phase sampler's skew of about 13 ps at the top level
gives (see above), but no run with the skew taken out has proved it.

## Loop bench at tt

The bench was run with `signoff sim signoff/wanstep.toml loop --corner tt` at commit ce54f26, with the pull
curves taken against the idle run and the samplers' shift in every lock vtune (schematic). It shared the
machine with other runs (load about 6 on 8 cores) and took 58.6 CPU minutes and 22.6 minutes wall.

| Figure | Value | Run |
|---|---|---|
| start_error_deg | 60.7 | settle_fall (67.4 in settle_rise) |
| settled_pp_ps | 10.38 | settle_fall (1.66 in settle_rise) |
| detuning_removed_pct | -14.2 | settle_fall (38.9 in settle_rise) |
| lock_start_deg | 11.5 | lock |
| miscounts | 0 | lock |
| pull_ps | 10.86 | lock, towards the rising lock point of the transistor pull curve |
| power_mw | 11.76 | lock |

| Oscillator | Amplitude | Swing | beta | Mean pull | Smaller extreme | Samplers' shift | Lock points |
|---|---|---|---|---|---|---|---|
| transistors | 1.081 V | 48.4 mrad | 0.0840 | +3.8 mrad | 43.1 mrad | -0.537 MHz | 348.4 and 166.5 deg |
| stand-in, first pass, untuned | 1.081 V | 51.3 mrad | 0.0769 | -5.4 mrad | 43.2 mrad | | |
| stand-in, second pass, ymean 4.1 mS | 1.147 V | 45.1 mrad | 0.0749 | -1.7 mrad | 40.8 mrad | | |
| stand-in, correction, ymean 10.0 mS | 1.110 V | 48.9 mrad | 0.0775 | +2.9 mrad | 46.5 mrad | -0.554 MHz | 356.5 and 176.6 deg |

The fit now matches the swing within 1 % and the mean within 0.8 mrad, and beta within 8 %. The first
estimate of ymean's gain (from the switch's open time) was about 2.5 times too large, so the correction pass
ran. The stand-in's lock points still come 8 and 10 degrees later than the transistors'. Its tuning came
within 4.3 kHz of the transistors' after two rounds.

In settle_rise vtune first fell 3.6 mV while the pulses pulled the phase 90 ps towards lock over 30 cycles,
then rose to turn 0.3 mV below the lock vtune at cycle 50, and the phase swung back 13 ps. Its last 11 cycles
fell on the turn of that swing, so its 1.66 ps does not show a settled loop. In settle_fall the phase moved
82 ps and then came back at about 0.6 ps a cycle while vtune fell by one step (0.17 mV, 21 kHz) every cycle,
through the lock vtune and 2.8 mV past it by cycle 60. The run started
in lock stepped down in every cycle, as the sampler's skew predicts.

Both settling runs show the tracking loop's limit cycle. A step of 21 kHz against beta 0.078 is 270 kHz of
step over beta, four times the 65 kHz budget, and the phase answers a detuning only over about 1/beta, 13
cycles, so vtune runs about 13 steps past the point where the decision changes before the phase turns it.

| Part | CPU minutes |
|---|---|
| small transistor deck and top-level check | 8.29 |
| stand-in fit, three pull curves | 11.29 |
| pilots of the settling runs | 0.87 |
| settle_rise | 13.68 |
| settle_fall | 13.97 |
| lock | 10.46 |

The same runs took 10.0, 9.7 and 6.1 CPU minutes in the earlier run on a quieter machine, so the CPU minutes
of these runs follow the machine's load as much as their length.

## Loop bench at ss_hot and ff_cold

Both corners now finish with figures (schematic). ss_hot ran at commit 3bf3be8 and ff_cold at 3f0c151, each
alone on the bench's three slots beside other runs. Both fitted the stand-in's amplitude to the
transistors' swing, before the fit moved to beta.

| Figure | ss_hot | ff_cold |
|---|---|---|
| start_error_deg | 52.1 (settle_rise) | 56.0 (settle_fall) |
| settled_pp_ps | 10.08 (settle_fall; 2.11 in settle_rise) | 7.94 (settle_fall; 5.88 in settle_rise) |
| detuning_removed_pct | 76.1 (settle_rise; 99.7 in settle_fall) | 7.0 (settle_fall; 40.6 in settle_rise) |
| lock_start_deg | 11.3 | 11.7 |
| miscounts | 0 | 0 |
| pull_ps | -2.92 | 2.72 |
| power_mw | 10.39 | 13.26 |
| cpu_minutes | 41.9 | 40.8 |

| Pull curve | beta | Mean | Swing | Smaller extreme | Samplers' shift | Lock points |
|---|---|---|---|---|---|---|
| ss_hot, transistors | 0.0647 | -5.1 mrad | 40.4 mrad | 39.4 mrad | -0.516 MHz | 339.8 and 152.3 deg |
| ss_hot, stand-in | 0.0613 | -4.7 mrad | 39.1 mrad | 36.8 mrad | -0.507 MHz | 338.6 and 158.7 deg |
| ff_cold, transistors | 0.0807 | +7.2 mrad | 50.7 mrad | 43.1 mrad | -0.564 MHz | 351.2 and 168.6 deg |
| ff_cold, stand-in | 0.0935 | +8.8 mrad | 54.8 mrad | 38.7 mrad | -0.570 MHz | 359.8 and 179.8 deg |

The earlier stop at ss_hot came from the sampler load in the pull curve. Taken against the idle run, the
transistors' curve has both lock points there. At ff_cold the fit needed its correction curve, since the
first step moved the amplitude the wrong way, and matched the swing within 8 % but beta only within 16 %.
That is why the fit now aims at beta where both curves have lock points. The stand-in's tuning expressions
are bounded (the pairs' overdrive is clipped at 3 V), and the overflow of the earlier ff_cold pilot did not
come back, but this run did not repeat the fit that gave it.

| Part (CPU minutes) | tt | ss_hot | ff_cold |
|---|---|---|---|
| small transistor deck and top-level check | 8.29 | 8.31 | 7.11 |
| stand-in fit | 11.29 (three pull curves) | 6.45 | 7.03 (three pull curves) |
| pilots | 0.87 | 0.55 | 0.52 |
| settle_rise | 13.68 | 9.28 | 9.79 |
| settle_fall | 13.97 | 9.57 | 9.89 |
| lock | 10.46 | 7.72 | 6.46 |

The two settling runs and the run started in lock cost 25.7 to 26.6 CPU minutes at the quieter corners, so
the characterisation and the fit would have to fit in about 4 minutes for 30 a corner. At ss_hot the
transistors' pull runs (ten of 13 ns) took 204 CPU seconds, the four long free runs 172, the pilot of the
run started in lock 72 and the three tuning runs 51. The stand-in's long runs took 154 seconds, its two pull
curves 164 and its three tuning rounds 69.

The tt run predates the short runs of 6 to 14 ns and the pull runs fired at 3 ns (3bf3be8), and no corner
has run the fit to beta (0ad22fe) yet. The head-switch blocks were not on main when these runs were made, so
every figure above is on the blocks without a head switch.

## CPU split at tt

The bench prints its CPU minutes by part as its last lines: the small deck, the top-level check, the stand-in
fit, the settling pilots, each settling run and the run started in lock, with the sums of the characterisation
and of the characterisation and fit. We ran it with `signoff sim signoff/wanstep.toml loop --corner tt` at
b1180c1 and again at bf482f5 (schematic). Both runs shared the machine with other runs at a load of about 11 on
8 cores, so every CPU figure here is about twice that of the runs above. The same deck took 0.54 to 1.21 times
its CPU time of the first run in the second (median 0.91), so the split shows where the time goes but not the
size of the cut, which is given below as simulated time.

| Part | Runs | b1180c1 | bf482f5 |
|---|---|---|---|
| small deck, bank codes | two of 36 ns | 3.64 | 3.47 |
| small deck, tail currents | two of 36 ns | 3.45 | 3.65 |
| small deck, tuning | three of 14 ns | 2.36 | 2.38 |
| small deck, pull curve | ten of 13 ns | 7.13 | 6.91 |
| top-level check | one, 11.8 ns and then 10.2 ns | 1.83 | 1.38 |
| stand-in, amplitude and slope | eight of 36 ns | 5.27 | 5.29 |
| stand-in, tuning | nine of 14 ns | 3.05 | 2.81 |
| stand-in, two pull curves | twenty of 13 ns | 7.23 | 5.54 |
| settling pilots | two | 1.54 | 1.18 |
| characterisation and fit | | 35.50 | 32.62 |
| settle_rise | | 30.13 | 23.59 |
| settle_fall | | 29.59 | 24.40 |
| lock | 115.3 ns and then 112.0 ns | 17.69 | 14.87 |
| total | | 112.9 | 95.5 |

At bf482f5 the run started in lock stops 1.5 ns after its last counted ref edge, in place of half a reference
cycle, and its pilot stops 0.2 ns after the time of the first edge, in place of two periods and 1 ns. The pilot
still reads the drift over 5 to 10 ns and fits the crossings after 5 ns. Both runs gave the same decks and
figures everywhere else, and the same top-level frequency (2.400306 GHz), drift, lock vtune (0.91243 V) and
first ref edge. The run started in lock gave the same figures (lock_start_deg 11.4, miscounts 0, pull_ps 10.35,
power_mw 11.76), and so did the settling runs (start_error_deg 60.51, settled_pp_ps 10.02, detuning_removed_pct
-13.19). The cut is 2.9 % of the run started in lock and 14 % of the top-level check in simulated time, about
0.3 to 0.4 CPU minutes a corner on a quiet machine.

At this load both settling runs took more than 20 CPU minutes (30.13 and 29.59 in the first run, 23.59 and 24.40
in the second), which is over the limit for one ngspice run.

We measured four more ways to cut the fit and kept none of them. The SPICE runs among them were scratch runs
at tt (schematic).

- Short stand-in free runs (6 to 14 ns) from the transistors' presets at the same reference current, in place
  of the eight long runs with no preset. Against the long runs of b1180c1 they read 0.30 to 5.87 MHz fast and
  -16 to +30 mV off in amplitude, with drifts of up to 3.7 MHz over the window, and the first slope trial came
  out at -5.10 in place of -4.74 MHz per 100 mV.
- The two refit slope runs short from the stand-in's own presets of the first slope runs. They read 0.59 and
  0.77 MHz fast and 45 to 48 mV low, although their frequency drift was only 0.02 MHz, because the fitted
  stand-in's frequency barely follows its amplitude. A small drift therefore does not show that the stand-in's
  amplitude has settled.
- Six pull phases in place of eight for the stand-in's curves. On ideal curves of beta 0.090 (model), eight
  phases read beta 0.075 to 0.0875 and six phases 0.055 to 0.0835, depending on where the lock point falls
  between the phases. The stand-in's beta is fitted to the transistors' eight-phase beta within 10 %, so six
  phases would change what the fit matches.
- One stand-in pull curve in place of two. At tt the untuned first curve was already within 3.5 % of the
  transistors' beta but 9.9 mrad off their mean, and the second curve needs that first mean to set ymean. We
  have no measured trend of the stand-in's untuned mean at ss_hot and ff_cold to set ymean from.

The cut is therefore small, and the characterisation and fit stay far above 8 CPU minutes a corner (about 16
at this load). The transistor pull runs and the stand-in's pull runs take 40 % of it, and their length and
number are set in benches/oscillator.py, which this bench only calls. The four long transistor runs take
another 20 %. The stand-in's tuning starts from its default cfix and ytune, 14 MHz off the transistors, and
needs three rounds to come within 50 kHz.

## Earlier run at tt

Before the samplers' shift was found, the bench took 41.7 CPU minutes and 16.5 minutes wall at tt (start
59.4 deg, settled 11.47 ps in settle_rise and 3.68 ps in settle_fall, detuning removed -206.9 %, 0
miscounts, pull 12.4 ps, 11.76 mW). vtune rose by about 1.7 nominal steps a cycle in every run, on transistors
as well as on the stand-in, and the transistors' pull curve gave beta 0.075, mean -24.4 mrad and a smaller
extreme of 19.2 mrad. The stand-in could only be fitted to beta, and sat 14 mrad lower.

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

## Stand-in at 5.99 ps against 1.99 and 3.99 ps

Nearly every time point of a settling run sits at TMAX: a 120 ns copy of the tt settling deck at 3.99 ps took
30431 points, 3.94 ps on average. The stand-in tank therefore moved to a 5.99 ps step, fitted at that step
(make loop-bench-presets at each corner). We ran the loop bench at tt (schematic, commit 22cb8f7's blocks) with
the stand-in fitted and run at each step, on a machine loaded with 9 to 14 ngspice runs.

| Run | 1.99 ps | 3.99 ps | 5.99 ps | 5.99 against 1.99 ps |
|---|---|---|---|---|
| settle_rise, settled phase | 275.65 ps | 275.30 ps | 276.13 ps | +0.48 ps |
| settle_fall, settled phase | 81.24 ps | 81.05 ps | 81.50 ps | +0.26 ps |
| settle_rise, peak-to-peak | 0.585 ps | 0.554 ps | 0.531 ps | |
| settle_fall, peak-to-peak | 0.316 ps | 0.337 ps | 0.385 ps | |
| CPU minutes of the two runs | 32.9, 31.1 | 19.0, 18.4 | 13.3, 12.6 | |

Both settled phases at 5.99 ps stay within the 0.5 ps that the plan allows, and the two runs cost about 30 %
less than at 3.99 ps under the same load. The run in lock, the pilots and the check runs on transistors stay at
1.99 ps.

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

## Presets of the loop bench

The loop bench now starts from benches/loop_bench_presets.json, written by `make loop-bench-presets` (the bench
with WANSTEP_LOOP_PRESETS=1, which characterises and fits as before and writes the result). An entry holds the
lock point on the small deck (code, vtune, tuning at three vtunes, gain, amplitude, slope and the preset start),
the transistors' pull curve, and the fitted stand-in with its tuning, start and pull curve. It is keyed to a
digest of the corner's header and cells, the top level and the stand-ins of the oscillator and dividers. Where
the digest differs or the corner is missing, the bench characterises and fits as before. A file that cannot be
read, or an entry with a missing part, stops the bench.

From the presets the bench runs only the checks, side by side with the pilot of the run started in lock:

| Check | Runs | Tolerance |
|---|---|---|
| transistor frequency at the lock vtune | one short free run on the small deck | 50 kHz from 24 x f_ref |
| stand-in tuning | three short free runs at the preset vtunes | 50 kHz from the preset frequencies |
| transistor pull curve | idle run and the two pulse phases nearest the rising lock point | 2 mrad |
| stand-in pull curve | the same on the stand-in | 2 mrad |

A check off by more than its tolerance sends the bench back to the whole characterisation and fit. The run
started in lock is submitted as soon as its pilot is read, so it runs beside the settling pilots and the
settling runs.

### Runs at tt

Every run below was `signoff sim signoff/wanstep.toml loop --corner tt` on the schematic, with the bench's own
three ngspice and up to three runs of other work on 8 cores.

| Part (CPU minutes) | e4270ad, no presets | 34e7a14, presets, PFD stand-in in the settling runs | 8b20d90, presets |
|---|---|---|---|
| small deck | 5.74 | 0.99 (checks) | 1.12 |
| top-level check | 0.80 | 0.72 | 0.81 |
| stand-in fit | 5.89 | 0.75 (checks) | 0.85 |
| pilots | 0.82 | 0.50 | 0.61 |
| settle_rise | 12.82 | 10.78 | 11.68 |
| settle_fall | 12.43 | 10.41 | 12.14 |
| lock | 7.93 | 7.58 | 6.87 |
| total | 46.44 | 31.73 | 34.09 |
| wall minutes | 18.43 | 11.93 | 13.42 |
| longest run | 12.82 | 10.78 | 12.14 |

The checks read 40.8 kHz for the transistor frequency and 0.00 for the other three, since the stand-in and
the pull runs repeat the decks of the fit exactly. 8b20d90 printed every figure of e4270ad unchanged: power
12.82 mW, lock_count 0, lock_pull 13.97 ps, lock_start 64.55 deg, loop_step_beta 49.27 kHz and lock_tt
0.5545 ps met, loop_tracking (-45.35 %) and loop_settled (0) missed. It ran at a load of about 8 on 8 cores.
34e7a14 met the same rows (lock_start 60.62 deg, lock_tt 0.3924 ps).

### What sets the cost of a settling run

We ran 5-cycle scratch copies of the tt settle_rise deck of the first run above with one block at a time
replaced by its stand-in, and with ngspice's `rusage all`. Every copy took 16,740 to 16,930 time points over
65 ns, one a TMAX of 3.99 ps, and about 3.1 Newton iterations a point (the copy with the buffer's stand-in took
20,040). So no transistor block shortens the step at this TMAX, and a run's cost is the device evaluation at
every point. At 5.99 ps the copy took 12,947 points and 42,230 iterations, and at 7.99 ps 11,691 and 40,199,
against 52,026, because the step then falls below TMAX. The CPU seconds of these copies (41 to 83 s) moved
with the machine's load by more than the blocks' shares, so they rank nothing.

The PFD is held in reset in track mode, so we tried its stand-in in the settling runs (34e7a14). The settled
phase came 1.32 and 1.12 ps earlier than at 8b20d90, against 0.5 ps allowed, so the change was dropped (see
the failures of the closed loop). The stand-in at 5.99 ps was not tried on a full run, because it needs a new
fit and a tt run to show that the settled phase stays within 0.5 ps.

### Against the budget

With the checks the characterisation and fit cost about 3 CPU minutes at tt. The two settling runs and the
run started in lock still cost about 28 to 33 CPU minutes at this load, so the bench is about 31 to 36 CPU
minutes a corner against 30. The settling runs were not shortened, and no run at ss_hot or ff_cold was made
with the presets, so the committed file holds tt only, and the other corners characterise and fit as before.
