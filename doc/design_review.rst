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
     - Loop bench, settling runs started near each lock point (rows lock_tt, lock, lock_start). Injector
       bench, phase pull over one oscillator cycle (both_lock_points). The model holds both lock points
       (model tests of the step's decay and the stepper's direction at each).
   * - F2
     - A 128-cycle count resolves about 1.3 bank steps while a code reached only about 1.2 steps either side,
       so one wrong last search decision leaves a code that cannot lock and neither lock nor cal_fail is set.
     - serious
     - Every code reaches 2.5 steps either side within the pump's compliance at every corner, the search
       compares against the target offset by half a step, ACQUIRE times out and moves the code, and FAIL
       comes only past an extreme code.
     - Oscillator bench (bank rows and reach_steps). Logic bench around the model, cases lock_95 to
       lock_105 and lock_between_codes (a reference midway between two codes), all locked at tt.
   * - F3
     - Switching only part of the tail gives a phase pull of a few percent, a lock range under 1 MHz and a
       loop that does not settle within the bench.
     - serious
     - The whole tail current flows through the injector's switch and the pulse width is held by a delay
       line biased from iref.
     - Injector bench (beta, lock range and pulse width at each corner). The spur bench is not built yet.
   * - F4
     - A 50-cycle run leaves several ps of phase moving, and trap integration with a 4 ps step shifts the
       tank by far more than one tracking step.
     - serious
     - TMAX of at most 2 ps in every bench that measures the tank, a settling run of at least 60 reference
       cycles, and a second 10-cycle transistor run started in lock (rows lock_count and lock_pull).
     - Loop bench, with its CPU time printed in its output.
   * - F5
     - At a 1 MHz acquisition bandwidth a 10 to 20 kHz tracking step needs a pump pulse of about 50 ps,
       close to the switches' own charge injection.
     - moderate
     - Acquisition bandwidth 0.2 to 0.5 MHz and a step pulse of 0.4 to 0.8 ns from a delay biased like the
       pulse generator's, equal up and down within 20 %.
     - Stepper bench (step width) and charge pump bench (step charge each way). The jitter row waits for the
       model.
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
     - The injector's switch is driven through a replica of the sampler's clock input stage, and the skew
       is held within 5 ps at every corner and crossing.
     - Injector bench (skew_ps at each corner) and sampler bench (clock-to-decision delay).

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
     - The two settling runs start about 20 tracking steps off frequency, one high and one low, and the
       bench reports how much of that detuning vtune removed.
     - Loop bench, row loop_tracking (at least half the starting detuning removed in each run). Not met
       yet (-43.8 % at tt in the clean-clone run of 415aaa4): vtune still ramps one step a cycle after 60
       cycles, and the first cycles step away from lock while the pulses pull the phase in.
   * - S2
     - No block tells the logic that the PFD pulses are short. A threshold near 5 ns hands over while the
       output is still several MHz off, outside the injection lock range.
     - serious
     - A transistor pulse-width detector beside the PFD, with its threshold set so that the frequency error
       at handover is under 0.5 MHz at every corner, and its measured threshold in the model.
     - pfdwidth bench (threshold 80, 110 and 60 ps at tt, ss_hot and ff_cold). Its use in ACQUIRE waits
       for the logic.
   * - S3
     - The PFD path is never run on transistors, so a swapped up and down connection at the top level would
       pass every bench and never lock on silicon.
     - serious
     - A short transistor run of the top level in ACQUIRE, once with the divider edge early and once late,
       started from the two ends of the tuning range so that the sign of the error is known at every corner.
     - Acquisition bench, row acquire_direction (the charge on the filter moves towards lock in both runs).
       Met at tt (-1.59 mV early, +1.33 mV late); ss_hot and ff_cold have not been run yet.

Review of the first closed loop
-------------------------------

The first loop did not lock. The review of it found the causes below, and each fix has a run that shows it.
Figures are from the schematic, from `signoff sim` runs of each bench at the corner named.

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
     - Pairs of 32 um (nmos) and 56 um (pmos) instead of 80 and 320, nmos gates coupled through MIMs from
       their own bias, and varactors on coupling MIMs with their own bias. The slope is now 1.23, 1.03 and
       2.23 MHz per 100 mV (tt, ss_hot, ff_cold) and the pull curve's mean -2.4, -8.8 and +0.4 mrad. The
       extremes are only about 36 to 56 mrad against 75, because the pmos half of the drive still runs during
       the pulse, so beta is 0.086 to 0.093 and the hold runs do not settle. A head switch is the next step.
     - Oscillator bench (vco_ampm), injector bench (injection_mean, injection_extreme, injection_shift,
       injection_hold, injection_beta, injection_lock_range). The unmet rows are on the pending list.
   * - R2
     - The phase sampler decided 21 ps after the injection's lock point at tt, which needs about 0.5 MHz of
       static detuning and leaves a spur near -40 dBc.
     - serious
     - The injector's switch is driven through copies of the sampler's front end, one for each switch edge,
       and the sclk ramp is trimmed to the top level's lock point, where a scratch run at tt puts the
       crossing 0.5 to 1.3 ps before the aperture centre. The injector bench reads -12.4, -11.1 and -15.8 ps
       (tt, ss_hot, ff_cold) because its deck leaves out parts of the top level (doc/timing.md), so the
       row stays open until the bench's deck matches the top level.
     - Injector bench (injection_skew), sampler bench (aperture_ps, 94, 125 and 73 ps after the clock pin).
   * - R3
     - The pulse held its width only at tt, a runt at ss_hot and 150 ps at ff_cold.
     - serious
     - Four ramps start on the same reference edge, each an ib mirror discharging a node through a wide
       switch, and the pulse ends on the ramp with the MIM, so the buffer delays cancel. The pulse is 100.5,
       107 and 86.3 ps with the switch's gate swinging at least 99.6 % of the supply.
     - Injector bench (injection_pulse, injection_swing).
   * - R4
     - The loop bench hit its 60-minute time-out at every corner and chose its deck from a measured CPU rate.
     - serious
     - The settling runs always run on the stand-in oscillator and dividers, fitted inside the bench at its
       corner to the transistors' tuning, pull curve and amplitude-to-phase slope, at a 3.99 ps TMAX (within
       0.49 ps of settled phase against a 1.99 ps run), with KLU. The settling runs on transistors are
       `make loop-transistors`. The bench now finishes inside CI (54 CPU minutes at tt on a machine running
       every bench at once), but CI took 90 minutes on 8 cores against 30 in the clean-clone run of 415aaa4,
       so the bench costs must come down further.
     - Loop bench (cpu_minutes and each run's CPU minutes), doc/loop_runs.md, the CI time in the README.
   * - R5
     - Frequencies were read and loop runs started while vbn and the amplitude were still settling, 2 to 5
       MHz off the settled oscillator.
     - moderate
     - vbn is driven by four units at 75 uA behind 0.8 pF and settles within 10 ns. The oscillator bench
       reads after the coupled bias has settled, and every loop run starts from a preset of vbn, the coupled
       varactor nodes and the tank's swing taken from a long free run.
     - Oscillator bench (short against long read, 0.073, 0.039 and 0.018 MHz), loop bench (drift before the
       first reference edge).
   * - R6
     - Bank codes 0 to 2 reached only 2.48 steps at ss_hot.
     - moderate
     - Bank MIMs scaled by 0.97. Reach is 4.41, 3.04 and 3.63 steps.
     - Oscillator bench (vco_reach).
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
     - The stand-in tank runs at a 3.99 ps TMAX, fitted at that step and checked against a 1.99 ps run
       within 0.49 ps of settled phase, with KLU and a short lock-point search.
     - Loop bench (each run's CPU minutes). Not met yet. A settling run costs 30 to 32 CPU minutes on a
       loaded machine and a truly settled run needs 140 to 170 cycles (doc/loop_runs.md), so the cost per
       cycle has to fall about threefold. The CI time is in the README.
   * - A2
     - A PMOS head switch wide enough for a 40 mV drop at ss_hot dumps about 0.33 pC on the PMOS common
       source at each opening, which brings back the shift that the tank's common mode gave the first loop.
     - serious
     - Where a head switch is used, its charge is balanced by its drive and dummies, and both switch drops
       are budgeted at ss_hot.
     - The design has no head switch yet. A first head switch raised beta to 0.136 at tt, but the
       oscillator's amplitude-to-phase slope rose to 6.7 MHz per 100 mV and its drive put the lock point
       58 ps from the sampler's aperture centre (doc/failures.md), so it was left out. Its drops (71 and
       153 mV) and common-mode step (95 mV) were printed by the injector bench but no dummies were tried.
   * - A3
     - With the pulse's half-angle written in, the plan's own numbers give beta 0.13, not 0.19, and a 15 kHz
       step is 112 to 146 kHz of step over beta against the 65 kHz budget.
     - serious
     - Beta is written with its cos(theta_s) factor and the tracking step is sized from the lowest beta.
     - Injector bench (injection_beta, 0.0934, 0.0869 and 0.0895 at tt, ss_hot and ff_cold, not met).
       Loop bench (loop_step_beta, 52.9 kHz at ss_hot against 65).
   * - A4
     - ACQUIRE left after 64 short PFD cycles, which lets a 0.8 MHz error through to HANDOVER, where the
       phase slips and SEARCH restarts.
     - serious
     - ACQUIRE leaves after 256 short cycles in a row, and the handover residual is budgeted at 0.5 MHz.
     - Model bench with the RTL (handover_error) and the logic bench (handover error of every locking case,
       3 to 20 kHz at tt, model).
   * - A5
     - Beta 0.3 with 5 ps of skew settles the loop 360 kHz off, and the spur bench at one step of detuning
       would never see the -49 dBc that results.
     - moderate
     - Skew at most 3.2e-3/(beta f0) as well as 5 ps, and the spur bench also reads the spur at the
       detuning that the measured skew implies.
     - Injector bench (injection_skew). The spur bench is not written yet, so this is not covered.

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
     - Injector bench (injection_extreme 53.6, 38.6 and 53.6 mrad, injection_hold). Not met.
   * - B2
     - A current-limited tank recovers its amplitude in about 2Q/omega0, so the dip's area doubles and
       3 MHz per 100 mV gives a 0.31 MHz shift.
     - serious
     - The pull curve's mean is budgeted at 10 mrad and the oscillator's slope aimed at 1.5 MHz per 100 mV.
     - Injector bench (injection_mean -2.4, -9.4 and +0.6 mrad, injection_shift). Oscillator bench
       (vco_ampm 1.243 and 1.074 at tt and ss_hot, 2.091 at ff_cold, not met).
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
     - Injector bench (injection_skew, read against the stable zero).
