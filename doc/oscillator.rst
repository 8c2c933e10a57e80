Oscillator tuning
=================

The DCO is ``dco_core`` (four pseudo-differential stages and the 5-bit MIM
bank on all eight ring nodes) fed by ``bias`` and ``fine_dac``. Band 0 is the
fastest band and band 31 the slowest, and a higher fine code adds ring
current, so it raises the frequency.

Ring current
------------

The ring runs from a header PMOS mirrored from ``pbias``, and the fine DAC
adds its current to the same node (``vring``). We set both by the bias.

- ``pbias`` carries the sum of a PTAT sink of 2.5 core currents from the
  beta multiplier and a CTAT branch, the VGS of a wide NMOS held across its
  own res_high_po by a follower. The beta multiplier runs in deep weak
  inversion, where its current goes as one over R, so the rise of the mix
  hardly moves with the resistor corner. The PTAT share and the CTAT
  resistor's length set the mix, which holds the unit current within 0.1 to
  1.3 % from -40 to 125 C. The ring then rises by 0.8 to 9.2 %, because at a
  constant current its supply falls with the threshold voltage when hot.
- Every unit on ``pbias`` is a low-threshold PMOS at W/L 6, so ``pbias`` sits
  0.8 V or more above vss at 1.71 V and every sink below a unit stays
  saturated. NMOS cascodes on ``nbias`` hold the drains of the degenerated
  device and the PTAT sinks, which keeps the unit current within 0.2 % per
  100 mV.
- The header chain uses long devices (l=6 sinks, l=3 diode and header) and a
  diode-to-header ratio of 4, and the header gate sits behind a 30 kohm
  res_high_po with 3 pF of MIM beside the header's own 29 pF, a corner near
  170 kHz. Without the filter, flicker of the chain set the ring's noise
  (-72 dBc/Hz at 1 MHz at tt).
- An NMOS switch shorts the filter resistor after enable, until a timer
  charged from a copy of the header diode crosses the NOR threshold, about
  1.1 us at tt. The bias and header then settle within 2 us.

The filter has one side effect that every bench must respect. The header's
gate-drain overlap couples ``vring`` into the filtered gate, so a jump of
``vring`` moves the header current for microseconds. From a plain operating
point the ring sits stalled with ``vring`` near vdd, and band 0 at fine 1023
read 1169 MHz at tt after 30 ns against about 1052 MHz settled. Pushing
stage 0 apart at the operating point (``.ic`` on ``r0p`` and ``r0n``) starts
``vring`` closer to its running level, but at ss, -40 C band 0 still read
854 MHz 55 ns after the start and 849 MHz after 300 ns, against 830.7 MHz
settled.

Every DCO reading therefore starts with the bypass timer at vss as well
(``SETTLED_START`` in ``benches/pll_bench.py``), as it is just after ``en``
rises. The filter resistor stays shorted until the timer trips, and the gate
follows the jump of ``vring`` with a time constant near 32 ns. The filter
passes no DC, so the settled frequency is the same with the bypass shorted or
open. In a 1.5 us run of the ``dco`` deck at ss, -40 C, 1.71 V with the
bypass held (8 fF fixed load, not kept as a bench), band 0 at fine 1023 read
839.2 MHz at 30 ns, 831.7 MHz at 100 ns and 830.45 MHz from 340 to 510 ns, in
agreement with the review's 830.7 MHz. The timer opened the bypass between
600 and 1000 ns there, and was near its threshold 400 ns after the start at
ff, 125 C. Every run of the DCO benches must end before that, and the benches
check that the bypass gate stayed high to the last window.

Decks that judge the loop's dynamics keep ``RING_PUSH`` alone, because the
shorted filter also removes the slow tail of a fine-code step (a few percent
of the step over about a microsecond).

DCO benches
-----------

Five signoff command benches measure the oscillator. The ``dco``,
``dco_drift`` and ``dco_supply`` benches build ``pll_core`` without its
divider and detector (``ring_core``), because those do not load the ring and
cost half of each run.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Rows
   * - ``dco``
     - Through kit ``buf_2`` drivers, every run from the settled start. At a
       25 ps step, the two band ends (band 31 at fine 0, band 0 at fine
       1023), then fine 0 over every band and fine 1023 back down in runs of
       at most 380 ns. At a 10 ps step, the pair 512/511 of band 0. Away from
       the corner's own temperature, only the two band ends.
     - band_low, band_high, band_high_cold, band_low_hot, band_overlap,
       fine_lsb, fine_range
   * - ``dco_drift``
     - The two band ends at -40 and 125 C at the corner's supply
     - temperature_rise_low, temperature_rise_high, band_high_cold_margin,
       band_low_hot_margin
   * - ``dco_supply``
     - The two band ends at 1.71 and 1.89 V at the corner's temperature
       (``benches/dco_drift.py supply``)
     - supply_pushing
   * - ``dco_start``
     - The whole ``pll_core`` from its disabled state, bias and ring enables
       rising together, band 31 at fine 0, until the first swing and 80 ns
       on; the prescaler must halve the ring
     - ring_start
   * - ``ring_noise``
     - ``benches/ring_noise.py``: 32 charge kicks of 0.9 fC on ``r0p`` in one
       transient for the ISF, and ``.noise`` at 16 frozen phases of the cycle
     - ring_phase_noise

The settling checks are:

- Each band end is read in two 15 ns windows 40 ns apart, 120 ns after the
  start, and the bench fails when they differ by more than 1000 ppm. With the
  gate's time constant near 32 ns, the later window then sits within about
  150 ppm of the settled value, and that window is the reading.
- The sweep's windows are sized from the measured band ends (1/f is close to
  linear in the band code), so a corner slower than expected still gets its
  three edges. Its copies of the two band ends must agree with the settled
  runs within 1500 ppm.
- The pair is read as A B B A B A A B at equal spacing, which cancels a drift
  that is linear or quadratic in time. The halves A B B A and B A A B carry
  the quadratic part with opposite signs, and the bench fails when their LSBs
  differ by more than 25 ppm.

The bench prints every figure before it fails on a check, so a failed run
still shows how far it was from settled.

Each pair window is cut to a whole number of ring periods. At a 25 ps step
each ring period carries about 0.3 ps of numerical noise, enough to misread a
pair by the LSB itself, so the pair runs at 10 ps. The band sweep runs at
25 ps, which reads the bands near 1 GHz 0.15 to 0.2 % slow against 10 ps.
Without mismatch the segment carries read alike (see below), so one carry
stands for them, and the ``dac`` bench judges every step under mismatch.

The carries have no DNL of their own. An operating point of ``bias`` and
``fine_dac`` into a fixed ``vring`` of 1.0, 1.2 and 1.4 V gives a 479/480 and
a 511/512 step within 0.002 LSB of the steps beside them, at tt and at ff,
-40 C, and all 31 segment carries stay between 0.95 and 1.05 LSB (first fine
DAC with charge-cancelling devices, before the bias change).

The ring noise enters the loop as two parts. The white part is Hajimiri's
sum over the eight nodes, each with its own devices. The ring current's noise
reaches every node at once, so it enters as one source through the DC value
of the ISF weighted by each node's PMOS conductance. That route agrees with
the frequency step of a small DAC step within 1 to 6 %, while the ISF of
``r0p`` alone read 6 to 7 dB low.

Band ends and extraction
------------------------

Row 1 is hardest at two crossings: band 0 at fine 1023 at ss, -40 C, 1.71 V
with high passives, and band 31 at fine 0 at ff, 125 C, 1.89 V with low
passives. Read settled, the ring with an 8 fF fixed load gave 830.6 and
432.7 MHz there, margins of 3.8 % over 800 MHz and 10.9 % under 480 MHz.
Extraction slows the ring, so band 0 must keep at least the margin of
band 31, and the fixed MIM load on each ring node is the trim: it moves
band 0 about three times as far as band 31.

.. list-table::
   :header-rows: 1

   * - Fixed load per node
     - Band 0, ss, -40 C (MHz)
     - Band 31, ff, 125 C (MHz)
     - Margins
   * - 1.8 um (about 8 fF)
     - 830.6
     - 432.7
     - 3.8 / 10.9 %
   * - 1.5 um
     - 884.8
     - 439.95
     - 10.6 / 9.1 %
   * - 1.55 um (about 6 fF, kept)
     - 875.7
     - 438.8
     - 9.5 / 9.4 %

The figures come from the ``dco`` sim at ss with ``--at temp=-40`` and at ff
with ``--at temp=125``, except band 0 at 1.55 um, which is the ``dco_drift``
sim at ss. We keep 1.55 um. It meets band_low_hot_margin (440 MHz) and
misses band_high_cold_margin (900 MHz). Both margins together ask for a
ratio of 2.05 between the two corners (900 over 440 MHz), and the settled
ring gives 2.00 with five bank bits. A smaller fixed load raises the largest
coarse step by the same fraction as band 0, and so eats into fine_range,
which had about 10 % headroom at ss before the trim.

Results
-------

The figures below are settled readings from ``signoff sim`` runs of this
revision's schematics (fixed load 1.55 um, wire loads, no extraction).
Frequencies are in MHz, band 31 at fine 0 and band 0 at fine 1023.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 125 C
     - 1.71 V
     - 1.89 V
     - Rise, -40 to 125 C
     - Pushing (% per 100 mV)
   * - tt, 1.8 V, 27 C
     - 281.4 / 1064.3
     - 307.8 / 1103.1
     - 294.9 / 1083.6
     - 298.7 / 1108.3
     - 9.4 / 3.6 %
     - 1.26
   * - ss, 1.71 V, 125 C, passives high
     - 198.4 / 875.7
     - 220.4 / 925.3
     - 220.4 / 925.3
     - 222.7 / 942.7
     - 11.1 / 5.7 %
     - 1.04
   * - ff, 1.89 V, -40 C, passives low
     - 410.5 / 1317.7
     - 438.8 / 1334.1
     - 404.1 / 1283.4
     - 410.5 / 1317.7
     - 6.9 / 1.2 %
     - 1.46

The temperature columns come from the ``dco_drift`` sim at tt, ss and ff,
the supply columns from the ``dco_supply`` sim. Every band end agreed with its
second window within 450 ppm. The ``dco_drift`` runs took 754, 746 and 935
CPU-s at tt, ss and ff, and the ``dco_supply`` runs 817, 667 and 981 CPU-s,
with about ten simulations sharing eight cores.

Settled, the rise of band 31 at ss from -40 to 125 C is 11.1 %, over the
10 % of temperature_rise_high, where the earlier bench read 9.2 %. The
earlier reading at ss, -40 C was the fast one (2.8 % fast on band 0), so the
rise read low. The fixed load is a MIM capacitor and moved band 31 at ss,
-40 C by 1.4 %, so it is not expected to move the rise by more than a few
tenths of a percent. The rows bound the rise at every corner from both sides:
the least rise is 1.2 % (band 0 at ff) and the largest 11.1 % (band 31 at
ss), a spread of 9.9 % against the 10 % window. Shifting the mix of the
ring current so that every rise falls by about 1.1 % would meet both rows
with almost no room, which is a change to ``bias``.

Supply pushing also reads higher settled: 1.46 % per 100 mV at ff, 1.26 %
at tt and 1.04 % at ss (band 0 each time), against 1 % and the earlier 0.95,
0.85 and 0.88 %. The ring with
the 1.8 um fixed load reads 1.41 % at ff settled (``dco_supply`` sim of that
netlist), so the settled reading moved the figure and the trim adds only
0.05 %. The row is not met at any of the three corners.

Band 0 reaches 875.7 MHz at ss and -40 C and band 31 runs at 438.8 MHz at ff
and 125 C. Both rows at the crossings hold, and so does the 440 MHz margin.
The 900 MHz margin is not met (see above and doc/failures.rst, rows not met).

A development deck (``benches/dev/ring_frequency.sp``, which sets the
temperature with ``option temp`` after a reset) read the band ends 1 to 5 %
below the earlier bench at temperatures away from each corner's own. That
bench read the ring before the header gate had settled, up to 3 % fast at
ss, -40 C, which is in the same direction. The development deck has not been
run against the settled bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start from the latched state (ns)
     - L(1 MHz) at 800 MHz (dBc/Hz)
     - White part (dBc/Hz)
   * - tt
     - 734.9
     - -91.7
     - -101.3
   * - ss
     - 1033.9
     - -91.6
     - -100.8
   * - ff
     - 548.3
     - -91.4
     - -102.3

The start figures come from the ``dco_start`` sim at tt, ss and ff on this
revision (71, 64 and 195 CPU-s). The noise figures come from the
``ring_noise`` sim of the previous revision, with the 1.8 um fixed load, and
were not run again. With a 100 kohm filter the ring read -95.3, -94.6 and -95.2 dBc/Hz, quieter than the window that the
final bandwidth is sized to, so the filter resistor is 30 kohm. On the first
ring the same script gives -71.7, -74.7 and -70.5 dBc/Hz, within 1.7 dB of the
review's figures.

The coarse-band table of the ``dco`` sim at ss on this revision (settled,
``--at temp=125`` so that only the corner's own temperature runs) reads:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - Limit
   * - band_low, band 31 at fine 0 (MHz)
     - 220.4
     - 480 or less
   * - band_high, band 0 at fine 1023 (MHz)
     - 925.3
     - 800 or more
   * - Least overlap (% of a step)
     - 32.2
     - 20 or more
   * - Fine range over the largest step
     - 1.30
     - 1.2 or more
   * - LSB at the 512/511 carry (ppm)
     - 118.3
     - 200 or less
   * - LSB spread of the pair's halves (ppm)
     - 1.9
     - 25 or less
   * - Band ends, spread of two windows (ppm)
     - 269
     - 1000 or less
   * - Sweep against the settled band ends (ppm)
     - 433
     - 1500 or less

The largest coarse step is band 0 to band 1 at fine 0 (832.8 to 767.6 MHz,
8.5 %), and the least fine range is band 0's (11.1 %). The run took 2042
CPU-s and 103,780 time points with about ten simulations sharing eight
cores.

The tt and ff tables were not run on this revision. The last CI run, before
the readings were settled and with the 1.8 um fixed load, read an overlap of
61.4 and 87.1 %, a fine range of 1.60 and 1.85 steps and an LSB of 106.3 and
109.1 ppm at tt and ff.
