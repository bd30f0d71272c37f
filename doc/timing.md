# Sampler timing

The phase sampler is clocked by sclk from the middle ramp of the pulse generator's delay line. Its sampling
instant is the StrongARM's aperture centre, which the sampler bench puts 94.1 ps after the clock pin's 0.9 V
crossing at tt (124.7 ps at ss_hot, 73.1 ps at ff_cold). That instant must fall on the injection's lock point,
the pulse phase at which a pulse leaves the oscillator's phase where it found it. We measure the difference as
the tank's rising zero crossing nearest the aperture centre, less the aperture centre, with the oscillator
settled at the lock point. A negative value means the crossing comes first, so the sampler reads the
oscillator as early. The injector bench's skew has the opposite sign.

Both clocks now end about 1.4 ns after they rise, once the SR latches hold the decisions, because the
samplers' input pairs load the tank for as long as their clocks are high. The stepper reads the latches on
the falling ref edge, as before.

## The skew on the top level

injection_skew reads the loop bench's own measurement, taken on the loop's top-level deck with every block on
transistors, from the preset start and vtune of the bench's pilot with tracking off. `make loop-skew
CORNER=...` runs this part of the bench alone. Three to four runs go one after another.

- A pull run of nine ref edges a reference period apart, pulses on. The first edge only sets the history,
  because a run's first sclk comes 0.5 to 3 ps earlier after the ref pin than the next ones. The other eight
  put the switch's centre 30 and 10 degrees either side of each lock point that the small deck gives. The
  crossings of each stretch between edges are fitted as a line of their own, and the pull of an edge is the
  step between the lines on either side of it, read at sclk. The pulls hold the samplers' own step, which the
  loop has at every edge. A cubic through the four pulls about a lock point gives its stable zero, as a phase
  of sclk after the rising crossing.
- Two or three sweeps of eleven edges 5 ns apart, pulses on, with sclk placed so that the crossing before the
  pulse falls at chosen times after sclk. The phase sampler's latch, read 1.2 ns after sclk, says whether that
  crossing came before the sampling instant. The pull run's decisions bracket the instant, and each sweep puts
  five points inside the bracket at each crossing until it is at most 0.5 ps wide. A bracket still wider
  than 1 ps after the third sweep stops the bench.

The skew at a lock point is the sampling instant after sclk plus the lock phase taken as a time (from the
falling crossing at the falling lock point). It is the sampling instant less the crossing that the injection
holds, so a negative skew means that the sampler samples before that crossing, the sign of the injector
bench's skew. injection_skew takes the larger of the two skews in magnitude. The bench also prints the
sampling instant and the lock point's crossing against the centre of the switch's open interval.

The measurement's tests run the same code on a behavioural top level whose delays, pull curve and aperture are
known, and read its skew within 1 ps at both lock points, with other means and apertures, with the runs off
the pilot's frequency, and with a pulse train that moves the frequency between pulses. Reading the sclk pin or
taking the switch's centre for the lock point would miss that answer by over 5 ps. A move of sclk by 12 ps
either way reads the move within 1 ps. On transistors, a copy of the top level whose phase sampler takes sclk
through an ideal 10 ps line (WANSTEP_SCLK_DELAY, with a second sampler left on sclk as its load) is the check
with a known move.

## How the lock point was measured

Every run below is a scratch deck at tt on the schematic, at bank code 16 and vtune 0.9 V, with tracking and
the PFD off. Each run starts from presets of vbn, the varactor nodes and the tank's common mode taken from a
40 ns free run of the same deck. The ref period is set to 24 oscillator periods of the idle run (ref edges,
injector off), and the injector is enabled from the third ref edge. A companion run with the same ref edges
and the injector off gives the idle phase step of every cycle, so the pull of each pulse is the injected
run's phase step less the companion's, whatever the detuning and its drift. The lock point is where that
pull crosses zero, found from the run's last cycles with the local slope of about 1.3 mrad/ps. Phase is taken
from the rising crossings of the 3.5 ns before each ref edge, once the samplers are back in precharge.

## Skew at the top level

| Deck | Blocks | Crossing after aperture centre at lock |
|---|---|---|
| top level as the loop bench writes it | commit b1180c1 | about -14 ps |
| injector bench's deck, pulses every cycle | commit b1180c1 | -4.2 ps |
| injector bench's deck with the top level's iref source, ref buffers, stepper and pump on ib, clock buffer and 70 pF on vtune | commit b1180c1 | about -15 ps |
| top level as the loop bench writes it | commit 790b07c | about -1 ps |

At commit b1180c1 the top-level run rested at -8.5 ps with a pull of +6.7 mrad against its companion (a
detuning of about 0.1 MHz), and the lock point lies 4 to 6 ps further at that slope. This agrees with the
13.2 ps of the run started in lock in the loop runs. On the injector bench's deck the lock point was
approached from both sides (+2.1 ps with +8.6 mrad, -10.2 ps with -8.1 mrad). The third row rested at
-14.7 ps with +0.8 mrad. At commit 790b07c the top-level run settled towards -3.9 ps with -4.2 mrad left,
which puts the lock point at -0.5 to -1.3 ps.

So the 14 ps is not in the injection or the sampler. It comes from what the injector bench's deck leaves
out, and about 11 of it comes back when those parts are put in.

| Part of the difference | Size | Shown by |
|---|---|---|
| iref source of 1 Mohm on the bench against 10 Mohm at the top level | sclk 3.5 ps earlier against the switch on the bench | timing deck below |
| one ref buffer on the bench against two, and ib without the stepper and pump | 0.8 and -0.9 ps | timing deck below |
| the tank side (vtune behind 1 kohm with no filter, clock buffer, ref buffers and ib loads) | lock point 6.6 ps nearer the switch's centre with all of them | switch centre to crossing at lock, 16.6 ps against 10.0 ps |
| single pulses read from 2 to 9.3 ns after the pulse | lock point 3.0 deg (3.5 ps) before the periodic one on the same deck | eight single-pulse runs on the bench's own deck |

The timing deck holds the pulse generator, the injector with a sine on its tail, the bias and both samplers on
a sine of the tank's amplitude, and reads sclk's rising 0.9 V crossing against the centre of the switch's open
interval. The single-pulse runs use the injector bench's deck and read at eight pulse phases. Read over the
bench's window their pull curve has its rising lock point at 340.1 deg, read to 40 ns after the pulse at
341.4 deg, and the periodic runs on the same deck put it at 343.1 deg. The bench's reference run also clocks
its samplers at the first pulse phase's edge only, so each later phase loses up to 5.7 mrad/ns times its
offset while sclk is high, and its pull reads low by up to about 2 mrad.

The clock buffer alone, added to the bench's deck, moved the lock point by only about 0.7 ps (switch centre to
crossing 15.9 ps). The bench's deck with the clock buffer and the 10 Mohm iref source ran 4.3 MHz faster than
the deck with every part added, although vtune, vbn and the common mode agreed within 2 mV, so it slipped and
gave no lock point. The parts left between those two decks are the second ref buffer, the stepper and pump on
ib and vtune, and the 70 pF on vtune. Our guess is that vtune, held behind 1 kohm with no capacitance, carries
the varactors' ripple on the bench and so changes the tank, but no run has shown which of them moves the lock
point. The single-pulse runs did not bisect the sampler's flip, so the bench's own skew
was not reproduced at either commit.

## Trim

sclk was moved 14 ps earlier by shrinking the middle ramp's MIM from 3.43 to 3.28 um a side. The end ramp adds
a little load on x0 and moved sclk a further 0.9 ps. On the timing deck (schematic, commit 790b07c against
b1180c1):

| Corner | sclk against the switch's centre, before | after | Clock high time after |
|---|---|---|---|
| tt | -68.5 ps | -82.6 ps | 1.40 ns |
| ss_hot | -96.3 ps | -111.2 ps | 1.35 ns |
| ff_cold | -54.7 ps | -66.9 ps | 1.28 ns |

sclk_late stays 106 ps after sclk at tt and is high for 1.17 to 1.28 ns. Neither clock rose again on the falling
ref edge at any of the three corners. The injector bench was not run at ss_hot or ff_cold on the new blocks.
Its deck differs from the top level as above, so its skew now reads about 14 ps lower than before at tt. Its
iref now comes through 10 Mohm and its ref through the top level's two kit buffers, and on those blocks the
clean-clone run of commit 415aaa4 read -12.4 ps at tt, -11.1 at ss_hot and -15.8 at ff_cold. The clock buffer,
the filter capacitance and the stepper and pump on ib are still left out of it.

## Samplers' load on the tank

We ran the injector bench's deck at tt (schematic) with ref edges and the injector off, against a free run
from the same presets, over 14 reference cycles.

| Blocks | Phase lost a reference cycle, settled | As a frequency |
|---|---|---|
| clocks high for about 5 ns (commit b1180c1) | 36.2 mrad | 0.58 MHz |
| clocks high for about 1.4 ns (commit 790b07c) | 12.4 mrad | 0.20 MHz |

The remaining loss is about what the 1.4 ns of evaluation costs at the 5.7 mrad/ns measured before. The
sampler bench's rows are met at tt, ss_hot and ff_cold (kickback 0.006, 0.029 and 0.008 fC, decision order
right), since the sampler itself is unchanged and its bench drives the clock for 0.9 ns.
