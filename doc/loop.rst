Transistor loop
===============

The transistor loop is the whole PLL at 800 MHz (N = 20) with every analog
block of ``analog/`` on the kit's transistors and the controller RTL in
ngspice's d_cosim under Icarus. The controller's outputs pass through
dac_bridges into kit ``buf_2`` cells, which drive the bank, the fine DAC, the
divider select and ``div_sync``. Its inputs ``ref_clk`` and ``early`` are
loaded by the kit cells that receive them on silicon (a ``clkbuf_4`` and a
``buf_1``) before they reach the adc_bridges. Nothing ideal sits in or
between the blocks. The reference enters through a 50 ohm source with 100 ps
edges.

A whole loop from preset codes through the gears to lock costs over an hour
a corner (see `Whole loop`_), which is over the 30 minutes that CI can
give it. The loop bench therefore uses the specification's two-run scheme at
every corner, and the whole loop stays a make target (``make loop
CORNER=tt``).

Loop bench
----------

``benches/loop.py`` runs as the signoff command bench ``loop`` at tt, ss and
ff. Each deck is its own ngspice run in the bench's run folder, and nothing
is shared with other benches.

Tuning run
~~~~~~~~~~

The tuning run simulates ``ring_core`` (``pll_core`` without its divider and
detector, which do not load the ring) at fixed codes driven through kit
buffers, with stage 0 pushed apart at the operating point.

- The first deck places 800 MHz. Bands 0, 16 and 31 at fine code 512 and
  band 16 at codes 0 and 1023 give the band, because 1/f is close to linear
  in the band code, and an estimate of the preset code.
- The second deck (the curve deck) runs at the transistor run's step bound
  of 1/80 of a ring period, because a 25 ps step reads the period about
  0.2 % long. Its code lines leave the operating point at band 0 and code 0
  1.5 ns into the run, as the controller's lines do in the transistor run,
  so the drift that follows is the same. It holds the estimated code for
  80 ns, steps up by 160 codes for 100 ns and then walks down through every
  multiple of 32 within 192 codes of the estimate, 12 ns a code. The lines'
  switch is followed by a quick rise of about 0.05 % over 20 ns, so the fit
  takes the drift from 30 ns on.

A joint least-squares fit over the windows of the curve deck gives:

- the fine curve f(code) as a table of the codes measured, so the segment
  carries are in it,
- the drift from the operating point, an exponential,
- a slow tail of every code step, with the drift's time constant, since
  both come from the filtered header gate,
- a quick tail of every code step, with a time constant of 2 to 16 ns.

The curve is referred to the middle of the transistor run's final-gear
cycles (213.5 ns), because a few hundred ns of record fix its value there far
better than after the drift has died out. For the same reason a 100 ns step
does not separate the slow tail's fraction from its time constant. The fit
looks for that time constant between 100 ns and 2 us, about twice the header
filter's own, and the phase model extrapolates drift and tail beyond the
record with it. The preset is the code where the curve, with both tails
settled, reads 800 MHz.

Placement
~~~~~~~~~

The placement deck is the transistor run's own deck, stopped 4 ns after the
first feedback edge and with the reference left where it is, so the ring's
phase at the divider restart is the one the transistor run will have.

- The ring frequency before the release, against the fit, scales the curve
  to the whole core with the controller. If the scaled curve moves the
  preset, the preset is taken again and the placement is run once more.
- The first edges of ``fb`` and ``ref_clk`` after the release give the shift
  that the transistor run applies to every reference edge after the release.
- The same edges and the ring frequency give the divider delay beyond N/2
  ring periods for the settling run's phase model.

Settling run
~~~~~~~~~~~~

The ring, DAC, bias and dividers are replaced by a phase model fitted to the
tuning run at the same corner. A phase node integrates f/N and is held at
the start of the low half, less the divider delay, while ``div_sync`` is high.
It drives ``fb`` and ``fbb`` through 500 ohm with about 80 ps edges. The ring
frequency is the scaled fit: the curve as a piecewise-linear table, each
tail through a node that follows the curve with the tail's time constant, and
the drift from the start of the run.

The reference buffer, the StrongARM detector and the early driver, with the
wire loads of their nets, are copied from the statements of
``analog/pll_core.spice`` into a subcircuit of the run folder, so any change
of their wiring in ``pll_core`` reaches this run as well. The controller is
compiled by Icarus in the run folder from ``rtl/`` with ``START_AT_RESET``,
the tuned band and code, a gear-0 start and gear windows of 16, 8, 8 and 8
updates. It restarts the divider 89 ns into the run, and 6 cycles later the
reference moves 500 ps late. The run ends 150 cycles after the restart. If
the fine code left the fitted table, ``locked_cycles`` is not given.

``bg_measure lock`` reads the reference and feedback edges at the detector's
inputs and the lock flag, and prints ``locked_cycles``, the final reference
cycles with lock set and the phase error within 100 ps. The cycle of the lock
flag's rise and the gear entries are counted from the release.

Transistor run
~~~~~~~~~~~~~~

Every analog block is on transistors and the controller is in d_cosim,
compiled in the run folder with ``START_AT_RESET``, the tuned codes and a
final-gear start. The bench ties ``bias_en`` and ``ring_en`` high through kit
buffers of its own, because d_cosim gives its outputs only after its first
input event, and requires the controller's own enables to stay high from
10 ns on. The band and fine lines switch to the preset about 1.5 ns into the
run.

- The divider restarts 89 ns into the run and the reference is placed from
  the placement deck, so the first feedback edge lands near its reference
  edge (``first_edge_error_ps``, feedback minus reference).
- Seven decisions are taken in the final gear (beta 1, alpha 1/4).
- A GEAR_SELECT write then puts the controller in gear 0 with its integral
  kept, and the reference steps 500 ps late on the next rising edge.
- Thirteen decisions follow in gear 0, which is held by a 64-update window.
  The controller's integral, gear and window count at the step are read from
  its monitor outputs.

``bg_measure count`` checks that every feedback period holds exactly 20 ring
periods. ``bg_measure corrections`` judges each decision three ways: against
the sign of the phase error at the detector inputs where that error exceeds
50 ps, by the sign of the code step that follows it, and by the change of
ring period over the half cycle in which the new code acts.
``transistor_cycles`` counts the decisions that at least one test judged.
A decision in gear 0 that no test judged withholds ``transistor_cycles``,
so its row fails. ``bg_measure step`` reads the response to the step: the
baseline over the 5 cycles before it, the interpolated first and second
zero crossings and the undershoot between them.

Results
-------

The figures below come from ``signoff sim signoff/buttress_gear.toml loop``
at each corner, one corner a run, on the schematics of every block. The
tuning figures come from the tuning run and the placement deck, which are
schematic runs like the others. The settling run's ring and dividers are the
fitted phase model and its detector path is on transistors.

Tuning run and placement:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band, estimated code, curve preset
     - 4, 784, 758
     - 1, 831, 781
     - 9, 609, 588
   * - Fine gain of the curve at the preset (ppm a code)
     - 89.5
     - 84.7
     - 103.8
   * - Fit residual, rms (ppm)
     - 15.8
     - 9.1
     - 11.0
   * - Drift at the start of the run (ppm a ns)
     - -3.15
     - 0.21
     - -3.71
   * - Slow tail (% of a step, time constant in ns)
     - 3.3, 2000
     - -8.9, 814
     - -4.7, 814
   * - Quick tail (% of a step, time constant in ns)
     - 13.0, 8
     - 12.2, 8
     - 5.0, 8
   * - Whole core against the curve (ppm)
     - -27
     - -312
     - -89
   * - Placement runs, lock code
     - 1, 758
     - 2, 785
     - 2, 589
   * - Divider delay beyond N/2 ring periods (ps)
     - -246
     - 301
     - -834
   * - Reference shift from the placement (ps)
     - 290
     - 902
     - -323

Settling run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Gears 1, 2, 3 entered (cycles after the release)
     - 32, 48, 56
     - 32, 40, 48
     - 16, 24, 32
   * - Lock flag rises (cycles after the release)
     - never
     - 64
     - 120
   * - ``locked_cycles`` (rows lock_transistors_tt, lock_transistors)
     - 0
     - 85
     - 29
   * - Fine codes reached
     - 646 to 854
     - 673 to 913
     - 477 to 653
   * - Phase error at the end (ps)
     - 203.7
     - 8.3
     - -13.9

Transistor run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - First feedback edge less its reference edge (ps)
     - 0.2
     - 0.1
     - 0.4
   * - Decisions, judged (``transistor_cycles``)
     - 20, 16
     - 20, 16
     - 20, 15
   * - Judged decisions in the final gear (of 7)
     - 3
     - 3
     - 2
   * - Unjudged decisions, of them in gear 0
     - 4, 0
     - 4, 0
     - 5, 0
   * - Feedback periods not 20 ring periods
     - 0
     - 0
     - 0
   * - Wrong corrections (phase sign, code step, period step)
     - 0 (0, 0, 0)
     - 0 (0, 0, 0)
     - 0 (0, 0, 0)
   * - Baseline before the step, spread (ps)
     - 5.5, 18.7
     - 20.2, 17.9
     - 5.7, 19.0
   * - Step seen at the detector (ps)
     - -487
     - -491
     - -484
   * - First zero crossing after the step (ns)
     - 77.09
     - 80.94
     - 73.89
   * - Undershoot before the second crossing (ps)
     - 241
     - 187
     - 287
   * - Second zero crossing (ns)
     - 166.79
     - 157.41
     - 174.09
   * - Integral at the step (LSB), gear, window count
     - 757.25, 0, 0
     - 785.25, 0, 0
     - 588.75, 0, 0

Notes on these figures:

- At tt the settling run does not lock. It enters gear 3 at cycle 56, and
  from then on the integral climbs at its full 1/4 code a cycle (code 787 to
  807 over cycles 60 to 140) while the phase error grows to 271 ps. The
  fitted drift from the operating point starts at -3.15 ppm a ns, about
  0.9 code a cycle, and with its time constant at the fit's 2 us limit it
  outruns the final gear's integral path for the whole run. At ss (0.21 ppm a ns) and ff
  (-3.71 ppm a ns with an 814 ns time constant) the run locks. The drift comes from starting the ring
  from preset voltages, so rows lock_transistors_tt and lock_transistors are
  not met at tt in this revision.
- In the final gear the placed reference keeps the phase within 28 ps, so
  each decision there is judged only by the code step that follows it. With
  alpha 1/4 the code moves on only some of them, and 3, 3 and 2 of the 7
  final-gear decisions were judged at tt, ss and ff, fewer than the 5 the
  transistor run aims at. Every gear-0 decision was judged.
- The curve and its tails are referred to the transistor run's final-gear
  cycles, so the slow tail and the drift beyond a few hundred ns are
  extrapolations of the fit (see `Tuning run`_).
- The step figures are times from the reference step and phase errors at
  the detector inputs, feedback minus reference. They are the transistor
  side of rows model_agreement and model_overshoot_agreement, which wait for
  the loop model and stand in ``signoff/pending``.

Swapped feedback inputs
~~~~~~~~~~~~~~~~~~~~~~~

To check that the bench sees an inverted detector, ``fb`` and ``fbb`` were
swapped at the detector in a scratch copy of the project by a patch to
``analog/pll_core.spice`` that was never committed, and the loop bench was
run at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Swapped
     - As drawn
   * - Settling run: fine codes reached
     - 342 to 1023
     - 646 to 854
   * - Settling run: lock flag, ``locked_cycles``
     - never, not given (the code left the fitted table)
     - never, 0
   * - Settling run: phase error at the end (ps)
     - 12,496 (slipping)
     - 204
   * - Transistor run: decisions, judged
     - 20, 15
     - 20, 16
   * - Transistor run: wrong corrections (phase sign, code step, period step)
     - 13 (13, 0, 0)
     - 0 (0, 0, 0)

With the inputs swapped every decision drives the phase further off. The
settling run ran the code into the top rail and slipped cycles. In the
transistor run the phase went from -534 ps at the step to -4889 ps 12 cycles
later, and every decision with more than 50 ps at the detector was judged
wrong against that phase, while the code and period steps followed the
decisions as they should. The bench itself stopped with an error there,
because ``bg_measure step`` finds no zero crossing after the step, so its
rows fail. The correction figures above are from ``bg_measure corrections``
run by hand, with the bench's own arguments, on that run's record. The
tuning and placement figures were the same as in the run as drawn, since the
swap lies behind the detector's inputs.


Simulation cost
---------------

ngspice cuts the truncation tolerance trtol from 7 to 1 in any deck with
XSPICE devices. In the transistor run the error estimate, not the 25 ps
limit, then set the step, and 30 % of the time points were rejected. The
ring period's error follows the step limit alone (T = 1248.87 ps + 0.00373 h^2
for a limit of h ps), so the tighter tolerance bought no accuracy. The
transistor decks therefore set ``xtrtol=7``, limit the step to 1/80 of a ring
period (15.6 ps) and use the KLU solver. The curve deck runs at the same
limit.

The costs below are CPU seconds of one ngspice thread, from the same runs,
with the machine shared by other runs (load near 12 on eight cores), which
inflates them by a third or more.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Tuning run
     - 27525 points, 584 s
     - 26637 points, 523 s
     - 28175 points, 624 s
   * - Placement (s)
     - 214
     - 407
     - 401
   * - Settling run
     - 50820 points, 81 s
     - 49652 points, 63 s
     - 50908 points, 72 s
   * - Transistor run
     - 38982 points, 1158 s
     - 39021 points, 1109 s
     - 39372 points, 1269 s
   * - Points per ring period, transistor run
     - 80.8
     - 80.8
     - 81.6
   * - Whole bench (s)
     - 2036
     - 2101
     - 2368

The architecture's budget for the loop bench is about 45 CPU-minutes over
the three corners, and these runs take well over twice that. Most of it is
the transistor run, whose 20 judged cycles after a 3.5-cycle start cost
about 30 ms a time point, and the curve deck, which needs some 300 ns of ring
at the transistor run's step. The savings already taken are:

- the tuning decks simulate ``ring_core`` and not the whole core, which
  halves their cost a point,
- the band placement keeps the 25 ps step, and only the curve deck runs at
  the transistor run's step,
- the gain deck and its separate divider-delay pulse are gone, because the
  placement deck gives the divider delay on the transistor run's own start,
- the transistor run stops one cycle after its last judged decision.

The placement deck runs a second time wherever the whole core moves the
preset, which costs about 220 s. Its 88 ns before the release are the
reset synchroniser and the ``div_sync`` pulse, which a shorter reset could
cut by a cycle.

Whole loop
----------

``make loop CORNER=tt`` runs ``benches/loop.py --whole`` through
``benches/loop.toml``: the tuning run, then the whole loop from a cold start
with every block on transistors and the controller in d_cosim. The
controller is started by register writes with a bias wait of 96 cycles
(2.4 us, over the 2000 to 2150 ns the ring takes at tt to settle within
0.2 %), gear windows of 16, 8, 8 and 8 cycles, and the 500 ps step 6 cycles
after the divider restart.

We ran it once at tt on this revision's circuits, but with the sequencer of
the revision before, which raised ``ring_en`` at the end of the bias wait
rather than with ``bias_en``. It did not lock.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Tuned band and fine preset
     - band 4, code 743 (fine gain 95.8 ppm, divider delay 852 ps)
   * - Divider release (``div_sync`` falling)
     - 2739 ns
   * - First ``clk_out`` edge
     - 2771 ns
   * - Reference cycles measured, locked cycles
     - 193, 0 (no lock flag, gear 0 throughout)
   * - Time points, points a ring period
     - 313,877, 80.7
   * - CPU
     - 7230 s for the loop, 327 s for the tuning

The trace (``whole_trace.csv`` and the wave of the run, read by reference
cycle) shows the ring started after the release, as in the first whole
loop. It ran near 140 MHz at cycle 112 and 341 MHz at cycle 118, so the
detector saw slips until cycle 118. From there gear 0 swung the phase from
-11.0 ns (cycle 124) through +6.3 ns (cycle 160) to -2.3 ns (cycle 190), a
period near 60 cycles, while the code ran from 471 to 1015 and the ring from
771 to 818 MHz:

.. list-table::
   :header-rows: 1

   * - Cycle
     - Phase (ps)
     - Code
     - Ring (MHz)
   * - 124
     - -10,971
     - 663
     - 780.7
   * - 136
     - -3,958
     - 471
     - 775.2
   * - 148
     - +4,711
     - 631
     - 787.0
   * - 160
     - +6,312
     - 823
     - 802.5
   * - 172
     - +2,253
     - 1015
     - 817.6
   * - 184
     - -2,346
     - 823
     - 804.4

Gear 0 did not pull in the start, and no window passed. The sequencer now
enables the ring with the bias, so the 96-cycle wait covers the ring's start
and most of its settling at tt. The whole loop has not been run with that
sequencer. A start that leaves the ring a few percent off still needs the
frequency acquisition of the controller's next step, because gear 0's
integral path alone rings with a period near 60 cycles here.
