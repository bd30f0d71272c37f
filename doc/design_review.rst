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
       bench, phase pull over one oscillator cycle (both_lock_points). The model is not built yet.
   * - F2
     - A 128-cycle count resolves about 1.3 bank steps while a code reached only about 1.2 steps either side,
       so one wrong last search decision leaves a code that cannot lock and neither lock nor cal_fail is set.
     - serious
     - Every code reaches 2.5 steps either side within the pump's compliance at every corner, the search
       compares against the target offset by half a step, ACQUIRE times out and moves the code, and FAIL
       comes only past an extreme code.
     - Oscillator bench (bank rows and reach_steps). The logic bench is not built yet.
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
     - Not covered yet: the logic and its bench are not built.
   * - F7
     - A 95 MHz reference is reachable by the bank, so it cannot serve as the calibration failure case.
     - serious
     - Failure cases at 85 and 120 MHz, and 95 and 105 MHz as cases that must lock.
     - Not covered yet: the logic bench is not built.
   * - F8
     - Clearing inj_en during lock stops the pulses while the sampler's latch holds its last decision, and
       the stepper walks vtune away until the loop slips.
     - moderate
     - Only the sequencer drives the pulse generator's inj_en. Clearing the register in HANDOVER or TRACK
       returns to ACQUIRE, and RATIO and BANK writes wait for RESET or SEARCH.
     - Not covered yet: the logic bench is not built.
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
       yet, because the loop does not lock.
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
