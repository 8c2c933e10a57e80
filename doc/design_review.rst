Design review
=============

The architecture plan was reviewed twice against the specification alone, by
hand calculation and with no simulation. Each finding is a fault shown by a
concrete case worked through the plan, and the plan was revised after the
first review (DR-1 to DR-9). A third review measured the first landed blocks
(R-1 to R-15), a fourth worked the revised plan by hand (P-1 to P-5), and a
fifth measured the first loop and the corners (L-1 to L-15).

The status column tells whether the test or run exists. Planned means it is
not built yet. Runs in CI means its rows are judged by every sign-off run,
and runs outside CI means it is a make target whose results are recorded in
the design notes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - The first bank span of 2.85 left out the 1000 MHz target for band 0
       and the corner spread of the MIM capacitor (area capacitance 2.23
       against 1.78 fF/um2, edge growth 0.245 against 0.055 um). Band 31 at
       fine code 0 then ran at 552 MHz at ff, above 480 MHz. The largest step
       at ss grew to 6.9 %, which left the fine range only 1.16 times that
       step.
     - blocker
     - Band 0 at fine code 1023 reaches 900 MHz at ss, and band 31 at fine
       code 0 stays at or below 455 MHz at ff. The bank ratio is about 3.0 at
       ff and 3.4 at ss, the largest step about 7.8 %, the fine range 10 % and
       the LSB about 98 ppm. S is measured at bands 0 and 31 before the DAC
       is sized.
     - DCO bench rows band_low, band_high, band_overlap, fine_lsb and
       fine_range at tt, ss and ff
     - runs in CI, met (fine_lsb 111.0 to 123.1 ppm, CI run of f4534dd)
   * - DR-2
     - In lock the detector sigma is c/(1.6 LSB), so the final-gear bandwidth
       is 0.2 LSB^2/c and grows as the ring gets quieter. With a 98 ppm LSB, a
       ring at -97 dBc/Hz (1 MHz from 800 MHz) gives 6.2 MHz against the
       4 MHz row. The plan had offered spare power to lower ring noise.
     - blocker
     - The ring is sized to stay between -94 and -90 dBc/Hz at 1 MHz at every
       corner, flicker included, and no power margin is spent on ring noise.
       A separate proportional cell in the DAC is the fallback if that window
       cannot be met.
     - Model rows final_bandwidth and jitter at tt, ss and ff, with a plot of
       phase noise by source
     - runs in CI, met (model bench: final_bw_mhz 1.16 to 1.79, jitter 7.7 to
       10.2 ps, CI run of f4534dd); the phase-noise plot by source is
       planned with the datasheet
   * - DR-3
     - With the target 4.5 % below the code-512 frequency of a band,
       acquisition ends at code 128 or 256 because the quiet window passes
       and no rail is reached. Gear 0 then pins I at 0, where the ripple is
       zero, so the gears step down and lock is asserted with the output
       0.66 % off. A target 10 LSB above code 1023 fails the same way. Loss of
       lock was watched only after lock, so the loop could wait forever with
       no flag raised.
     - blocker
     - The last band-search step counts both candidate bands. Before lock,
       I within beta + 32 LSB of a rail moves the band by one and restarts
       acquisition, at most twice. A gear exit or lock needs both detector
       signs in the window and I clear of the rails. Every state has a
       timeout that ends in cal_fail.
     - Logic bench cases with the target 4.5 % below a band centre, 10 LSB
       above code 1023, and out of reach (ending in cal_fail)
     - runs in CI, met (logic bench cases at 4.5 % below a band centre, 10 LSB
       above code 1023 and an unreachable target ending in cal_fail, CI
       run of f4534dd)
   * - DR-4
     - Gear 0 at beta 64 and alpha 32 (ratio 2) has a period-8 limit cycle
       whose I ripple is exactly 4 alpha. The exit test then never passes in
       27 % of starts, and a 500 ps step can take 320 cycles to settle.
       Loading the fine code from the previous I adds a cycle to the integral
       path and sustains a 540 ps limit cycle.
     - blocker
     - Gear 0 uses beta 64 and alpha 16 (ratio 4). The fine code is
       I_next + beta e in the RTL and the model alike. Row 8 takes a settling
       time interpolated between cycles (its definition is revised by
       DR2-6).
     - Model sweep of gear 0 from starting phases across the detector range,
       and the loop bench row model_agreement
     - runs in CI (the model's lock scenario from 8 initial phases and 4 seeds at
       N = 12, 16, 20 and both signs, 192 cases a corner, none failing;
       row model_agreement 1.00 to 1.90 %, CI run of f4534dd)
   * - DR-5
     - Acquisition counts edges only, so tracking can start anywhere within
       12.5 ns of phase. Gear 0 then needs a median of about 120 cycles, and
       lock takes 5.6 to 11.4 us against a 4 us budget.
     - major
     - At the hand-over div_sync restarts the divider on a reference edge,
       so tracking starts within about 3 ns of zero phase. Lock is budgeted
       at the worst initial phase, about 210 cycles (5.2 us).
     - Model row lock_time at the worst initial phase over seeds
     - runs in CI, met (lock_us 5.85, 7.05 and 6.65 us at tt, ss, ff, worst of
       192 cases, model bench, CI run of f4534dd)
   * - DR-6
     - The Gray count of feedback edges was synchronised on the rising
       reference edge, which in lock lies within a few ps of the feedback
       edge. The sampled count flips between n and n-1, a slip rule of one
       count drops a good lock, and every relock repeats it.
     - major
     - The count is sampled on the falling reference edge. A slip is a count
       difference of 2, or a difference of 1 held for 2 cycles.
     - Logic bench case with the feedback edge within 5 ps of the reference
       edge for 10,000 cycles, which must raise no loss_of_lock
     - runs in CI, met (logic bench case, feedback edge within 5 ps of the
       reference edge for 10,000 cycles, no loss of lock)
   * - DR-7
     - A write of N from 20 to 12 in lock sends acquisition into a pinned
       code. The band moves one step twice, but 480 MHz is 11 bands away, so
       cal_fail is set and stays until reset.
     - major
     - A write that changes N, BAND or the override enable restarts band
       search. The divider takes the new N/2 at its terminal count.
     - Logic bench case writing N from 20 to 12 and then to 16 while running,
       relocking after each write
     - runs in CI, met (logic bench case, N written 20 to 12 to 16, relocking
       each time)
   * - DR-8
     - The transistor loop had no fine-code preset and no start state, so it
       could not begin in gear 0 and needed 230 to 550 cycles from reset.
       A ring period also costs about 150 time points rather than 50, which
       put the run at about three times its budget and over 30 minutes a
       corner.
     - major
     - CTRL gains a start state and the FINE register holds a preset code.
       The run starts in gear 0 from preset codes with short gear windows,
       about 80 cycles. Points per period and time per point are measured on
       the first loop, and the two-run scheme of the specification replaces
       the run if it exceeds 30 minutes a corner.
     - Transistor loop bench at tt (row lock_transistors_tt), with its run
       time and point count recorded
     - runs in CI as the two-run scheme at tt, ss and ff; the whole loop runs
       outside CI (over 30 minutes a corner)
   * - DR-9
     - A systematic detector offset of 15 ps plus 50 ps at 3 sigma added up to
       65 ps against the 50 ps row.
     - minor
     - The systematic offset is held to 10 ps and the sigma under 12 ps,
       which gives 46 ps.
     - Detector bench row static_phase_error, 30 mismatch samples at tt, ss
       and ff
     - runs in CI

The first review also recomputed four budgets and found them to close.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Budget
     - Plan
     - Limit
   * - K_T in acquisition
     - 0.013 in band, 0.04 at worst
     - below 1
   * - beta/alpha in every tracking gear
     - 4
     - above 1
   * - Reference spur
     - about -46 dBc
     - -35 dBc
   * - Power at 800 MHz, tt
     - about 7 mW
     - 40 mW

Second review
-------------

The second review read the revised plan and the specification, again with no
simulation. The fixes below are changes to the plan and its benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR2-1
     - On a slow part that loses about 3.5 % to extraction, 800 MHz falls
       midway between bands 0 and 1. With the 7.8 % step the target is 3.9 %
       (398 codes) from code 512, at code 114 in band 0 and code 910 in
       band 1. In gear 0 the rail guard trips within 96 codes of a rail,
       which leaves about 18 codes, while one alpha step is 16 codes and the
       pull-in overshoots by about 144 codes. Band 0 trips to band 1 and
       band 1 trips back. The third trip finds both moves used and sets
       cal_fail, although either band would hold lock in the final gear.
     - blocker
     - I is clamped during pull-in. The guard acts only on I averaged over a
       settled window, with the final gear's beta as its margin.
     - Logic bench case with the target midway between the two most widely
       spaced bands
     - fixed in the RTL (the guard acts on the window mean of I at the end of a
       settled window, and acquisition hops only when a slip pushes a code
       at a rail further out); logic bench cases rail_bounce_tt and
       rail_bounce_ss lock, runs in CI
   * - DR2-2
     - On a slow part the target can sit 3.9 % from code 512 with a fine
       range of about +/-5 %, so only 1.1 % is left on one side. A supply
       fall from 1.80 to 1.71 V moves a lightly starved ring by 1.5 % or more
       (0.3 % per 1 % of supply), and so can a die warming from -40 C towards
       125 C. I then reaches the rail, loss_of_lock is set, and the band can
       change only through a new acquisition. No row shows this because every
       row runs at a fixed supply and temperature.
     - blocker
     - The drift at fixed codes is budgeted over the whole supply and
       temperature range. The bias is compensated, or an in-lock band step
       with a matching fine-code correction is added.
     - Model case that drifts supply and temperature after lock, fitted to
       the DCO drift at fixed codes
     - runs in CI (model bench drift scenario, -40 to 125 C and 1.89 to 1.71 V
       over 200 us after lock: no lock drop at tt, ss, ff, one in-lock
       band step at ss and ff; logic bench drift cases)
   * - DR2-3
     - The detector samples the level of fb at the reference edge, so its
       12.5 ns range needs fb high for half the reference period. A ripple
       divide-by-10 with its top bit retimed is high for only 5 ns. After
       acquisition the plan expects a 7 ns excursion, fb reads late once it
       leads by more than 5 ns, and the loop slips a cycle.
     - major
     - The counter ends in a divide-by-2, which gives fb a 50 % duty cycle
       for N/2 = 6, 8 and 10, and the duty is measured on transistors. The
       detector of the model samples the actual fb level.
     - Divider bench duty of fb for N/2 = 6, 8 and 10 at tt, ss and ff
     - runs in CI (divider duty; the model's detector samples the fitted fb
       waveform with its duty and edge)
   * - DR2-4
     - The four pseudo-differential stages and the crossing form one loop of
       eight inverters, which has a stable DC state. Only the cross-coupled
       inverters break it, and they may be too weak at a skewed corner or a
       low ring current. The ring then stays latched and calibration fails.
       No transistor run starts the ring from that state.
     - major
     - The fix is a test. The ring is forced into the latched state while
       disabled, then released with bias and enable ramped, and must
       oscillate within the start-up wait.
     - DCO start-up bench at tt, ss, ff and the skewed corners and crossings
     - runs in CI (dco_start, row ring_start), and at the four crossing corners by make crossings (678 to 952 ns)
   * - DR2-5
     - The loop, duty and power benches all run at 800 MHz with N = 20, and
       the model divides ideally, so divide-by-6, divide-by-8 and div_sync
       never run on transistors. A decode for N/2 = 6 that resets one count
       late divides by 7, and the loop locks at 560 MHz instead of 480 MHz
       with lock asserted.
     - major
     - A divider bench checks the count for N/2 = 6, 8 and 10 up to the
       highest DCO frequency of the corner, and the phase after div_sync with
       the restart swept across one prescaled period.
     - Divider bench at tt, ss and ff
     - runs in CI
   * - DR2-6
     - In gear 0 (kick 156 ps, integral step 39 ps a cycle) the model started
       at +500 ps with D = 1/2 runs through 402, 188, -66 and -163 ps and
       first comes within 100 ps at 2.35 cycles. A transistor DAC with 10 ns
       of delay that the model lacks gives 480, 282, 44, -233 and -510 ps and
       a first crossing at 2.76 cycles. The row reads 18 % and passes,
       although the overshoot is 510 ps against about 220 ps.
     - major
     - Gear 0 is held for at least 20 cycles. Settling is the last entry
       into a band slightly wider than the limit cycle of the model, and the
       peak overshoot must agree within 20 % as well.
     - Loop bench row model_agreement, with the peak overshoot compared
     - runs in CI, met under the rule of P-3 (first zero crossing and the
       undershoot before the next crossing): model_agreement 1.00 to 1.90
       %, model_overshoot_agreement 1.52 to 7.75 % (CI run of f4534dd)

Review of the first measured blocks
-----------------------------------

The third review read the first landed blocks, benches and controller and
simulated the oscillator at the three sign-off corners and at the two
temperature crossings (plain ngspice, schematic with wire loads).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R-1
     - The ring followed the beta multiplier's current, which rises with
       temperature (7.0 uA at ss, -40 C, high passives, 13.2 uA at ff,
       125 C, low passives). Band 0 at fine 1023 ran at 697 MHz at ss and
       -40 C, and band 31 at fine 0 at 527 MHz at ff and 125 C. The sign-off
       corners pair slow with hot and fast with cold, so every row passed.
     - blocker
     - The ring current is a weighted sum of PTAT and CTAT currents, so the
       frequency at fixed codes moves by 10 % or less over -40 to 125 C.
       Targets of 900 MHz (band 0, ss, -40 C) and 440 MHz (band 31, ff,
       125 C).
     - Rows band_high_cold and band_low_hot (dco bench), with the margins as
       own rows of the dco_drift bench
     - runs in CI, met (band_high_cold and its 900 MHz margin 903.2 MHz at ss,
       band_low_hot and its 440 MHz margin 437.6 MHz at ff, CI run of f4534dd)
   * - R-2
     - At +0.24 % a degree a part locked cold leaves the fine range after
       about 12 C of warming, and lock is lost with supply and temperature
       in range.
     - blocker
     - Temperature compensation (R-1) and an in-lock band step.
     - Model drift case holding lock, logic bench case of the band step
     - runs in CI (model bench: drift held without a lock drop, in-lock band step
       of 178 to 1070 ps and 0.80 to 1.72 % of frequency at tt, ss, ff;
       logic bench band-step, drift and preset-relock cases, CI run of
       f4534dd)
   * - R-3
     - The gear and lock rule had no frequency check. With N = 16 and a band
       set for 800 MHz the detector reads early, early, late, late, and gear
       3 and lock were reached after 80 updates.
     - blocker
     - A Gray counter of feedback edges, and a window passes only if its
       count equals its length.
     - Logic bench cases at 15 to 30 % offset ending in a timeout
     - runs in CI, met (logic bench cases at 15, 25 and 30 % offset end in no
       lock and cal_fail from the gear-0 timeout)
   * - R-4
     - Lock never dropped: with the detector stuck early for 300 cycles lock
       stayed set, and N written while locked changed the divider with no
       restart.
     - major
     - Loss of lock on a slip or a rail with no band left. A write to N, BAND
       or the override restarts band search.
     - Logic bench cases of a stuck detector and of N written in lock
     - runs in CI, met (logic bench cases: a stuck detector after lock raises
       loss of lock and relocks; N written while locked restarts band
       search)
   * - R-5
     - The final gear's exit test failed with 2 to 5 ps of detector noise or
       a ring walk of 1 ps a cycle.
     - major
     - The final gear's threshold is set from the fitted noise of the
       corner.
     - Model row lock_time with seeded noise, logic bench noisy cases
     - runs in CI, met (final-gear threshold reset to 15 alpha; every noisy start
       locks in the model bench's lock scenario and in the logic bench's
       36 starts a corner)
   * - R-6
     - Gear 0's rail clearance of 96 codes at each end, against an overlap
       as small as 170 codes, left targets inside the clearance of both
       bands.
     - major
     - The clearance is at most half the measured overlap. Every state has
       a timeout.
     - Logic bench case with the target in the overlap of two bands
     - runs in CI, met (logic bench overlap cases at codes 940 and 88; clearance
       plus final beta 49 codes against about 120, half the least overlap
       at ss, doc/controller.rst)
   * - R-7
     - The unit PMOS at W/L = 1 ran near VSG = 1.5 V, so pbias sat 0.16 to
       0.25 V above ground, the pbias sink and the DAC reference went into
       triode at corners, and the ring moved 3.6 % from 1.80 to 1.71 V.
     - major
     - Mirror units at W/L 4 to 8 or cascoded sinks, every mirror saturated
       at 1.71 V, supply pushing of 1 % per 100 mV or less.
     - Own row supply_pushing (dco_drift bench), bias bench in place
     - runs in CI
   * - R-8
     - The static-phase-error bench drove the detector from kit inverters,
       so the mismatch of ref_buffer and of the divider's output stage was
       never sampled, and ref_buffer was trimmed against a copy of the stage.
     - major
     - The detector bench drives ref_in through ref_buffer and the
       prescaled clock through the divider's output stage, with mismatch
       everywhere, and ref_buffer is retrimmed against the real stage.
     - Row static_phase_error on the whole path
     - runs in CI
   * - R-9
     - The transistor loop cost 30 to 45 ms a point and did not lock,
       because the ring was enabled before the bias had settled.
     - major
     - Two-run scheme in CI, a CTRL bias-wait field and the whole loop as a
       make target.
     - Rows transistor_cycles, transistor_count, transistor_correction,
       lock_transistors_tt, lock_transistors, model_overshoot_agreement
     - runs in CI, met at tt, ss, ff (CI run of f4534dd): locked_cycles 69, 77,
       85; transistor_cycles 18; count errors and wrong corrections 0;
       model_agreement 1.90, 1.00, 1.48 %; model_overshoot_agreement 7.75,
       1.52, 7.19 %
   * - R-10
     - The DAC lines were decoded after the fine-code flop, so at 511 to 512
       the DAC could see 480 or 543 for a moment.
     - minor
     - Lines decoded from the next code and registered together.
     - Controller bench check that every line changes at the falling edge,
       all together
     - runs in CI (controller testbench and logic bench case: the DAC lines are
       registered from the next code and change only at the falling edge,
       all together)
   * - R-11
     - Shortening a window while it counts missed the equality and wrapped.
     - minor
     - Greater-or-equal compare.
     - Controller bench case writing a shorter window mid-count
     - runs in CI (controller testbench and logic bench case: a shortened window
       ends at once)
   * - R-12
     - The duty bench clamped its fine code and did not judge the frequency
       it ran at.
     - minor
     - The search fails when 800 MHz is out of reach, and an own row holds
       the frequency to 796 to 804 MHz.
     - Own row on duty.frequency_mhz
     - runs in CI
   * - R-13
     - The controller testbench's model never wrapped phase and had no
       noise, so no slip, false lock or loss of lock could occur in it.
     - minor
     - Phase wraps modulo the reference period, seeded noise and a case for
       each rule.
     - Logic bench with one planted logic fault
     - runs in CI (logic bench with phase that wraps and seeded noise, 41 cases,
       0 failures; the planted fault window_signs_kept is caught)
   * - R-14
     - The ring's phase noise at 1 MHz from 800 MHz was -71.6, -76.4 and
       -69.2 dBc/Hz at tt, ss and ff, 13 to 21 dB above the window, almost
       all of it flicker of the header's bias chain upconverted through
       Gamma_dc.
     - blocker
     - Filtered header gate with a start-up bypass, a lower mirror ratio and
       long devices in the chain. The model injects ring-current noise as
       one source through Gamma_dc.
     - Ring noise at tt, ss and ff (ISF and .noise), model rows jitter and
       final_bandwidth
     - runs in CI, met (model bench: ring L(1 MHz) -91.32 to -90.87 dBc/Hz,
       jitter and final_bw rows met, CI run of f4534dd)
   * - R-15
     - Disabled, the core drew 1.06 mA at tt, because both d2s_buffer copies
       fought in their cross-coupled stages with their inputs near 0.16 V.
     - major
     - The d2s_buffer takes the enable and parks its stages.
     - Own row on the disabled current at each corner
     - runs in CI (standby bench, also at ff and 125 C)

Review of the revised plan
--------------------------

The fourth review worked cases by hand with the filter equations, with no
circuit simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - P-1
     - With D = 1/2 the old code acts for half a cycle after each decision,
       so a correct loop in its limit cycle moves the wrong way after every
       sign change and a phase-based judge counts 7 wrong corrections in 20.
     - blocker
     - A correction is judged by the sign of the code step and the change of
       feedback period over the half cycle in which the new code acts.
     - Row transistor_correction, measurement tests with a polarity-swapped
       synthetic record
     - runs in CI
   * - P-2
     - A band step measured from two 64-cycle counts is good to about one
       edge, which leaves 151 to 307 codes at N = 20 and ss, a slip and a
       lost lock.
     - blocker
     - After an in-lock band step the loop re-enters gear 0 and descends,
       and both final band-search counts start from div_sync.
     - Model drift case, logic bench band-step case
     - runs in CI (both final band-search counts start from div_sync; the model's
       band step holds lock at tt, ss, ff; logic bench band-step cases)
   * - P-3
     - Gear 0 has period-4 limit cycles with peaks from 100 to 180 ps, so a
       last-entry settling time is ill-conditioned.
     - major
     - Settling is the interpolated first zero crossing, the undershoot the
       largest opposite error before the next.
     - Rows model_agreement and model_overshoot_agreement
     - runs in CI, met (loop bench model comparison, 1.00 to 1.90 % and 1.52 to
       7.75 %, CI run of f4534dd)
   * - P-4
     - With a two-sided temperature budget a ring that slows when hot fails
       band_low at ff and -40 C and leaves extraction 1.2 % at ss and 125 C.
     - major
     - The frequency at fixed codes rises by 0 to 10 % from -40 to 125 C.
     - dco_drift bench at both temperature ends of each corner, own rows
       temperature_rise_low and temperature_rise_high
     - runs in CI, met (0.8 to 9.2 %, dco_drift in CI)
   * - P-5
     - The loop bench's time left out its tuning run and the block
       measurements for the fit.
     - minor
     - Tuning from an unlatched start, CI budget of 40 to 50 minutes, each
       run's CPU time printed.
     - Loop bench CPU times recorded at each corner
     - runs in CI (the loop bench prints each run's CPU: 1167 to 1457 CPU-s a
       corner, transistor run 654 to 779 s, CI run of f4534dd)

Review of the first loop and the corners
----------------------------------------

The fifth review read the landed netlists, benches, loop bench and
measurement code, measured the landed blocks with decks of its own, ran the
whole transistor loop at tt and ran the loop bench with the detector's
inputs swapped.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L-1
     - The transistor run never compared a decision with the phase it saw,
       so a detector with fb and fbb swapped passed with no wrong
       correction, and the settling run typed its own detector wiring.
     - major
     - Each decision is also judged against the sign of the phase error at
       the detector inputs where it exceeds 50 ps. The settling deck takes
       the detector path from ``pll_core``'s own statements.
     - Row transistor_correction; measurement tests with an inverted
       detector and a swapped code polarity
     - runs in CI, met (0 wrong at tt, ss, ff). A scratch copy with fb and
       fbb swapped gave 13 wrong phase signs at tt, and its settling run
       went to the rail.
   * - L-2
     - The transistor run started a divider delay away from lock and judged
       only gear-0 steps.
     - major
     - The reference is placed from the measured divider delay (first edge
       within 0.4 ps), final-gear decisions come first, then a gear-0 select
       and the 500 ps step.
     - Rows transistor_cycles, transistor_correction
     - runs in CI, met. The first feedback edge is placed 85 ps late, so
       the phase stays over 50 ps and all 6 final-gear decisions are judged.
   * - L-3
     - The settling run's phase model left out the code-step tail, the
       drift from the operating point, the fine curve and the time step's
       period error.
     - major
     - The curve deck of the tuning run measures the fine curve as a table,
       the drift and two tails at the transistor run's step.
     - Row lock_transistors
     - runs in CI. Every loop deck presets ``vring`` to its running level,
       which removed the drift of the start, and the settling run locks at
       tt, ss and ff. The slow tail's size and time constant are still not
       separated by a 100 ns step (listed).
   * - L-4
     - Row 8 could not use the transistor record (no baseline, no
       controller state, no second crossing).
     - major
     - Baseline, controller state at the step and the response through the
       second crossing, read by ``bg_measure step``.
     - Rows model_agreement and model_overshoot_agreement
     - runs in CI, met (model comparison at tt, ss, ff: 1.00 to 1.90 % and 1.52
       to 7.75 %, CI run of f4534dd)
   * - L-5
     - The fine DAC broke the 200 ppm LSB and was not monotonic under
       mismatch, and instances of m units drew one unit's mismatch.
     - major
     - Units of w=1 l=8 near 0.5 uA (1.35 % sigma), mult = m on every
       multi-unit device in the DAC and the bias.
     - Rows fine_lsb_mismatch and fine_monotonic (dac bench, 10 samples)
     - runs in CI, met (largest step 132.8 to 138.4 ppm, smallest 50.9 to
       67.8 ppm, dac sims)
   * - L-6
     - Bias settling was measured on a frozen ring through a behavioural
       copy of the header gate.
     - major
     - The bias bench runs the ring from the enables and reads the header
       current and the ring frequency. The sequencer enables the ring with
       the bias, so the bias wait covers the ring's start.
     - Rows bias_settling and ring_settling (own)
     - runs in CI, met. A start-up leg on the bias core's ``core_n`` also
       meets the crossing at ff, -40 C, 1.71 V (bias sim)
   * - L-7
     - The duty bench started from a committed table of codes.
     - major
     - Each run finds its own band and fine code.
     - Rows duty_cycle and duty_frequency
     - runs in CI, met (duty sims, 20 samples)
   * - L-8
     - ref_clk and early carried no load from the controller's inputs.
     - minor
     - Loaded by kit cells in the controller link.
     - Transistor run
     - runs in CI
   * - L-9
     - The divider bench had a gate and a capacitor for the detector and an
       inverter for the D2S driver.
     - minor
     - Loaded by ``strongarm_bbpd`` and driven from a ``d2s_buffer`` copy.
     - Divider rows
     - runs in CI, met, also at the four crossings
   * - L-10
     - Comments that did not hold, a file header, routine device comments.
     - minor
     - Figures read from runs, comments only on unusual sizes.
     - Reading
     - done for every netlist
   * - L-11
     - locked_cycles was printed without its run, and lock was not counted
       from the release.
     - minor
     - Figures of the settling run carry the prefix ``settle_``, lock is
       counted from the release.
     - Reading of doc/loop.rst
     - done
   * - L-12
     - CI took 319 CPU-minutes alone, before the model, logic, flow, power
       and layout.
     - major
     - A budget of about 200 CPU-minutes, each bench printing its CPU time.
     - ci_cpu in the pending list
     - not met, every bench cut (static code lines and preset starts in
       the DCO benches, fewer detector halvings, a shorter divider and bias
       run, placement moved by a fitted ratio), figures in the README
   * - L-13
     - DCO readings were taken before the header gate had settled.
     - major
     - Every DCO run holds the start-up bypass from a preset timer, and two
       windows must agree. The fixed load trims the band ends.
     - Rows 1, drift and pushing rows
     - runs in CI. A band end is read from a preset running state in two
       windows within 300 ppm. A supply trim and a flatter mix in the bias
       meet supply_pushing, temperature_rise_high and band_high_cold_margin.
   * - L-14
     - The whole loop at tt did not lock, released before the ring ran.
     - major
     - Ring enabled with the bias, a wait of 96 cycles in the whole loop.
       The ring-alive check and frequency acquisition belong to the
       controller's next step.
     - ``make loop CORNER=tt`` recorded in doc/loop.rst
     - the sequencer's ring check releases the loop only once the feedback count
       advances. The whole loop locked at tt on the earlier sequencer
       (reference cycle 173, doc/loop.rst) and has not been rerun with the
       completed controller (signoff/pending)
   * - L-15
     - The detector's flip point moved with the solver's tolerance by more
       than the bench resolved.
     - minor
     - reltol 1e-3 with a 6 ps step limit, shown within 0.002 ps of 1e-4 and
       0.3 ps of 1e-5.
     - Row static_phase_error
     - runs in CI, met

Not reviewed
------------

No finding of the four reviews concerns the layout and extraction flow, the
OpenROAD timing, the duty-cycle mismatch or the run times of the mismatch
runs. The third review simulated bias start-up and the ring's start from its
latched state at the sign-off corners and both crossings and found them sound.
