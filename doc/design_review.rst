Design review
=============

The plan was broken down by working concrete cases through it before any circuit was drawn. Each finding
below names the failing case, how serious it is, what we changed, and the bench or run that now shows it.
A finding whose covering part is not built yet says so, and that part is on the pending list that CI prints
(signoff/pending).

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Tail injection locks at the rising and at the falling zero crossing. At the falling one the phase
       decision has the opposite sign, so tracking runs the oscillator several MHz away and never recaptures.
     - serious
     - A second sampler on sclk_late reads the slope, and the stepper steps by phase XOR slope. The model
       holds both lock points.
     - Loop bench, settling runs started near each lock point (rows lock_tt, lock, lock_start), where lock
       misses at ss_hot (pending row lock). Injector bench, phase pull over one oscillator cycle
       (both_lock_points). The model holds both lock points (model tests of the step's decay and the stepper's
       direction at each).
   * - F2
     - A 128-cycle count resolves about 1.3 bank steps while a code reached only about 1.2 steps either side,
       so one wrong last search decision leaves a code that cannot lock and neither lock nor cal_fail is set.
     - serious
     - Every code reaches 2.5 steps either side within the pump's compliance at every corner, the search
       compares against the target offset by half a step, ACQUIRE times out and moves the code, and FAIL
       comes only past an extreme code.
     - Oscillator bench (bank rows and reach_steps, least reach 4.373, 3.032 and 3.61 steps at tt, ss_hot and
       ff_cold in the clean-clone run of fbb3b2e, schematic). At the ss_cold crossing code 31 reaches only
       1.255 steps (pending row crossing_vco). Logic bench around the model, cases lock_95 to lock_105 and
       lock_between_codes (a reference midway between two codes), all locked at tt.
   * - F3
     - Switching only part of the tail gives a phase pull of a few percent, a lock range under 1 MHz and a
       loop that does not settle within the bench.
     - serious
     - The whole tail current flows through the injector's switch and the pulse width is held by a delay
       line biased from iref.
     - Injector bench (beta, lock range and pulse width at each corner). Beta and the lock range are not met,
       0.0868 to 0.0934 and 0.587 to 0.888 MHz in the clean-clone run of fbb3b2e (schematic), and are pending
       rows injection_beta and injection_lock_range. The spur bench runs in CI with rows ref_spur,
       ref_spur_stretch, spur_detuning and spur_rest, all met at every corner: -56.04, -55.66 and -53.89 dBc at
       1.5 tracking steps of detuning and -50.95, -50.49 and -50.86 dBc at 0.25 MHz at tt, ss_hot and ff_cold
       (spur bench at each corner on commit e9ccb9e, before the stepper, pump and filter were mended at the
       crossings, schematic, Design failures, Reference spur). The settling runs are pending rows loop_settled
       and loop_tracking.
   * - F4
     - A 50-cycle run leaves several ps of phase moving, and trap integration with a 4 ps step shifts the
       tank by far more than one tracking step.
     - serious
     - TMAX of at most 2 ps in every bench that measures the transistor tank's frequency or phase, a settling
       run of at least 60 reference cycles, and a second 10-cycle transistor run started in lock (rows
       lock_count and lock_pull). The stand-in tank of the settling runs takes 5.99 ps, fitted at that step and
       within 0.48 ps of settled phase against a 1.99 ps run at tt (R4, Loop runs).
     - Loop bench, with its CPU time printed in its output. At ss_hot lock reads 4.223 ps and lock_pull -6.319
       ps in the clean-clone run of 4a9a0e7 (schematic), pending rows lock and lock_pull.
   * - F5
     - At a 1 MHz acquisition bandwidth a 10 to 20 kHz tracking step needs a pump pulse of about 50 ps,
       close to the switches' own charge injection.
     - moderate
     - Acquisition bandwidth 0.2 to 0.5 MHz and a step pulse of 0.4 to 0.8 ns from a delay biased like the
       pulse generator's, equal up and down within 20 %.
     - Stepper bench (step_up and step_down, 518 to 710 ps over the three corners) and charge pump bench
       (pump_step_ratio 0.857 to 1.082), signoff sim at each corner on commit 1a9109b (schematic). At the four
       crossings the step is 492 to 724 ps and the ratio 0.857 to 1.104 (runs on commit 1a9109b, schematic,
       Crossings of the ranges), and step_up_ss_cold and step_down_ss_cold hold the ss_cold crossing in CI. The
       jitter row is met at 0.452, 0.464 and 0.474 ps rms at tt, ss_hot and ff_cold against 1.5 (model bench on
       commit 7f039d2, model, Random jitter estimate).
   * - F6
     - A synchroniser on the rising reference edge misreads the divider count in lock, and a slipping loop
       can still count right in most windows.
     - moderate
     - The count is sampled on the falling reference edge, and a change of the slope decision also means
       loss of lock.
     - Logic bench, cases slip_count and slip_slope (each sets the sticky loss flag and relocks). The
       planted fault loss_ignores_slope fails slip_slope alone.
   * - F7
     - A 95 MHz reference is reachable by the bank, so it cannot serve as the calibration failure case.
     - serious
     - Failure cases at 85 and 120 MHz, and 95 and 105 MHz as cases that must lock.
     - Logic bench, cases fail_85 and fail_120 (FAIL with cal_fail on bank 31 and bank 0) and lock_95 and
       lock_105.
   * - F8
     - Clearing inj_en during lock stops the pulses while the sampler's latch holds its last decision, and
       the stepper walks vtune away until the loop slips.
     - moderate
     - Only the sequencer drives the pulse generator's inj_en. Clearing the register in HANDOVER or TRACK
       returns to ACQUIRE, and RATIO and BANK writes wait for RESET or SEARCH.
     - Logic bench, cases inj_off_in_track (back to ACQUIRE, lock from the PFD), ratio_write_in_lock and
       bank_write_in_lock.
   * - F9
     - The StrongARM's clock-to-decision delay moves by about 15 ps either way over corners, which gives a
       static detuning past the lock range and a spur near the limit.
     - moderate
     - The injector's switch is driven through copies of the sampler's front end, one for each switch edge
       (R2), and the skew is to be held within 5 ps at every corner and crossing. Not met yet.
     - injection_skew, which reads the loop bench's measurement on its own top level (Sampler timing, The skew
       on the top level): -13.05, -22.37 and -13.87 ps at tt, ss_hot and ff_cold (make loop-skew on commits
       b185162, ef056f9 and 565c0d9, schematic), pending row injection_skew. Sampler bench (clock-to-decision
       delay). At the ss_cold and ff_hot crossings the injector bench stops before any of its rows (pending row
       crossing_injector).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Frequency tracking can be dead on transistors while every lock row passes, because a settling run
       started near the right frequency is settled by injection alone.
     - serious
     - The two settling runs start 100 kHz off frequency, one either side, near the rising and the falling lock
       point, and the bench reports how much of that detuning vtune removed. The plan's start four tracking
       steps off the model's predicted rest is make loop-rest (C10).
     - Loop bench, row loop_tracking (at least half the starting detuning removed in each run). Not met yet:
       -45.35, -218.1 and -12.38 % at tt, ss_hot and ff_cold (clean-clone run of fbb3b2e, schematic), and in no
       settling run did vtune turn twice in the last 20 of its 60 cycles. Pending rows loop_tracking,
       loop_settled and loop_rest.
   * - S2
     - No block tells the logic that the PFD pulses are short. A threshold near 5 ns hands over while the
       output is still several MHz off, outside the injection lock range.
     - serious
     - A transistor pulse-width detector beside the PFD, with its threshold set so that the frequency error
       at handover is under 0.5 MHz at every corner, and its measured threshold in the model.
     - pfdwidth bench (threshold 80, 110 and 65 ps at tt, ss_hot and ff_cold in the clean-clone run of fbb3b2e,
       schematic, and 60 to 110 ps at the crossings, on the row's bound at ss_cold and ss_hot_rc_low, make
       crossings on commit 451c91f, schematic, Crossings of the ranges). The sequencer leaves ACQUIRE once the
       error has stayed under the threshold and takes a time-out's direction from late. Acquisition bench row
       acquire_width (0 wrong flags at every corner, same clean-clone run), model bench row handover_error (A4)
       and the logic bench.
   * - S3
     - The PFD path is never run on transistors, so a swapped up and down connection at the top level would
       pass every bench and never lock on silicon.
     - serious
     - A short transistor run of the top level in ACQUIRE, once with the divider edge early and once late,
       started from the two ends of the tuning range so that the sign of the error is known at every corner.
     - Acquisition bench, row acquire_direction (vtune steps at least 1 mV towards lock across the first PFD
       cycle in both runs). Met with 0 wrong moves at tt, ss_hot and ff_cold (clean-clone run of fbb3b2e,
       schematic). The runs read -7.1 to -8.1 mV early and +5.3 to +5.5 mV late at the three corners
       (acquisition bench, schematic, Design failures, Acquisition).

Review of the first closed loop
-------------------------------

The first loop did not lock. The review of it found the causes below, and each fix has a run that shows it.
Figures are from the schematic, and each names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The oscillator lost about 14 MHz per 100 mV of amplitude, so the amplitude dip of every pulse advanced
       the phase by about 49 mrad whatever its phase. The pull curve was one-sided and held 0.3 MHz with the
       oscillator fast.
     - serious
     - Pairs of 32 um (nmos) and 56 um (pmos) instead of 80 and 320, nmos gates coupled through MIMs from their
       own bias, and varactors on coupling MIMs with their own bias. The slope is now 1.243, 1.074 and 2.091
       MHz per 100 mV (tt, ss_hot, ff_cold) and the pull curve's mean -2.6, -9.8 and +0.7 mrad (clean-clone run
       of fbb3b2e, schematic). The extremes are only 38.1 to 53.8 mrad against 75, because the pmos half of the
       drive still runs during the pulse, so beta is 0.0868 to 0.0934 and the hold runs do not hold. A 120 um
       head switch raised beta to 0.136 at tt but the slope to 6.68 MHz per 100 mV, so it was left out (Design
       failures, Injection path).
     - Oscillator bench (vco_ampm), injector bench (injection_mean, injection_extreme, injection_shift,
       injection_beta, injection_lock_range) and make injector-hold (Injector hold runs). Pending rows
       vco_ampm, injection_beta, injection_extreme, injection_lock_range and injection_hold.
   * - R2
     - The phase sampler decided 21 ps after the injection's lock point at tt, which needs about 0.5 MHz of
       static detuning and leaves a spur near -40 dBc.
     - serious
     - The injector's switch is driven through copies of the sampler's front end, one for each switch edge, and
       the sclk ramp was trimmed 14 ps earlier to the top level's lock point, where a scratch run at tt on the
       blocks of commit 790b07c put the crossing 0.5 to 1.3 ps before the aperture centre (Sampler timing,
       Trim). The loop bench's own measurement on the top level now reads -13.05, -22.37 and -13.87 ps (tt,
       ss_hot, ff_cold), because the lock point's crossing lies 20.4 to 41.5 ps after the switch's centre and
       the sampler follows it only in part (E6, Design failures, Sampling instant on the top level).
     - injection_skew, which reads the loop bench's top-level measurement (loop.skew_ps): -13.05, -22.37 and
       -13.87 ps (make loop-skew on commits b185162, ef056f9 and 565c0d9, schematic), pending row
       injection_skew. The injector bench's own reading is pending row skew_benches. Sampler bench
       (aperture_ps, 94, 125 and 73 ps after the clock pin).
   * - R3
     - The pulse held its width only at tt, a runt at ss_hot and 150 ps at ff_cold.
     - serious
     - Four ramps start on the same reference edge, each an ib mirror discharging a node through a wide switch,
       and the pulse ends on the ramp with the MIM, so the buffer delays cancel. The pulse is 102.4, 109.8 and
       87.9 ps at tt, ss_hot and ff_cold (clean-clone run of fbb3b2e, schematic). At the ss_cold and ff_hot
       crossings the switch never opens (C1, C2).
     - Injector bench (injection_pulse, injection_swing). The crossings are pending row crossing_injector.
   * - R4
     - The loop bench hit its 60-minute time-out at every corner and chose its deck from a measured CPU rate.
     - serious
     - The settling runs always run on the stand-in oscillator and dividers, fitted inside the bench at its
       corner to the transistors' tuning, pull curve and amplitude-to-phase slope, at a 5.99 ps TMAX (within
       0.48 ps of settled phase against a 1.99 ps run at tt), with KLU. The settling runs on transistors are
       `make loop-transistors`, which has not been run. The bench finishes inside CI, at 43.9, 41.1 and 47.3
       CPU minutes at tt, ss_hot and ff_cold in the clean-clone run of 4a9a0e7 with every bench sharing 8
       cores, but that run took 55.1 minutes against 30, so the bench costs must come down further.
     - Loop bench (cpu_minutes and each run's CPU minutes), the notes in Loop runs, the CI time in the README
       and pending row ci_time.
   * - R5
     - Frequencies were read and loop runs started while vbn and the amplitude were still settling, 2 to 5
       MHz off the settled oscillator.
     - moderate
     - vbn is driven by four units at 75 uA behind 0.8 pF and settles within 10 ns. The oscillator bench starts
       its 10 ns reads from presets of the coupled varactor nodes, the nmos gates and the bank's off plates
       taken from its own long and jump runs, and every loop run starts from a preset of vbn, the coupled
       varactor nodes and the tank's swing taken from a long free run.
     - Oscillator bench (settle_mhz, its short read against a long one, 0.094 MHz at tt in the signoff sim at
       tt recorded in Design failures, Oscillator and coil, schematic), loop bench (drift before the first
       reference edge).
   * - R6
     - Bank codes 0 to 2 reached only 2.48 steps at ss_hot.
     - moderate
     - Bank MIMs scaled by 0.97. Reach is 4.373, 3.032 and 3.61 steps at tt, ss_hot and ff_cold (clean-clone
       run of fbb3b2e, schematic).
     - Oscillator bench (vco_reach). At the ss_cold crossing code 31 reaches only 1.255 steps (pending row
       crossing_vco).
   * - R7
     - Rows that passed at every corner stood on the pending list.
     - moderate
     - The pending list was read against the clean-clone run's report. The divider check's rows and
       vco_reach, injection_pulse, injection_lock_points and power left it, and every row that failed there
       stands on it with its figure.
     - The pending list against the CI run's report.

Review of the amended injection plan
------------------------------------

After the first loop failed to lock, the injection plan, its budgets and the loop bench were rewritten, and the
amended plan was worked through again by hand. Figures are from the schematic unless a row says model.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - Six settling runs of 64 cycles at 0.78 CPU minutes a cycle, the comparison's phase-step runs and the
       ten-cycle runs need about 240 CPU minutes, and every run is over 20.
     - serious
     - The stand-in tank runs at a 5.99 ps TMAX, fitted at that step and checked against a 1.99 ps run
       within 0.48 ps of settled phase at tt (Loop runs), with KLU and the lock point from presets.
     - Loop bench (each run's CPU minutes). Not met yet. A 60-cycle settling run took 13.0 to 16.5 CPU minutes
       in the clean-clone run of 4a9a0e7 on a loaded machine, and a truly settled run needs 140 to 170 cycles
       (Loop runs). The CI time is in the README and in pending row ci_time.
   * - A2
     - A PMOS head switch wide enough for a 40 mV drop at ss_hot dumps about 0.33 pC on the PMOS common
       source at each opening, which brings back the shift that the tank's common mode gave the first loop.
     - serious
     - Where a head switch is used, its charge is balanced by its drive and dummies, and both switch drops
       are budgeted at ss_hot.
     - The design has no head switch yet (pending row injection_beta). A first head switch raised beta to 0.136 at
       tt, but the oscillator's amplitude-to-phase slope rose to 6.68 MHz per 100 mV and its drive put the lock
       point 58 ps from the sampler's aperture centre (Design failures, Injection path), so it was left out.
       Its drop was 71 mV at tt and 76 mV at ss_hot, and no dummies were tried.
   * - A3
     - With the pulse's half-angle written in, the plan's own numbers give beta 0.13, not 0.19, and a 15 kHz
       step is 112 to 146 kHz of step over beta against the 65 kHz budget.
     - serious
     - Beta is written with its cos(theta_s) factor and the tracking step is sized from the lowest beta.
     - Injector bench (injection_beta, 0.0934, 0.0868 and 0.0895 at tt, ss_hot and ff_cold in the clean-clone
       run of fbb3b2e, schematic, not met, pending row injection_beta). Loop bench (loop_step_beta, 52.81 kHz
       at ss_hot against 65 in the same run).
   * - A4
     - ACQUIRE left after 64 short PFD cycles, which lets a 0.8 MHz error through to HANDOVER, where the
       phase slips and SEARCH restarts.
     - serious
     - ACQUIRE leaves after 256 short cycles in a row, and the handover residual is budgeted at 0.5 MHz.
     - Model bench with the RTL (handover_error, 0.0146, 0.0952 and 0.0773 MHz at tt, ss_hot and ff_cold in the
       clean-clone run of fbb3b2e, model) and the logic bench (handover error of every locking case, 3 to 20
       kHz at tt, model).
   * - A5
     - Beta 0.3 with 5 ps of skew settles the loop 360 kHz off, and the spur bench at one step of detuning
       would never see the -49 dBc that results.
     - moderate
     - Skew at most 3.2e-3/(beta f0) as well as 5 ps. Benches share no results, so the spur bench reads the
       spur at a quarter of the 1 MHz lock range, the widest rest that the rest row allows, in place of the
       detuning that the measured skew implies (G3).
     - injection_skew on the loop bench's top level, pending row injection_skew (E6). spur_rest, met at -50.95,
       -50.49 and -50.86 dBc at tt, ss_hot and ff_cold (spur bench at each corner on commit e9ccb9e,
       schematic). The rest row is not built (pending row rest_detuning).

Review of the amplitude-to-phase amendment
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Beta 0.10 with an 80 ps pulse pulls at most 57 mrad a pulse, which holds 0.90 MHz with no mean
       advance and 0.74 MHz with a 10 mrad mean.
     - serious
     - The pull curve's smaller extreme is budgeted at 75 mrad, so beta is at least 0.11 at 100 ps, and the
       step is sized from that beta.
     - Injector bench (injection_extreme 53.8, 38.1 and 53.7 mrad at tt, ss_hot and ff_cold in the clean-clone
       run of fbb3b2e, schematic) and make injector-hold (53.07 ps at tt on commit 3f57b58, schematic). Not
       met, pending rows injection_extreme, injection_beta and injection_hold.
   * - B2
     - A current-limited tank recovers its amplitude in about 2Q/omega0, so the dip's area doubles and
       3 MHz per 100 mV gives a 0.31 MHz shift.
     - serious
     - The pull curve's mean is budgeted at 10 mrad and the oscillator's slope aimed at 1.5 MHz per 100 mV.
     - Injector bench (injection_mean -2.6, -9.8 and +0.7 mrad, injection_shift -0.042, -0.151 and +0.011 MHz).
       Oscillator bench (vco_ampm 1.243 and 1.074 at tt and ss_hot, 2.091 at ff_cold, not met). All from the
       clean-clone run of fbb3b2e (schematic). At the ss_cold and ss_hot_rc_low crossings the slope is 1.57 and
       1.536 MHz per 100 mV (pending rows vco_ampm and crossing_vco).
   * - B3
     - A varactor's own slope changes sign across its C-V curve, and one large enough to cancel the pairs'
       slope takes the capacitance that the bank needs.
     - serious
     - No cancellation by varactor bias. The slope is printed at both compliance ends of the lowest and
       highest code at every corner.
     - Oscillator bench (vco_ampm).
   * - B4
     - With the sampler nulled at the tank's zero crossing, each pulse would correct the skew's share plus
       the mean advance.
     - moderate
     - The skew is taken against the pull curve's stable zero, which holds the mean advance.
     - injection_skew, read against the pull curve's stable zero on the loop bench's top level (Sampler timing,
       The skew on the top level).

Review of the logic, model and corners
--------------------------------------

The blocks, benches, model, logic, tests and pending list were read again after the corners first ran, with
.ci/run repeated on a clean clone and short scratch decks, model runs and cocotb cases on copies. The model's
own runs from phase steps of 60 and 170 degrees, 100 kHz of detuning and references of 98 and 102 MHz all
settled, and the cocotb cases held outside the bench (a 2 MHz reference step in TRACK, 20 kHz steps, 500
RATIO writes) behaved as the plan says. The findings below are what had to change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss, 1.71 V and -40 C the copies of the sampler's front end that drive the injector's switch take
       131 ps to evaluate, so the switch never opens. Their input sits at a common mode made by a replica
       at a seventeenth of the tank pair's current density.
     - serious
     - Stages that finish at every crossing and a common mode that follows the tank's own. Not built yet.
     - Pending row crossing_injector. The injector bench stops with "the switch never opened" at ss_cold (make
       crossings on commit 7179f7c, schematic). A scratch deck of the pulse generator, injector and bias
       (blocks of commit b185162, schematic) shows the cause. The replica puts vcm at 0.795 V against 1.083 V
       at tt, and with vcm held at 1.083 V the switch opens, while held at 0.795 V it does not. No block is
       changed yet (Crossings of the ranges, Why the switch never opens).
   * - C2
     - Half of the pulse width comes from fixed delays, and at ff, 1.71 V, 125 C the pulse reaches the
       injector as a 20 ps runt. Over the crossings the pulse runs from 55 to 149 ps.
     - serious
     - Matched paths from both ramp edges with en out of the stack. Not built yet.
     - Pending row crossing_injector. At ff_hot the injector bench stops with "the switch never opened" (make
       crossings on commit 7179f7c, schematic). In the scratch deck of C1 the pulse generator gives a 46 ps
       runt that never clocks the open path, while an ideal pulse of about 120 ps opens the switch. The runt
       comes from the first inverter after the pulse gate, since with that inverter doubled the pulse is
       98 ps wide and the switch opens. No block is changed yet. The injector bench has not run at
       ss_hot_rc_low or ff_cold_rc_high, but at ss_hot_rc_low the pulse generator gives no pulse at all, so
       the switch never opens (scratch deck of the pulse path at the ref pin, blocks of commit 519d0c0,
       schematic, Crossings of the ranges).
   * - C3
     - The buffer's duty-correction loop limit-cycles at ss, 1.71 V, -40 C, because its gain there is four
       times that at tt.
     - serious
     - The converter's first inverter widened, which cuts the cold gain to a quarter, and the integrating
       capacitor sized at ss, 1.71 V, -40 C. The opened loop keeps 65 to 77 degrees of margin at the four
       crossings and the three sign-off corners (scratch runs of the buffer bench's deck, schematic).
     - Buffer bench row duty_cycle in CI (20 mismatch samples a corner) and make crossings, where every one
       of 20 samples meets it at each crossing (Crossings of the ranges).
   * - C4
     - injection_pulse reads the pulse at the pin, which passed at 113.8 ps while the switch was open for
       132 ps.
     - moderate
     - The row is to judge the switch's open interval. Not changed yet.
     - No pending row names it. The injector bench still reads pulse_ps at the pulse pin, and the crossings
       where the switch does not open are pending row crossing_injector.
   * - C5
     - Beta is 0.087 to 0.093 and the smaller extreme 39 to 54 mrad against 0.1 and 75, because only the
       nmos tail is cut.
     - serious
     - A way to cut the pmos drive with nothing in series with the supply. Not built yet.
     - Pending rows injection_beta, injection_extreme and injection_lock_range.
   * - C6
     - With bank override on the ss_hot fit, ACQUIRE walked to code 12 and stayed there about 13,500 cycles,
       1.55 MHz short of lock, because the time-out took its direction from one 128-cycle count, which read
       exactly 128.
     - serious
     - The time-out counts the wide PFD cycles of each sign (the width detector's late output) and moves the
       code only when at least 700 of its 800 cycles were one-sided. The logic's lock cases run on each
       corner's fresh fit, and the override code comes from that fit.
     - Model bench, row model_logic (9 cases on the corner's fit, 0 failures at tt and ss_hot in the
       clean-clone run of fbb3b2e, model). At ff_cold the case with vtune held at the high limit could not be
       set up in that run, and it passed on that run's fits in a run of the logic cases alone. Logic bench
       cases held_high and held_low (vtune at each compliance limit, one move inward). Fault
       timeout_window_count (the old direction, caught by the logic bench).
   * - C7
     - With the reset values of div_rst_n, inj_en and lock removed, the reset test still read 0 unknown
       outputs, because it sampled once after release.
     - moderate
     - The reset test samples every output and register read during reset and on each of 32 cycles after
       release.
     - Reset test (logic_reset), fault reset_values_removed (4 unknown outputs).
   * - C8
     - ACQUIRE leaving after 128 short cycles, HANDOVER of 32 cycles or lock after one exact window each
       passed all 14 logic cases.
     - moderate
     - The logic bench checks the sequence's own counts from its cycle trace after every lock and relock.
     - Logic bench (logic_bench), faults acquire_short_run, handover_short and lock_one_window.
   * - C9
     - CI took 42, 88 and 104 minutes on 8 cores at the last three landings and over 700 CPU minutes in a
       clean clone, because signoff started every bench and corner at once while each command bench ran two
       or three ngspice of its own. A 2-core machine would need about six hours.
     - serious
     - signoff gets half the machine's cores, every command bench but the loop bench runs its ngspice one after
       another, and the oscillator, injector, characterisation and acquisition runs start from presets taken
       from each bench's own long run (make targets, committed with their generator). The loop bench starts
       from its kept lock point, pull curves and stand-in, checked by short runs, and the model and compare
       benches run three characterisation decks at once. The injector's hold runs moved to make injector-hold.
       The loop and compare benches still cost more than their share.
     - The CPU minutes that each command bench prints, summed in the README from the clean-clone run, and
       pending row ci_time (55.1 minutes and 251 CPU minutes in the clean-clone run of 4a9a0e7).
   * - C10
     - No settling run reached the tracking loop's limit cycle in 60 cycles from 100 kHz, and a cycle model
       needs 140 to 170.
     - serious
     - Settling runs started four tracking steps off the rest that the fitted model predicts, with the stepper
       held for 40 cycles and 20 of tracking. Built as make loop-rest, where both runs still stepped one way in
       every tracking cycle and missed lock at tt, so CI keeps the runs from 100 kHz.
     - Pending rows loop_rest, loop_settled and loop_tracking.
   * - C11
     - The model locked 19.61 us after reset at ss_hot with a 98 MHz reference, 2 % inside the limit and past
       the plan's 17 us.
     - moderate
     - lock_time is the worst over 98, 100 and 102 MHz, and a time-out that keeps its code no longer restarts
       the run of short cycles.
     - Model bench (lock_time): 16.43, 17.01 and 15.88 us at tt, ss_hot and ff_cold (clean-clone run of
       fbb3b2e, model). At ss_hot the 98 MHz case spends 6.84 us in SEARCH, 8.17 in ACQUIRE, 0.65 in HANDOVER
       and 1.33 in the two windows before lock.
   * - C12
     - .ci/run did not check for Icarus, which the reset test and the logic bench call.
     - moderate
     - .ci/run checks every tool it calls, Icarus 13 among them, and the Makefile builds the Python
       environment under build/ for every target, so the README's commands work on a fresh machine with an
       empty HOME.
     - .ci/run on a clean clone with an empty HOME.
   * - C13
     - At ff, 1.89 V, 125 C the diode-set nmos gate bias reaches vdd - 0.14 V and the oscillator never starts.
     - serious
     - Gate bias from a pmos-pair replica plus an nmos threshold.
     - Oscillator bench at ff_hot_vdd_high in make crossings (Gate bias at fast and hot).

Review of the corners amendment
-------------------------------

The amendment that answers the findings above was read against the specification, the locked limits and the
project's own cycle model (model/settle.py on the tt fit, with beta and the tracking step scaled). No
ngspice, cocotb or Icarus run was made for it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A settling run whose stepper runs from the first cycle takes about 20 decisions of one sign during the
       45 degree pull-in and walks 100 to 250 kHz away, so a 40-cycle run passes while the loop still swings.
     - serious
     - The runs start as HANDOVER does, with the pulses on and the stepper held for 40 cycles, then 20 of
       tracking, and loop_settled asks for two turns of vtune there.
     - make loop-rest (Loop runs). Not in CI, pending row loop_rest.
   * - D2
     - The injector bench's deck puts the lock point 14 to 20 ps from the top level's, 13 to 55 tracking steps
       of rest detuning, so the rest point cannot be known from the block benches.
     - serious
     - Two top-level pilots measure the samplers' step and the pull at the lock point, the model is fitted
       again to them, and model/rest.py gives the rest. Each settling run prints its detuning against it.
     - Compare bench and make loop-rest. The runs from the predicted rest ended 26 steps from it at tt and
       ss_hot (pending row loop_rest).
   * - D3
     - About 135 CPU minutes a corner, 405 in all, before the comparison, the extracted divider, the spur and
       the jitter benches.
     - serious
     - A CPU share for every bench, presets from each bench's own long run, one characterisation a command
       bench, and the hold runs in a make target.
     - As C9.
   * - D4
     - With the time-out's direction from the PFD, a reachable code at ss_hot would move after 800 cycles of
       a nominal 1,000-cycle acquisition.
     - serious
     - The code moves only when at least 700 of the 800 cycles were wide on one side, and otherwise ACQUIRE
       restarts on the same code.
     - Model bench, row model_logic (case slow_acquire on each corner's fit). Fault timeout_not_one_sided.
   * - D5
     - On the phase alone twice the tracking step differs from the model by 5.5 to 9.6 % of the step and
       twice beta by 22 to 26 %, so the 20 % limit passes a factor of 1.8 in beta.
     - moderate
     - The comparison also holds vtune's trajectory and the per-cycle decay rate within 20 %, as own rows.
     - Compare bench (compare_vtune, compare_decay and its own phase_step_error_pct, which model_agreement no
       longer reads, E3) and the tests of model/compare.py, where twice beta moves the phase by 22 to 27 % and
       twice the step moves vtune by 48 %. Pending rows model_agreement, compare_vtune and compare_decay.

Review of the drawn divider and the cheaper CI
----------------------------------------------

The blocks, benches, layout scripts, logic, pending list and failure log of commit 7a51cd6 were read again,
with .ci/run repeated on a clean clone with an empty HOME. The extracted divider was run in a deck of its own,
the loop bench's settling waveforms were read at ss_hot, the model's tracking loop was run from offset starts,
and five slips of the logic were planted in copies. Every planted slip failed the logic bench or the reset
test, both divider cells were DRC and LVS clean, and the loop's figures reproduced the README. Figures are
from the schematic unless a row says model or extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The extracted divider at ss, 1.71 V, 125 C gave no output edge at code 12 with a 2.7 or 2.4 GHz input
       and counted exactly only at 2.2 GHz, so it failed at the frequencies that SEARCH and ACQUIRE need. The
       divider bench read 36 miscounts in codes 4 to 15 at 2.7 GHz. The look-ahead path from q1 through q1n
       and de2 to e2 took about 750 ps against the 740 ps counter cycle.
     - serious
     - The look-ahead gate is now the input stage of the e2 and e3 flops, so q1n and both kit gates are gone.
       Bit 0 toggles from q0n in its own input stage, the compare halves are own nor gates, and the inner nodes
       of the flops' nfet stacks are joined by metal1 jumpers. The extracted path to x_e2 at ss_hot fell from
       997 to 529 ps against the 741 ps cycle, and code 12 counts at every corner. Codes 6, 10 and 14 still
       miscount, because after a reload the upper compare half stays true into state 0 and the reload flop
       fires again (Design failures, Counter look-ahead at ss_hot). The loop's configuration now simulates the
       extracted cells.
     - Divider bench on the extracted cells, with divider_drawn_exact and divider_fmax (3.0 GHz, own row) at
       ss_hot in the divider's configuration, and divider_exact and divider_fmax at every corner in the
       loop's. Not met on the cells of commit 89c482c (extracted): 8 miscounts at ss_hot, 7 at tt and 7 at
       ff_cold, and the input ladder stops at its first rung, 2.7 GHz. Pending rows
       divider:spec:divider_drawn_exact, divider:spec:divider_fmax, wanstep:spec:divider_exact and
       wanstep:spec:divider_fmax, with the attempts recorded in Design failures.
   * - E2
     - In the loop bench at ss_hot (settle_fall) vtune rose by one step (28.4 uV, 3.65 kHz) in each of its 60
       cycles and ended 218 % of its start detuning away from lock, while the phase was still pulling in from
       117 ps. That drift gave the 4.22 ps that misses the lock row. The deck ties trk_en high from the first
       cycle, which HANDOVER never does.
     - serious
     - The settling runs are to replay HANDOVER (pulses on and the stepper held for 64 cycles, then 20 cycles
       of tracking), start near the rest that the corner's fitted model predicts, and use a stand-in that
       gives the samplers and the buffer the transistor tank's common mode and swing. Each run is judged
       against the model run from the same start (G1). Not built yet. The settling runs in CI still start 100
       kHz from the lock vtune with trk_en high from the start. The runs from the predicted rest with a
       40-cycle hold (make loop-rest) stepped up in every tracking cycle at both lock points and ended 26.3 to
       26.7 steps from the rest. The stand-in's tank sits at a common mode of 1.22 V against the transistors'
       0.89 V, and moving it shifted the stand-in's tuning by 7.7 MHz, so that attempt was withdrawn (Design
       failures, Closed loop).
     - Pending rows loop_rest (2.21 ps at tt and 4.64 ps at ss_hot, make loop-rest, schematic, three recorded
       attempts in Loop runs, Compare bench and settling runs from the predicted rest), lock (4.223 ps at
       ss_hot in the clean-clone run of 4a9a0e7, schematic), loop_settled and loop_tracking.
   * - E3
     - The loop bench's run in lock and the compare bench's phase-step run are both 10 to 12 cycles of the
       whole top level on transistors, and the compare bench characterises and pilots again, about 19 to 20
       CPU minutes a corner that one run could give. They were split only because model_agreement read a
       figure of the compare bench.
     - moderate
     - model_agreement now reads loop.phase_step_error_pct in the locked limits that the project copies, with
       the limit unchanged. The loop bench's transistor run is to take the reference phase step and give the
       count, pull, power and comparison, and the compare bench is then to go. Not built yet. The run in lock
       has no phase step, and the compare bench still runs in CI for compare_vtune and compare_decay.
     - Pending row model_agreement, which has no figure in CI until the loop bench prints it. The compare
       bench's own comparison gave 14.21, 79.04 and 30.07 % at tt, ss_hot and ff_cold (clean-clone run of
       fbb3b2e, schematic). Pending rows compare_vtune and compare_decay.
   * - E4
     - injection_hold, an own row, left the loop's configuration when its runs moved to make injector-hold, so
       once met it could no longer fail CI.
     - moderate
     - The row is to return to CI at every corner, with the stronger injection and inside the injector bench's
       share. Not built yet. The hold runs are still only a make target, and the stronger injection waits for a
       way to cut the pmos drive.
     - Pending row injection_hold: 53.07 ps at tt against 2 ps (make injector-hold on commit 3f57b58,
       schematic), because the hold range is 0.90 to 0.92 MHz, and not run at ss_hot or ff_cold. Pending row
       injection_beta.
   * - E5
     - With signoff -j 4 the three loop benches ran nine ngspice at first, and the remaining benches then ran
       three to four ngspice on 8 cores for the last 25 minutes of a 53-minute run.
     - minor
     - About one ngspice a core throughout, for example with the loop bench's runs one after another and more
       signoff jobs. Not built yet. signoff still gets half the cores, and the loop bench still runs its two
       settling runs and its run in lock side by side.
     - Pending row ci_time: 55.1 minutes and 251 CPU minutes printed by the command benches in the clean-clone
       run of 4a9a0e7.
   * - E6
     - The phase sampler's skew against the lock point read -12.6, -11.5 and -15.8 ps at tt, ss_hot and
       ff_cold on the injector bench, and -5.1, -15.7 and -3.5 ps at the rising lock point in the model's
       characterisation of the same CI run. The two disagreed by up to 12 ps and on the worst corner. The
       model fitted at ss_hot rested the tracking loop 274 and 405 kHz above 24 x fref, 0.47 and 0.69 of the
       0.587 MHz lock range, where the spur is about -48 dBc by a sawtooth estimate.
     - serious
     - The loop bench measures the skew once, on its own top level with every block on transistors, and
       injection_skew reads it. A pull run gives each lock point's stable zero, and sweeps of the phase
       sampler's decisions bracket its sampling instant to 0.5 ps, or to 1 ps after the third sweep (Sampler
       timing, The skew on the top level). The reading that the pull curve's mean makes most of the spread was
       checked and not borne out. The lock point's crossing lies 20.4 to 41.5 ps after the switch's centre, of
       which the mean gives 6.2, 16.6 and 2.1 ps at tt, ss_hot and ff_cold (Design failures, Sampling instant
       on the top level). A sampling instant on the lock point is not built yet, and the injector bench and
       the characterisation do not take the top-level figure.
     - Pending row injection_skew: -13.05, -22.37 and -13.87 ps at tt, ss_hot and ff_cold (make loop-skew on
       commits b185162, ef056f9 and 565c0d9, schematic), no design attempt yet. Pending row skew_benches for
       the other two readings. spur_rest reads the spur at 0.25 MHz, a quarter of the lock range, and is met at
       -50.95, -50.49 and -50.86 dBc (spur bench at each corner on commit e9ccb9e, schematic). The rest row is
       G3, pending row rest_detuning.

Review of the amendment after the divider landing
-------------------------------------------------

The plan as amended after the review above was read against the specification and the locked limits, and
cases were worked through it. G1 was run again on the project's own model.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At ss_hot (beta 0.069, step 3.65 kHz) the phase lags vtune by about 1/beta cycles, so after the 64-cycle
       hold the first turn of vtune comes near tracking cycle 12 and the second near cycle 20 or later. On the
       fits of 7a51cd6, from four steps and 60 degrees at both lock points, the model showed no turn in its
       last 20 cycles after 20 tracking cycles and ended 3.2 to 8.1 steps from rest, while the lock rows
       passed (at most 1.13 ps, model).
     - serious
     - loop_settled is to count the runs whose vtune stays within four tracking steps of the model run from the
       same start and hold over the 20 tracking cycles, and whose first steps point towards the predicted
       rest. The final detuning has no row. The limit cycle is left to the model, whose bench prints the rest
       detuning at each lock point and the cycles to the limit cycle from 300 kHz either side, as figures with
       no row. The new count is not built yet, and loop_settled still counts turns of vtune in the last 20
       cycles.
     - Pending row loop_settled (0 at every corner in the clean-clone run of fbb3b2e, schematic), which still
       describes the old count. Loop bench settling runs as E2.
   * - G2
     - A pull curve of mean m puts its stable zero m/beta from the pulse centre, 9.4 ps at ss_hot's -9.8 mrad
       and beta 0.069. A sampler that follows the pulse centre exactly then misses 5 ps, and the loop rests
       about m fref/2pi away (156 kHz at 10 mrad).
     - serious
     - The plan states it and leaves the choice between a mean under about 3 mrad at every corner at beta 0.11
       and a sampling instant set from the phase sampler's own decisions in HANDOVER. On the top level the
       mean gives only 2.1 to 16.6 ps of the lock point's 20.4 to 41.5 ps lag behind the switch's centre, and
       the rest of the lag has no shown cause, so a replica on the pulse centre would not serve (E6). Neither
       choice is built yet. injection_mean is -2.6, -9.8 and +0.7 mrad at tt, ss_hot and ff_cold (clean-clone
       run of fbb3b2e, schematic), within its own 10 mrad but not under 3 at ss_hot.
     - Pending row injection_skew, as E6.
   * - G3
     - The model bench's characterisation has no top-level pilot (its skew read -15.7 and -23.2 ps at ss_hot),
       and benches share no results, so a rest row printed there would not use the one skew measurement. At
       ss_hot 1 ps is 3 % of the lock range.
     - serious
     - The loop bench is to print the model's rest detuning at each lock point after its pilot, as an own row
       of at most a quarter of the lock range. The spur bench reads the spur at a quarter of the 1 MHz that
       injection_lock_range asks for, the widest rest that the rest row allows. The rest row is not built yet.
       The model bench prints its own rest detuning at each lock point as a figure with no row.
     - spur_rest, met at -50.95, -50.49 and -50.86 dBc at tt, ss_hot and ff_cold (spur bench at each corner on
       commit e9ccb9e, schematic). The rest detuning has no row in the configuration yet. It is pending row
       rest_detuning, not built.
   * - G4
     - Moving sclk by d moves any reading by d, so a measurement that reads the sclk pin (36 to 58 ps wrong)
       or takes the pulse centre for the lock point passes a test with a known move.
     - moderate
     - The skew measurement's tests run its code on a behavioural top level whose delays, pull curve and
       aperture are known. It must read that skew within 1 ps at both lock points, with other means and
       apertures, off the pilot's frequency and with a pulse train that moves the frequency. Reading the sclk
       pin or taking the switch's centre for the lock point misses that answer by over 5 ps, and a move of
       sclk by 12 ps either way must read the move within 1 ps.
     - The skew measurement's tests, which run in CI. On transistors, the copy whose phase sampler takes sclk
       through an ideal 10 ps line read +9.37 and +9.25 ps (make loop-skew with SCLK_DELAY=10e-12 on commit
       b185162, schematic). The 0.7 ps left lies in the sampling instant and has no shown cause.
   * - G5
     - The injector's 6 CPU minutes leave out its hold runs (about 13 a corner, which E4 returns to CI), and
       the faults rerun the model and divider benches at three corners, over the 15 allowed. The whole run
       comes to about 256 CPU minutes against 200.
     - moderate
     - The plan states about 256, keeps 200 as an aim and 120 minutes on 8 cores as the bound, and a met row
       stays in CI. The hold runs are not back in CI (E4), and the loop bench's skew measurement adds 20.6 to
       22.6 CPU minutes a corner (make loop-skew beside other runs).
     - The CPU minutes that each command bench prints, summed in the README. Pending row ci_time: 55.1 minutes
       and 251 CPU minutes in the clean-clone run of 4a9a0e7, about 260 with the plain decks.
