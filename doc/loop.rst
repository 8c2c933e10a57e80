Transistor loop
===============

The transistor loop is the whole PLL at 800 MHz (N = 20) with every analog
block of ``analog/`` on the kit's transistors and the controller RTL in
ngspice's d_cosim under Icarus. The controller's outputs pass through
dac_bridges into kit ``buf_2`` cells, which drive the bank, the fine DAC, the
divider select and ``div_sync``. Nothing ideal sits in or between the blocks.
The reference enters through a 50 ohm source with 100 ps edges.

How a run goes
--------------

``benches/loop.py`` runs as a signoff command bench and does three things at
its corner.

- An open-loop tuning run steps the oscillator through bands 0, 16 and 31 at
  fine code 512 and band 16 at codes 0 and 1023, through the same kit
  buffers. Because the bank adds binary-weighted capacitance, 1/f is close to
  linear in the band code, so a straight-line fit places 800 MHz. The band
  whose preset fine code lands nearest 512 is taken, and the fine code comes
  from the measured fine slope.
- The loop run writes BAND, FINE, short gear windows (16, 8, 8 and 8 cycles)
  and CTRL (N = 20, start state gear 0, enable) over the register bus. The
  controller waits 8 cycles for the bias, enables the ring and releases
  ``div_sync`` on a falling reference edge. Gear 0 pulls in the divider's
  landing, and 6 cycles later the reference is moved 500 ps late, so the loop
  sees a 500 ps phase step (feedback early) inside gear 0's first window.
- ``bg_measure lock`` reads the reference and feedback edges at the
  detector's inputs and the lock flag, and prints ``locked_cycles``, the
  final reference cycles with lock set and the phase error within 100 ps.

The loop runs 85 reference cycles after the release. The lock flag comes one
window after gear 3 is entered, so the run must reach lock by cycle 69 to
show 16 locked cycles.

Simulation cost
---------------

Each ring period is held to 50 time points by the 25 ps step limit, which is
what the toolchain notes ask for in frequency work. The step limit binds
everywhere, so the reference cycles before the ring starts cost as much as
the ones after it.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated time
     - Time points
     - CPU time
     - Per time point
   * - Open-loop tuning deck, tt, plain ngspice, first 80 ns
     - 80 ns
     - 3,223
     - 45.7 s
     - 14 ms
   * - Loop deck, tt, signoff's start-up file, first 30 ns
     - 30 ns
     - 1,278
     - about 58 s
     - about 45 ms
   * - Behavioural loop around the same controller and buffers
     - 2.5 us
     - 166,100
     - 1,725 s
     - 10 ms

The transistor loop is about 107 reference cycles (22 before the release and
85 after it), which is some 107,000 time points. At 45 ms a point that is
about 80 minutes at tt for the loop run alone, plus about 5 minutes of
tuning. This is well over the 30 minutes a corner that CI can give it, so the
specification's two-run scheme has to stand in for it in CI: a settling run
with a behavioural oscillator and dividers fitted to their benches at the
corner, and ten reference cycles on transistors started in lock. That scheme
is not built yet. Until it is, the loop runs outside CI as ``make loop
CORNER=tt``, and the rows lock_transistors_tt and lock_transistors stand in
``signoff/pending``.

The cost is in the device evaluations. The kit's cell ``buf_2`` has six
transistors, and the 46 of them between the controller and the blocks took
6.2 ms a point in the behavioural loop. The fine DAC and the divider were
already rebuilt once to cut their device counts (see the failure notes).

Results
-------

One loop run has been made, at tt, with plain ngspice and an earlier
revision of ``dco_core`` and ``fine_dac`` than the one now in ``analog/``
(the revision before the bank-switch and DAC settling fixes in the failure
notes). It took 83 minutes of CPU for 165,466 time points, which is 30 ms a
point over the whole run. The loop did not lock.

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

The first feedback edge came 13 reference cycles after the release, 2 ns
late. The fine code climbed from 736 to the rail at 1023 over the first 18
cycles after the release, with the feedback late, and then swung down to 319 and
back. The slope of the phase against the code change gives about 116 ppm a
code, close to the planned 98 ppm, and the sign of every correction was
right, so the oscillator gain and the loop polarity are not the fault. The
ring started slow and the integral ran into the rail, which is what a bias
that has not settled does. The sequencer enables the ring after an 8-cycle
bias wait (200 ns), while the bias block needs 480 to 490 ns at tt, ss and
ff. From that start the loop is a bang-bang relay with a large frequency
error, and its proportional path adds little damping at such a swing.

The next run will use a bias wait that covers the bias block's settling. A
fixed wait long enough for the worst corner (2 us) would add some 80
reference cycles before the release, so the wait becomes a CTRL field, and
the loop bench programs one that covers the bias settling seen at the three
sign-off corners (under 500 ns).
