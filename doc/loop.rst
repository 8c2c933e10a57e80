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
  in the band code, and an estimate of the preset code. Its windows also
  give the running level of ``vring`` in each band.
- The second deck (the curve deck) runs at the transistor run's step bound
  of 1/64 of a ring period, because a 25 ps step reads the period about
  0.2 % long. Its operating point is at the estimated code with ``vring``
  preset to its running level (see `Ring start`_), and its lines drop to
  band 0 and code 0 for the first 1.5 ns, as the controller's lines do in
  the transistor run. It holds the estimated code for 80 ns, steps up by
  160 codes for 100 ns and then walks down through every multiple of 32
  within 192 codes of the estimate, 12 ns a code. The fit takes the drift
  from 30 ns on.

A joint least-squares fit over the windows of the curve deck gives:

- the fine curve f(code) as a table of the codes measured, so the segment
  carries are in it,
- the drift from the operating point, an exponential,
- a slow tail of every code step, with the drift's time constant, since
  both come from the filtered header gate,
- a quick tail of every code step, with a time constant of 2 to 16 ns.

The curve is referred to the middle of the transistor run's final-gear
cycles (188.5 ns), because a few hundred ns of record fix its value there far
better than after the drift has died out. For the same reason a 100 ns step
does not separate the slow tail's fraction from its time constant. The fit
looks for that time constant between 100 ns and 2 us, about twice the header
filter's own, and the phase model extrapolates drift and tail beyond the
record with it. The preset is the code where the curve, with both tails
settled, reads 800 MHz.

Ring start
~~~~~~~~~~

At the operating point the ring is stalled, and ``vring`` sits well above its
running level (1.427 V against 1.340 V at tt, band 4, code 441). When the ring
starts, ``vring`` falls and pulls the filtered header gate down by about
0.7 mV through the header's overlap capacitance. The gate recovers through
the 30 kohm filter over microseconds, so a ring started this way runs fast
and drifts down. On silicon this happens during the bias wait, long before
the loop is released.

Every deck of the bench therefore presets ``vring`` at the operating point:
the curve deck to the level read in the tuning windows, and the placement and
transistor decks to the level that the curve deck reads at its start code
over 30 to 80 ns. The transistor decks also preset the controller's lines to
the preset codes, because d_cosim gives no output before its first input
event. Scratch decks at tt (band 4, code 441, 200 ns, outside the bench)
compared the starts:

.. list-table::
   :header-rows: 1

   * - Start
     - Ring from 10 to 200 ns (MHz)
     - Drift (ppm a ns)
   * - Stage 0 pushed apart
     - 803.49 to 802.78
     - -4.9
   * - Header bypass held (the DCO benches' settled start)
     - 801.95 to 799.12, settled after about 130 ns
     - about -2 at 150 ns
   * - Stage 0 pushed apart, ``vring`` preset to 1.3404 V
     - 799.51 to 799.50, within 0.03 MHz
     - under 0.1

The held bypass settles the gate, but it also shorts the filter for 400 ns to
1 us, and with it the slow tail of a code step, so the loop decks do not use
it.

Placement
~~~~~~~~~

The placement deck is the transistor run's own deck, stopped 4 ns after the
first feedback edge and with the reference left where it is, so the ring's
phase at the divider restart is the one the transistor run will have.

- The ring frequency before the release, against the fit, scales the curve
  to the whole core with the controller. If the scaled curve moves the
  preset, the preset is taken again. Every ring edge up to the first
  feedback edge then moves in proportion to its time, so the first feedback
  edge is moved by the fitted frequency ratio, and the placement is run once
  more only if that move exceeds 50 ps.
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

In every deck with the controller the register bus starts with ``rst_n``
high and pulls it low at 0.2 ns. Under d_cosim a reset that is low from
time 0 gives the flops no falling edge. The flops clocked by the reference
are then cleared at its first edge in reset, but the feedback Gray counter
is clocked by ``fb`` alone, which has no edge in reset, so it stayed unknown
and so did every feedback count. No gear window could pass, and the
settling run stayed in gear 0.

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
10 ns on. The band and fine lines start at the preset, fall to the
controller's idle outputs at the start and come back about 0.55 ns into the
run, since the bus asserts the reset at 0.2 ns (1.5 ns before). The curve
deck still holds its lines at band 0 and code 0 until 1.5 ns, which has not
been changed to match.

- The divider restarts 89 ns into the run and the reference is placed from
  the placement deck, so that the first feedback edge lands 85 ps after its
  reference edge (``first_edge_error_ps``, feedback minus reference). The
  bench fails if it lands more than 100 ps away. The offset keeps the phase
  error of the final-gear decisions above the 50 ps at which a decision is
  judged against the phase, because the final gear moves the code on only
  some of its decisions.
- Six decisions are taken in the final gear (beta 1, alpha 1/4).
- A GEAR_SELECT write then puts the controller in gear 0 with its integral
  kept, and the reference steps 500 ps late on the next rising edge.
- Twelve decisions follow in gear 0, which is held by a 64-update window.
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

Model comparison
~~~~~~~~~~~~~~~~

After the transistor run the bench fits the loop model (``build/bin/bg_model``,
see the loop model note) to the corner from its own runs, writes the plant
file ``plant.txt`` in its run folder and runs the model's ``step`` scenario,
which replays the transistor run: the tuned band and lock code, a final-gear
start with the first feedback edge placed where the transistor run's landed,
six final-gear decisions, then GEAR_SELECT to gear 0 and the reference 500 ps
late. The model's phase error is read by the same step reader as the
transistor record. The rows compare the two:

- ``settle_error_pct`` is the difference of the first zero crossings after
  the step, in percent of the transistor run's,
- ``overshoot_error_pct`` is the same for the undershoot, the largest error
  of the opposite sign before the next crossing.

A period-4 limit cycle in gear 0 can peak anywhere from about 100 to 180 ps,
and a 2 % gain difference can pick another, so later crossings are not
compared. The plant file takes each figure from this bench run:

.. list-table::
   :header-rows: 1

   * - Plant key
     - Source
   * - ``fine_band0``, ``fine_band16``, ``fine_band31``
     - the curve deck's fit with both tails settled, over the codes it
       walks, extended along its end segments to codes 0 and 1023. The
       lock band's curve is given for all three keys, so the model's
       interpolation between bands returns it.
   * - ``tail_fraction``, ``tail_tau_ns``
     - the fit's slow tail as a fraction of the settled step, with its time
       constant. The quick tail joins the part that arrives at once.
   * - ``code_delay_ns``
     - the controller's latency from the falling reference edge to the
       midpoint of its line ramps (transistor run, median over gear 0), plus
       the ring's delay from the lines (curve deck, from the step by 160
       codes).
   * - ``divider_delay_ps``
     - rising fb edge less the rising ``div_in`` edge that completed the
       count, traced back through the last falling edge of the prescaled
       clock (transistor run, median)
   * - ``fb_duty``, ``fb_edge_ps``
     - fb at the detector input in the transistor run
   * - ``detector_offset_ps``
     - middle of the gap between the largest phase error decided early and
       the smallest decided late in the transistor run
   * - ``band_mhz``
     - bands 0, 16 and 31 at code 512 in the first tuning deck, with 1/f
       quadratic in the band, scaled to the whole core by the placement

The ring's delay is the time at which a step that arrived at once would give
the same phase. It comes from straight lines through the ring edges over
50 ns before the step and from 40 to 95 ns after it, which meet at that
time. Ring edges are read at ``clk_out``, so the output copy's d2s delay is
in the code delay and not in the divider delay, and their sum, which sets
the loop delay, holds. The step holds supply and temperature, so the
sensitivities are written as 0, and a transient has no device noise, so the
detector's noise and window and the ring's noise are left out (the ring's
levels are written as -300 dBc/Hz). The fit's drift from the operating point
has no plant key and is left out.

Results
-------

The figures below come from ``signoff sim signoff/buttress_gear.toml loop``
at each corner, one corner a run, on the schematics of every block. The
tuning figures come from the tuning run and the placement deck, which are
schematic runs like the others. The settling run's ring and dividers are the
fitted phase model and its detector path is on transistors.

These sims were made on the circuits before the bias gained its supply trim
and core start-up leg. The CI run of commit 232f451, on the present bias,
read ``locked_cycles`` 69, 85 and 109, lock flags 80, 64 and 40 cycles after
the release, 18 judged decisions with 6 of 6 in the final gear, and first
feedback edges 85.2, 85.7 and 88.7 ps late at tt, ss and ff, for 1551, 1391
and 1806 CPU-s with nothing else on the machine.

Tuning run and placement:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band, estimated code, curve preset
     - 4, 441, 450
     - 1, 383, 367
     - 9, 354, 369
   * - Running vring, from the tuning windows and the curve deck (V)
     - 1.3432, 1.3383
     - 1.3134, 1.3098
     - 1.3530, 1.3497
   * - Fine gain of the curve at the preset (ppm a code)
     - 105.5
     - 103.3
     - 63.7
   * - The same with both tails settled (ppm a code)
     - 115.7
     - 108.9
     - 114.9
   * - Fit residual, rms (ppm)
     - 6.6
     - 6.6
     - 32.2
   * - Drift at the start of the run (ppm a ns)
     - -0.81
     - -0.47
     - -0.63
   * - Slow tail (% of a step, time constant in ns)
     - 9.42, 2000
     - 4.93, 2000
     - 11.33, 2000
   * - Quick tail (% of a step, time constant in ns)
     - 0.22, 16
     - 0.50, 16
     - 69.10, 2
   * - Whole core against the curve (ppm)
     - -234
     - -65
     - -242
   * - Lock code, placement moved by (ps)
     - 452, -23.9
     - 368, -11.1
     - 371, -23.6
   * - Divider delay beyond N/2 ring periods (ps)
     - -327
     - 85
     - -798
   * - Reference shift from the placement (ps)
     - 215
     - 690
     - -291

Settling run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Gears 1, 2, 3 entered (cycles after the release)
     - 32, 48, 56
     - 32, 64, 80
     - 32, 40, 56
   * - Lock flag rises (cycles after the release)
     - 80
     - 96
     - 88
   * - ``locked_cycles`` (rows lock_transistors_tt, lock_transistors)
     - 69
     - 53
     - 61
   * - Fine codes reached
     - 340 to 548
     - 272 to 480
     - 259 to 467
   * - Phase error at the end (ps)
     - 1.4
     - 10.1
     - -9.6

Transistor run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - First feedback edge less its reference edge (ps)
     - 86.0
     - 90.5
     - 87.5
   * - Decisions, judged (``transistor_cycles``)
     - 18, 18
     - 18, 18
     - 18, 18
   * - Judged decisions in the final gear (of 6)
     - 6
     - 6
     - 6
   * - Unjudged decisions, of them in gear 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Feedback periods not 20 ring periods
     - 0
     - 0
     - 0
   * - Wrong corrections (phase sign, code step, period step)
     - 0 (0, 0, 0)
     - 0 (0, 0, 0)
     - 0 (0, 0, 0)
   * - Baseline before the step, spread (ps)
     - 75.8, 17.3
     - 79.8, 19.8
     - 74.3, 23.6
   * - Step seen at the detector (ps)
     - -513
     - -517
     - -518
   * - First zero crossing after the step (ns)
     - 79.27
     - 80.83
     - 78.92
   * - Undershoot before the second crossing (ps)
     - 202
     - 189
     - 198
   * - Second zero crossing (ns)
     - 151.01
     - 150.30
     - 149.97
   * - Integral at the step (LSB), gear, window count
     - 453.50, 0, 0
     - 369.50, 0, 0
     - 372.50, 0, 0

Notes on these figures:

- The settling run locks at every corner. With ``vring`` preset, the start
  windows of the curve deck stay within 0.03 MHz at tt, and the drift that
  the fit reports is its slow tail's ambiguity rather than a measured drift
  (see the next note).
- The fit puts the slow tail's time constant at the 2 us end of its search
  at every corner, and it fits a drift with the same time constant. A 100 ns
  step does not separate the tail's size from its time constant (see
  `Tuning run`_), so the slow tail and the drift beyond a few hundred ns are
  extrapolations of the fit.
- At ff the curve deck's windows scatter by about 60 ppm, and the fit put the
  quick tail at 69 % with a 2 ns time constant, which settles within every
  window. The curve's own gain (63.7 ppm a code) and the quick tail then
  trade off, and their settled sum, which the phase model uses, is close to
  that of tt and ss.
- Placed 85 ps late, the phase falls from the first edge's error to about
  67 ps (tt) over the final gear, so every final-gear decision was judged
  against the phase, and the code steps that followed were judged as well.
  Every gear-0 decision was judged.
- The step figures are times from the reference step and phase errors at
  the detector inputs, feedback minus reference. The baseline carries what
  is left of the 85 ps start. The model is compared with them in `Model
  comparison on the present controller`_.

Model comparison on the present controller
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran ``signoff sim signoff/buttress_gear.toml loop`` at tt, ss and ff,
one corner a run with the three in parallel, on commit fe2302d (the
controller with band search and acquisition, the bus's reset edge, the
present bias), schematic netlists. The model's side is the loop model on the
plant file that each run wrote, and the transistor side is that run's
transistor run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band, lock code
     - 4, 372
     - 1, 251
     - 10, 709
   * - Settling run: ``locked_cycles``, lock flag (cycle)
     - 69, 80
     - 77, 72
     - 85, 64
   * - Transistor run: judged decisions, final gear judged, count errors,
       wrong corrections
     - 18, 6, 0, 0
     - 18, 6, 0, 0
     - 18, 6, 0, 0
   * - Code delay: controller latency, ring delay (ns)
     - 0.437, 1.415
     - 0.479, 1.855
     - 0.424, 1.175
   * - Divider delay, its spread (ps)
     - 347.6, 2.9
     - 455.8, 1.0
     - 278.0, 3.2
   * - Detector flip point, gap of the decisions (ps)
     - 35.8, 49.9
     - 4.8, 70.0
     - 23.6, 71.4
   * - Slow tail of the settled step, time constant (ns)
     - 3.73 %, 2000
     - 0.13 %, 100
     - 5.16 %, 2000
   * - Model fine gain at the lock code (ppm a code)
     - 110.1
     - 105.5
     - 108.1
   * - Integral at the step, model and transistors (LSB)
     - 373.50, 373.50
     - 252.50, 252.50
     - 710.50, 710.50
   * - First feedback edge less its reference edge (ps)
     - 83.0
     - 88.4
     - 84.1
   * - Baseline, model and transistors (ps)
     - 75.6, 72.0
     - 80.9, 78.6
     - 76.9, 71.1
   * - First zero crossing, model and transistors (ns)
     - 78.16, 79.67
     - 78.96, 79.76
     - 80.08, 81.28
   * - ``settle_error_pct`` (row model_agreement)
     - 1.90
     - 1.00
     - 1.48
   * - Undershoot, model and transistors (ps)
     - 211.9, 196.6
     - 212.3, 209.1
     - 177.2, 165.3
   * - ``overshoot_error_pct`` (row model_overshoot_agreement)
     - 7.75
     - 1.52
     - 7.19
   * - Second zero crossing, model and transistors (ns)
     - 152.9, 150.0
     - 154.3, 153.5
     - 148.5, 145.7

After the controller came to clear its feedback counter from the
synchronised reset (commit 620b15f), the tt run was made once more and gave
the same figures (69 locked cycles, 1.90 and 7.75 %) in 1284 CPU-s.

Both rows are met at every corner. The model crosses zero 0.8 to 1.5 ns
early and undershoots by 3 to 15 ps more than the transistors. Its gain
follows the curve deck's settled curve, so the model's fine gain at the lock
code reads 5 % above the curve's own at tt (110.1 against 104.7 ppm),
mostly because of the slow and quick tails. The flip point moves by 30 ps
between corners, but the decisions that bound it lie 50 to 70 ps apart, so
it is known only to that width. Moved from one end of the gap to the other
in the tt plant file (10.9 to 60.7 ps), it left the model's step figures
unchanged, because no decision after the step sees an error within the gap.

The CPU seconds of these runs, with the three corners and other engineers'
simulations sharing the machine:

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
   * - Tuning run
     - 492
     - 433
     - 596
   * - Placement
     - 174
     - 152
     - 192
   * - Settling run
     - 62
     - 69
     - 76
   * - Transistor run
     - 939
     - 881
     - 1073
   * - Model
     - 0.01
     - 0.01
     - 0.01
   * - Whole bench
     - 1665
     - 1535
     - 1935

Swapped feedback inputs
~~~~~~~~~~~~~~~~~~~~~~~

To check that the bench sees an inverted detector, ``fb`` and ``fbb`` were
swapped at the detector in a scratch copy of the project by a patch to
``analog/pll_core.spice`` that was never committed, and the loop bench was
run at tt. This was done on the bench's previous revision (seven
final-gear decisions, the ring started from band 0 and code 0 with no
``vring`` preset), so the column as drawn differs from `Results`_.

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
transistor decks therefore set ``xtrtol=7``, limit the step to 1/64 of a ring
period (19.5 ps) and use the KLU solver. The curve deck runs at the same
limit, so the curve and the transistor run read the period equally long, and
the placement's scaling of the curve takes up what is left. The tolerances
are the kit's defaults (reltol 1e-3).

The limit was 1/80 of a ring period before. We ran the whole bench at tt at
both limits on this revision:

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - 1/80
     - 1/64
   * - Curve preset, lock code
     - 446, 448
     - 450, 452
   * - Placement ring (MHz)
     - 800.049
     - 800.053
   * - Fit residual, rms (ppm)
     - 11.8
     - 6.6
   * - Divider delay beyond N/2 ring periods (ps)
     - -328
     - -327
   * - Settling run: ``locked_cycles``, lock flag (cycle)
     - 77, 72
     - 69, 80
   * - First feedback edge less its reference edge (ps)
     - 88.3
     - 86.0
   * - Decisions, judged, final gear judged
     - 18, 18, 6
     - 18, 18, 6
   * - Count errors, wrong corrections
     - 0, 0
     - 0, 0
   * - Step seen at the detector (ps)
     - -515
     - -513
   * - First zero crossing (ns)
     - 79.00
     - 79.27
   * - Undershoot (ps)
     - 202
     - 202
   * - Second zero crossing (ns)
     - 151.45
     - 151.01
   * - Transistor run (points, CPU s)
     - 35,759, 969
     - 28,851, 957
   * - Whole bench (CPU s)
     - 1835
     - 1729

The step response agrees within 0.4 %, every decision is judged at both
limits, and both settling runs lock. The scratch decks of `Ring start`_ read the ring 460 ppm slower at 1/64
than at 1/80, as the formula above gives, and the window-to-window scatter of
the readings fell from about 30 kHz to 5 kHz. The transistor run took 19 %
fewer points at 1/64 but about the same CPU time (957 against 969 s on the
shared machine), so the coarser limit saves mostly in the curve and
placement decks.

The costs below are CPU seconds of one ngspice thread, from the runs of
`Results`_, with about six other simulations sharing the eight cores, which
inflates them by a third or more.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Tuning run
     - 23,163 points, 499 s
     - 22,826 points, 464 s
     - 24,050 points, 630 s
   * - Placement (s)
     - 188
     - 173
     - 224
   * - Settling run
     - 50,525 points, 84 s
     - 49,476 points, 84 s
     - 51,336 points, 85 s
   * - Transistor run
     - 28,851 points, 957 s
     - 28,690 points, 930 s
     - 29,477 points, 943 s
   * - Points per ring period, transistor run
     - 65.2
     - 64.8
     - 66.6
   * - Whole bench (s)
     - 1729
     - 1651
     - 1882
   * - Whole bench in CI on the revision before (s)
     - 2378
     - 2281
     - 2605

The architecture's budget for the loop bench is about 45 CPU-minutes over the
three corners. These runs take 88 CPU-minutes, against 121 in CI on the
revision before. The savings of this revision are:

- the step limit of 1/64 of a ring period, about 6 % of the bench at tt,
- the moved placement, which replaces the second placement run that every
  corner needed (about 230 s),
- 6 decisions in the final gear and 12 in gear 0 instead of 7 and 13,
  which still give at least 5 judged final-gear decisions and 12 cycles
  after the step, with the step response through its second zero crossing.

The savings taken before are that the tuning decks simulate ``ring_core``
and not the whole core, which halves their cost a point, that the band
placement keeps the 25 ps step, that the placement deck gives the divider
delay on the transistor run's own start, and that the transistor run stops
one cycle after its last judged decision.

The transistor run is now over half of the bench, at about 33 ms a time
point. Its 88 ns before the release are the reset synchroniser and the
``div_sync`` pulse. We tried releasing the reset at 0.5 ns, before the first
reference edge, which would cut a cycle from the placement deck and the
transistor run. The controller's lines then never left their idle levels
(fine code 0 and ``div_sync`` low through the 80 ns of the placement deck at
tt). We did not look further into it. The original release at 2 ns lets a
reference edge arrive while ``rst_n`` is low, which the co-simulated reset
may need. The curve deck's 80 ns at its start code could be shortened now
that the start does not drift, which has not been run.

Whole loop
----------

``make loop CORNER=tt`` runs ``benches/loop.py --whole`` through
``benches/loop.toml``: the tuning run, then the whole loop from a cold start
with every block on transistors and the controller in d_cosim. The
controller is started by register writes with a bias wait of 96 cycles
(2.4 us, over the 2000 to 2150 ns the ring takes at tt to settle within
0.2 %), gear windows of 16, 8, 8 and 8 cycles, and the 500 ps step 6 cycles
after the divider restart.

We ran it at tt on the circuits of commit d2d3093, before the bias trim,
with the sequencer that raises ``ring_en`` together with ``bias_en``. It
locked.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Tuned band and fine preset
     - band 4, code 420 (fine gain 103.5 ppm)
   * - First ``clk_out`` edge
     - 1032 ns
   * - Divider release (``div_sync`` falling)
     - 2739 ns
   * - Gears 1, 2 and 3 reached (reference cycles after the release)
     - 32, 48, 56
   * - Lock flag set
     - reference cycle 173, 4352 ns (1.6 us after the release)
   * - Reference cycles measured, locked cycles
     - 193, 20
   * - Time points, points a ring period
     - 313,891, 80.8
   * - CPU
     - 8353 s for the loop, 506 s for the tuning

The ring started from its latched state 1 us after the enables, ran at
213 MHz 20 ns later, at 771 MHz at 1.65 us and 796 MHz (0.5 % under the
preset's 800 MHz) at the release. Before the release the phase figures of
the trace are slips of the free-running divider. From the release the trace
reads, by reference cycle (code sampled at the reference edge, ring
frequency over the cycle before it):

.. list-table::
   :header-rows: 1

   * - Cycle
     - Gear
     - Phase (ps)
     - Code
     - Ring (MHz)
   * - 114
     - 0
     - -139
     - 548
     - 806.4
   * - 126
     - 0
     - +120
     - 388
     - 801.0
   * - 138
     - 0
     - +28
     - 516
     - 798.1
   * - 150
     - 1
     - +48
     - 436
     - 798.7
   * - 162
     - 2
     - +13
     - 448
     - 799.7
   * - 174
     - 3 (locked)
     - +7
     - 450
     - 800.0
   * - 192
     - 3 (locked)
     - +11
     - 448
     - 799.9

Gear 0 pulled in the 0.5 % start within about 30 cycles, and in lock the
phase stayed within 0.3 to 11.6 ps with the code moving between 448 and 452.
The run ends 20 cycles after lock, so it says nothing of longer drift. The
``make loop`` target exits non-zero after the run, because the whole-loop
bench does not print the transistor run's figures that ``benches/loop.toml``
shares with the sign-off rows; the whole loop's own figures are printed. The
run has not been made at ss or ff, nor on the present bias with its
start-up leg.
