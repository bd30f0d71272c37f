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
- Still open: the least reach at ss_hot is 2.48 steps, on codes 0 to 2 above the band. Kvco at tt is
  123 MHz/V against a plan of 80 to 100 MHz/V.

## Injection path

- A scratch tank started with .ic on the tank nodes put 0.18 A through the coil and never oscillated. Tanks
  are started with a short current kick.
- The injector's switch gate took over 100 ps to close through the replica of the sampler's precharge load,
  and the source node fell to 0 V while open. A second copy of the clock stage drives a strong pull-up and a
  dump device that carries the tail current while the switch is open.
- Kit gates in the pulse generator gave 100 to 180 ps edges whatever the starving current. The generator uses
  its own gates.
- Still open: the pulse width holds only at tt (150 ps at ff_cold, a runt at ss_hot). The end edge passes a
  PMOS input on a slow starved ramp while the start edge passes a fast NMOS input. A version with four
  matched ramps held 85 to 93 ps at every corner in a scratch run but lowered beta to 0.08.
- Still open: the pull curve is one-sided (+95 against -36 mrad per pulse), which limits the lock range to
  0.58 MHz on one side. While the tail is cut the PMOS pair keeps sourcing current, and the tank's common
  mode rises by about 0.1 V. Holding the common mode in a scratch run cut the net advance from 41 to 11 mrad.
  The cure belongs in the oscillator (a switched PMOS side or a common-mode path).
- Still open: the phase sampler decides 15 ps after the injection's lock point at tt. The replica covers the
  sampler's clock stage but not its own 36 to 58 ps from clock to sampling instant.

## Sampler

- The clock stage rose in 150 ps because of the PMOS finger trap above.
- The first aperture run had both sine sources in phase, so the input was common mode only. The inn source
  now has the negative amplitude.
- The offset search showed false hysteresis of up to 8 mV. The decision was read before the slow NOR latch
  had settled, and a NAND latch loaded the two sides unequally. Inverters now sit between the StrongARM and a
  NOR latch, and the decision is read 850 ps after the edge.
- Still open: the clock-to-decision delay from the pin is 110 ps at tt against 30 to 40 ps, and kickback at
  the crest (the slope sampler) is 2 fC.

## Stepper and PFD

- t_step spread from 448 to 702 ps over corners because the switch above the starved mirror pushed the
  mirror out of saturation at ss_hot. The switch was widened.
- Each stepper edge kicked the shared ib line by 76 mV through the mirror gate. The gate is now fed through
  51 kohm and 200 fF, and the kick is 2 mV.

## Charge pump, loop filter and bias

- The up current fell by 1.6 uA over vtune because the PMOS cascode bias left the reference cascode in
  triode. Wide low-Vt devices in weak inversion fixed it.
- With the current steered at the cascode foot, an idle cascode's source crept towards vtune and a 0.6 ns
  step lost 2 to 3 fC. A bleed of about 1 uA keeps each idle cascode on.
- Break-before-make in the switch drivers made up and down steps differ by 14 %. Phase splitters with a
  transmission gate make each pair cross at mid-rail (ratio 1.03 at tt).
- The vpre follower at 10 uA needed 0.4 us to preset 70 pF. Its output devices now run at 20 uA.
- The bypass transmission gate at w=4/8 gave 1.9 kohm at mid-rail. It is now w=12/24 (624 ohm at tt).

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
  behind its 5 pF). Not mended yet: the loop bench must start from settled bias, or the bias must settle faster.
- Still open: the closed loop does not lock at tt. With the pulses on, the oscillator runs 1.5 to 3 MHz fast,
  which is outside the one-sided injection range, so the phase slips every cycle and the stepper, which follows a
  phase decision that flips at each half-cycle slip, walks vtune up and down without removing the offset. The
  common-mode rise while the tail is cut (see the injection path) is the first thing to mend.
