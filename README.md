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
rising or the falling crossing. A StrongARM sampler at the pulse centre reads the phase and a second one a
quarter period later reads the slope. The stepper turns phase XOR slope into one pump step per reference
cycle, so tracking has the right sign at both lock points and the divider stays out of the phase path.

## Results

Block figures below come from `signoff run signoff/wanstep.toml` on a clean clone of commit ff273d5, on the
schematic. The loop figures come from `make loop` at tt on the same blocks (settling runs on the oscillator and
dividers fitted at tt, the run started in lock on transistors), because the loop bench does not finish inside
its CI time-out.

| Row | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| bank_low (GHz) | <= 2.352 | 2.214 | 2.155 | 2.261 | met |
| bank_high (GHz) | >= 2.448 | 2.662 | 2.603 | 2.699 | met |
| bank_overlap (MHz) | >= 1 | 92.5 | 71.6 | 109.5 | met |
| vco_reach (steps) | >= 2.5 | 4.26 | 2.48 | 6.00 | open |
| duty_cycle (%), 20 mismatch samples | 48 to 52 | 49.4 to 50.7 over all 60 runs | | | met |
| injection_beta | 0.1 to 0.3 | 0.103 | no figure | no figure | open |
| injection_lock_range (MHz) | >= 1 | 0.30 | no figure | no figure | open |
| injection_pulse (ps) | 80 to 120 | 93 | runt | no figure | open |
| injection_skew (ps) | -5 to 5 | +21 | no figure | no figure | open |
| sampler_kickback (fC) | <= 0.2 | 0.006 | 0.029 | 0.008 | met |
| step_up (ps) | 400 to 800 | 619 | 690 | 508 | met |
| pump_mismatch (%) | <= 5 | 2.4 | 4.4 | 1.5 | met |
| pump_step_ratio | 0.8 to 1.2 | 1.03 | 1.06 | 1.02 | met |
| pfdwidth_threshold (ps) | 50 to 110 | 80 | 110 | 60 | met |
| filter_bypass (ohm) | <= 2000 | 624 | 799 | 247 | met |
| bias_tail (mA) | 2.2 to 2.9 | 2.45 | 2.49 | 2.41 | met |
| lock_tt, settled_pp_ps (ps) | <= 2 | 121.8 (make loop) | | | open |
| lock_start (deg) | >= 45 | 85.3 (make loop) | | | open in CI (time-out) |
| lock_count (miscounts) | 0 | 0 (make loop) | | | open in CI (time-out) |
| lock_pull (ps) | >= 1 | about -166 against the sclk edge (make loop) | | | open |
| power (mW) | <= 20 | 10.7 (make loop) | | | open in CI (time-out) |
| loop_tracking (%) | >= 50 | -22.8 (make loop) | | | open |

The loop does not lock yet. Once the pulses start, the oscillator runs 1.5 to 3 MHz fast, while the injection
pull is one-sided and holds only about 0.3 to 0.6 MHz on that side. The output phase then slips by 6 to 13 ps
every reference cycle, the phase decision flips at each half-cycle slip, and tracking cannot act. The cause
sits in the oscillator: while the tail is cut its PMOS pair keeps sourcing current, so the tank's common mode
rises. The pending list carries this and every other open row with its figure.

Every figure is from the schematic: transistor netlists with junction areas and estimated wire loads,
simulated by ngspice with the kit's models. No figure comes from the model or from an extracted layout yet.
The open items and the reason for each are in `signoff/pending`, which CI prints.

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
| pfdwidth | blocks/pfdwidth.spice | up dn ref wide vdd vss |
| chargepump | blocks/chargepump.spice | up_pfd dn_pfd up_trk dn_trk vtune ib vdd vss |
| loopfilter | blocks/loopfilter.spice | vtune trk preset vpre vdd vss |
| bias | blocks/bias.spice | iref vbn ib vpre vdd vss |
| buffer | blocks/buffer.spice | inp inn clk_ser clk_div vbn vdd vss |
| div2 | blocks/div2.spice | clk rst_n q vdd vss |
| counter | blocks/counter.spice | clk code3..code0 rst_n out vdd vss |
| divider | blocks/divider.spice | clk code3..code0 rst_n div vdd vss |

The top level, blocks/wanstep.spice, wires them. Until the logic exists, its ports carry the logic's
outputs (inj_en, pfd_en, trk_en, trk, preset, bank, code) and inputs (div, phase, slope). The loopfilter
has a vdd port beyond the plan, so its bypass can be a transmission gate over the whole vtune range.
pfdwidth will tell the logic that the PFD error has fallen under about 100 ps, so that the handover to
injection happens within the injection lock range. It has its own bench but is not wired into the top
level yet, because the logic that reads it is not built.

Behavioural stand-ins with the same ports are in blocks/behavioural/. They were used to close the loop
before the transistor blocks existed, and the loop bench can still select them one by one
(WANSTEP_BEHAVIOURAL=vco,divider).

## Benches

Every bench is listed in signoff/wanstep.toml and runs at tt, ss_hot (ss, 1.71 V, 125 °C) and ff_cold
(ff, 1.89 V, -40 °C).

| Bench | File | What it shows |
|---|---|---|
| loop | benches/loop.py | closed loop on transistors: settling from both lock points, lock, count, pull, power |
| acquire | benches/acquire.py | ACQUIRE on transistors from both ends of the tuning range: the filter charge moves towards lock with the divider early and late |
| vco | benches/vco.py | tuning of every bank code, overlap, reach, Kvco |
| injector | benches/injector.py | phase pull per pulse over one cycle, beta, lock range, pulse width, sampler skew |
| sampler | benches/sampler.spice | offset, clock-to-decision delay, kickback |
| stepper | benches/stepper.spice | width and direction of the tracking step |
| pfd, pfdwidth | benches/pfd.spice, benches/pfdwidth.spice | PFD pulse widths, gating, width threshold |
| chargepump | benches/chargepump.spice | currents, mismatch, step charge each way |
| loopfilter, bias | benches/loopfilter.spice, benches/bias.spice | R, C, bypass, preset, mirrored currents |
| buffer | benches/buffer.spice | duty cycle at the 150 fF load, with mismatch |
| divcheck | benches/divcheck.spice | exact division at codes 12, 3 and 15 at 2.4 GHz |

Shared measurements (crossings, unwrapped phase, counts, duty, spur) are in benches/measure.py, with tests
in tests/.

## Sign-off

The project needs the `signoff` command, which is installed on the design machines. It judges every row of
the specification and of our own configuration at each corner. Only `SIGNOFF PASS` on its last line means
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Running it

On a fresh machine, from the repository root:

```
make loop     # the closed loop at the typical corner, prints its figures
make test     # unit tests, then signoff run on signoff/wanstep.toml (what .ci/run calls)
```

`make bench BENCH=injector CORNER=ss_hot` runs one bench at one corner. The Python packages (numpy, scipy,
matplotlib, pytest, cocotb) are installed by .ci/run. A CI run on 8 cores takes over an hour, most of it in the loop
bench, which stops at its 60-minute time-out at each corner (an earlier full run with a 90-minute loop time-out
took 105 minutes for its sign-off on a loaded 8-core machine). `make loop` alone takes about an hour of
wall time at tt (three ngspice runs in parallel, 150 CPU minutes).
