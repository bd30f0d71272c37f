# Design failures

Each entry gives what failed, why, and what we changed. They are grouped by block, in the order in which
they were met.

## Kit and simulator

- A fingered nfet_01v8 whose total width fell in the 3 to 7 um bins gave nonsense currents or a BSIM4 fatal
  error (u0 < 0). The kit bins on total width but scales with the finger width. We keep such devices at one
  finger below 7.5 um and use fingers of 3 to 4 um above that.
- Some pfet_01v8 finger counts gave a quarter of the expected current (w=6 nf=6 gave 256 uA against 1.15 mA at
  nf=1). Every fingered PMOS is now checked against its single-finger current.
- Scratch runs without the start-up file that signoff uses (ngbehavior=hsa) binned fingered devices
  differently, and read a stepper pulse 40 ps short. Scratch runs now load the same start-up file.
- `signoff sim` clears a bench's run folder when the next corner starts, so a corner's results must be
  copied out before the next run.
- The varactor model aborted a transient with "timestep too small" (cosh out of range) when a stop time fell on
  a whole picosecond. Stop times are offset by 0.7 ps.

## Oscillator and coil

- The tail mirror gave 56 uA in the first transient, because uic skipped the operating point and the mirror
  gate charged slowly. The benches start from the operating point and kick the tank with a small .ic.
- The first tank ran at 3.3 to 5.2 GHz with its tail at 0.1 V. The pairs were too small for both frequency and
  headroom. We moved to an 80 um low-Vt NMOS pair, a wider PMOS pair and a fixed MIM across the tank.
- The bank step from code 15 to 16 was 1.45 times the mean, because fixed switch and wire capacitance shrink
  the small bits. The MIM of each bit was trimmed from its measured step.
- Reach above vtune 0.9 V fell to 2.1 steps at ss_hot, where the varactor threshold rises by 0.11 V. A wider
  PMOS pair lifts the common mode, and the varactor count and bank step were set for that corner.
- The varactor's Q was 3 to 7 in its transition at l=0.5 because of the kit's well resistance. Minimum length
  units (w=2 l=0.18) give a Q of 10 to 16.
- The least reach at ss_hot was 2.48 steps, on codes 0 to 2 above the band. The bank MIMs were scaled by
  0.97, and the redesigned oscillator reaches 3.04 steps there.
- The pull curve was one-sided because the oscillator lost about 14 MHz per 100 mV of amplitude, so the
  amplitude dip of every pulse advanced the phase. The first diagnosis (the tank's common mode) was wrong, and
  scratch runs with ideal elements ruled it out. Scratch runs at tt then showed the pairs setting the slope:
  the first loop's pairs gave -15.6 MHz per 100 mV, half-size pairs -5.5 and quarter-size pairs +1.3. The pairs
  are now 32 um (nmos) and 56 um (pmos).
- Quarter-size pairs with their gates tied straight to the tank left the tail at 0.2 to 0.3 V at ss_hot, and
  the tail current compressed. The nmos gates now couple through MIMs from their own bias.
- With a narrow pmos pair the tank common mode moved with the current and tuned the varactors (+12.7 MHz per
  100 mV at ff_cold). The varactors now sit on coupling MIMs with their own bias, which also cuts the
  varactors' own rectification. Linear MIMs in their place gave -1.8 MHz per 100 mV, so the varactor was the
  rest of the slope.
- A 150 kohm divider behind 2.7 pF of varactor coupling drifted the frequency 2 MHz over 150 ns. Diode-
  connected lvt pmos now hold the coupled nodes.
- One varactor bias gave Kvco 190 MHz/V at 2.4 GHz. Two halves biased 0.5 V apart give 102 to 128 MHz/V.
- An nmos-only drive with an lvt pmos load gave amplitudes of only 0.33 to 0.69 V and slopes of -3 to -6.7 MHz
  per 100 mV, so both pairs stay.
- vbn took over 40 ns to settle behind 5 pF from one 20 uA unit. Four units at 75 uA with 0.8 pF settle
  within 10 ns.
- The varactors rectify 26 to 69 mV onto their coupled bias at start-up, which drains with about 12 ns, so
  the oscillator bench's 44 ns reads were up to 0.42 MHz low. A preset from one long run does not carry to
  other codes (at the code it came from it cut the 30 ns error only from 1.0 to 0.42 MHz). The bench now fits
  frequency against the coupled node's voltage over three windows and reads it where the node is back at its
  starting value, within 0.08 MHz of 80 to 150 ns runs at tt.
- The oscillator bench took about 29 CPU minutes a corner. Preset runs of 10 ns read 0.2 to 0.5 MHz off at
  first, and an 80 ns scratch run that saved every node (code 0, 0.4 V, tt) showed why: the plates of the bank
  bits that are off moved by up to 100 mV over 100 ns behind their weak pull-ups, besides the varactor and gate
  nodes. The bench now presets the varactor nodes, the nmos gates and the off plates from jump runs at codes 0
  and 31 (three passes of 6 ns) and a 150 ns run, runs the codes that a bank fit picks, and reads 10 ns runs.
  At tt (schematic, `signoff sim ... vco --corner tt`, VCO_JOBS=1) it gave 2.2014 / 2.6619 GHz, 84.01 MHz
  overlap, 4.373 steps and 1.243 MHz per 100 mV against 2.2013 / 2.6618, 84.0, 4.39 and 1.233 from the
  clean-clone run of the full bench, settle_mhz 0.094, in 5.85 CPU minutes. Tuning points at 0.4 and 1.4 V
  came within 0.1 MHz of the sweep's 32 ns reads for codes 0 to 8. Not yet run at ss_hot or ff_cold.

## Acquisition

- acquire_direction missed at ss_hot (late run +0.468 mV against 0.5). A loop filter alone, fed 200 fC in
  10 ns, moved C1 by 0.553 mV at tt, 0.387 mV at ss_hot and 0.795 mV at ff_cold 30 ns later, so the charge
  reaches C1 30 % slower at ss_hot (high resistor and capacitor corners). Fitting the moves of the clean-clone
  run to a common drift gives about -0.1 mV from the oscillator's start-up settling through the varactors,
  which works against the late run. Not yet proved by a run with the pump off.
- A first error of 8 to 9 ns was tried to keep the pump on. The PFD lost the error once it passed a period
  (early run at ss_hot: -0.401 mV, late +0.592 mV, 11.2 CPU minutes), so the first error must grow to the wrap
  point on the last pulse only.
- The reading of C1 over the whole run was exposed to the start-up drift above (not proved as the cause of
  the miss), and the runs cost 5.6 CPU minutes a corner. The bench now starts both runs from presets taken from its own long
  run and reads vtune's step across the first PFD cycle, outside the pulse, so the drop across R is left out.
  Both runs then read -7.1 to -8.1 mV early and +5.3 to +5.5 mV late at the three corners, in about 1.5 CPU
  minutes a corner (acquisition bench, schematic).

- Still open: cutting only the nmos tail leaves the pmos half of the drive running during the pulse, so beta is
  near pi cos(theta_s)/(4Q), half the current-limited figure of the plan, and the pull curve's extremes are
  about +-55 mrad against 75. A scratch run with an ideal switch on the pmos sources, opened with the tail,
  gave +85 and -79 mrad at the same phases, so a head switch is the way.
- Still open: the amplitude-to-phase slope is 2.23 MHz per 100 mV at ff_cold (code 0, vtune 0.4 V) against
  the 1.5 of our own row.

## Injection path

- A scratch tank started with .ic on the tank nodes put 0.18 A through the coil and never oscillated. Tanks
  are started with a short current kick.
- The injector's switch gate took over 100 ps to close through the replica of the sampler's precharge load,
  and the source node fell to 0 V while open. A second copy of the clock stage drives a strong pull-up and a
  dump device that carries the tail current while the switch is open.
- Kit gates in the pulse generator gave 100 to 180 ps edges whatever the starving current. The generator uses
  its own gates.
- The pulse width held only at tt (150 ps at ff_cold, a runt at ss_hot), because the end edge passed a PMOS
  input on a slow starved ramp while the start edge passed a fast NMOS input.
- Starved minimum-size inverters driven by the previous slow ramp set the delay themselves, not ib: the pulse
  was 290 to 451 ps and barely moved at half the current. Each ramp is now a node discharged by an ib mirror
  through a wide switch from a sharp edge.
- A starving mirror placed on the ramp node added its own capacitance, so the ramp rate ignored its width, and
  it pulled ib down by 70 mV. The mirror now sits below the switch.
- Start and end edges taken from one chain left two buffers' delay (20 % over corners) in the width. Parallel
  ramps from one edge, ending on the ramp with the MIM, cancel them (86 to 107 ps over the three corners).
- A three-high NAND stack with 2 um nmos fell slowly at ss_hot, and the output chain shrank the pulse to a
  runt of 1.31 V. The nmos are now 4 um.
- The phase sampler decided 21 ps after the injection's lock point at tt, because the replica covered the
  sampler's clock stage but not its own path to the sampling instant. Extra gate load or weaker inverters in
  the injector added a flat 19 to 22 ps, while the aperture moves 52 ps from ff_cold to ss_hot. Low-Vt
  pull-downs on the gate tracked the aperture but stretched the cut to 155 ps. Copies of the sampler's front
  end, one for each switch edge, now drive the switch.
- Widening the cut from 95 to 120 ps made the first loop's pull curve one-sided (+136 against -0.6 mrad).
- The sampler's aperture depends on the common mode (110 ps at 0.9 V against 94 ps at 1.1 V, tt), so the
  sampler bench measures at the tank's 1.1 V.
- The injector bench read f0 6 ns after start-up, 3.5 MHz below the settled value at tt. The hold runs now
  detune from a frequency read 50 to 60 ns after start-up.
- With the tail alone cut, the pmos pair kept driving the tank through every pulse, and the pull curve's
  smaller extreme stayed near 50 mrad at tt. We tried a head switch that opens the pair's supply with the tail. Driven by
  one inverter from the tail switch's gate, it opened 54 ps after the tail, the two cuts together spanned about
  160 ps, and beta fell to 0.072 from 0.100 with the tail alone (single-pulse sweeps of the injector bench's
  deck, schematic, tt). A transmission gate in the tail's path to match that inverter widened the tail's cut to
  121 ps and left the head 25 ps late (beta 0.105). Both switches on one drive node, the tail through two
  small stages and the head through one large stage, gave beta 0.148 and extremes of +90 and -78 mrad in
  the same sweep.
- An ideal 1 ohm head switch on the transmission-gate drive gave beta 0.080 and a one-sided curve (+59 against
  -39 mrad) at tt, below the transistor switch's 0.105 on the same drive. The head switch's resistance and
  charge are therefore not what limited those curves; the cause was not pinned down further.
- At ss_hot the head switch's gate rose only to 1.29 to 1.50 V of 1.71 V before drive rose again, and with
  wider tail stages loading drive the smaller extreme fell from 66 to 62 mrad. A stronger head stage gave the
  gate its full swing but opened the head 40 ps before the tail, and the curve grew one-sided (+81 against
  -62 mrad, mean 8.2 mrad). The smaller extreme at ss_hot stayed short of 75 mrad (single-pulse sweeps,
  schematic).
- With the head switch the injector bench at tt (commit 44e84b8, schematic) gives beta 0.136 but a
  smaller extreme of 72.1 mrad and a hold run that swings 3.34 ps over its last 10 cycles against 2 ps. The
  lock point stays near 349 degrees at the switch's centre (347 with the tail alone), but the tail's two extra
  stages open the switch later, so the lock point now lies 58 ps from the phase sampler's aperture centre and
  sclk needs trimming again. The bench's hold runs took 18.6 CPU minutes each, against about 12 before.
- The 120 um head switch breaks the oscillator's amplitude-to-phase budget. On the vco bench (commit 44e84b8,
  schematic) the slope is 6.68 MHz per 100 mV at tt and 8.29 at ff_cold (code 0, vtune 1.4 V) against 1.5,
  and the amplitude at the 2.4 GHz code falls to 0.75 V at tt and 0.40 V at ss_hot. The same bench at tt with
  the head switch replaced by a short gave 1.32 MHz per 100 mV and 1.02 V. The likely path is the switch's drop
  (71 mV at tt, 76 mV at ss_hot), which grows with the tail current and so moves the tank's common mode with
  the amplitude, but no run has separated it. The head switch was left out of the design, which still cuts
  the tail alone. It needs a far smaller drop, or another way of cutting the pmos drive, before it can return.

## Sampler

- The clock stage rose in 150 ps because of the PMOS finger trap above.
- The first aperture run had both sine sources in phase, so the input was common mode only. The inn source
  now has the negative amplitude.
- The offset search showed false hysteresis of up to 8 mV. The decision was read before the slow NOR latch
  had settled, and a NAND latch loaded the two sides unequally. Inverters now sit between the StrongARM and a
  NOR latch, and the decision is read 850 ps after the edge.
- The aperture centre lies 73 to 125 ps after the clock pin over corners (94 ps at tt), far from the plan's
  36 to 58 ps. The injector now copies the sampler's front end, so the skew follows it. Kickback at the crest
  (the slope sampler) is 2 fC, which is not yet shown to matter.

## Stepper and PFD

- t_step spread from 448 to 702 ps over corners because the switch above the starved mirror pushed the
  mirror out of saturation at ss_hot. The switch was widened.
- Each stepper edge kicked the shared ib line by 76 mV through the mirror gate. The gate is now fed through
  51 kohm and 200 fF, and the kick is 2 mV.
- At the ss_cold crossing (ss, 1.71 V, -40 °C) the step was 842 ps up and 845 ps down, against at most 800.
  The kit inverter that sliced the ramp has an hvt pmos, and there it flipped only once the ramp had fallen to
  0.37 V, against 0.60 V at tt. A scratch copy of the bench's deck (commit ab94e2d, schematic) whose slicer was
  an ideal one at a fixed fraction of vdd gave 602 ps at ss_cold and 564 ps at tt. The slicer is now an inverter of our own with an lvt pmos, whose trip
  stays at 0.89 to 0.92 V, and the ramp's MIM grew from 4.8 × 4.9 to 5.4 × 5.52 µm to hold 620 ps at tt. The
  step is now 721 ps at ss_cold and 492 ps at ff_hot (signoff sim, commit 1a9109b, schematic).

## Charge pump, loop filter and bias

- The up current fell by 1.6 uA over vtune because the PMOS cascode bias left the reference cascode in
  triode. Wide low-Vt devices in weak inversion fixed it.
- With the current steered at the cascode foot, an idle cascode's source crept towards vtune and a 0.6 ns
  step lost 2 to 3 fC. A bleed of about 1 uA keeps each idle cascode on.
- Break-before-make in the switch drivers made up and down steps differ by 14 %. Phase splitters with a
  transmission gate make each pair cross at mid-rail (ratio 1.03 at tt).
- The vpre follower at 10 uA needed 0.4 us to preset 70 pF. Its output devices now run at 20 uA.
- The bypass transmission gate at w=4/8 gave 1.9 kohm at mid-rail. It is now w=12/24 (624 ohm at tt).
- The tracking step was a full 20 uA step of about 0.6 ns, 12 fC or about 21 kHz at tt. Against beta 0.084
  that is about 250 kHz of step over beta, where the budget is 65 kHz, and the settling runs ended in a limit
  cycle of 8 to 10 ps. up_trk and dn_trk now steer a 4 uA source and sink of their own into the sources of the
  main cascodes, which gives 2.85 fC (about 5 kHz) at tt, and the PFD inputs alone steer the 20 uA pair.
- The two bleeds cancelled on vtune only to +91 nA at tt, +190 nA at ss_hot and -106 nA at ff_cold, 0.9 to
  1.9 fC a reference cycle against the new step's 2.8 fC. The NMOS bleed (l=2, from ib) ran 0.75 to 1.07 uA
  over corners and the PMOS bleed (from vbp) 0.93 to 0.98 uA. The PMOS bleed now mirrors a second copy of the
  NMOS bleed, which held the ratio of the two at 1.108 at all three corners, and the diode of that mirror is
  10 % wide to take the rest out. The idle current is now 9 to 25 nA at 0.9 V and at most 0.29 fC a cycle over
  0.4 to 1.4 V.
- At the ff_hot crossing (ff, 1.71 V, 125 °C) the up current was 6 % over the down one and the mismatch 7.60 %.
  The replica copied the sink to 0.2 %, but the lvt mirror on vbp needed only 0.31 V of gate drive there, so
  vbp (1.402 V) sat above the lowest source voltage at which the replica's cascode could stay saturated. That
  cascode ran in triode with its source at 1.441 V, and the replica's mirror device saw 0.23 V on its drain
  against the up source's 0.37 V. Raising vcp alone to 1.10 to 1.25 V in a scratch copy of the pump bench
  (commit ab94e2d, schematic) left 6.9 to 10.0 %, because no cascode bias fits both devices into 0.31 V. The mirror devices on vbp are now standard Vt, so vbp
  sits about 0.9 V below vdd. The mismatch is 1.96 % at ff_hot and 0.67 % at tt (signoff sim, commit 1a9109b,
  schematic).
- With the standard-Vt mirror, the tracking source in two 3 µm fingers ran cold-high and hot-low against its
  20 µA reference, and the step ratio reached 1.194 at ss_cold. It is now one finger of 7.3 µm, close to the
  mirror's own 8 µm fingers, which holds the ratio at 0.86 to 1.10 over the corners and crossings and the tt
  step at 1.85 fC.
- At the ss_cold crossing the bypass read 10.4 kohm against 2 kohm. With full-rail gates, neither device of
  the transmission gate conducted between about 0.8 and 1.0 V of vtune. In scratch copies of the filter bench
  (commit ab94e2d, schematic) with the pmos off the reading at 0.9 V
  was 11.4 kohm, with the nmos off 22.7 kohm, and R alone is 27.9 kohm. Both devices are now lvt (the pmos at
  its shortest length, 0.35 µm), which gives 706 ohm at ss_cold and 230 ohm at tt.

## Buffer

- The duty loop oscillated near 80 MHz because the chain's gain to a bias shift was five times the estimate.
  The chain was made faster and the amplifier current and integrator were sized from the measured gain.
- The operating point ran away on nodes whose only DC path was an xhigh_po resistor (its voltage
  coefficient). Those nodes use high_po.
- The amplifier's tail collapsed at ss_hot with a regular-Vt pair at 0.86 V. It uses a low-Vt pair.

## Divider

- At 3.4 GHz input and ss_hot the end-of-count nor4 (four series PMOS) missed its 590 ps cycle. The compare is
  split into two nor2 halves ANDed inside the reload flop.
- The e3 look-ahead path settled 507 ps after the edge. The clear by the reload flop moved into the input
  stage of each flop, so every D is one gate from the flops.
- As a command bench the divider check could not find the kit cells of its own drivers. It is a plain deck
  with a script that counts.
- The divider check capped its step at 5 ps and saved every node, so a corner took 3.4 to 3.9 CPU minutes
  and 0.9 GB, with four steps in five at TMAX. A run with TMAX removed took 2,403 points against 8,480, while
  a coarser input step or a sine source barely moved the count. It now runs at a 10 ps TMAX and saves only the
  three nets it reads (2.0 to 2.3 CPU minutes a corner, edges within 1.1 ps of a 1 ps run).

## Divider layout

- The poly bar that joins the fingers of xmp10 in the divide-by-2 stopped 0.075 um short of the last finger's
  outer edge, which left a narrow sliver (poly.1a in both DRC decks). The bar now ends on that edge.
- The divide-by-2's n-tap diffusion sat 0.08 um inside the n-well edge against the 0.18 um of diff/tap.10. The
  tap strip moved inward and the n-well grew.
- Saved under a path, the cell was named build/layout/div2 in the GDS. The script now saves and writes the GDS
  from inside build/layout.
- Extracted, the divide-by-2 divides exactly only up to 3.4 GHz at ss_hot with a 60 fF load, where the bare
  schematic reached 3.6 GHz. Removing only the core nets' wire capacitance, or only the driver's, each brought
  3.6 GHz back in copies of the extracted netlist, so the load is spread over many nets. Closing up the tracks
  took the cell from 143.3 to 116.5 um2 and raised the 3.4 GHz swing from 1.24 to 1.42 V.
- The counter's first layout, one row with metal3 tracks above and below, miscounted every code at ss_hot and
  2.7 GHz once extracted. With every wiring capacitor removed code 3 counted, and scaled to 0.5 it still passed
  while 0.75 failed, so wire capacitance was the cause. Removing only rn and r did not help. Three rows, with
  the gates between two rows of flops, shortened the look-ahead and next-state nets (d3 from 17.7 to 8.4 fF).
- The three-row counter still missed code 3. Removing only the capacitance of the flops' input node x restored
  the count, since x charges through two series pfets. Wiring x and qb on metal1 inside each flop took x from
  7 to 9 fF to about 2 fF, and code 3 now counts. Codes 4 to 15 still miss at ss_hot: in code 12 e2 is never
  set, because q1, q1n, de2 to e2 takes about 750 ps against the 740 ps cycle (q1 22 fF, q1n 15, de2 11), and
  no single group of nets, nor all wiring scaled to 0.75, brings it back. Open.

## Closed loop

- The behavioural oscillator stopped with "timestep too small" three times: a tuning capacitor in series with a
  following source, then a differentiated sense current, then XSPICE events landing just after accepted time
  points because every delay was a multiple of TMAX. The stand-in tunes with an inductive current from an
  integrator, and the loop benches use TMAX 1.99 ps.
- The lock run started 25 ps from its aim because the sclk delay and the first edge were measured from
  different points of the source edge. Both use the edge's middle.
- With every block on transistors the operating point failed, and a 24 ns free run took over 30 CPU minutes.
  The divider's dynamic stages have no DC solution while running. The benches hold rst_n low through the
  operating point and release it at 1 ns.
- A bench that reads the frequency within the first 25 ns after start-up was 2 to 5 MHz off the settled
  oscillator, because vbn settles for over 40 ns once the tank swings (the tail drain pumps charge into it
  behind its 5 pF). The bias block now settles vbn within 10 ns, and every loop run starts from a preset of vbn
  and the tank's swing taken from a long free run.
- The first closed loop did not lock at tt. With the pulses on, the oscillator ran 1.5 to 3 MHz fast, outside
  the one-sided injection range, so the phase slipped every cycle and the stepper, which follows a phase
  decision that flips at each half-cycle slip, walked vtune up and down without removing the offset. The cause
  was the oscillator's amplitude-to-phase slope (see the oscillator).
- The loop bench took over an hour a corner and chose its deck from a measured CPU rate. The settling runs now
  always use the stand-in oscillator and dividers at a 3.99 ps TMAX, fitted at that TMAX (the settled phase
  within 0.49 ps of a 1.99 ps run at tt), with KLU, which cut 25 % with crossings unchanged. Device bypass cut
  another 20 % but moved the frequency 1.36 MHz, so it is not used.
- The stand-in's flux integrator started out of step with the coil current, so for about 10 ns the stand-in ran
  6 to 7 MHz off and the tuning fit missed by 1 to 5 MHz. The bench now starts it from the coil's own current.
- An unbounded amplitude-to-phase term in the stand-in stopped ngspice with "timestep too small" at start-up. It
  is bounded by a tanh over +-0.2 V, with 50 ps of lag.
- The stand-in's shift from the small oscillator deck to the top level differs from the transistors', so
  settling runs started 71 and 31 steps low instead of 20. Pilots now re-aim the runs.
- Scratch runs without signoff's start-up file (ngbehavior=hsa) gave frequencies 1.2 MHz off. They now set
  SPICE_USERINIT_DIR.
- With the first loop's +21 ps sampler skew, the pulses held the phase in both settling runs while tracking
  walked vtune away from lock by about 1.5 times the starting detuning (detuning removed -155 %). The tracking
  loop settles where the sampler reads zero, which the skew puts off the lock point.
- The new oscillator's coupled varactor nodes were not preset, so short tuning runs read the transistors
  about 300 kHz fast and the stand-in was fitted to that. Each varactor pair is now preset from the long run.
- Long runs at 16 and 24 uA from a 20 uA preset still moved 300 kHz in their last 10 ns, which gave a false
  slope. Frequency and amplitude are now extrapolated over three windows.
- A two-parameter tank fit left a 425 kHz bow against the new varactor curve. Fitting its midpoint as well
  brings the stand-in within 30 kHz.
- The stand-in's beta does not follow 1/amplitude (it went about as amplitude to the -1.5), so the amplitude
  that matches the transistors' beta is now interpolated from pull curves at two amplitudes.
- The tracking read the oscillator as late at the loop bench's lock point and raised vtune every cycle while
  the pulses held the phase. The samplers' input pairs load the tank while sclk is high, which cost 34 mrad
  a reference cycle (0.54 MHz) at tt, and the bench took its lock vtune from pilots whose ref never rose and
  its pull curve against a run with no ref edge. Its lock vtune was 4.2 mV low, and the curve's mean carried
  24 mrad of sampler load, which moved the lock point 20 degrees early. With the samplers' clocks tied low the
  loss was 0.0 mrad, and a run started at the corrected vtune stepped down instead of up. The pull curve is now
  taken against a run with the ref edge and the injector off, and every lock vtune includes the samplers'
  shift.
- Still open: at the corrected lock point the phase sampler's aperture centre lies 13.2 ps after the tank's
  rising crossing at the top level (tt), against -1.1 ps on the injector bench, so the loop rests 12.7 degrees
  early with about 0.25 MHz of static detuning. A run started there with that detuning held the phase within
  2.2 ps over ten cycles, with the decision changing sign.
- Still open: the loop does not settle at tt. On the loop bench's small deck the transistors' pull curve has
  beta 0.084, a mean of +3.8 mrad and a smaller extreme of 43 mrad, and one tracking step moves the oscillator
  about 21 kHz, so step over beta is about 270 kHz against the 65 kHz budget. The phase answers a detuning
  only over about 13 cycles, so the tracking runs about 13 steps past the point where its decision changes,
  and the settling runs swing by 10 to 15 ps with a period of about 40 cycles.
- The stand-in could be fitted to the transistors' beta or to their pull curve's mean, not both, because its
  amplitude was the only parameter that moved the curve (14 mrad apart at tt). It now has ymean, a tuning
  current while its pairs are cut, which moves the mean alone, and its amplitude is fitted to the curve's
  swing, which is defined whether or not the curve has lock points. Its lock points still come 8 to 10 degrees
  later than the transistors'.
- Still open: t_step comes out at 508 ps at ff_cold, 619 ps at tt and 690 ps at ss_hot, so the tracking step
  grows where beta is lowest (0.065 at ss_hot against 0.084 at tt). With the tt gain of 127 MHz/V, since the
  gain at ss_hot was not taken, the step at ss_hot is about 5.8 kHz and step over beta about 89 kHz against
  the 65 kHz budget. A delay biased from ib follows the pulse width, not beta.
- Still open: with the 5 kHz step the settling runs at tt held the phase within 1.6 ps over their last ten
  cycles, but vtune was still ramping by one step a cycle at cycle 60, and settle_rise ended 1.6 mV from the
  lock vtune (detuning removed -110.8 %). Runs started within 10 ps and 1 ps of the settled phase stepped down
  through the lock vtune as well, so the tracking loop rests about 2 mV (256 kHz) below it. That is about the
  static detuning that the phase sampler's 13 ps skew at the top level gives, not yet proved by a run without
  the skew.
- The phase sampler's aperture centre lay about 14 ps after the tank's crossing at the injection lock point at
  the top level (tt), while the injector bench read -1.1 ps, because sclk had been trimmed on that bench. Its
  deck feeds iref through 1 Mohm instead of 10 Mohm, which moves sclk 3.5 ps against the switch, and leaves
  out the clock buffer, the loop filter on vtune, the second ref buffer and the stepper and pump on ib. With
  all of them put in, the lock point on that deck moved about 11 ps, the clock buffer alone about 0.7 ps.
  Reading single pulses for only 7 ns after each adds about 3.5 ps more. sclk was trimmed on the top level in lock instead, where the crossing now comes about
  1 ps before the aperture centre at tt.
- The samplers' clocks stayed high for the whole high half of ref, and their input pairs loaded the tank all
  that time (36 mrad a reference cycle, 0.58 MHz, on the injector bench's deck at tt). An end ramp now drops
  both clocks about 1.4 ns after they rise, which leaves 12 mrad (0.20 MHz).
- The loop bench at ss_hot (clean-clone run of commit 415aaa4, schematic) swung 5.1 ps in its falling settling
  run against 2 ps, with beta 0.069 on the loop's deck and t_step 690 ps, so the step over beta is about
  89 kHz against the 65 kHz budget. t_step comes from a delay biased like the pulse generator's, which follows
  the pulse width rather than beta. Not fixed yet: a larger beta (head switch) or a step that falls with beta.
- The tracking step was sized at tt, so at ss_hot, where beta is lowest (0.069 on the loop's deck) and t_step
  longest, step over beta was about 89 kHz against 65. The tracking source and sink were cut to about 2.5 uA,
  which puts the step near 1.9 fC at every corner and the ratio of up to down within 0.86 to 1.02.
- The settling runs never reached the tracking loop's limit cycle, yet the lock row read them as settled
  because the injection holds the phase within 2 ps while vtune ramps one step a cycle. A cycle model fitted to
  the tt runs needs 140 to 170 cycles from a 60 degree start against 60 run, and puts the loop's rest 67 to
  118 kHz from the lock vtune because of the phase sampler's 4 to 5.5 ps skew on the loop's deck. The bench
  now counts the turns of vtune in each run's last 20 cycles (row loop_settled). Not fixed: the runs are
  still 60 cycles long, because a longer run would exceed 20 CPU minutes.
- With the stand-in's ymean fitted to the transistors' mean pull, its lock points fell about 8 degrees after
  the transistors' at tt, which at beta 0.083 moves the tracking loop's rest by about 180 kHz. ymean now places
  the stand-in's lock points on the transistors', first from the recorded curves and then from the stand-in's
  own two pulses on the top level.
- Started four tracking steps from the model's predicted rest (make loop-rest), both settling runs at tt
  stepped up in every one of their 20 tracking cycles, at both lock points, and their last ten cycles swung 2.2
  to 2.3 ps, which would miss lock_tt. Moving the stand-in's lock point onto the transistors' top-level one did
  not change a single decision. The transistor run started at the same predicted rest held its phase. The
  stand-in's tank sits at a common mode of 1.22 V against the transistors' 0.89 V, and moving it with the
  stand-in pairs' thresholds shifted its tuning by 7.7 MHz and left it drifting 0.55 MHz over its pilot, so
  that attempt was withdrawn. Not fixed, so the loop bench in CI keeps its settling runs from 100 kHz of
  detuning, and the runs from the predicted rest stay a make target.
- The compare bench made the characterisation's long run and both preset corrections on every run, about
  0.8 CPU minutes at tt, although the presets were kept for the same cells. The netlist's first line names the
  bench that wrote it, so its digest never matched the model bench's. The digest now leaves out comment lines.
- A width deck started one step below the kept threshold (70 ps at tt) read wide in its first cycle, where the
  full deck from 40 ps read narrow at 70 ps in its fourth cycle. The shortened deck therefore keeps its first
  cycle at 40 ps and stops two steps past the kept thresholds, so its cycles repeat the full deck's.
- With the pilots and the run step on transistors at a largest step of 3.99 ps instead of 1.99 ps, the compare
  bench at tt took 10.65 CPU minutes against 17.18, but the transistors' phase error decayed 0.151 a cycle
  against 0.122, and phase_step_error_pct rose from 14.21 to 22.32 and decay_error_pct from 31.62 to 45.14.
  The pulses last about 100 ps, which 3.99 ps steps resolve too coarsely, so those runs stay at 1.99 ps.
- The loop bench's settling runs were tried with the PFD's stand-in in place of the transistor PFD, which is
  held in reset in track mode. At tt the settled phase came 1.32 ps (settle_rise) and 1.12 ps (settle_fall)
  earlier than in the bench's own run with the transistor PFD, against 0.5 ps allowed. The cause was not
  shown. A hand copy with the transistor PFD appended after the stand-ins moved them by 4 ps more, so the
  order of the cells alone moves these unsettled runs. The settling runs keep the transistor PFD.
- In a clean-clone run of commit 8fabe35, stopped after 31 minutes, the loop bench threw its presets away at ss_hot and
  ff_cold and characterised again, about 13 CPU minutes a corner. Its checks held a short free run at the
  lock vtune against 24 x f_ref, while that vtune was solved from the long tuning runs, and the short run read
  79.5 kHz off at ss_hot against a 50 kHz tolerance. The stand-in's tuning runs were held against frequencies
  measured before the fit's last correction of amplitude and gloss, 2.97 MHz away at ff_cold. The presets now
  also keep the frequencies that the same check runs gave when they were written, and the checks are held
  against those. Written again at the three corners, the check runs read 40.8, 79.5 and 21.1 kHz from
  24 x f_ref, as in the failing run.

## Logic

- ACQUIRE's time-out took its direction from one 128-cycle window count. A code whose reach fell short of the
  target by less than one count read exactly 128, so it was never left: with bank override on the ss_hot fit
  the loop sat one code short for about 13,500 cycles. The time-out now counts wide PFD cycles of each sign
  (the width detector's late output) and moves the code only when at least 700 of the 800 were one-sided.
- A time-out also restarted the run of short PFD cycles, which added 256 cycles at ss_hot, where a nominal
  acquisition takes about 1,000 cycles and the timer fires while the code is still converging. The short run
  now carries over a time-out that does not move the code.
- The cases that hold vtune at a compliance limit looked for a code that falls short of 2.4 GHz at 100 MHz.
  On the ff_cold fit every code reaches 2.4 GHz at the high limit, so the case crashed in its set-up (model
  bench in the clean-clone run of fbb3b2e). Each held case now takes its reference from the fit, just beyond
  the reach of the fit's own code at that limit, and asks for the move at the first time-out. The slip that
  takes the direction from a window count then left each held code after 1,600 cycles instead of 800, and
  that check catches it.
- The reset test sampled once, four cycles after release, so outputs with no reset value passed. It now samples
  every output during reset and on every cycle after release.

## Crossings of the ranges

The first run of each block's shortest bench at the four crossings (make crossings, blocks of commit dcf1fd7,
schematic) found these misses. The stepper, pump and filter misses are mended (see their blocks above). The
oscillator's causes are shown below (Oscillator at the crossings) but not mended. The others have no proven
cause yet. Every miss that is not mended stays on the pending list, and the figures are in doc/crossings.md.

- The injector bench stops with "the switch never opened" at ss_cold and ff_hot. At ff_hot the pulse is about
  54 ps wide and peaks at 1.66 V, and at ss_cold it is 146 ps wide while the switch's gate stays high. The same
  pulse deck run directly in ngspice opens the switch at the three sign-off corners and not at the two crossings.
  At ss_cold the cause is the common-mode replica: it puts vcm at 0.795 V against 1.083 V at tt, and the open
  path's copy of the sampler's input cannot discharge its node inside the pulse. Held at 1.083 V by an ideal
  source the switch opens, held at 0.795 V it does not. At ff_hot the pulse generator's 46 ps runt never clocks
  the injector's open path, and an ideal pulse of about 120 ps opens the switch. The runt comes from the first
  inverter after the pulse gate (2 and 4 um), which does not pass the 103 ps pulse at ff, 125 °C and 1.71 V:
  doubled, it gives a 98 ps pulse and the switch opens (Crossings of the ranges, Why the switch
  never opens). No block was changed.
- The oscillator reaches only 1.255 steps at ss_cold, and at ff_hot code 26 does not start (its first read
  swung 0.065 V).
- The stepper's pulse was 842 to 845 ps at ss_cold, the pump's mismatch 7.6 % at ff_hot and the loop filter's
  bypass 10.4 kohm at ss_cold. All three are mended.
- The buffer's output no longer followed its input at ss_cold (edges 0.43 to 0.45 ns apart against a 0.417 ns
  period), so the duty cycle could not be read there. It is mended (see the next section).

## Output buffer at the crossings

The first crossing run could not read the buffer's duty cycle at ss_cold (either sample) or at ss_hot_rc_low
(sample 2). At ss_cold clk_ser's edges came 0.43 to 0.45 ns apart against the 0.417 ns input period.

- The duty loop limit-cycled. In an 80 ns scratch run of the buffer bench's deck at ss_cold (nominal, blocks of
  commit ab94e2d, schematic) vctl swung from 0.765 to 0.819 V with a period near 10.5 ns, and clk_ser's periods
  ran from 370 ps to 1.66 ns. The same deck with vctl held by a source at 0.775 to 0.805 V followed the input
  in every cycle (periods 416.7 to 417.0 ps), and the duty moved from 34.6 to 67.1 %. At ss_hot_rc_low the
  closed loop swung vctl from 0.841 to 0.878 V.
- We measured the opened loop in two parts. A 2 to 5 mV sine on vctl at 10 to 200 MHz gave the tone at f2
  (transient, read over whole periods), and .ac gave the integrator's response from f2 to vctl with vctl held at
  its operating point through a 10 H inductor. Their product crossed unity at 124.5 MHz with -23.3 degrees of
  margin at ss_cold and at 137.9 MHz with -11.2 degrees at ss_hot_rc_low. At tt it was 66.8 MHz with
  35.9 degrees. Beyond the integrator's 90 degrees the loop lost 54 degrees at the crossover at tt and 113 at
  ss_cold, mostly to the 1.9 and 2.5 ns by which the detector and the a1 coupling delay it.
- The duty gain was 0.93 %/mV at ss_cold against 0.27 %/mV at tt, because the first inverter of the
  serializer chain drove a2 as a slow triangle (0.06 to 1.37 V at ss_cold) whose level followed vctl. With
  that inverter doubled the gain fell to 0.25 %/mV at ss_cold and 0.14 %/mV at tt, and a2 swung rail to rail.
  Halving the second inverter instead gave 0.42 %/mV.
- The first inverter is now 3 um nmos and 9 um pmos, and the integrating capacitor is 25 um square instead of
  14. The capacitor was sized at ss_cold, where the loop is slowest and keeps the least margin. The opened
  loop, measured the same way on the blocks of commit c1f8236, crosses at 23.3 MHz with 65.3 degrees of margin
  at ss_cold, and at 12.2 to 25.5 MHz with 70.0 to 76.6 degrees at the other crossings and the sign-off
  corners. Where the crossover is lowest (ss_hot, 12.2 MHz) the duty is still 0.12 % from its final value at
  28 ns and within 0.02 % at 42 ns, so the buffer bench now measures after 42 ns instead of 18.
- The divider chain keeps its sizes but is biased from the same vctl. With a 7 um pmos in the first inverter
  vctl settled about 30 mV lower and clk_div's duty rose from 49.2 to 52.4 % at tt and from 50.9 to 55.0 % at
  ss_hot (nominal). The 9 um pmos raises the trip point so that vctl settles where it did, and clk_div's
  duty is 49.0 and 51.0 % again.

## Oscillator at the crossings

Each cause below was shown by scratch runs of the oscillator bench's own deck on the blocks of commit
64374b8 (schematic), started from a kick and read over the last 3 ns of 30 ns, with one node forced, one part
changed or one corner file swapped. The slopes come from iref 16 and 24 uA as in the bench, but from a kick
rather than the bench's presets, so they differ from the bench's figures (ss_cold -2.19 against -1.57, ss_hot
-0.96 against -1.07) and are compared only with each other.

- At ff_hot the oscillator does not start at most bank codes. At code 26 and vtune 0.9 V the swing was 2.6 mV
  after 28 ns and 0.4 mV after 37 ns of a 40 ns run, code 31 at 0.4 V and code 16 at 0.9 V died the same way,
  and code 0 at 0.9 V held about 0.39 V. The bench read the ringing's frequency and passed every row. The nmos
  gates are biased from an lvt pmos diode on vdd that carries 33 uA in 80 um, deep in subthreshold, so bias_gate
  rises from vdd - 0.35 V at tt to vdd - 0.13 V (1.581 V) at ff_hot. The tail then sits at 0.745 V under a
  tank common mode of 0.920 V, and the nmos pair is in triode. With bias_gate forced to 1.36 V code 26 swung
  0.885 V, and with 1.50, 1.45, 1.42 and 1.40 V code 31 at 0.4 V swung 0.51, 0.68, 0.75 and 0.79 V. The
  oscillator bench now fails a read in which the swing falls by more than 10 %. With that check it gave the
  same figures as before at tt, ss_hot and ff_cold (`signoff sim signoff/wanstep.toml vco`, commit cb3753e).
- At ss_cold the same diode holds bias_gate at 1.166 V, and the tail swings between 0.19 and 0.31 V. This sets
  the slope of 1.57 MHz per 100 mV. With bias_gate forced to 1.30 V the
  worst slope went from -2.19 to +0.49 MHz per 100 mV. At 1.39 V the tank common mode fell to 0.51 V and code 31
  stopped at iref 24 uA, so at ss_cold the gate bias has a window of about 0.1 V, which a bias taken from vdd
  cannot hold over the corners. At ss_hot a lower gate bias made the slope worse (-0.96 at 1.440 V, -1.41 at
  1.378 V).
- At ss_cold the varactor bias, from a second lvt pmos diode (100 uA in 80 um), falls from 1.372 V at tt to
  1.101 V, so the varactors barely tune above vtune 0.9 V. Code 31 then reaches 5.0 steps down and only 1.26
  up. With bias_high and bias_low forced to 1.303 and 0.838 V (0.762 and 0.49 of vdd) the up reach
  was 2.76 steps, and 2.86 from a divider of three high_po resistors (12 kohm, 150 uA). The same divider left the
  slope at tt, ss_hot and ff_cold within 0.05 MHz per 100 mV of the diode's, but made it worse at ss_cold (-2.19
  to -3.11), so it can land only with a new gate bias. With both (bias_gate 1.30 V) the slope at ss_cold was
  -1.17.
- At ss_hot_rc_low the lowest frequency of the bank, code 31 at 0.4 V, is 2.3548 GHz, 2.9 MHz above the band.
  The MIM corner sets it: with the MIM at its nominal value and everything else of the corner kept, the same run
  gave 2.2292 GHz.
- At ss_hot_rc_low the slope of 1.536 MHz per 100 mV is at code 0 and 0.4 V, with the same positive sign as
  at ff_cold. The MIM corner sets most of it: the scratch slope went from 1.32 to 0.98 with the MIM at its
  nominal value. A fixed capacitor 12 % larger took the scratch slope at ff_cold only from 2.40 to 2.05, while
  the nominal MIM gave 1.54, so the coupling MIMs matter more than the tank's share of fixed capacitance.

- A gate bias taken from the tank's own common mode does not serve either. An ideal source holding bias_gate
  0.57 V above the tank's filtered common mode kept code 31 at ff_hot going (0.58 V with 24 uA) and took the
  slope at ss_cold to -0.64, but made it worse at tt (-1.35 to -2.26) and at ss_hot (-0.96 to -1.20). The
  common mode falls as the tail current rises, so the gate then falls with it.

The gate bias is now redesigned (next section). The varactor bias at ss_cold and the bank map at ss_hot_rc_low
are not, and a kit resistor divider of vdd for the varactor bias and a bank map lowered by about 1 % have not
been run on the new gate bias.

## Gate bias at fast and hot

At ff, 1.89 V and 125 °C (ff_hot_vdd_high) the oscillator did not start at all in the band. The runs below
are scratch copies of the oscillator bench's deck on the blocks of commit 519d0c0 (schematic), or the
oscillator bench itself on scratch copies of the block, outside any make target.

- The lvt pmos diode held bias_gate at 1.754 V, the tail at 0.85 to 0.91 V and the tank's common mode at
  1.09 V, so the nmos pair sat in triode. From a 1 ns supply ramp with no kick, codes 16 and 22 at vtune 0.9 V
  swung less than 20 nV peak to peak after 200 ns, with the passives low and nominal. Kicked, codes 16 and 31
  rang down to a few mV. With bias_gate held by a source at any value from 1.20 to 1.60 V, codes 0, 16 and 31
  held 0.80 to 1.30 V of swing after 30 ns, so the diode's level was the cause.
- The slope of frequency against amplitude (iref 16 and 24 uA, codes 0 and 31 at 0.4 and 1.4 V, 50 ns from a
  kick) crosses zero at a bias_gate of its own at each corner: about 1.29 V at ss_cold, 1.38 V at
  ss_hot_rc_low, 1.42 V at ss_hot and ff_hot, 1.46 V at tt, 1.47 V at ff_cold, 1.50 V at ff_cold_rc_high and
  1.56 V at ff_hot_vdd_high. The slope moves by 3 to 8 MHz per 100 mV for each 100 mV of bias_gate, so the
  bias must land within about 30 mV of that level at every corner. The diode gave 1.165 V at ss_cold and
  1.581 V at ff_hot. The zero tracks the tank's resting common mode plus an nmos threshold, which is what the
  new bias copies.
- A divider that put bias_gate 0.38 of the way from vdd down to a pmos replica of the pair at rest held tt
  (1.194 MHz per 100 mV) but gave 2.887 at ff_cold and 2.039 at ss_cold (oscillator bench).
- An lvt nmos diode stacked on the replica and fed by a mirror of it met the slope at every corner tried
  (1.066 at tt, 1.416 at ff_cold, 1.034 at ss_cold), but the mirror ran in triode with 0.36 V across it and fed
  the diode about 1 uA. bias_gate then sat behind 35 kohm, and the amplitude settled in 64 ns at tt and 112 ns
  at ff_cold_rc_high, against 18 ns with the diode. The same stack at eight times the current gave 1.508 at
  ff_cold.
- Fed from a long pmos mirror of its own (2 um by 1 um, about 9 uA), the stack gave 1.453 at tt, the bound
  nearly reached, while ff_cold gave 1.154. With the reference current 10 % higher it gave 1.319 at tt, 1.399
  at ff_cold and 1.390 at ff_cold_rc_high, and this is the block now (commit 2ae8b49). bias_gate sits behind
  about 8 kohm, and the amplitude settles in 26 ns at tt and 43 ns at ff_cold_rc_high.

On the new bias every oscillator row is met at the three sign-off corners and at ff_hot and ff_hot_vdd_high,
where the slope is 0.900 and 0.676 MHz per 100 mV (make vco-presets and benches/crossings.py on commit 2ae8b49,
schematic). The slope at ff_cold, 2.091 with the diode, is 1.398 and meets its row. At ss_cold it is 0.82 and at
ss_hot_rc_low 0.932, against 1.57 and 1.536 with the diode. From the same supply ramp at ff_hot_vdd_high, codes
16 and 22 start and swing 1.40 to 1.81 V peak to peak at 200 ns with bias_gate at 1.603 V (passives low) and
1.632 V (nominal).

## Logic in the stock flow

- The stock flow (flow/run.sh on the RTL of commit 032e3b8, routed layout with extracted parasitics) leaves
  -4.023 ns of setup slack at the slow corner (ss, 1.60 V, -40 C, 5 % derate). Every failing endpoint is a
  count or base register of the two edge windows, reached from the falling-edge synchroniser's output. That
  path has half a reference period (4.9 ns) for the Gray-to-binary chain of up to nine XORs and the 10-bit
  window subtraction. With the slow corner at 100 C (commit b46e7ed) the flow missed by 2.476 ns, with
  6.3 ns of logic on the path. The flow's repair_timing could not shorten it.
- To show the cause, we ran the same flow on a scratch copy of the RTL (build/, not committed) in which the
  synchronised Gray count is registered again on the rising ref edge before the conversion. Setup slack went
  to +0.612 ns at the slow corner and +3.011 ns at the fast one, with hold at +0.569 and +0.172 ns and no
  route violation. The worst path then runs from the wide input into the sequencer. Registering the converted
  count instead (the half-cycle path then holds only the XOR chain) gave +0.263 ns at 100 C, against +0.861 ns
  for the first copy there. Either change delays both ends of every window by one reference cycle, so the
  counts do not change. On the first copy the logic bench failed no case (0.42 CPU minutes) and the reset
  test found no unknown output. The first change is now in rtl/wanstep_logic.sv. The flow bench then gave
  +0.612 ns of setup slack and +0.172 ns of hold slack with no route violation (signoff sim of the flow bench
  at tt), and the logic bench failed no case with the same lock times as before (signoff sim, 0.51 CPU minutes).
- The flow first timed the slow corner at 100 C, as is usual for sky130hd. On the routed layout of commit
  b46e7ed ss_n40C_1v60 left 1.545 ns less setup slack than ss_100C_1v60, and tt_025C_1v80 0.072 ns less than
  tt_100C_1v80, so the cells are slower cold at both supplies and the slow corner is now the cold one.

## Counter look-ahead at ss_hot

Each note below comes from the divider bench or a scratch deck of code 12 with the bench's own drive and
load, at ss_hot on the extracted cells unless it says schematic.

- On the counter of commit 7a51cd6, x_e2 fell 997 ps after the counter's clock edge against a 741 ps cycle.
  Stage by stage the path took 81 ps to qb_q1, 155 to q1, 218 to q1n, 366 to de2 through the kit nor2 and
  177 to x_e2, where the schematic took 45, 59, 61, 129 and 66. The look-ahead gate is now the input stage of
  e2 and e3 itself (a series stack of q0n, q1, q2 and rn), and q1n and both kit gates are gone. On the
  schematic the path to x_e2 fell from 360 to 240 ps and to x_e3 from 418 to 239 ps.
- Compare gates built as transmission gates from each flop's own qb took the schematic's highest input from
  3.6 to 3.9 GHz, but once drawn every code miscounted. qb_q0 carried 45 fF of wiring and bit 0 toggled every
  other cycle. A dynamic node routed through the channels is too slow, so qb stays on local metal1 and the
  stacks take q0n from an inverter on q0.
- The same happened with pass-gate xors fed from inverters on every flop (schematic to at least 4.2 GHz,
  extracted q0n 48.6 fF of wiring, bit 0 again missing its toggle). They were withdrawn.
- The kit nor2 that formed d0 took 375 ps to rise once drawn, so bit 0 missed its toggle in state 2. Bit 0 now
  toggles from q0n with rn in series in its input stage, like the other flops.
- With the kit nor2 for each compare half, match_low rose after the end of state n-2 and the count ran one
  long. Both halves are now own nor gates with standard-vt pfets.
- The reload flop stayed high for two cycles in code 12, because match_low fell only after the edge that
  ends state n-1. rn now clears the reload flop as it clears the others (code 12 then counted exactly).
- Channel tracks at 0.7 um instead of 1.0 um (straps at 1.4 instead of 2.0 um) cut the counter from 4538 to
  3492 um2 with the same 27 miscounts at ss_hot, so the wider pitch bought no speed.
- The inner nodes of every nfet stack (g, h, k, c and f of each flop) were routed through the channels. Joined
  instead by a metal1 jumper between neighbouring strips, they took the misses at ss_hot from 30 to 8 and the
  counter to 3318 um2.
- Still open: codes 6, 10 and 14 miscount at every corner (8 at ss_hot, 7 at tt, 7 at ff_cold). In these codes
  n-2 ends in 00, so in state 0 after a reload match_low is true and match_high stays true until q2's clear
  has passed the kit xor. At ff_cold match_high fell 622 ps into state 0 (the xor took 267 ps from q2), x_r
  was pulled low by the stale match and rose again only 30 ps before the next edge, and the reload flop fired
  a second time. Own and-or-invert gates for k2 and k3 with inverters on q2 and q3 made it worse (19 misses
  at ss_hot). A flop holding r for one more cycle, with a nor of r and its output in the reload flop's stack,
  took tt and ff_cold to 3 misses (code 14 only), but at ss_hot every code except 14 then miscounted (36),
  and the cause of that was not traced. It is not in the design.
- We gated the upper half with the clear: own nand gates of q2 (and q3) with rn feed kit xnor2 gates in
  place of xu12 and xu13, so the upper half already sees state 0 during state n-1. On that extracted
  layout at tt, codes 6 and 10 counted exactly. A scratch copy of the same extracted netlist with the nand
  gates' rn input tied to vdd miscounted codes 6 and 10 again (2 of 3 periods each, 16 miscounts against
  12), so the stale upper half is the cause in those codes. Codes 5, 9, 13 and 14 missed in both runs.
- That layout gave 36 miscounts at ss_hot (every code but 5) and 3 at ff_cold (code 14). With the gates'
  clear taken from an own inverter on r, so that rn kept its load, tt fell to 3 (code 14) and ss_hot rose
  to 39. With the gates moved to the end of the bottom row, tt gave 0, ff_cold 0 (highest input 4.2 GHz)
  and ss_hot 39.
- Cause at ss_hot, from a scratch deck of codes 4 and 14 with the bench's drive and load: on the committed
  counter rn fell 331 ps into state n-1 and rose 578 ps into the 741 ps state 0. With the gates at the end
  of the row it fell at 416 ps and rose at 622 ps, and bit 1 missed its first set after state 0. The
  release of the clear has almost no margin at ss_hot. On the first gated layout rn rose at 586 ps and
  code 4 already missed, and each change above that loaded r or rn or added channel tracks to the bottom
  row used up the rest.
- A wider rn pull-up (6 um) and r pull-down (2.5 um) brought rn's rise to 544 ps, but q2's clear then
  came 436 ps after the edge, after rn had released the flops, and q2 was set again in state 0 (30
  miscounts at ss_hot, 6 at tt in codes 6 and 14). A 2 um pull-down on q2 and q3 left 21 at ss_hot and 6
  at tt.
- Code 14 at tt with the gates on their own inverter: in state 8, q2 fell 330 ps after the edge, the nand
  output rose at 462 ps and k2 from the kit xnor2 reached only 0.69 V by the end of the cycle, while k3
  fell at 480 ps. match_high rose at 641 ps and the reload fired in state 8. The kit cells in the upper
  half leave almost no slack in this cycle.
- On the committed counter this session's bench gave 8 miscounts at ss_hot and 7 at tt in codes 6, 10
  and 14, and 7 at ff_cold in codes 5, 6 and 14.
- None of these five layouts is in the design. The reload path (r, rn and the seven clears) and the
  clear of q2 must be made faster together before the upper half can be gated.

## Divider in the loop

- With the divider's parent listed as a cell beside div2 and counter, signoff simulated its schematic, which
  hid the layout of both cells. The parent came off every cell list, and the command benches add
  blocks/divider.spice to the corner's cells themselves. A bench whose cells already define the parent stops.
- The acquisition presets carried the divider's release-to-count delay with no digest, so a new divider kept
  the old delay and only the retry aimed at the measured count caught it. The presets now keep a digest of the
  cells, the top level and the deck, and other cells send the bench to its own long runs.
- On the extracted cells the loop's divider bench miscounted code 6 in all three output periods at 2.7 GHz
  and tt. div rose twice in every 4.44 ns, 1.48 and 2.96 ns apart, so the count is right but the output
  carries an extra edge. The divider's own configuration gave the same 3 miscounts on the layouts of commits
  40cd796 and 2c9003d. The cause inside the counter is not shown here, because the counter is being drawn again.

## Reference spur

- The first spur runs set fref from the oscillator's free-running frequency with the pulses off, 1.25 steps fast.
  On the 24 x fref grid the phase then fell by about 19 mrad at each pulse and rose linearly between pulses,
  and the spur read -47.97 dBc (spur bench at tt, schematic). The crossings between pulses ran 388 kHz fast of
  24 x fref against the 19.8 kHz that was set, so a train of pulses moves the oscillator's own frequency by about
  370 kHz. The injector bench's pull-curve mean (-2.6 mrad, a shift of -0.042 MHz at tt) comes from single
  pulses on a settled tank and does not show it. The tracking loop rests on the frequency between pulses, so the
  bench now measures that shift in a short locked run and detunes from it. With fref set that way the ramp is
  1.55 steps and the spur -57.63 dBc at tt.
- A locked run that started with the ref edge on a rising crossing sat near the pull curve's unstable zero, and
  its phase slid away at almost the whole detuning for 30 cycles. The search for the steady phase now starts
  with the switch's centre on a rising crossing, next to a stable lock point.
- With three cycles of settling the locked runs at ss_hot and ff_cold read a detuning of -2.67 and 9.79 steps
  against the 1.5 that was set, and their phase still drifted by 24 and -54 kHz over the measured periods. In the
  24-cycle search run at ff_cold the frequency between pulses fell from 566 kHz over its rest to 22 kHz after
  five pulses and 1 kHz after eight, so the first cycles after the pulses start are not steady. The locked runs
  now settle six cycles before the three that are measured.
- With six cycles of settling the locked runs still read 2.583, 2.913 and 0.992 steps at tt, ss_hot and ff_cold
  against the 1.5 that was set (tree of be6a380). In the ff_cold run at 1.5 steps (spur bench on the tree of
  ab94e2d, schematic) the frequency between pulses stood 565, 335, 145, 59, 24, 10, 4.7, 2.7 and 2.1 kHz over
  24 x fref in its nine intervals, each about 0.4 of the one before over its settled value, while the varactors'
  bias nodes rose by 8.3 mV (var_q) and 3.5 mV (var_p) and the nmos gate bias by 3.5 mV at the same rate. The
  presets held the free run's bias, which the pulses move, so every locked run was still settling while it was
  measured, and the 8-cycle run that gave the pulse shift (-410.4 kHz) read it in the same transient. In the
  last intervals of the two runs the shift was -413.1 kHz at 1.5 steps and -414.2 kHz at 0.25 MHz, so it
  follows the detuning by only 1.1 kHz (0.35 steps) over 244 kHz.
- The locked runs now start from a snapshot of the deck's nodes (the top level and our own blocks) at the end of
  a 24-cycle locked run, taken where the tank voltage equals the coil's resistive drop, because .ic sets the coil
  current from that drop. The nodes inside the kit's devices and cells are left to the operating point, since
  forcing the varactor model's inner nodes overflowed it. From the snapshot the frequency between pulses starts
  120 kHz over its settled value instead of 565 and is within 0.2 kHz after six cycles (ff_cold), because the
  snapshot leaves the varactors' bias about 1.2 mV low.
- Over the 24 cycles of that run vtune rose about 160 uV above the 9-cycle run's, from the pump's idle charge
  (about 0.17 steps a cycle at ff_cold), so the run from the snapshot stood 15.7 kHz (4.9 steps) faster than the
  short run's shift implied.
  The first pass stood 3.55 and 3.37 steps fast at tt and ss_hot for the same reason. The presets generator
  therefore corrects each run's fref by its measured error and runs it again, and the corrected fref is kept in
  the presets. Moving fref by 657 Hz moved the frequency between pulses by under 0.1 kHz, so one correction
  lands the run: the second pass read 1.499 steps at ff_cold, with 4.58, 4.74 and 5.05 kHz in the three measured
  intervals, 1.500 at tt (a third pass for the rest run) and 1.487 at ss_hot (`make spur-presets` corner by corner
  on the tree of commit f1042bd, schematic).
- The phase drift that remains over the measured periods (-54, -68 and -68 kHz at tt, ss_hot and ff_cold) is the
  injection's own pull-in, not a moving frequency. The periods' mean phase slides by 4 to 6 mrad a period, and
  the slide shrinks to about 0.93 of itself each period at every corner. The snapshot's run had the short run's
  fref, whose steady phase lies elsewhere, and 24 cycles from a switch centre on a rising crossing leave part of
  the start error. By our
  estimate the pump's idle charge alone moves the steady phase by about 0.6 mrad a period (about 10 kHz of
  drift), so without tracking the drift cannot fall to a few kHz.
- Scratch runs of this bench without signoff's start-up file (ngbehavior=hsa) opened the first switch 20 ps
  later at ff_cold and ended out of lock, 1 MHz fast between pulses at 1.154 V of swing. Only runs under
  signoff's settings are compared here.

## Sampling instant on the top level

The loop bench now measures the phase sampler's skew on its own top level (Sampler timing, The skew on the top
level). Run alone with
`make loop-skew` (schematic; ss_hot on commit ef056f9, ff_cold on commit 565c0d9, one ngspice at a time)
it reads the skew far outside the ±5 ps of injection_skew at every corner. The tt row comes from the rerun on
commit b185162 with the bracket narrowed to 0.5 ps, which moved the figures by at most 0.3 ps.

| Corner | Skew, rising and falling lock point | Sampling instant after the switch's centre | Lock point's crossing after the switch's centre | beta on the top level |
|---|---|---|---|---|
| tt | -13.05, -12.86 ps | 14.09, 14.22 ps | 27.14, 27.08 ps | 0.078, 0.077 |
| ss_hot | -22.37, -20.84 ps | 19.13, 20.42 ps | 41.50, 41.26 ps | 0.069, 0.068 |
| ff_cold | -13.87, -13.87 ps | 6.53, 6.58 ps | 20.39, 20.45 ps | 0.079, 0.080 |

The sampling instant lies 96.9, 130.6 and 71.9 ps after sclk (rising lock point), 2.8 ps later, 5.9 ps later
and 1.2 ps earlier than the sampler bench's aperture centre. sclk leads the switch's centre by 82.8, 111.5 and
65.3 ps.

We checked the reading that the characterisation's figures suggested, that the sampler follows the pulse centre
within about 2 ps and sits about 7 ps before it, while the pull curve's mean moves the lock point by -8 to
+5 ps. The top level does not bear it out.

- The sampler sits 6.5 to 20.4 ps after the switch's centre, not before it, and moves by 12.6 to 13.8 ps against
  that centre between ff_cold and ss_hot.
- The lock point's crossing sits 20.4 to 41.5 ps after the switch's centre and moves by 21.1 ps between the same
  corners. The small deck's mean with the samplers' own step (+2.8 - 10.1, -6.0 - 11.1 and +7.3 - 9.8 mrad at
  tt, ss_hot and ff_cold, loop bench presets) over the top level's beta accounts for 6.2, 16.6 and 2.1 ps of
  it. The other 18 to 25 ps is a lag of the lock point behind the switch's centre that the mean does not give,
  and its cause is not shown.
- The skew is mostly a fixed offset (about -13 ps at tt and ff_cold), and its change over corners (9 ps) is
  smaller than either part's, because between ff_cold and ss_hot the sampler moves by 12.6 to 13.8 ps of the
  lock point's 21.1 ps.

So a replica that puts the sampler on the pulse centre would not bring the skew within ±5 ps, and no design work
rests on the reading. The lock point itself has to be the reference, for example a step of the sequencer that
sets the instant from the phase sampler's own decisions.

- The first version of the measurement swept the sampler with the pulses off. At tt it put the instant for the
  falling crossing at least 104.4 ps after sclk, against 97.2 ps with the pulses on, so the cut moves the
  sampling instant by at least 7 ps (a scratch run on that version, not kept). The sweeps keep the pulses on
  and read each decision against the crossing before its pulse, as the loop does.
- Its first pull run read the pulls against one period for the whole run. A train of pulses moves the frequency
  between pulses, by 0.9 MHz over the eight edges at ss_hot (416.72 to 416.56 ps a period). Read that way, the
  same pull runs put the lock points 0.5 ps earlier at tt and 5.1 and 4.4 ps earlier at ff_cold, and the rising
  pulls at ss_hot hold no zero. The tracking loop takes up the frequency between pulses, as the spur bench
  found, so each stretch between edges now has its own line and a pull is the step between the lines at sclk. The choice moves the
  skew by up to 5 ps, and no run has yet compared it with a locked run on the top level.
- The check with a known move, a copy whose phase sampler takes sclk through an ideal 10 ps line, first read
  +9.18 and +8.99 ps at tt against the design's own run (commits 565c0d9 and ef056f9), with brackets 0.84 and
  0.92 ps wide. The falling lock point's 1.01 ps lay just outside the 1 ps, so the bracket was narrowed to
  0.5 ps. On commit b185162 the same check reads +9.37 and +9.25 ps (brackets 0.14 and 0.11 ps), within 1 ps
  of the move. The lock point moved by 0.06 ps, so the 0.7 ps left is in the sampling instant itself, and
  its cause is not shown.
- On the replica gate bias the measurement stops at ss_hot (CI 67411e3, and the loop bench at ss_hot on commit
  a0b5332): in the third sweep the rising decisions did not split by crossing time, passed up to 133.00 ps and
  not yet from 131.46 ps after sclk. In that sweep alone the rising points read not yet at 131.46 and
  131.86 ps and passed from 132.24 to 133.00 ps, the reverse of the second sweep, which had passed up to
  131.08 ps and not yet at 133.45 ps. At every point of it the tank's own crossing under the pulse came 2.30 to
  2.34 ps before the crossing that the line before the edge gives, so the estimate of the crossing did not
  move between the points (a reading of the sweep's tables of the run on a0b5332 and of the clean-clone run of
  8295606, which are the same). The cause is not shown. Until then the bench
  stopped there, and every loop row at ss_hot lost its figure with it; now only skew_ps goes unprinted, and
  the runs in lock and the settling runs give theirs (commit a0b5332).
