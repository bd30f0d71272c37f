# Wanstep datasheet

Wanstep is a 2.4 GHz injection-locked clock multiplier with frequency tracking on SKY130. It multiplies a 98
to 102 MHz crystal reference by 24 and drives the 150 fF clock load of a 4.8 Gb/s half-rate serializer.

An LC oscillator with a 5-bit MIM bank and an accumulation varactor is injection locked to a pulse of about
100 ps made from each rising reference edge. The pulse cuts the oscillator's tail current, which pulls its
zero crossing towards the pulse centre, so the reference sets the output phase. The oscillator can lock at
either its rising or its falling zero crossing.

A slow tracking loop keeps the free-running frequency on 24 × fref, so the pulses only correct phase. Two
StrongARM samplers on the tank, clocked from the pulse generator, read the phase at the lock point and the
slope a quarter period later. Their exclusive OR sets the direction of one 20 µA pump step per reference
cycle into the second-order loop filter. The divider is not in this path.

Before injection starts, the logic finds the bank code and a charge-pump PLL through the divider acquires
the frequency at about 0.3 MHz of bandwidth. The sequencer then hands the loop over to injection and tracking
and sets the lock flag once the divider counts exactly.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref | input | reference clock, 98 to 102 MHz, also the logic's clock |
| rst_n | input | asynchronous reset of the logic, active low |
| iref | input | 20 µA bias current into the IP |
| clk_ser | output | 2.352 to 2.448 GHz clock to the serializer, 150 fF load |
| addr[1:0] | input | register address |
| wdata[7:0] | input | write data, taken on the rising ref edge while write is high |
| write | input | write strobe, synchronous to ref |
| rdata[7:0] | output | read data of the addressed register, combinational from addr |
| vdd, vss | supply | 1.8 V and ground |

The analog top level (blocks/wanstep.spice) and the logic (rtl/wanstep_logic.sv) are joined by the signals
below. Note that the analog top level's rst_n pin is the divider's reset and must be driven from the logic's
div_rst_n, not from the IP's rst_n.

| Signal | From | To | Meaning |
|---|---|---|---|
| bank[4:0] | logic | vco | bank code, higher codes add capacitance |
| code[3:0] | logic | divider | counter code, the output divided by 2 × code |
| div_rst_n | logic | divider (top-level pin rst_n) | divider held in reset while low |
| preset | logic | loopfilter | vtune held at the preset voltage |
| pfd_en | logic | pfd | PFD enabled |
| inj_en | logic | pulsegen | injection pulses on |
| trk | logic | loopfilter | filter resistor bypassed |
| trk_en | logic | stepper | tracking steps on |
| div | divider | logic (div_clk), pfd | divided clock |
| wide, late | pfdwidth | logic | last PFD error above threshold, and the up pulse was the wider one |
| slope | slope sampler | logic | slope decision, held for the cycle |

## Operating range

| Parameter | Range |
|---|---|
| Supply | 1.8 V ± 5 % (1.71 to 1.89 V) |
| Temperature | -40 to 125 °C |
| Reference | 98 to 102 MHz from a crystal source, phase noise -135 dBc/Hz at 10 kHz with a -150 dBc/Hz floor |
| Ratio | 24 (counter code 12, the reset value) |
| Output | 2.352 to 2.448 GHz |
| Load on clk_ser | 150 fF |
| Bias | 20 µA into iref |

The figures below are judged at three corners: tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C, high resistors
and capacitors) and ff_cold (ff, 1.89 V, -40 °C, low resistors and capacitors). The crossings of these ranges
are covered under Outside the sign-off corners.

## Registers

The register file sits on a synchronous bus clocked by ref. Unused bits read as 0.

| Register | Address | Bits | Field | Access | Reset | Description |
|---|---|---|---|---|---|---|
| CTRL | 0x0 | 0 | enable | RW | 0 | starts the sequence, clearing it returns to RESET from any state |
| | | 1 | inj_en | RW | 1 | allows injection, cleared it keeps the loop in ACQUIRE as a plain PLL |
| | | 2 | bank_override | RW | 0 | skips SEARCH and uses the BANK override code |
| RATIO | 0x1 | 3:0 | ratio | RW | 12 | counter code, a write below 3 is stored as 3 |
| BANK | 0x2 | 4:0 | override code (write), bank (read) | RW | 16 | a write sets the override code, a read returns the code in use |
| STATUS | 0x3 | 0 | lock | R | 0 | lock flag |
| | | 1 | loss | R, W1C | 0 | sticky, set on a slip, cleared by writing 1 |
| | | 2 | cal_fail | R | 0 | set in FAIL |
| | | 6:4 | state | R | 0 | sequencer state, coded as in the next table |

RATIO and BANK writes take effect at the next pass through RESET or SEARCH, with the divider held in reset.
A write while locked changes nothing until enable is cleared and set again.

## Start-up sequence

The sequencer (rtl/wanstep_sequencer.sv) runs on the rising ref edge.

| State | Code | Outputs | Leaves when |
|---|---|---|---|
| RESET | 0 | preset on, divider held, PFD and pulses off | enable is set and the code has stood for 2 cycles, to SEARCH (to ACQUIRE with bank_override) |
| SEARCH | 1 | preset on, PFD and pulses off | five trials are done, to ACQUIRE |
| ACQUIRE | 2 | preset off, PFD on | the PFD error has stayed under the width threshold for 256 cycles in a row, to HANDOVER |
| HANDOVER | 3 | PFD off, pulses on, filter bypassed, stepper off | 64 cycles have passed, to TRACK |
| TRACK | 4 | stepper on as well | a lock window miscounts or the slope decision changes, to SEARCH (to RESET with bank_override) |
| FAIL | 5 | all off, divider held, cal_fail set | enable is cleared, to RESET |

SEARCH is a binary search over the bank, starting at code 16 with the most significant bit. Each trial counts
divider edges over 128 reference cycles in a Gray counter that is read on the falling ref edge, after 4
settling cycles. A trial clears its bit when the count is below 128, because a higher code is slower.

In TRACK the lock detector counts divider edges in 64-cycle windows. Lock is set after two exact windows in
a row with the slope decision unchanged since TRACK began. A miscount or a change of the slope decision is a
cycle slip, which clears lock, sets loss and restarts the search.

ACQUIRE has an 800-cycle time-out. When it expires, the code moves only if at least 700 of those cycles were
wide on the same side and the last cycle was wide too, as happens with vtune held at the pump's limit. A slow oscillator
moves to the next lower code and a fast one to the next higher code. Otherwise ACQUIRE goes on with the same
code and keeps its run of short cycles, because a reachable code can still be converging at the time-out.
Moving past code 0 or code 31 ends in FAIL.

Clearing CTRL inj_en in HANDOVER or TRACK returns the loop to ACQUIRE, where it stays as a plain PLL whose lock
flag comes from the same windows.

## Results

Each figure names the run that made it. Schematic figures come from transistor netlists with junction areas
and estimated wire loads, simulated by ngspice with the PDK's models. Model figures come from the
edge-by-edge model fitted at the corner to the model bench's transistor runs and run with the RTL in
Icarus. Extracted figures come from the drawn cells with extracted capacitance.

| Run | What was run |
|---|---|
| CI 107f239 | `signoff run signoff/wanstep.toml` and `signoff run signoff/divider.toml` in .ci/run on a clean clone of commit 107f239 with an empty HOME |
| CI 4a9a0e7 | the CI run on commit 4a9a0e7, for the schematic divider ladder |
| hold 3f57b58 | `make injector-hold CORNER=tt` on commit 3f57b58, on the earlier gate bias of the oscillator |
| flow ef8834d | `signoff sim signoff/wanstep.toml flow` on commit ef8834d, for the count of the logic's cells |
| bring-up d6a767d | tests/test_bringup.py on commit d6a767d |

### Rows of the specification

| Row | Limit | tt | ss_hot | ff_cold | Tag | Run | Status |
|---|---|---|---|---|---|---|---|
| bank_low (GHz) | <= 2.352 | 2.2012 | 2.1143 | 2.3040 | schematic | CI 107f239 | met |
| bank_high (GHz) | >= 2.448 | 2.6605 | 2.5716 | 2.7521 | schematic | CI 107f239 | met |
| bank_overlap (MHz) | >= 1 | 83.33 | 76.39 | 79.00 | schematic | CI 107f239 | met |
| divider_exact (miscounts), codes 3 to 15 at 2.7 GHz | 0 | 7 | 8 | 7 | extracted | CI 107f239 | not met (codes 6, 10, 14; 5, 6, 14 at ff_cold) |
| divider_drawn_exact (miscounts), codes 3 to 15 at 2.7 GHz | 0 | | 8 | | extracted | CI 107f239 | not met |
| lock_time (us), worst of 98 to 102 MHz | <= 20 | 16.58 | 17.00 | 17.97 | model | CI 107f239 | met |
| jitter (ps rms), 10 kHz to 50 MHz, estimate | <= 1.5 | 0.450 | 0.456 | 0.468 | model | CI 107f239 | met |
| jitter_stretch (ps rms), estimate | <= 1.1 | 0.450 | 0.456 | 0.468 | model | CI 107f239 | met |
| ref_spur (dBc), at least one tracking step of detuning, at the tank's zero crossings before the output buffer (the spur at clk_ser is not in it) | <= -40 | -56.69 | -55.84 | -55.30 | schematic | CI 107f239 | met |
| ref_spur_stretch (dBc), at the tank's zero crossings before the output buffer | <= -45 | -56.69 | -55.84 | -55.30 | schematic | CI 107f239 | met |
| spur_detuning (tracking steps) | >= 1 | 1.476 | 1.486 | 1.467 | schematic | CI 107f239 | met |
| duty_cycle (%), 20 mismatch samples | 48 to 52 | 49.47 to 50.71 | 49.33 to 50.65 | 49.53 to 50.70 | schematic | CI 107f239 | met |
| power (mW) | <= 20 | 13.90 | | | schematic | CI 107f239 | met |
| lock_tt, lock (ps), settled phase peak-to-peak | <= 2 | 0.390 | 4.434 | 1.937 | schematic, stand-in oscillator and dividers | CI 107f239 | not met at ss_hot |
| lock_count (miscounts) | 0 | 0 | 0 | 0 | schematic | CI 107f239 | met |
| lock_pull (ps) | >= 1 | 12.01 | 1.204 | 14.91 | schematic | CI 107f239 | met |
| lock_start (deg) | >= 45 | 64.97 | 65.32 | 64.31 | schematic | CI 107f239 | met |
| model_agreement (%), phase step, loop bench | <= 20 | not measured yet | not measured yet | not measured yet | schematic and model | | not measured yet |
| model_agreement (%), phase step, compare bench | <= 20 | 9.27 | 63.32 | 20.36 | schematic and model | CI 107f239 | met at tt only |
| logic_bench (failed cases of 17) | 0 | 0 | | | model | CI 107f239 | met |
| logic_reset (unknown outputs) | 0 | 0 | | | RTL in Icarus | CI 107f239 | met |
| flow_route (violations) | 0 | 0 | | | routed layout | CI 107f239 | met |
| flow_setup (ns), slow and fast corners, 5 % derate | >= 0 | +0.612 | | | routed layout, extracted parasitics | CI 107f239 | met |
| flow_hold (ns), slow and fast corners, 5 % derate | >= 0 | +0.172 | | | routed layout, extracted parasitics | CI 107f239 | met |
| flow_derate (%) | >= 5 | 5 | | | | CI 107f239 | met |
| bring-up code: locked at 100 MHz, cal_fail at 85 MHz | as stated | locked on bank 17, cal_fail on bank 31 | | | RTL in Icarus with the model at tt | bring-up d6a767d | met |

The lock rows come from settling runs with the oscillator and dividers as behavioural stand-ins fitted at the
corner, and from ten reference cycles on transistors started in lock (count, pull and power). At ss_hot the
falling settling run has not settled within 2 ps. The loop bench does not yet print model_agreement, because
its run in lock has no reference phase step, so the compare bench's run of the same comparison is shown
beside it.

### Block figures

| Row | Limit | tt | ss_hot | ff_cold | Tag | Run | Status |
|---|---|---|---|---|---|---|---|
| vco_reach (bank steps) | >= 2.5 | 4.350 | 3.014 | 3.597 | schematic | CI 107f239 | met |
| vco_ampm (MHz per 100 mV) | <= 1.5 | 1.319 | 0.835 | 1.398 | schematic | CI 107f239 | met |
| injection_pulse (ps) | 80 to 120 | 102.4 | 109.8 | 87.9 | schematic | CI 107f239 | met |
| injection_skew (ps), loop bench's top level | -5 to 5 | -11.86 | no figure | -11.50 | schematic | CI 107f239 | not met |
| injection_mean (mrad) | -10 to 10 | -2.1 | -9.1 | +0.6 | schematic | CI 107f239 | met |
| injection_shift (MHz) | -0.3 to 0.3 | -0.034 | -0.140 | +0.010 | schematic | CI 107f239 | met |
| injection_beta | 0.1 to 0.3 | 0.0927 | 0.0857 | 0.0891 | schematic | CI 107f239 | not met |
| injection_extreme (mrad) | >= 75 | 52.8 | 38.8 | 53.4 | schematic | CI 107f239 | not met |
| injection_lock_range (MHz) | >= 1 | 0.842 | 0.597 | 0.884 | schematic | CI 107f239 | not met |
| injection hold (ps), 1 MHz detuning | <= 2 | 53.07 | not run | not run | schematic | hold 3f57b58 | not met |
| sampler_kickback (fC) | <= 0.2 | 0.006 | 0.029 | 0.008 | schematic | CI 107f239 | met |
| step_up, step_down (ps) | 400 to 800 | 620, 623 | 706, 710 | 518, 521 | schematic | CI 107f239 | met |
| pump_step_ratio | 0.8 to 1.2 | 0.978 | 1.082 | 0.857 | schematic | CI 107f239 | met |
| pump_idle (idle charge a cycle over one step) | <= 0.25 | 0.133 | 0.151 | 0.207 | schematic | CI 107f239 | met |
| pump_mismatch (%) | <= 5 | 0.67 | 1.78 | 0.86 | schematic | CI 107f239 | met |
| filter_bypass (ohm) | <= 2000 | 230 | 368 | 182 | schematic | CI 107f239 | met |
| pfdwidth_threshold (ps) | 50 to 110 | 80 | 110 | 65 | schematic | CI 107f239 | met |
| bias_tail (mA) | 2.2 to 2.9 | 2.30 | 2.32 | 2.29 | schematic | CI 107f239 | met |
| divider_fmax (GHz), codes 3, 4 and 15 | >= 3.0 | 0 | 0 | 0 | extracted | CI 107f239 | not met |
| divider_fmax (GHz), codes 3, 4 and 15 | >= 3.0 | 4.2 | 4.2 | 4.2 | schematic | CI 4a9a0e7 | met |
| acquire_direction, acquire_width (wrong) | 0 | 0, 0 | 0, 0 | 0, 0 | schematic | CI 107f239 | met |
| loop_step_beta (kHz) | <= 65 | 50.16 | 53.73 | 37.80 | schematic | CI 107f239 | met |
| loop_tracking (% of detuning removed) | >= 50 | -44.38 | -221.9 | -107.2 | schematic, stand-in oscillator and dividers | CI 107f239 | not met |
| loop_settled (runs) | >= 2 | 0 | 0 | 0 | schematic, stand-in oscillator and dividers | CI 107f239 | not met |
| compare_vtune (%) | <= 20 | 2.14 | 112.56 | 4.68 | schematic and model | CI 107f239 | not met at ss_hot |
| compare_decay (%) | <= 20 | 21.90 | 66.55 | 45.80 | schematic and model | CI 107f239 | not met |
| handover_error (MHz) | <= 0.5 | 0.0150 | 0.0895 | 0.0165 | model | CI 107f239 | met |
| model_logic (failed lock cases) | 0 | 0 | 0 | 0 | model | CI 107f239 | met |

The injection is too weak at all three corners (beta about 0.09 against 0.1), because only the nmos tail is cut
and the pmos half of the drive runs through each pulse. The hold run was made on the oscillator's earlier gate
bias and has not been run again. At ss_hot the skew measurement's third sweep saw the rising decisions out of
order by crossing time (passed up to 133.00 ps, not yet from 131.46 ps after sclk), so it gives no skew there
(CI 107f239).

## Tuning

![Tuning curves of the bank codes at tt](tuning_curves.png)

The curves are the model's, fitted at tt to the model bench's transistor runs of the oscillator (codes 0, 16
and 31 at vtune 0.4, 0.9 and 1.4 V, schematic, CI 107f239). The fit holds a fixed tank capacitance, one step
per code and a varactor polynomial against the 3 nH coil. Evaluated from that run's fit with model/oscillator.py,
its worst error on those nine points is 2.01 MHz, code 16 reaches 2.4 GHz at vtune 0.918 V with a gain of
103 MHz/V, and a bank step is 11.1 to 11.3 MHz there. In the loop bench's settling runs at tt a tracking step moved the oscillator by 3.88 kHz
up and 3.32 to 3.33 kHz down (the median step on vtune through the stand-in's fitted gain, schematic, CI 107f239). The fitted range of 2.2045
to 2.6664 GHz over the pump's compliance (0.4 to 1.4 V) agrees with the oscillator bench's 2.2012 and
2.6605 GHz at tt. `make datasheet-plots MODEL_FIT=<the model bench's run folder at tt>` draws both plots of
this datasheet with model/plots.py from that run's fit and characterisation; these were drawn from the run
folder of CI 107f239. Without MODEL_FIT the target draws them from tests/cases/model_tt.json, a fit on the
oscillator's earlier gate bias.

## Lock time

The lock time is the model's with the RTL, from reset to the lock flag, the worst over references of 98, 100
and 102 MHz. It is 16.58 µs at tt, 17.00 µs at ss_hot and 17.97 µs at ff_cold (model, CI 107f239) against
20 µs. The slowest case is 98 MHz at ff_cold.

| State | Budget (µs) | ff_cold, 98 MHz (µs) |
|---|---|---|
| SEARCH | 7 | 6.84 |
| ACQUIRE | 8 | 9.13 |
| HANDOVER | | 0.65 |
| TRACK up to the lock flag | | 1.33 |
| HANDOVER and lock together | 2 | 1.98 |
| Total | 17 | 17.97 |

ACQUIRE takes 1.13 µs over its budget at ff_cold, and the total stays 2.03 µs inside the limit. How the
ACQUIRE time splits between the loop's settling and the 256 short cycles has not been read at this corner.

![Start-up at 100 MHz, tt](lock_transient.png)

The plot shows vtune and the free-running frequency error from reset to TRACK at 100 MHz at tt, on the fit of
CI 107f239. Because the sequencer needs Icarus, the plot script steps the model through the states itself with
the RTL's cycle counts (SEARCH trials of 134 cycles, 256 short cycles, 64 HANDOVER cycles, lock 130 cycles
into TRACK). The one-cycle delay of the RTL's registered outputs and the time-out's code move are left out, so
its lock flag at 15.70 µs is an illustration and not the lock_time figure.

## Jitter

Random jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in a
transient, so the model bench takes the oscillator's impulse sensitivity function from 24 small charge kicks in
one free-running transient, the device noise of the tank, the tail, the loop filter, the pump and the pulse
generator's ramps from .noise, and shapes each part by the injection's corner (1.26 to 1.45 MHz). The reference
enters with its stated profile (-135 dBc/Hz at 10 kHz, -150 dBc/Hz floor). The buffer's own noise is not
estimated. All figures are model estimates from run CI 107f239, in ps rms from 10 kHz to 50 MHz.

| Source | Budget | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Reference | 0.3 (reference path) | 0.114 | 0.107 | 0.112 |
| Pulse path (pulse centre) | | 0.249 | 0.206 | 0.299 |
| sclk through tracking | | 0.337 | 0.359 | 0.325 |
| Tank | 0.5 (tank and filter) | 0.072 | 0.107 | 0.063 |
| Injector tail, upper bound | | 0.062 | 0.074 | 0.058 |
| Loop filter | | 0.010 | 0.017 | 0.006 |
| Pump through tracking | | 0.039 | 0.000 | 0.000 |
| Buffer | 0.2 | not estimated | not estimated | not estimated |
| Tracking dither (deterministic) | 0.3 | 0.060 | 0.090 | 0.065 |
| Total | 0.7 (limit 1.5) | 0.450 | 0.456 | 0.468 |

The pulse generator's ramps are the largest parts, because the bias's noise on ib moves every ramp and cancels
only in part between sclk and the pulse centre. Random jitter estimate gives the method and every figure.

![Phase noise](phase_noise.png)

## Power

The locked loop draws 13.90 mW at tt over ten reference cycles on transistors started in lock, all blocks
included (schematic, CI 107f239), against 20 mW. No split by block has been measured yet.

| Block | Budget (mW) | Figure (mW) |
|---|---|---|
| Oscillator | 4.5 | not measured yet |
| Buffer and driver | 5.7 | not measured yet |
| Divider | 2.3 | not measured yet |
| Pulse path, samplers, pump and bias | 0.8 | not measured yet |
| Logic | 0.5 | not measured yet |
| Total | 13.8 | 13.90 |

## Area

The divider is the only drawn block. Both of its cells are drawn by Magic scripts from the PDK's device
generators, and the counter uses the PDK's standard cells for its gates.

| Cell | Area (µm²) | DRC | LVS | Tag | Run |
|---|---|---|---|---|---|
| div2 | 116.51 | clean | match | extracted | CI 107f239 |
| counter | 3318.4 | clean | match | extracted | CI 107f239 |
| divider, both cells, not drawn as one | 3434.9 | | | extracted | CI 107f239 |

The other blocks and the coil are not drawn, so the area of the whole IP is not known. The logic through the
stock flow holds 1400 standard cells with taps, 11545 µm² of cells (flow ef8834d). Extracted, the divider counts
code 12, the loop's own code, at every corner, but miscounts codes 6, 10 and 14 (5, 6 and 14 at ff_cold), where a
reload lets the reload flop fire again in state 0. Three sessions of attempts on the drawn counter are recorded
in the failure log. The loop's configuration simulates the extracted cells.

![divide-by-2 layout](div2_layout.png)
![counter layout](counter_layout.png)

## Outside the sign-off corners

Each block's shortest bench was run once at the crossings of the ranges (make crossings, schematic, blocks of
commit dcf1fd7). These misses are not mended yet:

- The injector's switch never opens at ss_cold or at ff_hot. At ss_hot with low resistors and capacitors the
  pulse generator gives no pulse, so the switch never opens there either (scratch run of the pulse path,
  blocks of commit 519d0c0, schematic).
- At ss_cold the oscillator reaches only 1.252 bank steps (oscillator bench at commit 2ae8b49, schematic).
- At ss_hot with low resistors and capacitors the lowest frequency is 2.3551 GHz against 2.352 GHz.

The oscillator's nmos gate bias follows a replica of the pmos pair and an nmos threshold. Its other rows,
the amplitude-to-phase slope among them (0.676 to 1.39 MHz per 100 mV), are met at every crossing, ff_hot
and fast transistors at 1.89 V and 125 °C included.

The stepper's pulse (842 to 846 ps at ss_cold), the pump's mismatch (7.6 % at ff_hot) and the loop filter's
bypass (10.4 kΩ at ss_cold) are mended. At every crossing the step is now 492 to 724 ps, the mismatch at most
1.96 % and the bypass at most 706 Ω (make crossings benches at commit 1a9109b, schematic). The stepper's and the filter's ss_cold cases and the
pump's ff_hot case are now rows of CI of their own.

The buffer missed there too, because its duty loop limit-cycled at ss_cold and at ss_hot with low resistors
and capacitors. It was mended, and on commit c1f8236 its duty cycle stays within 49.16 to 50.84 % in 20
mismatch samples at each of the four crossings (benches/crossings.py, schematic). The injector bench was not run at
the two crossings of passives against transistors.

## Out of scope

This release covers counter code 12 with a 98 to 102 MHz reference. The counter accepts codes 3 to
15, and on the schematic it divides exactly at all of them at 2.7 GHz (CI 4a9a0e7). The other codes would
serve the references below at the same output, and remain later work. No bench has run the loop at any of
them, and the acquisition bandwidth, the injection per oscillator cycle, the spur and the logic's timing at the
higher references all change with the code. The logic bench's only other code is 11, written in lock at a
105 MHz reference (model at tt).

| Code | Ratio | Reference for 2.352 to 2.448 GHz (MHz) |
|---|---|---|
| 3 | 6 | 392.0 to 408.0 |
| 4 | 8 | 294.0 to 306.0 |
| 5 | 10 | 235.2 to 244.8 |
| 6 | 12 | 196.0 to 204.0 |
| 7 | 14 | 168.0 to 174.86 |
| 8 | 16 | 147.0 to 153.0 |
| 9 | 18 | 130.67 to 136.0 |
| 10 | 20 | 117.6 to 122.4 |
| 11 | 22 | 106.91 to 111.27 |
| 13 | 26 | 90.46 to 94.15 |
| 14 | 28 | 84.0 to 87.43 |
| 15 | 30 | 78.4 to 81.6 |

Also outside this release:

- running the C bring-up code on real hardware, since it is built with g++ and called through ctypes on the
  design machine
- a layout of any block but the divider, and of the coil, which stays a pi model outside the drawn block
- the divider drawn as one cell with its two cells placed together
