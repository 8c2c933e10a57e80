Transistor loop
===============

The transistor loop is the whole PLL at 800 MHz (N = 20) with every analog
block of ``analog/`` on the kit's transistors and the controller RTL in
ngspice's d_cosim under Icarus. The controller's outputs pass through
dac_bridges into kit ``buf_2`` cells, which drive the bank, the fine DAC, the
divider select and ``div_sync``. Nothing ideal sits in or between the blocks.
The reference enters through a 50 ohm source with 100 ps edges.

A whole loop from preset codes through the gears to lock costs over an hour
a corner (see `Simulation cost`_), which is over the 30 minutes that CI can
give it. The loop bench therefore uses the specification's two-run scheme at
every corner, and the whole loop stays a make target (``make loop
CORNER=tt``).

Loop bench
----------

``benches/loop.py`` runs as the signoff command bench ``loop`` at tt, ss and
ff. It makes three runs, each from its own ngspice deck, and shares nothing
with other benches.

- **Tuning run.** The bias, ring, DAC and dividers of ``pll_core`` at fixed
  codes driven through kit buffers, started at the operating point with the
  bias settled. Bands 0, 16 and 31 at fine code 512 and band 16 at codes 0 and
  1023 place 800 MHz: 1/f is close to linear in the band code, so a parabola
  in 1/f through the three bands gives the band whose preset lands nearest
  code 512. A second transient measures the chosen band at the preset and
  64 codes either side, which gives the fine gain where the loop will sit,
  and is repeated once about a new centre if the preset moves out of that
  span. It then pulses ``div_sync`` and times the first feedback edge, which
  gives the divider's delay beyond N/2 ring periods.
- **Settling run.** The ring, DAC, bias and dividers are replaced by a phase
  model fitted to the tuning run: the ring frequency follows straight lines
  through the three measured codes, one below the centre code and one above
  it, and a phase node integrates f/N and is held at the
  start of the low half, less the divider delay, while ``div_sync`` is high.
  It drives ``fb`` and ``fbb`` through 500 ohm with about 80 ps edges. The
  reference buffer and the StrongARM detector stay on transistors and the
  controller in RTL, whose fine-code lines feed the phase model directly. The
  controller is started by register writes (gear-0 start, gear windows 16, 8,
  8 and 8, bias wait 2 cycles), and 6 cycles after the divider restart the
  reference moves 500 ps late. ``bg_measure lock`` reads the reference and
  feedback edges at the detector's inputs and the lock flag and prints
  ``locked_cycles``, the final reference cycles with lock set and the phase
  error within 100 ps.
- **Transistor run.** Every analog block on transistors and the controller in
  d_cosim, started at the tuned operating point. The controller image is
  compiled by the bench with ``START_AT_RESET`` and the tuned band and fine
  code, so it leaves reset in the SYNC state of a gear-0 start and restarts
  the divider about 89 ns into the run. Gear 0 is held by a 64-cycle window.
  The reference moves 500 ps late two cycles after the restart, and the run
  goes on for 12 reference cycles. ``bg_measure count`` checks that every
  feedback period holds exactly 20 ring periods, and ``bg_measure
  corrections`` judges each decision by the sign of the code step on the next
  falling edge and by the change of ring period between the half cycle
  before that edge and the half cycle after it.

Because d_cosim gives its outputs only after its first input event, every
controller line is low at the operating point. The transistor run therefore
ties ``bias_en`` and ``ring_en`` high through kit buffers of its own, and the
controller's own enables go to monitor nodes that the bench requires to stay
high from 10 ns on. The band and fine lines come from the controller, so the
bank and the DAC switch to the preset about 1.5 ns into the run.

Both transistor decks add 1 Gohm from every node to ground (``rshunt``). The
divider's parked dynamic nodes have no DC path with its enable high, and
without it gmin and source stepping both fail on the whole core and the
transient operating point ran for over 28 minutes at tt. Both decks also push
stage 0 apart at the operating point. The operating point leaves the ring
stalled with ``vring`` near vdd, and the fall of ``vring`` at the start reaches
the filtered header gate and holds the ring about 10 % fast for microseconds
(see doc/oscillator.rst). With the push the ring starts near its running
level and drifts by about 0.2 % over 600 ns.

The settling run's phase model has no slow tail after a code step, while the
ring on transistors keeps a few percent of each step for about a microsecond
through the filtered header gate. This is listed in ``signoff/pending``.

Results
-------

The figures below come from the local ``signoff run
signoff/buttress_gear.toml`` of the revision that added the two-run scheme
and the charge-cancelling fine DAC, before the ring current was compensated
and filtered. The CI run of the present revision reads the same rows again. The settling run's blocks are the fitted
phase model and the transistor detector path, and the transistor run's are
the schematics of every block.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Tuned band and fine preset
     - 4, 385
     - 2, 348
     - 8, 575
   * - Fine gain at the preset (ppm a code)
     - 104.7
     - 93.4
     - 108.7
   * - Divider delay beyond N/2 ring periods (ps)
     - -852
     - 1230
     - 915
   * - Settling run: gears 1, 2, 3 entered (cycles after the restart)
     - 32, 48, 56
     - 32, 40, 48
     - 32, 40, 48
   * - Settling run: lock flag (cycle)
     - 95
     - 71
     - 71
   * - Settling run: locked_cycles (row lock_transistors_tt, lock_transistors)
     - 69
     - 93
     - 93
   * - Transistor run: reference cycles judged
     - 12
     - 12
     - 12
   * - Transistor run: feedback periods not 20 ring periods
     - 0
     - 0
     - 0
   * - Transistor run: wrong corrections
     - 0
     - 0
     - 0

The divider delay is the delay of the first feedback edge after a
``div_sync`` release, which depends on where the release falls in the
prescaled period, so it varies from run to run by up to one prescaled period.

Before the fine DAC's charge cancellation, the transistor run at ss counted
3 wrong corrections, each a small code step whose ring period first moved the
wrong way (see the failure notes). The same run at tt and ff had none.

The model comparison of row 8 (rows model_agreement and
model_overshoot_agreement) needs the loop model, which is not built yet, so
both rows stand in ``signoff/pending``. The transistor run already records
the phase after the step (``transistor_step_phase.txt`` in its run folder)
for that comparison.

Simulation cost
---------------

ngspice cuts the truncation tolerance trtol from 7 to 1 in any deck with
XSPICE devices. In the transistor run the error estimate, not the 25 ps
limit, then set the step (median 12.7 ps, 90 points a ring period at tt),
and 30 % of the time points were rejected. The ring period's error follows
the step limit alone (T = 1248.87 ps + 0.00373 h^2 for a limit of h ps), so
the tighter tolerance bought no accuracy. The transistor deck therefore sets
``xtrtol=7``, limits the step to 1/80 of a ring period (15.6 ps) and uses the
KLU solver. Against a 5 ps reference the ring period then reads 640, 860 and
435 ppm long at tt, ss and ff (850, 1800 and 240 ppm before).

The costs below are CPU seconds of one ngspice thread in ``signoff sim`` of
the loop bench at each corner with the machine shared by other runs (load
near 8 on eight cores).

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
   * - Transistor run, 16 reference cycles, before (points, s)
     - 29,444, 1,052
     - 25,002, 802
     - 33,402, 1,249
   * - Transistor run, 16 reference cycles, now (points, s)
     - 26,315, 617
     - 26,314, 586
     - 26,610, 612
   * - Points per ring period in the transistor run, now
     - 80.8
     - 80.8
     - 81.7
   * - Whole bench, CPU, now (s)
     - 931
     - 863
     - 1,082

The counted figures of the transistor run (cycles, count errors,
corrections, code and period steps) are the same as before at every corner.
At tt and ff the detector made the same decisions, and the phase readings
moved by 21 to 74 ps with the shorter ring period. At ss the decisions part
after cycle 3, and every correction is still judged right. The tuning decks
keep the 25 ps limit at trtol 7, which reads the ring period about 0.2 %
long at ss; the preset and the fine gain it gives were not rechecked.

The whole loop from a cold start is about 107 reference cycles (22 before the
divider restart and 85 after it), some 107,000 time points. At 30 to 45 ms a
point that is 55 to 80 minutes at tt for the loop alone, well over the
30 minutes a corner that CI can give it.

The cost is in the device evaluations. The kit's cell ``buf_2`` has six
transistors, and the 46 of them between the controller and the blocks took
6.2 ms a point in the behavioural loop.

Whole loop
----------

``make loop CORNER=tt`` runs ``benches/loop.py --whole`` through
``benches/loop.toml``: the same tuning run, then the whole loop from a cold
start with every block on transistors. The controller is started by register
writes with a bias wait of 24 cycles (600 ns), gear windows of 16, 8, 8 and 8
cycles, and the 500 ps step 6 cycles after the divider restart, for 85
reference cycles after the restart.

One whole loop has been run, at tt, with plain ngspice and an earlier
revision of ``dco_core`` and ``fine_dac`` than the one now in ``analog/``. It
took 83 minutes of CPU for 165,466 time points, which is 30 ms a point, and
did not lock.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Tuned band and fine preset
     - band 5, code 736 (799.99 MHz predicted)
   * - Reference cycles measured
     - 105
   * - Locked cycles
     - 0 (no lock flag, gear 0 throughout)
   * - Phase swing at the detector
     - about +5 ns to -9.8 ns, with a period of about 47 cycles

The fine code climbed from 736 to the rail at 1023 over the first 18 cycles
after the restart and then swung down to 319 and back. The sequencer enabled
the ring after a fixed 8-cycle bias wait (200 ns), while the bias block needs
480 to 490 ns, so the ring started slow and the integral ran into the rail.
The bias wait is now a CTRL field, and the whole loop programs 24 cycles. The
whole loop has not been run again since that fix.
