# Wanstep

Wanstep is a 2.4 GHz injection-locked clock multiplier with frequency tracking on SKY130, the transmit clock
of a 4.8 Gb/s half-rate serializer. It multiplies a 98 to 102 MHz crystal reference by 24, runs from
1.8 V ±5 % over -40 to 125 °C and drives the serializer's 150 fF clock load. An LC oscillator is injection
locked to a narrow pulse made from every reference edge, so the reference sets the output phase. A slow
tracking loop keeps the free-running frequency on 24 × fref, so the pulses only correct phase and the
reference spur stays low. A charge-pump PLL through the divider acquires frequency before injection starts.

```
 ref ──► pulsegen ──pulse──► injector ──────────────── tail ──┐
            │ sclk, sclk_late                                   │
            ▼                                                   ▼
        sampler ×2 ──phase, slope──► stepper ──up/dn_trk──► ┌────────┐   vtune   ┌────────────┐
            ▲                                                 │ charge │──filter──►│ vco + coil │
            │ tank_p, tank_n                     ┌──────────► │  pump  │           └────────────┘
            └───────────────────────────────┐    │ up/dn_pfd  └────────┘                 │ tank
 ref ──► pfd (+ pfdwidth) ◄── div ── divider ◄── clk_div ── buffer ◄─────────────────────┘
                                                               └──► clk_ser (150 fF)
 iref ──► bias ──► vbn, ib, vpre
```

In acquisition the PFD, the 20 µA pump and the second-order filter form an ordinary PLL at about
0.3 MHz bandwidth. In tracking the PFD is gated off and the pulses are on. Cutting the whole tail current
for about 100 ps pulls the oscillator's zero crossing towards the pulse centre, and it locks at either the
rising or the falling crossing. A StrongARM sampler whose sampling instant sits on the lock point reads the
phase, and a second one a quarter period later reads the slope. The injector's switch is driven through copies
of the sampler's own front end, so the two follow each other over corners. The stepper turns phase XOR slope
into one pump step per reference cycle, so tracking has the right sign at both lock points and the divider
stays out of the phase path.

The oscillator's frequency barely follows its amplitude (0.84 to 1.40 MHz per 100 mV over the corners), so
the amplitude dip of each pulse does not shift its phase and the pull acts both ways. Its pairs are small
(32 um nmos, 56 um pmos). The nmos gates are coupled through MIMs from a bias one lvt nmos threshold above a
replica of the pmos pair, so the pair stays out of triode at fast transistors and 125 °C. The varactors sit on
coupling MIMs with their own bias, so the tank's common mode does not tune them.

## Results

Unless a row says otherwise, every figure below comes from `signoff run signoff/wanstep.toml` in .ci/run on a
clean clone of commit 107f239 with an empty HOME, on the schematic: transistor netlists with junction areas and
estimated wire loads, simulated by ngspice with the kit's models. The divider rows come from the extracted
divide-by-2 and counter, and the flow rows from the routed layout with its extracted parasitics, both in the
same run. The loop's settling figures come from its settling runs on the stand-in oscillator and dividers
fitted at the corner, its count, pull and power from the ten cycles on transistors, and the comparison from
the compare bench's twelve cycles on transistors against the model. Model figures come from the model fitted
at the corner by the model bench and run with the RTL. The clean-clone run of 67411e3 gave the same figures
wherever its loop bench ran; it stopped at ss_hot in the skew measurement, which now stops only the skew.

| Row | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| bank_low (GHz) | <= 2.352 | 2.2012 | 2.1143 | 2.3040 | met |
| bank_high (GHz) | >= 2.448 | 2.6605 | 2.5716 | 2.7521 | met |
| bank_overlap (MHz) | >= 1 | 83.33 | 76.39 | 79.00 | met |
| vco_reach (steps) | >= 2.5 | 4.350 | 3.014 | 3.597 | met |
| vco_ampm (MHz per 100 mV) | <= 1.5 | 1.319 | 0.835 | 1.398 | met |
| duty_cycle (%), 20 mismatch samples | 48 to 52 | 49.47 to 50.71 | 49.33 to 50.65 | 49.53 to 50.70 | met |
| injection_pulse (ps) | 80 to 120 | 102.4 | 109.8 | 87.9 | met |
| injection_skew (ps), loop bench's top level | -5 to 5 | -11.86 | no figure (the measurement stopped) | -11.50 | open |
| injection_mean (mrad) | -10 to 10 | -2.1 | -9.1 | +0.6 | met |
| injection_shift (MHz) | -0.3 to 0.3 | -0.034 | -0.140 | +0.010 | met |
| injection_beta | 0.1 to 0.3 | 0.0927 | 0.0857 | 0.0891 | open |
| injection_extreme (mrad) | >= 75 | 52.8 | 38.8 | 53.4 | open |
| injection_lock_range (MHz) | >= 1 | 0.842 | 0.597 | 0.884 | open |
| injection hold (ps), make injector-hold on commit 3f57b58, earlier gate bias | <= 2 | 53.07 | not run | not run | open |
| sampler_kickback (fC) | <= 0.2 | 0.006 | 0.029 | 0.008 | met |
| step_up, step_down (ps) | 400 to 800 | 620, 623 | 706, 710 | 518, 521 | met |
| pump_step_ratio, tracking step | 0.8 to 1.2 | 0.978 | 1.082 | 0.857 | met |
| pump_idle (idle charge a cycle over one step) | <= 0.25 | 0.133 | 0.151 | 0.207 | met |
| pump_mismatch (%) | <= 5 | 0.67 | 1.78 | 0.86 | met |
| filter_bypass (ohm) | <= 2000 | 230 | 368 | 182 | met |
| pfdwidth_threshold (ps) | 50 to 110 | 80 | 110 | 65 | met |
| bias_tail (mA) | 2.2 to 2.9 | 2.30 | 2.32 | 2.29 | met |
| divider_exact (miscounts), 13 codes at 2.7 GHz, extracted | 0 | 7 | 8 | 7 | open |
| divider_fmax (GHz), own row, extracted | >= 3.0 | 0 | 0 | 0 | open |
| acquire_direction, acquire_width (wrong) | 0 | 0, 0 | 0, 0 | 0, 0 | met |
| lock_tt, lock: settled_pp_ps (ps) | <= 2 | 0.390 | 4.434 | 1.937 | met at tt and ff_cold |
| lock_start (deg) | >= 45 | 64.97 | 65.32 | 64.31 | met |
| lock_count (miscounts) | 0 | 0 | 0 | 0 | met |
| lock_pull (ps) | >= 1 | 12.01 | 1.204 | 14.91 | met |
| power (mW) | <= 20 | 13.90 | | | met |
| loop_step_beta (kHz) | <= 65 | 50.16 | 53.73 | 37.80 | met |
| loop_tracking (%) | >= 50 | -44.38 | -221.9 | -107.2 | open |
| loop_settled (runs) | >= 2 | 0 | 0 | 0 | open |
| model_agreement (%), compare bench's figure | <= 20 | 9.27 | 63.32 | 20.36 | open, the row reads the loop bench, which does not print it yet |
| compare_vtune (%) | <= 20 | 2.14 | 112.56 | 4.68 | met at tt and ff_cold |
| compare_decay (%) | <= 20 | 21.90 | 66.55 | 45.80 | open |
| lock_time (us), model, worst of 98 to 102 MHz | <= 20 | 16.58 | 17.00 | 17.97 | met |
| handover_error (MHz), model | <= 0.5 | 0.0150 | 0.0895 | 0.0165 | met |
| model_logic (failed cases), model | 0 | 0 | 0 | 0 | met |
| ref_spur (dBc), 1.5 tracking steps of detuning, at the tank's zero crossings before the output buffer | <= -40 (stretch -45) | -56.69 | -55.84 | -55.30 | met |
| spur_detuning (tracking steps) | >= 1 | 1.476 | 1.486 | 1.467 | met |
| spur_rest (dBc), own row, 0.25 MHz of detuning | <= -50 | -50.95 | -50.44 | -51.15 | met |
| jitter (ps rms, 10 kHz to 50 MHz), model estimate | <= 1.5 (stretch 1.1) | 0.450 | 0.456 | 0.468 | met |
| logic_bench (failed cases), model at tt | 0 | 0 of 17 | | | met |
| logic_reset (unknown outputs) | 0 | 0 | | | met |
| flow_route (violations) | 0 | 0 | | | met |
| flow_setup, flow_hold (ns), slow and fast corner, 5 % derate | >= 0 | 0.612, 0.172 | | | met |

The loop locks at tt and ff_cold and not yet at ss_hot, where the falling settling run ends at 4.434 ps
peak-to-peak. Its settling runs start 100 kHz from the lock vtune, and in none of them has vtune turned twice
in the last 20 of 60 cycles, so the tracking loop has not reached its limit cycle. The plan's own settling
runs, started four tracking steps off the rest that the fitted model predicts with the stepper held for 40
cycles, are built (make loop-rest), but both runs stepped one way in every tracking cycle and ended 26 steps
from the predicted rest, so they are not yet the CI bench (Loop runs). The model locks from reset in 16.6 to
18.0 us. The injection is still too weak at every corner, because only the nmos tail is cut (beta about 0.09,
extremes 39 to 53 mrad against 75). The phase sampler's skew comes from the loop bench's own top level and
reads -11.86 and -11.50 ps at tt and ff_cold. At ss_hot its third sweep saw the rising decisions out of order
by crossing time, so it gives no figure there; the rest of the loop bench runs on. The oscillator's gate bias
now follows the nmos threshold, so the tank starts at fast transistors and 125 °C at 1.71 and 1.89 V, which
the oscillator bench showed at the crossings of the ranges. The pending list carries every open row with its
figure, and Crossings of the ranges gives the runs at the crossings of the specification's ranges.

## Blocks

| Block | File | Ports |
|---|---|---|
| coil | blocks/coil.spice | p n |
| vco | blocks/vco.spice | tank_p tank_n vtune bank4..bank0 tail vdd vss |
| injector | blocks/injector.spice | tail pulse vbn vdd vss |
| pulsegen | blocks/pulsegen.spice | ref inj_en ib pulse sclk sclk_late vdd vss |
| sampler | blocks/sampler.spice | inp inn clk q qb vdd vss |
| stepper | blocks/stepper.spice | phase slope ref trk_en ib up dn vdd vss |
| pfd | blocks/pfd.spice | ref div pfd_en up dn vdd vss |
| pfdwidth | blocks/pfdwidth.spice | up dn ref wide late vdd vss |
| chargepump | blocks/chargepump.spice | up_pfd dn_pfd up_trk dn_trk vtune ib vdd vss |
| loopfilter | blocks/loopfilter.spice | vtune trk preset vpre vdd vss |
| bias | blocks/bias.spice | iref vbn ib vpre vdd vss |
| buffer | blocks/buffer.spice | inp inn clk_ser clk_div vbn vdd vss |
| div2 | blocks/div2.spice | clk rst_n q vdd vss |
| counter | blocks/counter.spice | clk code3..code0 rst_n out vdd vss |
| divider | blocks/divider.spice | clk code3..code0 rst_n div vdd vss |

The top level, blocks/wanstep.spice, wires them. Its ports carry the logic's outputs (inj_en, pfd_en,
trk_en, trk, preset, bank, code) and inputs (div, phase, slope, wide, late), which the loop benches drive
through kit buffers. The loopfilter has a vdd port beyond the plan, so its bypass can be a transmission gate
over the whole vtune range. pfdwidth sits on the PFD's outputs and tells the logic, on each falling reference
edge, whether the last PFD error was above its threshold (wide) and, if so, whether the up pulse was the wider
one (late). The sequencer leaves ACQUIRE once the error has stayed under the threshold, so that the handover
happens within the injection lock range, and its time-out takes the direction of a code move from late.

## Layout

The divider is the drawn block. Each of its two cells is drawn by a short Magic script from the kit's device
generators (layout/div2.tcl, layout/counter.tcl), and the counter places the kit's own standard cells for its
gates. `make layout` writes both under build/layout, and `signoff run signoff/divider.toml` checks DRC (the
kit's KLayout deck and Magic's full rules) and LVS, extracts capacitance only, and runs the divider bench on the
extracted cells at ss_hot. `make layout-plots` redraws the pictures below.

| Cell | Area (um2) | DRC | LVS | Extracted divider, 2.7 GHz input |
|---|---|---|---|---|
| div2 | 116.51 | clean | match | |
| counter | 3318.4 | clean | match | |
| divider (both cells, not drawn as one) | 3434.9 | | | 7, 8 and 7 miscounts at tt, ss_hot and ff_cold, in codes 6, 10 and 14 (5, 6 and 14 at ff_cold) |

The figures come from the signoff run of signoff/divider.toml on commit ff77687 and the divider bench at tt and
ff_cold on the same cells (commit e81b88e, extracted). The counter's look-ahead gates now sit in the input stages
of the e2 and e3 flops, bit 0 toggles from its own qb, and the compare halves are own nor gates, which took the
extracted look-ahead path to x_e2 at ss_hot from 997 to 529 ps against the 741 ps counter cycle. Code 12, the
loop's own code, now counts at every corner. Codes 6, 10 and 14 still miscount (5, 6 and 14 at ff_cold). In
codes 6 and 10, whose n-2 ends in 00, after a reload the upper compare half stays true into state 0 until the clear of q2 has passed its xor, and the reload
flop fires again (Design failures). The schematic counts every code at every corner up to 4.2 GHz. The
divide-by-2 alone, extracted, divides exactly up to 3.4 GHz at ss_hot into 60 fF. The loop's own configuration
now simulates the extracted cells too, with the divider's parent from blocks/divider.spice.

![divide-by-2](doc/div2_layout.png)
![counter](doc/counter_layout.png)

## Logic

The logic in rtl/ is synthesisable SystemVerilog clocked by the reference. The sequencer steps through RESET,
SEARCH (five trials of a binary search over the bank, each counting divider edges for 128 reference cycles in
a Gray counter read on the falling reference edge), ACQUIRE (left after 256 short PFD cycles in a row),
HANDOVER (64 cycles with the pulses on before the stepper starts) and TRACK. ACQUIRE has an 800-cycle
time-out. It moves the code one step only when at least 700 of those cycles were wide on one side, as the
width detector's wide and late outputs tell (vtune at the pump's limit), and otherwise restarts on the same
code with its run of short cycles kept. Lock is set after two exact 64-cycle windows with an unchanged slope
decision, and a miscount or a slope change sets the sticky loss flag and returns to SEARCH. FAIL with cal_fail
follows when ACQUIRE has to move past an extreme code.

| Register | Address | Fields |
|---|---|---|
| CTRL | 0x0 | enable (bit 0), inj_en (bit 1, reset 1), bank_override (bit 2) |
| RATIO | 0x1 | counter code (bits 3:0, reset 12) |
| BANK | 0x2 | override code on write, chosen code on read (bits 4:0, reset 16) |
| STATUS | 0x3 | lock (bit 0), loss (bit 1, sticky, write 1 to clear), cal_fail (bit 2), state (bits 6:4) |

`make rtl` checks synthesis with Yosys. The reset test runs the RTL in Icarus and counts the outputs that are
ever unknown, sampled during reset and on each of 32 cycles after it. The logic bench runs the RTL in Icarus
through cocotb with the model as its analog world, and checks the sequence's own counts from its cycle trace
(the SEARCH windows, the 256th short cycle, 64 HANDOVER cycles, lock two windows after TRACK begins).

## Model

The model in model/ advances the loop one reference cycle at a time: the oscillator phase at the frequency
of the bank code and vtune (a capacitance fit), the pull of the pulse from the measured pull curve (both lock
points), the samplers' decisions with their offset and skew, the tracking step, the PFD and pump into the
exact R, C1, C2 filter, the width detector and the divider with its delay. vtune stays inside the pump's
compliance. The reference's stated phase noise enters as edge jitter with a fixed seed. The model bench
(benches/model_bench.py) measures every block at the corner in short transistor runs (benches/characterise.py),
fits the model and runs it with the RTL from reset to the lock flag at references of 98, 100 and 102 MHz,
taking the worst, and runs the logic's lock cases on that fit (bank override with the fit's code, the slip,
vtune held at each compliance limit, a slow but converging acquisition). model/rest.py gives the rest point
of the tracking loop at each lock point and the cycles to its limit cycle, model/step.py the response to a
reference phase step, and model/compare.py compares two such responses.

Behavioural stand-ins with the same ports are in blocks/behavioural/. The loop bench's settling runs use the
oscillator and divider stand-ins, fitted inside the bench at its corner to the transistor oscillator's tuning,
pull curve and amplitude-to-phase slope. The loop bench can still select other stand-ins one by one while
working (WANSTEP_BEHAVIOURAL=pulsegen,sampler).

## Reference spur

The spur bench (benches/spur.py) runs the transistor oscillator, injector, pulse path and samplers, with the
stepper, pump and loop filter on vtune. It measures one tracking step as the vtune step of one up and one down
pulse of the stepper and pump times the oscillator's gain from two free runs, then locks the oscillator 1.5
steps fast of its frequency between pulses, and in a second run 0.25 MHz fast, a quarter of the 1 MHz that
injection_lock_range asks for. The spur is taken from the tank's zero crossings against a 24 x fref grid over
three reference periods, after six of settling.

The pulses move the oscillator's bias nodes for about ten cycles, and the pump's idle charge moves vtune, so a
locked run started from the free run's presets was still settling while it was measured. Each locked run now
starts from a snapshot of the deck's nodes at the end of a 24-cycle locked run, kept in benches/spur_presets.json
with the fref that lands the run on its detuning (`make spur-presets` corrects it until the error is within 0.05
steps). Between pulses the oscillator runs +401, +871 and -395 kHz from its free-running frequency at tt, ss_hot
and ff_cold, and the detuning is set against that frequency.

| Corner | Step (kHz) | Detuning (steps, 1.5 set) | Worst spur (dBc) | Rest run detuning (kHz) | Worst spur at the rest (dBc) |
|---|---|---|---|---|---|
| tt | 4.314 | 1.501 | -56.04 | 250.00 | -50.95 |
| ss_hot | 6.158 | 1.487 | -55.66 | 250.01 | -50.49 |
| ff_cold | 3.194 | 1.500 | -53.89 | 249.98 | -50.86 |

The figures come from the spur bench started from its committed presets at each corner on commit e9ccb9e
(schematic), 6.04, 6.22 and 6.08 CPU minutes at tt, ss_hot and ff_cold. Without presets a corner makes
them first, about 23 CPU minutes in all. Over the three measured intervals the detuning moves by up to 0.15
steps, as the pump's idle charge moves vtune. The phase still slides over the measured periods (-54, -68 and -68 kHz at tt,
ss_hot and ff_cold), which is the injection's slow pull-in from the snapshot's phase and not a moving frequency
(Design failures, Reference spur).

## Jitter

ngspice has no periodic noise analysis and its devices are silent in transient, so random jitter is an
estimate. The model bench takes the oscillator's impulse sensitivity function from 24 small charge kicks in one
free-running transient (Gamma_rms 0.72 to 0.73), and the noise of the tank, the tail, the loop filter, the pump
and the pulse generator's ramps from `.noise`. Each part is shaped by the injection's corner (1.2 to 1.4 MHz),
and the pump's and the sampler clock's noise pass through the time-domain model's tracking loop. From 10 kHz to
50 MHz the estimate is 0.452 ps rms at tt, 0.464 at ss_hot and 0.474 at ff_cold (model, model bench on commit
7f039d2). The pulse generator's ramps are the largest parts (pulse centre 0.20 to 0.30 ps, sclk against the
pulse centre 0.34 to 0.36 ps), and the buffer's own noise is not estimated. Random jitter estimate gives every part, and
`make phase-noise-plot` draws the plot below.

![phase noise by source](doc/phase_noise.png)

## Logic in the stock flow

`make flow` takes rtl/ through the kit's stock OpenROAD flow on sky130hd by flow/run.sh, with ref_clk at
102 MHz and div_clk at 120 MHz as asynchronous clocks, and times the routed layout with its extracted
parasitics at a slow (ss, 1.60 V, -40 °C) and a fast (ff, 1.95 V, -40 °C) corner with a 5 % derate. The flow
bench runs the same script in CI. The router leaves no violation, and the worst slack is +0.612 ns for setup
and +0.172 ns for hold (flow bench on commit ef8834d, 5.43 CPU minutes). flow/README.md gives the constraints.

## Bring-up code

sw/ holds the C bring-up code, built with g++ into build/sw/libwanstep_bringup.so by `make sw` and called from
Python through ctypes (sw/bringup.py). It takes the host's register read and write functions, parks the loop in
RESET, optionally sets the ratio and a bank override, clears the sticky loss flag, enables the loop with
injection, polls STATUS up to 4000 times (a count, not a time) and returns locked, cal_fail or timeout with the
bank in use. tests/test_bringup.py runs it against the RTL in Icarus through cocotb with the model at tt: at
100 MHz it reports locked on bank 17, and at 85 MHz, which no code reaches, cal_fail on bank 31.

## Benches

Every bench is listed in signoff/wanstep.toml and runs at tt, ss_hot (ss, 1.71 V, 125 °C) and ff_cold
(ff, 1.89 V, -40 °C), apart from the logic bench and the reset test, which run once.

| Bench | File | What it shows |
|---|---|---|
| loop | benches/loop.py, benches/oscillator.py | closed loop: the lock point, pull curves and fitted stand-in from the corner's presets, checked by short runs, then settling from 100 kHz at both lock points on the stand-in oscillator and dividers, and ten cycles on transistors started in lock (count, pull, power) |
| compare | benches/compare_bench.py, benches/loop_lock.spice | characterisation, two top-level pilots and the model fitted to them, then twelve cycles on transistors started at the model's rest with a 30 degree reference step two cycles in, against the model on the same step |
| acquire | benches/acquire.py, benches/acquire.spice | ACQUIRE on transistors from both ends of the tuning range: vtune steps towards lock across the first PFD cycle with the divider early and late, and the width detector's wide and late agree with the PFD error |
| vco | benches/vco.py | tuning of every bank code, overlap, reach, Kvco, amplitude-to-phase slope, settling |
| injector | benches/injector.py, benches/injector_run.spice | phase pull per pulse over one cycle, beta, mean and extremes, pulse width and gate swing, sampler skew |
| spur | benches/spur.py, benches/spur_run.spice, benches/spur_settle.spice, benches/spur_circuit.spice, benches/spur_step.spice | the tracking step from the stepper and pump, and the reference spur of the locked oscillator detuned by 1.5 steps and by 0.25 MHz, from settled snapshots |
| sampler | benches/sampler.spice | offset, aperture centre, clock-to-decision delay, kickback |
| stepper | benches/stepper.spice | width and direction of the tracking step |
| pfd, pfdwidth | benches/pfd.spice, benches/pfdwidth.spice | PFD pulse widths, gating, width threshold, late on the right side |
| chargepump | benches/chargepump.spice | currents, mismatch, step charge each way |
| loopfilter, bias | benches/loopfilter.spice, benches/bias.spice | R, C, bypass, preset, mirrored currents |
| buffer | benches/buffer.spice | duty cycle at the 150 fF load, with mismatch |
| divider | benches/divider.spice | exact count at every code from 3 to 15 at 2.7 GHz, driven through copies of the buffer's last two clk_div stages, and the highest rung of a 2.7 to 4.2 GHz input ladder up to which codes 3, 4 and 15 count exactly |
| model | benches/model_bench.py, benches/characterise.py, benches/char_*.spice, benches/noise_*.spice | every block measured at the corner, the model fitted and run with the RTL: lock time, handover error, the logic's lock cases, rest detuning, and the jitter estimate from the ISF and .noise |
| logic | benches/logic.py, benches/logic_harness.py | the RTL around the model at tt: lock at 95 to 105 MHz, FAIL at 85 and 120 MHz, slips, inj_en cleared, writes during lock, bank override, vtune held at each limit, the sequence's counts (run once) |
| reset | benches/reset.py | unknown outputs of the RTL during and after reset in Icarus (run once) |
| flow | benches/flow.py, flow/ | route violations and derated setup and hold slack of the logic through the stock OpenROAD flow (run once) |

The vco, injector, acquisition, loop, compare and characterisation runs start from presets that each bench's
own long runs wrote (benches/*_presets.json and benches/loop_presets/, each naming the generator that
regenerates it). A preset whose digest no longer matches the netlist is not used, and the bench makes its own
long run instead, which costs more CPU time. The loop bench also goes back to its whole characterisation and
fit when one of its check runs lands more than 50 kHz or 2 mrad from its preset.

Shared measurements (crossings, unwrapped phase, counts, duty, spur) are in benches/measure.py, with tests
in tests/.

## Sign-off

The project needs the `signoff` command, which is installed on the design machines. It judges every row of
the specification and of our own configuration at each corner. Only `SIGNOFF PASS` on its last line means
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Datasheet

The datasheet gives the IP's ports, registers, start-up sequence, operating range and results, each figure
with its run and its tag (model, schematic or extracted).

## Running it

On a fresh machine, from the repository root:

```
make loop     # the closed loop at the typical corner, prints its figures
make test     # synthesis, unit tests, then signoff run on every configuration in signoff/ (what .ci/run calls)
```

Every target first builds a Python environment under build/venv (numpy, scipy, matplotlib, pytest and cocotb,
at the versions in the Makefile, beside the machine's own packages), so neither command needs anything in
HOME. The EDA tools (ngspice, Icarus Verilog 13, Yosys, signoff) are used where the machine has them, and
.ci/run stops with a message naming any that is missing. signoff gets half the machine's cores as jobs (`-j`),
and every command bench runs its ngspice one after another, except the loop bench, which runs its two settling
runs and its run in lock side by side, and the characterisation of the model and compare benches, which runs
three decks at once.

`make bench BENCH=injector CORNER=ss_hot` runs one bench at one corner. Longer runs are make targets whose
results are recorded, not CI benches:

| Target | What it runs | Record |
|---|---|---|
| make loop-rest | settling runs from the model's predicted rest, stepper held 40 cycles, then the run step | Loop runs |
| make loop-transistors | the loop bench's settling runs with every block on transistors, about an hour of CPU each | Loop runs |
| make loop-skew | the loop bench's skew measurement alone, about 20 CPU minutes; SCLK_DELAY=10e-12 runs its check with a known move | Design failures, Sampling instant on the top level |
| make injector-hold | the injector's hold runs, detuned 1 MHz each way | Injector hold runs |
| make vco-sweep | every bank code at 11 vtunes | doc/vco_sweep.md |
| make crossings | each block's shortest bench at the crossings of the specification's ranges | Crossings of the ranges |
| make loop-presets, loop-bench-presets, vco-presets, injector-presets, characterise-presets, acquire-presets | the benches' long runs that write their presets | the presets files |
| make flow, make sw | the logic through the stock flow; the bring-up library | build/flow, build/sw |
| make phase-noise-plot, datasheet-plots, layout-plots | the plots in doc/ | doc/*.png |

## CI time

The latest clean-clone run, of commit 107f239 with an empty HOME and signoff -j 4, took 75.6 minutes (4533 s)
on 8 cores and ended green with SIGNOFF OPEN for both configurations; its nine planted faults were caught
(9 of 9, 636 s). The command benches printed 304 CPU minutes, against the plan's 200:

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop (with the top-level skew measurement) | 57.2 | 54.6 | 59.9 |
| compare | 17.0 | 16.8 | 16.4 |
| spur | 8.4 | 8.7 | 8.4 |
| injector | 5.5 | 6.3 | 6.8 |
| model | 5.7 | 5.8 | 5.2 |
| vco | 3.6 | 3.2 | 3.6 |
| acquire | 1.7 | 1.7 | 2.3 |
| flow, logic, reset | 5.3 | | |

The run of commit 4f960f1 took 81.6 minutes and 316 CPU minutes (loop 62.9 to 68.6 a corner). The earlier
runs below are kept for comparison.


CI is not yet inside its 30 minutes and 200 CPU minutes on 8 cores. Run with one or two other benches at tt on
the schematic (commits 8b20d90 and 4ca02b9), a corner costs about 67 CPU minutes:

| Bench | CPU minutes a corner | Share in the plan |
|---|---|---|
| loop (settling runs 11.7 and 12.1, run in lock 6.9, checks of its presets 3.4) | 34.1 | 30 |
| compare (characterisation 3.8, pilots 3.6, run step 9.3) | 16.7 | (with loop) |
| injector | 5.5 | 6 |
| vco | 3.2 | 3 |
| model | 3.5 | 4 |
| acquire | 1.4 | 2 |
| plain decks (the divider check 1.9, buffer with 20 samples 1.4) | 4.9 | 3 |

The two settling runs and the two transistor runs (the loop bench's run in lock and the compare bench's run
step) take about 40 of each corner's 67, and the compare bench repeats a transistor run because signoff takes
a figure's prefix from its bench's name. Nearly every time point of a settling run sits at TMAX, so the
stand-in now runs at 5.99 ps instead of 3.99 ps (settled phase within 0.48 ps of a 1.99 ps run at tt), which
cut the two runs by about 30 % on an equally loaded machine (Loop runs). The divider bench, which
replaced the divider check, takes 2.5 to 3.4 CPU minutes a corner against its share of 2.

The same ngspice deck cost 40.4 CPU seconds alone, 39.4 to 45.8 with four copies at once and 47.4 to 50.4 with
eight, so a bench's CPU minutes grow by about a fifth once every core is busy, and by a half past that. With
signoff -j 4 the three loop benches and one compare bench start together, 12 ngspice on 8 cores.

The clean-clone run of commit 4a9a0e7 with an empty HOME took 55.1 minutes (3304 s) and ended green: the
divider's configuration about 2.5 minutes, the loop's benches 45.9 (SIGNOFF OPEN) and its nine planted faults
6.5. Layout runs and a run of the divider's configuration shared the machine for part of it. Its
command benches printed 251 CPU minutes:

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop | 43.9 | 41.1 | 47.3 |
| compare | 18.9 | 20.0 | 19.1 |
| injector | 6.1 | 7.2 | 7.7 |
| vco | 3.7 | 3.3 | 3.9 |
| model | 4.6 | 5.0 | 5.0 |
| acquire | 1.9 | 1.9 | 2.0 |
| divider | 2.6 | 2.5 | 3.4 |

The loop bench's settling runs took 13.0 to 16.5 CPU minutes each there, and its run in lock 10.8 to 11.3,
against 6.9 with one or two other benches. The other plain decks print no CPU minutes and add about 3 a
corner.

The loop bench's skew measurement, which came after that run, adds 22.2, 22.6 and 20.6 CPU minutes at tt,
ss_hot and ff_cold (make loop-skew alone beside one to four other ngspice, pilot included), so CI grows by about
60 CPU minutes until the measurement is made cheaper.
