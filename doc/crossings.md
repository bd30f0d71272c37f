# Crossings of the ranges

The sign-off corners move supply, temperature and passives together with the transistors: ss_hot is slow
transistors at 1.71 V and 125 °C with resistors and capacitors high, and ff_cold is fast transistors at
1.89 V and -40 °C with them low. The specification's ranges (1.8 V ±5 %, -40 to 125 °C) also allow
crossings that no sign-off corner reaches. Before the corners count as closed, each block's shortest bench
runs once at four of them, outside CI, and the oscillator's at a fifth:

| Corner | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 °C | high |
| ff_hot | ff | 1.71 V | 125 °C | low |
| ss_hot_rc_low | ss | 1.71 V | 125 °C | low |
| ff_cold_rc_high | ff | 1.89 V | -40 °C | high |
| ff_hot_vdd_high | ff | 1.89 V | 125 °C | low |

The first two cross the transistors with the other end of the temperature range at low supply, and the
passives move with the transistors as at the sign-off corners. The last two hold the supply and temperature
of ss_hot and ff_cold and turn the passives against the transistors. ff_hot_vdd_high is fast and hot at
high supply, where the oscillator's nmos gate bias sat closest to vdd before its redesign.

Every figure here comes from the schematic. The stepper, charge pump and loop filter were mended at commit
22f33aa, and their rows come from runs of commit 1a9109b. The buffer was redesigned, and its row comes from
runs of its block and bench of commit c1f8236. The oscillator's gate bias was redesigned at commit 2ae8b49,
and its rows come from runs of the blocks and benches of that commit. Its bench fails a read in which the
tank's swing dies away. Every other row comes from the blocks of commit dcf1fd7, and no later commit
named below changes another block, or any bench other than benches/crossings.py.

## How the runs are made

`make crossings` runs benches/crossings.py, which writes build/crossings.toml, checks it with
`signoff validate` and runs `signoff sim build/crossings.toml BENCH --corner CORNER --out
build/crossings/BENCH_CORNER -j 1` for each bench and corner of its plan, two at a time.

- build/crossings.toml includes signoff/wanstep.toml and adds the five corners as [[corner]] entries. It
  also sets patience = 3, because each bench runs with one ngspice and so takes longer than its time-out
  allows for in CI.
- signoff sim refuses a corner that its configuration does not list (`SIGNOFF ERROR: there is no corner
  ss_cold; there are tt, ss_hot, ff_cold`, exit 2), but takes one that an including configuration adds.
  Neither --at nor a header of our own is needed. The header of each deck names its corner, for example
  `* run at ss, 1.71 V, -40 C, res high, cap high`.
- Every run holds at most one ngspice. The oscillator bench runs with VCO_JOBS=1. The injector bench runs its
  decks from a pool of three, and its first deck beside the pool, so the crossings run it as bench injector_serial
  (`python3 benches/crossings.py injector`), which runs the same decks one after another. Its rows are
  copied under the prefix serial_ with the same bounds, so signoff judges them as it judges the injector's.
- The buffer bench runs 20 mismatch samples (--samples 20), as many as its row holds at the sign-off
  corners.
- The injector bench runs only at ss_cold and ff_hot, where the pulse width moves most. The oscillator bench
  runs at all five corners, and the other benches at the first four.
- Each row's status is signoff's own, read from what signoff sim prints. The target fails when a run
  crashes or a row gets no figure. Missed rows are counted and listed in build/crossings/table.md, and do
  not fail the target. A bench and corner that did not run is marked "not run".
- The rows that keep a mended crossing in CI (step_up_ss_cold, step_down_ss_cold, pump_mismatch_ff_hot and
  filter_bypass_ss_cold) set their own temperature and supply. At a crossing, signoff sim runs them with that
  corner's transistors and passives at the row's temperature and supply, which is not the crossing, so they
  are left out of the table below.

## Results

Each figure below is the worst that signoff sim printed for the row at that corner (command, corner and
commit of each run are in the run table further down). A figure in bold misses its row. "not measured"
means that the run gave no figure for the row, and "not run" that the bench did not run at that corner.
This table and the run table are copied from build/crossings/table.md, which benches/crossings.py writes.

| Bench | Row | Limit | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high | ff_hot_vdd_high |
|---|---|---|---|---|---|---|---|
| sampler | sampler_kickback | at most 0.2 | 0.024291 fC | 0.007107 fC | 0.029494 fC | 0.007896 fC | not run |
| sampler | sampler_order | at least 1 | 1 | 1 | 1 | 1 | not run |
| stepper | step_up | at least 400, at most 800 | 720.73 ps | 491.74 ps | 524.27 ps | 718.2 ps | not run |
| stepper | step_down | at least 400, at most 800 | 724.42 ps | 493.82 ps | 526.27 ps | 723.26 ps | not run |
| stepper | step_order | at least 1 | 1 | 1 | 1 | 1 | not run |
| pfd | pfd_gated | at most 0 | 0 | 0 | 0 | 0 | not run |
| pfd | pfd_late | at least 900, at most 1100 | 1000.11 ps | 1001.38 ps | 1000.49 ps | 1001.38 ps | not run |
| pfd | pfd_early | at least 900, at most 1100 | 1001.07 ps | 1001.34 ps | 1001.22 ps | 1001.69 ps | not run |
| pfdwidth | pfdwidth_threshold | at least 50, at most 110 | 110 ps | 75 ps | 110 ps | 60 ps | not run |
| pfdwidth | pfdwidth_wide | at least 1 | 1 | 1 | 1 | 1 | not run |
| pfdwidth | pfdwidth_narrow | at most 0 | 0 | 0 | 0 | 0 | not run |
| chargepump | pump_mismatch | at most 5 | 1.12078 % | 1.95738 % | 1.77723 % | 0.863207 % | not run |
| chargepump | pump_step_ratio | at least 0.8, at most 1.2 | 1.1037 | 0.889082 | 1.08217 | 0.856842 | not run |
| chargepump | pump_inputs | at least 1 | 1 | 1 | 1 | 1 | not run |
| chargepump | pump_idle | at most 0.25 | 0.115517 | 0.222018 | 0.151222 | 0.207204 | not run |
| loopfilter | filter_bypass | at most 2000 | 706.055 ohm | 240.19 ohm | 367.458 ohm | 180.893 ohm | not run |
| bias | bias_tail | at least 2.2, at most 2.9 | 2.23921 mA | 2.33487 mA | 2.3155 mA | 2.29015 mA | not run |
| bias | bias_preset | at least 0.8, at most 1 | 0.860738 V | 0.832308 V | 0.843924 V | 0.964279 V | not run |
| buffer | duty_cycle | at least 48, at most 52 | 50.8414 % (20 values from 49.558 to 50.841) | 49.1622 % (20 values from 49.162 to 50.496) | 49.2631 % (20 values from 49.263 to 50.605) | 50.7497 % (20 values from 49.607 to 50.75) | not run |
| divcheck | divcheck_exact | at most 0 | 0 | 0 | 0 | 0 | not run |
| divcheck | divcheck_codes | at least 3 | 3 | 3 | 3 | 3 | not run |
| vco | vco_reach | at least 2.5 | **1.252 steps** | 3.733 steps | 3.128 steps | 3.28 steps | 2.72 steps |
| vco | vco_ampm | at most 1.5 | 0.82 MHz per 100 mV | 0.9 MHz per 100 mV | 0.932 MHz per 100 mV | 1.39 MHz per 100 mV | 0.676 MHz per 100 mV |
| vco | bank_low | at most 2.352 | 2.1239 GHz | 2.3081 GHz | **2.3551 GHz** | 2.0707 GHz | 2.3064 GHz |
| vco | bank_high | at least 2.448 | 2.5761 GHz | 2.7531 GHz | 2.8159 GHz | 2.5148 GHz | 2.7269 GHz |
| vco | bank_overlap | at least 1 | 65.01 MHz | 77.08 MHz | 73.76 MHz | 86.63 MHz | 59.04 MHz |
| injector | injection_beta | at least 0.1, at most 0.3 | not measured | not measured | fails, no pulse | not run | not run |
| injector | injection_lock_range | at least 1 | not measured | not measured | fails, no pulse | not run | not run |
| injector | injection_mean | at least -10, at most 10 | not measured | not measured | fails, no pulse | not run | not run |
| injector | injection_extreme | at least 75 | not measured | not measured | fails, no pulse | not run | not run |
| injector | injection_shift | at least -0.3, at most 0.3 | not measured | not measured | fails, no pulse | not run | not run |
| injector | injection_hold | at most 2 | not measured | not measured | fails, no pulse | not run | not run |
| injector | injection_swing | at least 95 | not measured | not measured | fails, no pulse | not run | not run |
| injector | injection_pulse | at least 80, at most 120 | not measured | not measured | fails, no pulse | not run | not run |
| injector | injection_skew | at least -5, at most 5 | not measured | not measured | fails, no pulse | not run | not run |
| injector | injection_lock_points | at least 1 | not measured | not measured | fails, no pulse | not run | not run |

At ss_hot_rc_low the injector bench was not run, but the injector fails there. A scratch run of the pulse path
(see the findings) gave no pulse, so the switch never opens, and its cells read "fails, no pulse" in place of
the script's "not run".

Two rows are missed (the oscillator's reach at ss_cold and its lowest frequency at ss_hot_rc_low), 41 are not
run (every deck but the oscillator's at ff_hot_vdd_high, and the injector at ff_cold_rc_high and
ff_hot_vdd_high), and the injector's ten rows have no figure at ss_cold and at ff_hot, so `make crossings`
fails.

## Findings

Each block that stops working or misses a row at a crossing is listed here with its figure. The stepper, pump,
filter and buffer were mended afterwards (see below), and the other blocks are as they were for the first runs.

- **Injector and pulse generator, ss_cold and ff_hot.** The injector bench ends with "the switch never
  opened" at both crossings, so none of its eleven rows has a figure and the target fails. At ff_hot the
  pulse at the injector's input stays above half supply for about 54 ps and peaks at 1.66 V. At ss_cold it
  is 146 ps wide, yet the switch gate stays between 1.69 and 1.81 V. At neither crossing does the gate fall
  below 98 % of vdd.
- **Injector and pulse generator, ss_hot_rc_low.** The pulse generator gives no pulse, so the switch never
  opens and the tail current is never cut. We drove the pulse generator at the top level's ref pin with a
  100 MHz square with 150 ps edges through 50 ohm, with inj_en high, ib and vbn from the bias block on 20 uA,
  both samplers on sclk and sclk_late and the injector's tail held at 0.45 V. The pulse peaked at 0.24 V,
  the switch's gate stayed at 1.71 V and the tail drew a steady 2.25 mA. The same deck at tt and ss_hot gave a
  full pulse and took the gate below 0.03 V (scratch deck, blocks of commit 519d0c0, schematic, outside any
  make target). The injector bench was not run at this crossing, and no cause has been shown yet.
- **Output buffer, every crossing (mended).** On the buffer of commit dcf1fd7 the duty cycle was not
  measured at ss_cold in either sample, or at ss_hot_rc_low in sample 2, because the duty loop limit-cycled
  there (Design failures, Output buffer at the crossings). The converter's first inverter is now wider and the
  integrating capacitor larger. On the buffer of commit c1f8236 every one of 20 mismatch samples meets the row
  at every crossing, and the opened loop keeps at least 65 degrees of margin:

  | Corner | Duty, 20 samples | Crossover, dcf1fd7 | Margin, dcf1fd7 | Crossover, c1f8236 | Margin, c1f8236 |
  |---|---|---|---|---|---|
  | ss_cold | 49.56 to 50.84 % | 124.5 MHz | -23.3° | 23.3 MHz | 65.3° |
  | ff_hot | 49.16 to 50.50 % | 67.3 MHz | 40.7° | 19.0 MHz | 75.3° |
  | ss_hot_rc_low | 49.26 to 50.61 % | 137.9 MHz | -11.2° | 25.5 MHz | 70.0° |
  | ff_cold_rc_high | 49.61 to 50.75 % | 39.3 MHz | 53.3° | 13.1 MHz | 76.6° |
  | tt | 49.47 to 50.71 % | 66.8 MHz | 35.9° | 16.9 MHz | 75.2° |
  | ss_hot | 49.33 to 50.65 % | 51.5 MHz | 37.9° | 12.2 MHz | 76.5° |
  | ff_cold | 49.53 to 50.70 % | 87.0 MHz | 34.1° | 24.9 MHz | 72.8° |

  The duty figures come from the runs in the run table (crossings) and from `signoff sim
  signoff/wanstep.toml buffer --corner CORNER -j 1` at commit c1f8236 (sign-off corners, 20 samples each).
  The loop figures come from scratch runs of the bench's deck on the nominal netlist, opened at vctl, outside
  any make target (blocks of commit ab94e2d, which match dcf1fd7 in the buffer, and of c1f8236). All are on
  the schematic.
- **Stepper, ss_cold (mended).** The tracking step was 841.9 ps up and 845.5 ps down, against at most
  800 ps. It is now 720.7 and 724.4 ps.
- **Charge pump, ff_hot (mended).** The up and down currents differed by 7.60 % (20.872 uA up, 19.582 uA
  down), against at most 5 %. The mismatch is now 1.96 %.
- **Loop filter, ss_cold (mended).** The tracking bypass was 10.44 kOhm, against at most 2 kOhm. It is now
  0.71 kOhm, and 0.37 kOhm or less at the other crossings. The preset switch beside it has the same standard-Vt
  devices and was not changed. No row bounds it. At ss_cold vtune is still 38 mV short of vpre 300 ns after
  the preset starts (0.800 against 0.838 V), against 6 mV at tt, in a scratch run of the bench's own deck at
  commit 1a9109b.
- **Width detector, ss_cold and ss_hot_rc_low.** The threshold is 110 ps, exactly on the row's bound. The
  bench steps the error by 10 ps, so the true threshold lies between 100 and 110 ps and the row has no
  measured margin at these two crossings.
- **Oscillator, ss_cold.** The least reach of any bank code is 1.252 steps (code 31), against at least 2.5.
  The varactor bias falls 0.27 V below its tt value, so code 31 reaches 5.0 steps down and 1.26 up. The slope
  of frequency against amplitude is 0.82 MHz per 100 mV and meets its row.
- **Oscillator, ss_hot_rc_low.** The lowest frequency that any bank code reaches is 2.3551 GHz, against at
  most 2.352 GHz, so the bank misses the bottom of the band by 3.1 MHz. The MIM's low corner sets it. The
  slope is 0.932 MHz per 100 mV and meets its row.
- **Oscillator, ff_hot and ff_hot_vdd_high.** Every oscillator row is met at both crossings. The nmos gate
  bias sits one lvt nmos threshold above a replica of the pmos pair, which keeps the pair out of triode at
  125 °C (Design failures, Gate bias at fast and hot).

The causes of the two misses were shown by scratch runs that took each one out, and are kept with the figures
in the failure log (Design failures, Oscillator at the crossings). Those runs are copies of the oscillator
bench's deck on the blocks of commit 64374b8 (schematic), run from a kick for 30 or 40 ns. Neither is mended.
A new varactor bias alone gave code 31 at ss_cold 2.86 steps of reach in those runs, and a bank map lowered by
about 1 % would take the ss_hot_rc_low band edge. Neither has been run on the new gate bias.

### The injector's failure comes with the corner

The one-at-a-time bench is not the cause. We ran the bench's first pulse deck (phase00, one pulse at
6 ns, as written by the ff_hot run) directly in ngspice with the header of each corner and the same
netlist, and read the pulse and the switch gate from its output:

| Corner | Pulse peak | Pulse above vdd/2 | Switch gate, lowest and highest | Switch opens |
|---|---|---|---|---|
| tt | 1.924 V | 100 ps | -0.003 V, 1.888 V | yes |
| ss_hot | 1.810 V | 108 ps | 0.005 V, 1.793 V | yes |
| ff_cold | 2.013 V | 86 ps | -0.004 V, 1.979 V | yes |
| ss_cold | 1.866 V | 146 ps | 1.685 V, 1.813 V | no |
| ff_hot | 1.661 V | 54 ps | 1.706 V, 1.718 V | no |

The deck opens the switch fully at the three sign-off corners and not at the two crossings, and the
crossing runs of the bench give the same pulse and gate as this deck. The widths are read at half supply,
to within the deck's largest time step of 2 ps. These are scratch runs on the schematic, outside the make
target, with the deck and netlist that the ff_hot run wrote at commit 7179f7c (blocks as at dcf1fd7) and
headers in the form that signoff writes for each corner. The next section shows the cause at each crossing.

### Why the switch never opens

We ran the pulse generator, the injector and the bias alone in a scratch deck, with ref through the top
level's two kit buffers, both samplers on their clocks with their inputs at 0.9 V, and the tail held at 0.75 V
through 150 ohm. The headers are written in signoff's form for each corner, and the blocks are those of commit
b185162 (schematic, unchanged since ab94e2d). The deck opens the switch at tt and not at either crossing, as
the bench did.

| Case | Pulse peak, width above vdd/2 | vcm | Open path's node xo, lowest | Switch gate, lowest | Switch opens |
|---|---|---|---|---|---|
| tt | 1.918 V, 94 ps | 1.083 V | -0.035 V | -0.001 V | yes |
| ss_cold | 1.864 V, 134 ps | 0.795 V | 0.467 V | 1.702 V | no |
| ss_cold, vcm held at 1.083 V | 1.864 V, 134 ps | 1.083 V | -0.100 V | -0.006 V | yes |
| ss_cold, vcm held at 0.795 V | 1.864 V, 134 ps | 0.795 V | 0.434 V | 1.702 V | no |
| ss_cold, ideal pulse of about 120 ps | 1.710 V, 118 ps | 0.795 V | 0.545 V | 1.702 V | no |
| ff_hot | 1.559 V, 46 ps | 1.271 V | 1.677 V | 1.709 V | no |
| ff_hot, ideal pulse of about 120 ps | 1.710 V, 118 ps | 1.272 V | -0.019 V | 0.015 V | yes |
| ff, 125 °C, 1.89 V | 1.941 V, 70 ps | 1.450 V | -0.016 V | 0.256 V | yes |
| ff, -40 °C, 1.71 V | 1.837 V, 88 ps | 0.935 V | -0.079 V | 0.008 V | yes |
| ff_hot, first inverter after the pulse gate doubled | 1.804 V, 98 ps | 1.272 V | -0.017 V | 0.180 V | yes |
| tt, first inverter after the pulse gate doubled | 1.928 V, 102 ps | 1.083 V | -0.036 V | -0.002 V | yes |

In the held cases an ideal source takes the place of the common-mode replica's two devices, and in the ideal
pulse cases an ideal source drives the injector's input while the pulse generator drives a gate of its own.

- At ss_cold the replica puts vcm at 0.795 V, and the open path's low-Vt input at that gate voltage cannot
  discharge xo inside the pulse, so go never rises. With vcm held at the 1.083 V it has at tt the switch opens
  fully, and held at its own 0.795 V it does not, so the replica's low vcm is the cause. A wider or ideal pulse
  does not help. The close path has the same input at vcm but evaluates while the pulse is low, so it has
  nanoseconds and fires.
- At ff_hot the pulse generator gives a runt of 46 ps that peaks at 1.56 V, and the injector's clock stage
  reaches only 0.675 V, so the open path is never clocked. With an ideal pulse of about 120 ps the switch opens.
  The pulse narrows with heat at low supply (88 ps at -40 °C and 70 ps at 1.89 V on the same ff models). Inside
  the pulse generator the ramps' window (84.6 ps from ts to teb) and the gate's output pulseb (low for 103 ps)
  are whole, and the pulse dies in the three inverters after the gate: pulse1 peaks at 1.28 V (1.68 V at tt)
  and pulse2 falls only to 0.47 V. With the first of them (2 and 4 um) doubled, the pulse is 98 ps wide and
  peaks at 1.80 V at ff_hot, and the switch opens, with its gate down to 0.18 V. At tt the same change widens
  the pulse from 94 to 102 ps.

We propose, without a run of the blocks' own benches yet, that the copies take their input common mode from the
tank itself (for example a resistive tap of tank_p and tank_n) instead of a replica at another current density,
that the open path stop being a node that must discharge inside the pulse, and that the pulse gate's output
inverters be sized so that a 100 ps pulse passes them at ff, 125 °C and 1.71 V, with the middle ramp's MIM
retrimmed for the width at tt. No block was changed, because the injector bench at tt, ss_hot and ff_cold has
not been run on such a change.

### Stepper, pump and filter mended

Each cause was shown by a scratch run that took it out, and is kept with its fix in the failure log (Design
failures, Stepper and PFD; Charge pump, loop filter and bias).

- Stepper. The kit inverter that sliced the ramp flipped only when the ramp reached 0.37 V at ss_cold, against
  0.60 V at tt, because of its hvt pmos. An inverter of our own with an lvt pmos now slices it, and a larger
  MIM keeps the step at tt.
- Charge pump. With lvt mirror devices, vbp sat 0.31 V below vdd at ff_hot, so the replica's cascode ran in
  triode and the up source ran 6 % over the replica. The mirror devices on vbp are now standard Vt. The
  tracking source became one 7.3 µm finger to keep the step ratio and the tt step.
- Loop filter. At ss_cold neither bypass device conducted between about 0.8 and 1.0 V. Both are now lvt.

Every row of the three benches is met at every crossing (table above) and at the sign-off corners:

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| step_up, step_down (ps) | 400 to 800 | 619.8, 623.0 | 706.2, 709.6 | 518.1, 520.8 |
| step_order | at least 1 | 1 | 1 | 1 |
| pump_mismatch (%) | at most 5 | 0.674 | 1.777 | 0.863 |
| pump_step_ratio | 0.8 to 1.2 | 0.978 | 1.082 | 0.857 |
| pump_inputs | at least 1 | 1 | 1 | 1 |
| pump_idle | at most 0.25 | 0.133 | 0.151 | 0.207 |
| filter_bypass (ohm) | at most 2000 | 230 | 368 | 182 |
| step_up_ss_cold, step_down_ss_cold (ps), ss_hot at -40 °C | 400 to 800 | | 720.7, 724.4 | |
| pump_mismatch_ff_hot (%), ff_cold at 1.71 V and 125 °C | at most 5 | | | 1.957 |
| filter_bypass_ss_cold (ohm), ss_hot at -40 °C | at most 2000 | | 706 | |

Before the mend (CI of commit fbb3b2e, schematic) the step was 690 and 692 ps at ss_hot and 508 and 510 ps at
ff_cold, the pump's mismatch 1.73, 4.49 and 1.98 %, its step ratio 0.977, 1.021 and 0.862 and its idle share
0.123, 0.150 and 0.171 at tt, ss_hot and ff_cold. The tracking step and the pump current set the tracking
loop's gain, to which the model and the loop's presets are fitted, so the tt figures were held:

| Figure at tt | Before (commit ab94e2d) | After (commit 1a9109b) |
|---|---|---|
| Step width, up and down (ps) | 619.5, 622.0 | 619.8, 623.0 |
| Tracking step charge, up and down (fC) | 1.849, 1.893 | 1.850, 1.890 |
| PFD pump current at vtune 0.9 V, up and down (uA) | 19.61, 19.45 | 19.35, 19.31 |
| Bypass (ohm) | 624 | 230 |

The sign-off corners were run with `signoff sim signoff/wanstep.toml BENCH --corner CORNER -j 1` at commit
1a9109b on 2026-12-24 between 06:36 and 06:38 UTC, one ngspice at a time. The nine runs took 1.5 CPU minutes.
The figures before the mend at tt come from the same command at commit ab94e2d. The new rows are run by
signoff sim at every corner of the configuration, and the table gives each at the corner that the row names.

## Not run

- The injector bench at ss_hot_rc_low and ff_cold_rc_high, by plan. The pulse width moves most at ss_cold
  and ff_hot, and the bench takes about an hour of wall time a corner with one ngspice. At ss_hot_rc_low the
  scratch run of the pulse path in the findings shows that the injector fails there.
- Any bench other than each block's shortest.

## Runs

Every run is on the schematic. The runs come from four invocations of the target. The first, `make
crossings` at commit 7179f7c, still ran the injector bench ahead of the decks, so it was held once both
injector runs were going. `make crossings CROSSING_JOBS=1 BENCHES="divcheck bias loopfilter chargepump"` and
`make crossings CROSSING_JOBS=1 BENCHES="sampler stepper pfd pfdwidth buffer"` then ran the decks, one
after each injector run ended. The first invocation was let go again for the four oscillator runs and was
ended as it started the sampler again, so `make crossings BENCHES=sampler` ran the sampler once more. No
more than two ngspice of these ran at any time. The buffer's four runs were made again on its redesigned
block by `python3 benches/crossings.py all --jobs 2 --bench buffer` at commit c1f8236, which is `make
crossings BENCHES=buffer` without the layout step that the buffer does not use. They cost 8.2 CPU minutes
together.

The stepper, pump and filter were run again at commit 1a9109b, after their mend, by `python3
benches/crossings.py all --jobs 1 --bench stepper --bench chargepump --bench loopfilter`, the script that the
target runs, without the target's layout step. Their earlier runs at commit 451c91f gave the figures in the
findings above.

The oscillator's five runs were made on its new gate bias by `python3 benches/crossings.py all --jobs 1
--bench vco`, the script that the target runs, on the blocks and benches of commit 2ae8b49. The stamps of the
last four name a local commit that was rewritten before it landed, and the tree they ran on differed from
2ae8b49 only in documents and preset files of other benches. The preset runs of other benches shared the
machine, up to eight ngspice in all, so the wall minutes run over the CPU minutes. They took 9.45, 8.86, 8.83, 8.40 and 7.08 CPU minutes at ss_cold, ff_hot, ss_hot_rc_low,
ff_cold_rc_high and ff_hot_vdd_high, and made their own presets, since benches/vco_presets.json holds the
sign-off corners only. On the diode gate bias of dcf1fd7 the run at ff_hot_vdd_high (commit d4fd763) stopped
at its first read with "the swing fell from 0.1705 to 0.1309 V over 3.5 ns: the oscillator does not sustain
itself".

The held invocation reaped the injector runs only when it was let go, so their wall minutes include about
20 minutes of wait. Their logs were last written at 23:30 (ff_hot) and 23:37 UTC (ss_cold), about 51 and
58 minutes after they started.

| Bench | Corner | Command | Commit | Start | Wall minutes | Exit |
|---|---|---|---|---|---|---|
| sampler | ss_cold | `signoff sim build/crossings.toml sampler --corner ss_cold --out build/crossings/sampler_ss_cold -j 1` | b34723d | 2026-12-23 00:19 UTC | 1.4 | 0 |
| sampler | ff_hot | `signoff sim build/crossings.toml sampler --corner ff_hot --out build/crossings/sampler_ff_hot -j 1` | b34723d | 2026-12-23 00:19 UTC | 1.3 | 0 |
| sampler | ss_hot_rc_low | `signoff sim build/crossings.toml sampler --corner ss_hot_rc_low --out build/crossings/sampler_ss_hot_rc_low -j 1` | b34723d | 2026-12-23 00:20 UTC | 1.0 | 0 |
| sampler | ff_cold_rc_high | `signoff sim build/crossings.toml sampler --corner ff_cold_rc_high --out build/crossings/sampler_ff_cold_rc_high -j 1` | b34723d | 2026-12-23 00:20 UTC | 1.5 | 0 |
| stepper | ss_cold | `signoff sim build/crossings.toml stepper --corner ss_cold --out build/crossings/stepper_ss_cold -j 1` | 1a9109b | 2026-12-24 06:36 UTC | 0.2 | 0 |
| stepper | ff_hot | `signoff sim build/crossings.toml stepper --corner ff_hot --out build/crossings/stepper_ff_hot -j 1` | 1a9109b | 2026-12-24 06:36 UTC | 0.2 | 0 |
| stepper | ss_hot_rc_low | `signoff sim build/crossings.toml stepper --corner ss_hot_rc_low --out build/crossings/stepper_ss_hot_rc_low -j 1` | 1a9109b | 2026-12-24 06:36 UTC | 0.2 | 0 |
| stepper | ff_cold_rc_high | `signoff sim build/crossings.toml stepper --corner ff_cold_rc_high --out build/crossings/stepper_ff_cold_rc_high -j 1` | 1a9109b | 2026-12-24 06:36 UTC | 0.2 | 0 |
| pfd | ss_cold | `signoff sim build/crossings.toml pfd --corner ss_cold --out build/crossings/pfd_ss_cold -j 1` | 451c91f | 2026-12-22 23:42 UTC | 1.2 | 0 |
| pfd | ff_hot | `signoff sim build/crossings.toml pfd --corner ff_hot --out build/crossings/pfd_ff_hot -j 1` | 451c91f | 2026-12-22 23:43 UTC | 1.2 | 0 |
| pfd | ss_hot_rc_low | `signoff sim build/crossings.toml pfd --corner ss_hot_rc_low --out build/crossings/pfd_ss_hot_rc_low -j 1` | 451c91f | 2026-12-22 23:45 UTC | 1.1 | 0 |
| pfd | ff_cold_rc_high | `signoff sim build/crossings.toml pfd --corner ff_cold_rc_high --out build/crossings/pfd_ff_cold_rc_high -j 1` | 451c91f | 2026-12-22 23:46 UTC | 0.9 | 0 |
| pfdwidth | ss_cold | `signoff sim build/crossings.toml pfdwidth --corner ss_cold --out build/crossings/pfdwidth_ss_cold -j 1` | 451c91f | 2026-12-22 23:47 UTC | 1.6 | 0 |
| pfdwidth | ff_hot | `signoff sim build/crossings.toml pfdwidth --corner ff_hot --out build/crossings/pfdwidth_ff_hot -j 1` | 451c91f | 2026-12-22 23:48 UTC | 1.9 | 0 |
| pfdwidth | ss_hot_rc_low | `signoff sim build/crossings.toml pfdwidth --corner ss_hot_rc_low --out build/crossings/pfdwidth_ss_hot_rc_low -j 1` | 451c91f | 2026-12-22 23:50 UTC | 1.9 | 0 |
| pfdwidth | ff_cold_rc_high | `signoff sim build/crossings.toml pfdwidth --corner ff_cold_rc_high --out build/crossings/pfdwidth_ff_cold_rc_high -j 1` | 451c91f | 2026-12-22 23:52 UTC | 2.1 | 0 |
| chargepump | ss_cold | `signoff sim build/crossings.toml chargepump --corner ss_cold --out build/crossings/chargepump_ss_cold -j 1` | 1a9109b | 2026-12-24 06:36 UTC | 0.2 | 0 |
| chargepump | ff_hot | `signoff sim build/crossings.toml chargepump --corner ff_hot --out build/crossings/chargepump_ff_hot -j 1` | 1a9109b | 2026-12-24 06:37 UTC | 0.2 | 0 |
| chargepump | ss_hot_rc_low | `signoff sim build/crossings.toml chargepump --corner ss_hot_rc_low --out build/crossings/chargepump_ss_hot_rc_low -j 1` | 1a9109b | 2026-12-24 06:37 UTC | 0.2 | 0 |
| chargepump | ff_cold_rc_high | `signoff sim build/crossings.toml chargepump --corner ff_cold_rc_high --out build/crossings/chargepump_ff_cold_rc_high -j 1` | 1a9109b | 2026-12-24 06:37 UTC | 0.2 | 0 |
| loopfilter | ss_cold | `signoff sim build/crossings.toml loopfilter --corner ss_cold --out build/crossings/loopfilter_ss_cold -j 1` | 1a9109b | 2026-12-24 06:37 UTC | 0.1 | 0 |
| loopfilter | ff_hot | `signoff sim build/crossings.toml loopfilter --corner ff_hot --out build/crossings/loopfilter_ff_hot -j 1` | 1a9109b | 2026-12-24 06:37 UTC | 0.1 | 0 |
| loopfilter | ss_hot_rc_low | `signoff sim build/crossings.toml loopfilter --corner ss_hot_rc_low --out build/crossings/loopfilter_ss_hot_rc_low -j 1` | 1a9109b | 2026-12-24 06:37 UTC | 0.1 | 0 |
| loopfilter | ff_cold_rc_high | `signoff sim build/crossings.toml loopfilter --corner ff_cold_rc_high --out build/crossings/loopfilter_ff_cold_rc_high -j 1` | 1a9109b | 2026-12-24 06:38 UTC | 0.1 | 0 |
| bias | ss_cold | `signoff sim build/crossings.toml bias --corner ss_cold --out build/crossings/bias_ss_cold -j 1` | 451c91f | 2026-12-22 23:30 UTC | 0.0 | 0 |
| bias | ff_hot | `signoff sim build/crossings.toml bias --corner ff_hot --out build/crossings/bias_ff_hot -j 1` | 451c91f | 2026-12-22 23:31 UTC | 0.0 | 0 |
| bias | ss_hot_rc_low | `signoff sim build/crossings.toml bias --corner ss_hot_rc_low --out build/crossings/bias_ss_hot_rc_low -j 1` | 451c91f | 2026-12-22 23:31 UTC | 0.0 | 0 |
| bias | ff_cold_rc_high | `signoff sim build/crossings.toml bias --corner ff_cold_rc_high --out build/crossings/bias_ff_cold_rc_high -j 1` | 451c91f | 2026-12-22 23:31 UTC | 0.0 | 0 |
| buffer | ss_cold | `signoff sim build/crossings.toml buffer --corner ss_cold --out build/crossings/buffer_ss_cold -j 1 --samples 20` | c1f8236 | 2026-12-24 07:14 UTC | 2.2 | 0 |
| buffer | ff_hot | `signoff sim build/crossings.toml buffer --corner ff_hot --out build/crossings/buffer_ff_hot -j 1 --samples 20` | c1f8236 | 2026-12-24 07:14 UTC | 2.1 | 0 |
| buffer | ss_hot_rc_low | `signoff sim build/crossings.toml buffer --corner ss_hot_rc_low --out build/crossings/buffer_ss_hot_rc_low -j 1 --samples 20` | c1f8236 | 2026-12-24 07:16 UTC | 2.0 | 0 |
| buffer | ff_cold_rc_high | `signoff sim build/crossings.toml buffer --corner ff_cold_rc_high --out build/crossings/buffer_ff_cold_rc_high -j 1 --samples 20` | c1f8236 | 2026-12-24 07:16 UTC | 2.0 | 0 |
| divcheck | ss_cold | `signoff sim build/crossings.toml divcheck --corner ss_cold --out build/crossings/divcheck_ss_cold -j 1` | 451c91f | 2026-12-22 23:31 UTC | 6.0 | 0 |
| divcheck | ff_hot | `signoff sim build/crossings.toml divcheck --corner ff_hot --out build/crossings/divcheck_ff_hot -j 1` | 451c91f | 2026-12-22 23:37 UTC | 5.5 | 0 |
| divcheck | ss_hot_rc_low | `signoff sim build/crossings.toml divcheck --corner ss_hot_rc_low --out build/crossings/divcheck_ss_hot_rc_low -j 1` | 451c91f | 2026-12-22 23:42 UTC | 4.9 | 0 |
| divcheck | ff_cold_rc_high | `signoff sim build/crossings.toml divcheck --corner ff_cold_rc_high --out build/crossings/divcheck_ff_cold_rc_high -j 1` | 451c91f | 2026-12-22 23:47 UTC | 4.9 | 0 |
| vco | ss_cold | `signoff sim build/crossings.toml vco --corner ss_cold --out build/crossings/vco_ss_cold -j 1` | 2ae8b49 | 2026-12-24 23:51 UTC | 9.6 | 1 |
| vco | ff_hot | `signoff sim build/crossings.toml vco --corner ff_hot --out build/crossings/vco_ff_hot -j 1` | 2ae8b49 | 2026-12-25 00:01 UTC | 9.0 | 0 |
| vco | ss_hot_rc_low | `signoff sim build/crossings.toml vco --corner ss_hot_rc_low --out build/crossings/vco_ss_hot_rc_low -j 1` | 2ae8b49 | 2026-12-25 00:10 UTC | 8.9 | 1 |
| vco | ff_cold_rc_high | `signoff sim build/crossings.toml vco --corner ff_cold_rc_high --out build/crossings/vco_ff_cold_rc_high -j 1` | 2ae8b49 | 2026-12-25 00:19 UTC | 8.5 | 0 |
| vco | ff_hot_vdd_high | `signoff sim build/crossings.toml vco --corner ff_hot_vdd_high --out build/crossings/vco_ff_hot_vdd_high -j 1` | 2ae8b49 | 2026-12-25 00:27 UTC | 7.2 | 0 |
| injector | ss_cold | `signoff sim build/crossings.toml injector_serial --corner ss_cold --out build/crossings/injector_ss_cold -j 1` | 7179f7c | 2026-12-22 22:39 UTC | 76.9 | 1 |
| injector | ff_hot | `signoff sim build/crossings.toml injector_serial --corner ff_hot --out build/crossings/injector_ff_hot -j 1` | 7179f7c | 2026-12-22 22:39 UTC | 76.9 | 1 |
