Controller bench
================

The controller bench closes the controller's loops around the loop model and
checks what the RTL does in each case. ``build/bin/bg_logic`` (sources in
``tests/logic/``, built by ``make all``) runs the Verilated ``controller``
inside ``model::Loop`` with the ring, divider and detector of the model, so
band search, acquisition, the gears, the rail guard and loss of lock all act
on a ring with the corner's band table, code delay, tail and noise. Every run
is seeded and repeats exactly.

Each case is a short closed-loop run that starts from reset and writes the
registers over the bus, one write a cycle, as a host would. It prints one
line, ``case NAME: pass (seen)`` or ``case NAME: MISS (seen)``, and the run
ends with ``failures = K`` and ``cases = M``. The exit code is 0 with no
miss, 1 with a miss and 2 when a plant file cannot be read. A case that
throws is a miss.

Sign-off runs it as the command bench ``logic`` (``benches/logic.py``), with
no corners because no process corner bears on RTL around a fitted model.
The script runs ``bg_logic`` on ``tests/cases/logic/plant_{tt,ss,ff}.txt``
and the Icarus reset test (``make logic-reset``), and prints ``failures``,
``cases``, ``unknown_outputs``, ``cpu_s`` and every miss. It fails when a
part cannot run (a missing binary or plant, a crash, an unread line or a
count that does not add up), but not because a case missed, since the row
``logic_bench`` judges that.

Plant files
-----------

The plant files in ``tests/cases/logic/`` are the model bench's fits at tt,
ss and ff, written by ``make plants`` from the model bench run at each
corner on the schematic netlists and committed as fixed test inputs. They
do not follow later circuit changes, because the logic bench tests the
controller against representative plants, while the model bench fits the
model again in every sign-off run. The tt file was written before the
divider deck gained the controller's input cells and ``rshunt``, which moved
its fb edge from 75 to 87 ps and its divider delay from 343 to 350 ps in a
development run. The hand-made plants of ``tests/cases/model/`` serve the
model's own tests.

Placing a target
----------------

A case that needs the target at a given point of the band table scales the
whole table (``band_mhz``) by one factor, which moves every band as a
process shift would and keeps the fine curve. A band is taken as usable for
a target when the target lies between codes c + 1 and 1022 - c, with c the
rail clearance read from the GUARD register (48 at reset).

Held lock
---------

Most cases run to lock and then hold it. A lock is accepted when ``lock``
rises within 4000 cycles of the last write, and for the next 400 cycles

- ``lock`` stays set and ``loss_of_lock`` stays clear,
- no reference cycle lacks a feedback edge within half a period, and the
  phase error stays within 1 ns,
- the mean ring frequency is within 200 ppm of N x 40 MHz.

Cases
-----

.. list-table::
   :header-rows: 1

   * - Case
     - Finding
     - Run and check
   * - ``lock_n12``, ``lock_n16``, ``lock_n20`` at tt, ss, ff
     - L-14
     - From reset with the reset bias wait: held lock, never locked at a rail,
       and the states visited in order (bias wait, ring check, band search,
       acquisition, sync, tracking).
   * - ``unreachable_fast_tt``, ``unreachable_slow_tt``
     - DR-3
     - Band table scaled by 2.2 (N = 12) and by 0.55 (N = 20), so no band
       reaches the target: ``cal_fail`` and ``loss_of_lock`` within 4000
       cycles and held for 400 more in the failed state, and never a lock.
   * - ``below_band_centre`` at tt, ss
     - DR-3
     - Target 4.5 % below a band's code-512 frequency (N = 16): held lock in a
       usable band, I outside the clearance at lock, never locked at a rail.
   * - ``above_top_code`` at tt, ss
     - DR-3
     - Target 10 LSB above a band's code 1023, same checks.
   * - ``close_edges_tt``
     - DR-6
     - No detector offset and no noise, so the feedback edge sits on the
       reference edge. After lock the run goes on until 10,000 cycles have
       had their feedback edge within 5 ps of the reference edge (20,000
       cycles at most), with no loss of lock and no lock drop.
   * - ``divide_writes_tt``
     - DR-7, R-4
     - N written 20, 12, 16 while running: ``lock`` must fall within 8
       cycles of each write, then a held lock at the new N.
   * - ``stuck_early_tt``, ``stuck_late_tt``
     - R-4
     - Detector forced to one sign for 300 cycles after lock:
       ``loss_of_lock`` with ``lock`` clear, then with auto-relock a held
       lock after the detector is released.
   * - ``slipping_15pct``, ``25pct``, ``30pct`` (tt)
     - R-3
     - N = 16 with the band override holding the ring 15, 25 and 30 % fast,
       gear-0 start: never a lock, never above gear 0, and ``cal_fail``
       entered from tracking (the gear-0 timeout) within 3000 cycles.
   * - ``noisy_lock`` at tt, ss, ff
     - R-5
     - Ring and detector noise of the plant, bias wait 1. N = 12, 16, 20,
       gear-0 starts from preset codes 2 % slow and 2 % fast and acquisition
       starts in the preset band, 4 seeds each with the ring's starting phase
       spread over a divider period (36 starts): every start locks, the worst
       within 12 us of the enable write.
   * - ``overlap_code940``, ``overlap_code88`` at tt, ss
     - R-6
     - Target at code 940 of the slower band or code 88 of the faster band of
       the pair with the largest step (N = 20): held lock in a usable band
       outside the clearance.
   * - ``dac_lines_tt``
     - R-10
     - Lock from reset and 100 cycles with the detector stuck. After every
       evaluation of the Verilated model, the 36 DAC lines must change only
       at a falling reference edge and always decode to the ``fine``
       monitor (a whole thermometer code).
   * - ``window_shortened_tt``
     - R-11
     - Gear 0 with a 64-update window that cannot pass (threshold 0). At
       update 40 the window is written to 16: it must end within one update
       of the write.
   * - ``one_sided_windows_tt``
     - DR-3, R-13
     - Windows of 8 updates and threshold 15 in every gear. The first
       update reads late and all later ones early: gear 1 is reached and no
       gear after it, and no lock, over 96 updates.
   * - ``drift`` at tt, ss, ff
     - R-2, P-2, DR2-2
     - Lock at -40 C and 1.89 V (N = 20), then a 200 us ramp to 125 C and
       1.71 V (the model's drift case) and 400 cycles more: no lock drop,
       no ``loss_of_lock``, lock at the end.
   * - ``band_step`` at tt, ss
     - R-2, P-2
     - Lock at the corner, then the temperature rises at the drift ramp's
       rate until the band steps in lock and for 400 cycles after: at least
       one band step, no lock drop, no ``loss_of_lock``.
   * - ``preset_relock`` at tt, ss
     - DR2-2
     - Gear-0 start from preset codes (N = 20), so no band step is measured.
       After lock the temperature rises at the drift ramp's rate, past the
       range if need be, until ``loss_of_lock``: no band change while
       ``lock`` is set, I at code 0 or 1023 when lock is lost, then a
       relock through acquisition and a held lock.
   * - ``rail_bounce`` at tt, ss
     - DR2-1
     - Target midway between the two bands of the pair with the largest
       step (N = 20): held lock in a usable band outside the clearance.

Results
-------

In the CI run of f4534dd, on the plant files above, the bench printed
``failures = 0``, ``cases = 41`` and ``unknown_outputs = 0`` (2.1 CPU
seconds). The figures below are from the model with the hand-made plants
(``signoff sim signoff/buttress_gear.toml logic`` before the fitted plants
were committed). That run printed
``failures = 0``, ``cases = 41``, ``unknown_outputs = 0`` and ``cpu_s =
3.2``, of which ``bg_logic`` took 0.7 CPU seconds and the rest was the Icarus
build and run of the reset test.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - lock from reset, 9 cases
     - all pass, lock 20.1 to 21.7 us after the enable (bias wait 3 us, band
       search about 13 us)
   * - unreachable targets
     - pass, ``cal_fail`` 16.0 us after the enable, when the band search
       runs out of bands
   * - DR-3 targets
     - pass at tt and ss, each in the neighbouring band, codes 464 to 701
   * - ``close_edges_tt``
     - pass, all of the first 10,000 cycles within 5 ps, worst 4.2 ps
   * - ``divide_writes_tt``
     - pass, relock 18.1 us after N = 12 and 17.9 us after N = 16
   * - stuck detector
     - pass, ``loss_of_lock`` 196 and 197 cycles into the fault, relock 4.5
       and 8.7 us after it clears
   * - slipping at 15, 25 and 30 %
     - pass, ``cal_fail`` from gear 0 at 28.9 us
   * - noisy starts
     - pass, worst 8.3 us (tt), 7.1 us (ss) and 9.9 us (ff)
   * - overlap targets
     - pass at tt and ss
   * - ``dac_lines_tt``
     - pass, 326 line changes, all at falling edges and whole codes
   * - ``window_shortened_tt``
     - pass, the window ended on the update of the write
   * - ``one_sided_windows_tt``
     - pass, highest gear 1
   * - drift
     - pass, no band step, worst phase 65 ps (tt), 74 ps (ss), 48 ps (ff)
   * - band step
     - pass, worst phase 676 ps (tt) and 334 ps (ss)
   * - ``preset_relock``
     - pass, lock lost at code 0 after 263 C (tt) and 169 C (ss) of rise,
       relock 10.9 us (tt) and 7.3 us (ss) later in the next slower band
   * - ``rail_bounce``
     - pass, lock in band 0 at code 188 (tt) and 157 (ss)

At ss the ``rail_bounce`` target sits at code 157 of band 0 and code 890 of
band 1. With the rail guard on settled windows the loop stays in band 0 and
locks at code 157. In the Icarus testbench's case of a target midway
between two bands the pull-in took I down to code 0 without a hop.

Measured plants
---------------

We also ran ``bg_logic`` on the model bench's fitted plants of tt and ss
(schematic netlists, commit e153a0b) before they were committed. The run
gave ``failures = 0`` and ``cases = 36`` in
0.6 CPU seconds. The cases that lie closest to the rails read as follows.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - ``rail_bounce_ss``
     - pass, target at code 120 of band 0 and code 923 of band 1, lock in
       band 0 at code 120
   * - ``overlap_code940_ss``, ``overlap_code88_ss``
     - pass, lock in band 0 at code 131 and in band 1 at code 872
   * - ``drift_ss``
     - pass, one band step in lock, worst phase 210 ps
   * - ``noisy_lock_ss``
     - pass, 36 starts, worst 6.5 us
   * - ``slipping_30pct_tt``
     - pass, the override holds band 4 and ``cal_fail`` comes from gear 0
       at 28.9 us
   * - ``preset_relock``
     - pass, lock lost at code 0 after 210 C (tt) and 75 C (ss) of rise,
       relock 5.7 us (tt) and 9.7 us (ss) later

Planted fault
-------------

``tests/faults/window_signs_kept.patch`` stops clearing the gear window's
detector-sign flags when a window starts (finding R-13), so a window in which
the detector reads one sign only can pass once both signs were seen before.
Its [[fault]] entry rebuilds with ``make logic`` and must fail the row
``logic_bench``. Applied to a copy of this revision and run through
``benches/logic.py``, it raised ``failures`` from 0 to 1:
``one_sided_windows_tt`` reached gear 3 and lock.

Three more slips were tried on copies and not kept as faults:

- the feedback count sampled on the rising reference edge, caught by 27
  cases (lock drops within 400 cycles of lock),
- the window compare written as equality, caught by ``window_shortened_tt``
  (the window ended 23 updates after the write),
- a count difference of 1 taken as a slip at once, which no case catches,
  because with the count sampled on the falling edge such a difference does
  not occur in these runs.
