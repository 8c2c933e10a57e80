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
  own res_high_po by a follower, less a supply trim current. The beta
  multiplier runs in deep weak inversion, where its current goes as one
  over R, so the rise of the mix hardly moves with the resistor corner. The
  PTAT share and the CTAT resistor's length (l=28.2) set the mix, and a unit
  falls by 0.5 to 2.2 % from -40 to 125 C (development deck at 1.8 V). The
  ring still rises with temperature, because at a constant current its
  supply falls with the threshold voltage when hot. Read settled, the rise
  is 0.29 to 9.38 % at ss and ff (``dco_drift`` sims).
- The drains of the header chain and of the DAC output mirror follow vdd,
  which raised the ring current by 1.2 to 1.7 % per 100 mV. A res_high_po
  of about 115 kohm from vdd into the CTAT foot takes about 11 uA from the
  follower at tt, so a unit on ``pbias`` falls by 1.2 % per 100 mV, and
  the ring moves by 0.38 to 0.50 % per 100 mV (``dco_supply`` sims at tt,
  ss and ff). A PMOS on ``disable`` opens the trim in standby.
- Every unit on ``pbias`` is a low-threshold PMOS at W/L 6, and the
  ``pbias`` diode has five of them, so ``pbias`` sits 0.8 V or more above
  vss at 1.71 V and every sink below a unit stays saturated. NMOS cascodes
  on ``nbias`` hold the drains of the degenerated device and the PTAT
  sinks.
- The header chain uses long devices (l=6 sinks, l=3 diode and header) and a
  diode-to-header ratio of 4, and the header gate sits behind a 30 kohm
  res_high_po with 3 pF of MIM beside the header's own 29 pF, a corner near
  170 kHz. Without the filter, flicker of the chain set the ring's noise
  (-72 dBc/Hz at 1 MHz at tt).
- An NMOS switch shorts the filter resistor after enable, until a timer
  charged from a copy of the header diode crosses the NOR threshold, 1.5 us
  at tt, 2.4 us at ss and 1.1 us at ff, -40 C, 1.71 V (``bias`` sims).

The filter has one side effect that every bench must respect. The header's
gate-drain overlap couples ``vring`` into the filtered gate, so a jump of
``vring`` moves the header current for microseconds. From a plain operating
point the ring sits stalled with ``vring`` near vdd, and band 0 at fine 1023
read 1169 MHz at tt after 30 ns against about 1052 MHz settled. Pushing
stage 0 apart at the operating point (``.ic`` on ``r0p`` and ``r0n``) starts
``vring`` closer to its running level, but at ss, -40 C band 0 still read
854 MHz 55 ns after the start and 849 MHz after 300 ns, against 830.7 MHz
settled.

Every DCO reading therefore starts with the bypass timer at vss
(``SETTLED_START`` in ``benches/pll_bench.py``), as it is just after ``en``
rises, and the filter resistor stays shorted until the timer trips. The gate
still recovers from the jump of ``vring`` with a time constant near 40 ns,
and with the CTAT resistor halved (fault ``ctat_resistor_half``) band 31 at
fine 0 at ss, -40 C read 4 % fast over the first 20 ns and 0.18 % apart
between windows at 120 and 175 ns. A band end is therefore read in two runs.
A 30 ns start run gives the ring period and the running level of ``vring``,
fitted over each period against the gate's offset from its operating point.
The settled run starts from the start run's last state, with ``vring`` at its
running level and the ring nodes and the bank's bottom plates as they ran,
while the header chain starts from its operating point, which is its settled
state because the filter passes no DC. Band 0 at fine 1023 at ss, -40 C,
1.71 V then read 879.92 MHz, and a 500 ns run from the settled start gave
879.98 MHz over its last 100 ns (``dco_drift`` sim and a plain ngspice run of
its deck, schematic, before the bias trim). Every run must end before the
timer opens the bypass, 400 ns after the start at ff, 125 C, and the benches
check that the bypass gate stayed high to the last window.

Settling from the enables
~~~~~~~~~~~~~~~~~~~~~~~~~

The controller raises ``bias_en`` and ``ring_en`` together and waits 120
reference cycles (3 us) before it releases the divider. The ``bias`` bench
times that start on the real ring, DAC (code 512) and both D2S copies,
latched, with no held node. It reads the header's own device current and the
ring frequency from ``clk_out`` in 50 ns windows over 3.4 us at a 100 ps step
bound, takes the last 0.6 us as final, and fails when that part still
drifts. Band 31 is used because it runs slowest.

The beta multiplier once filled about 22 pF of gate on ``core_n`` from one
mirror current after the start-up kick let go, and at ff, -40 C, 1.71 V its
current was still 20 % low when the bypass timer opened. A second start-up
leg, a source follower from vdd into ``core_n``, now charges that node until
a sense device of a quarter of the diode sees the core pass about 4 uA.

.. list-table::
   :header-rows: 1

   * - Run
     - Unit current (uA)
     - Header within 2 % (ns)
     - Ring within 0.2 % (ns)
     - Bypass opens (ns)
     - CPU (s)
   * - tt
     - 10.21
     - 800
     - 1300
     - 1297
     - 512
   * - ss
     - 9.14
     - 1000
     - 1650
     - 1960
     - 551
   * - ff
     - 11.70
     - 600
     - 1100
     - 897
     - 1672
   * - ff, -40 C, 1.71 V
     - 11.94
     - 750
     - 1250
     - 951
     - 1117

These are ``signoff sim`` runs of the bench on the schematics, made while
other simulations loaded the machine. The unit current is read in place on
the header's own unit, whose drain sits on the NMOS reference diode, 0.7 to
1.7 % below a unit at vdd/2. The figures of the CI run are in the README.

Decks that judge the loop's dynamics keep ``RING_PUSH`` alone, because the
shorted filter also removes the slow tail of a fine-code step (a few percent
of the step over about a microsecond).

Fine DAC
--------

``fine_dac`` adds its current to ``vring``. It has 31 thermometer cells of
32 units (``t0`` to ``t30``), five binary cells of 1 to 16 units (``b0`` to
``b4``), and an offset cell of 32 units that is on whenever ``en`` is high.
Every cell sinks its current from ``sum``, the diode of a PMOS mirror that
divides the sum by 6.5 into ``iout``. At tt the full scale is 84.0 uA into
1.4 V, the same as the first DAC to within 0.1 %.

Matching sets the unit. A segment carry turns one thermometer cell on and all
31 binary units off, so 63 units switch at once, and the sigma of that step
is the unit sigma times the square root of 63. The units are long sources
(w=1, l=8) at about 0.5 uA, in moderate inversion.

- 200 separate units at 0.6 uA on one diode read 1.35 % sigma at tt
  (``benches/dev/dac_unit_sigma.sp``), against 16 % for the first unit
  (w=0.5, l=1, 150 nA in weak inversion). A carry then has a sigma near
  0.1 LSB instead of 1.2 LSB.
- Every device of m units also gives mult=m. The PDK draws one mismatch
  sample per instance and scales it by 1/sqrt(l w mult), so an instance
  with m alone gets the mismatch of a single unit. mult does not change the
  current: at tt a device with m=32 and one with m=32 mult=32 both carry
  18.72 uA, 32 times a single instance (``benches/dev/dac_mult.sp``).
- The reference diode has 63 units (253 before) for the same reference
  current, so a unit carries four times the first DAC's current. The mirror
  diode has 36 units instead of 9, which keeps ``sum`` at the same voltage
  (0.86 V at code 512, tt). The DAC draws about 0.48 mA more.
- The steering level and the cancel devices work as before. The replica of
  ``sum`` and the dump replica are rescaled to the new unit current (62 sink
  units and 49 replica units).
- The reference PMOS is 23.7 um wide instead of 23 um, which brings the full
  scale at tt back to the first DAC's. Long units change less with
  temperature, so the full scale moves less than before.

.. list-table:: Full scale into 1.4 V (``benches/dev/dac_full_scale.sp``, no mismatch)
   :header-rows: 1

   * - Corner
     - First DAC (uA)
     - This DAC (uA)
   * - tt, 1.8 V, 27 C
     - 83.99
     - 84.00
   * - ss, 1.71 V, 125 C
     - 75.87
     - 74.95
   * - ss, 1.71 V, -40 C
     - 60.63
     - 63.35
   * - ff, 1.89 V, -40 C
     - 96.88
     - 97.33
   * - ff, 1.89 V, 125 C
     - 113.11
     - 109.64

Note that ``nref`` now carries about 80 pF of unit gates. With the bias and
DAC enables rising together at tt, ``iout`` reaches 99 % of its final value
1.83 us after the enable (1.38 us with the first DAC) and 99.9 % after
2.16 us (1.61 us). At ss, 1.71 V and -40 C it reaches 99 % after 1.99 us
(1.59 us) and 99.9 % after 2.32 us (1.84 us). These come from
``benches/dev/dac_enable.sp`` (``bias`` and ``fine_dac`` alone at code 512,
``iout`` held near ``vring``), and the controller's bias wait must cover
them.

We checked code steps in the ring with ``benches/dev/dac_step.sp`` (band 2,
steps of 144 and 16 codes down and up, each line behind a kit buffer). The
wrong-way excursion is at most 0.8 % of the step at ss and 3.8 % at tt
(2 and 13 % with the first DAC), and the period reaches 80 % of its change
3.1 to 3.5 ns after the step.

DAC bench
~~~~~~~~~

The ``dac`` bench (``benches/dac.py``) runs twice for each corner and
mismatch sample:

- The gain run starts ``ring_core`` at band 0 and code 32 from the
  operating point, steps to code 288, and reads one window of four periods
  at each code (6 ns after the start and 10 ns after the step). A zero-volt
  probe in the DAC output gives the ring's own DAC current, and ``vring`` is
  averaged over the windows. Only the lines that step have kit buffers.
- The cell run holds the output of ``bias`` and ``fine_dac`` at that
  ``vring`` and sweeps 37 DC points, the base code 512 and each of the 36
  lines toggled alone. Each cell's current is its difference from the base.

Every code step, 1023 of them with the carries, is the sum of the cells
that change, and the gain turns it into ppm. The two runs draw their own
mismatch, bias included, so the gain is the ring's rise between the two
codes divided by the cells' own current between them. The bench fails if
that differs from the ring's own DAC by more than 25 %. The ring's gain in
ppm per ampere is largest where its total current is least, so the gain is
read in the lowest quarter of the code range and applied to every step,
which reads the high codes a little large. The windows read the response
within about 10 ns, like the LSB pairs of the ``dco`` bench, and leave out
the slow tail through the header filter. At a 25 ps step the gain read
0.85 % lower than at 10 ps (tt, one sample).

The step arithmetic has its own tests (``make dac-steps-test``).

DAC results
~~~~~~~~~~~

The figures below come from ``signoff sim`` of the ``dac`` bench with 10
mismatch samples at each corner, on this revision's schematics (wire loads,
no extraction). The rows take the mean plus 3 sigma of the largest step and
the mean minus 3 sigma of the smallest.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step, mean + 3 sigma (ppm)
     - Smallest step, mean - 3 sigma (ppm)
     - Largest step, range (ppm)
     - Smallest step, range (ppm)
     - Mean step (ppm)
     - CPU per sample (s)
   * - tt
     - 136.8
     - 61.3
     - 114.5 to 131.2
     - 74.7 to 99.1
     - 100.4 to 113.4
     - 26.9 to 35.4
   * - ss
     - 132.8
     - 67.8
     - 111.5 to 127.5
     - 78.3 to 97.6
     - 101.1 to 111.1
     - 27.4 to 40.1
   * - ff
     - 138.4
     - 50.9
     - 111.9 to 131.6
     - 67.6 to 96.6
     - 99.6 to 110.4
     - 28.6 to 39.9

Both rows hold at every corner (at most 200 ppm, at least 0 ppm). The
smallest step falls at a segment carry in most samples (95 to 96, 159 to 160
and so on). With the first DAC, 39 of 40 samples at tt had a step over
200 ppm and 38 had a negative one. The CPU times were taken with seven to
ten simulations sharing the machine.

The ring keeps its tuning with this DAC. The ``dco`` sim at tt reads
band_low 293.9 MHz, band_high 1048.7 MHz, a least overlap of 61.4 % of a
step, a fine range of 1.60 largest steps and fine_lsb 107.7 ppm (first DAC
293.9 MHz, 1048.7 MHz, 61.4 %, 1.60 and 106.3 ppm), and band 0 at fine 1023
reads 1026.3 MHz at -40 C and 1056.1 MHz at 125 C. That sim cost 1610 CPU-s.
The ``ring_noise`` sims read -91.6 dBc/Hz at 1 MHz at tt and -91.7 dBc/Hz
at ss (first DAC -91.7 and -91.6 dBc/Hz), and the DAC's part of the
``vring`` current noise is 1 % of the header's at tt and 5 % at ss.

The flatter full scale lowers the ring's rise from -40 to 125 C at band 0
and fine 1023. The ``dco_drift`` sims read
it as 0.43 % at ff (0.8 % with the first DAC) and 3.0 % at ss (3.6 %), and
band 0 at fine 1023 at ss and -40 C reads 858.3 MHz (854.4 MHz). Band 31 at
fine 0 is unchanged at both corners. The ``dco_supply`` sims read 0.73 %
per 100 mV at tt and 0.86 % at ff (0.85 and 0.95 %).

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
     - Through kit ``buf_2`` drivers at a 25 ps step, fine 0 over every
       band and fine 1023 back down in runs of at most 380 ns, the first
       preset from a start run at band 0, fine 0 and each later one from the
       last state of the run before. At a 10 ps step, the pair 512/511 of
       band 0 from the settled start. The two band ends each in a start run
       and a preset run at static codes, also alone away from the corner's
       own temperature.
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
     - ``benches/ring_noise.py``: 64 charge kicks of 0.9 fC at 48 phases on ``r0p`` in one
       transient for the ISF, and ``.noise`` at 16 frozen phases of the cycle
     - ring_phase_noise

The settling checks are:

- Each band end is read in two windows of at least four periods or 15 ns,
  20 ns apart, 5 ns after the preset start, and the bench fails when they
  differ by more than 300 ppm. A run that misses is repeated once from its
  own last state.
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

Duty cycle
----------

The ``duty`` bench reads the duty cycle of ``clk_out`` at 800 MHz into the
100 fF root-buffer load. Its deck holds ``bias``, ``dco_core``, ``fine_dac``,
the output ``d2s_buffer`` and the divider copy with its prescaler, and the
code lines sit at DC levels behind about 1 kohm of poly. Every corner and
mismatch sample finds its own band and fine code, and nothing is kept from
one run to the next.

The runs of a sample share one interactive ngspice, which alters the code
sources between them. Every run starts from its own operating point with
stage 0 pushed apart and is read from 6 to 11.5 ns, so the search and the
figures see the ring in the same state. The search goes as follows:

- Band 4 at fine code 512 comes first.
- The period is taken as linear in the band, and the fine code as a
  relative step of the band's mid-code frequency. Every band whose fine range
  holds 800 MHz is a candidate, and the bench takes the one with the least
  expected miss. Staying in the band of the last run misses by the error of
  the gain times the step, and a move misses by the error of the slope times
  the period change plus the gain error over the codes from mid-code.
- Until two bands have run, the slope is 7.07e7 times the band-0 period (in
  seconds) of the first run. The band ends of the ``dco`` bench give slopes of
  0.071, 0.085 and 0.058 of the band-0 period a band at tt, ss and ff, within
  1.5 % of that line, because the sign-off corners pair slow devices with the
  high MIM corner. After a second band the slope is measured between the two.
- The gain starts at 1.1e-4 of the frequency a code, with an expected error
  of 25 %. Two runs at least 16 codes apart in one band measure it, and its
  relative value then serves every band.
- The first run within 0.25 % of 800 MHz gives both figures. The bench fails
  after six runs, and when band 0 at code 1023 is still below 800 MHz or band
  31 at code 0 still above it.

The crossing corners that pair fast devices with the high MIM corner, or slow
ones with the low, start from a poorer slope and can take a run more. The
tests in ``tests/test_duty_search.py`` cover slopes from 0.055 to 0.09.

The prescaler loads the divider copy differently on alternate periods, and
neighbouring periods differ by up to 0.1 % at ss, so frequency and duty are
taken over whole pairs of periods. A run fails when the first and the last
pair of its window differ by more than 0.1 %. The first three periods after
the start run up to 5 % fast, and at ss the next two are still 0.4 % fast,
which is why the window starts at 6 ns.

In the one case we checked, a run did not depend on the runs before it. At
ff without mismatch, band 8 at fine 256 read 801.479 MHz and 49.002 % both
in a fresh session and after runs at band 4, fine 512 and band 8, fine 636,
the same as the bench read.

The operating point at ff needs true gmin stepping after dynamic gmin
stepping fails, and costs about 1.9 of the 8.4 CPU-s of that run. Source
stepping (``option gminsteps=0``) took 9.5 CPU-s against 8.7 for the default
in the same session and started the ring 5 ppm and 0.03 points of duty
apart. Skipping the first Newton attempt (``option noopiter``) gave the same
start and saved nothing. The bench keeps the default operating point.

The window does not show the ring settled over microseconds. One run of
100 ns near 800 MHz for one sample of each corner, in plain ngspice with the
project's start-up file and the bench's deck, reads:

.. list-table::
   :header-rows: 1

   * - Corner, sample, codes
     - 6 to 11.5 ns
     - 90 to 100 ns
   * - tt, sample 2, band 4, fine 863
     - 799.550 MHz, 50.459 %
     - 799.152 MHz, 50.470 %
   * - ss, sample 1, band 1, fine 609
     - 795.546 MHz, 51.057 %
     - 795.107 MHz, 51.094 %
   * - ff, sample 2, band 8, fine 312
     - 799.857 MHz, 49.567 %
     - 799.386 MHz, 49.559 %

The ring slows by 0.05 to 0.06 % over those 90 ns, and the duty moves by
less than 0.04 points. The header keeps drifting for microseconds after that
(about 0.2 % over 600 ns at tt, see Ring current above).

The figures below come from ``signoff sim signoff/buttress_gear.toml duty``
at tt, ss and ff with 20 mismatch samples each, one sample at a time, on this
revision's schematics (wire loads, no extraction). The duty bounds are the
mean plus and minus 3 sigma. CPU time is that of ngspice and the script
together, taken while other simulations loaded the machine (load 7 to 12 on
8 cores).

.. list-table::
   :header-rows: 1

   * - Corner
     - Duty, 3 sigma (%)
     - Duty, samples (%)
     - Frequency (MHz)
     - Bands
     - Runs a sample (mean, range)
     - CPU-s a sample (mean, most)
     - CPU-min, 20 samples
   * - tt
     - 48.20 to 51.66
     - 48.43 to 50.75
     - 798.21 to 801.26
     - 4
     - 2.05, 1 to 3
     - 19.0, 31.0
     - 6.3
   * - ss
     - 48.60 to 52.69
     - 49.01 to 51.67
     - 798.25 to 801.91
     - 1
     - 2.40, 2 to 3
     - 20.5, 27.6
     - 6.8
   * - ff
     - 47.45 to 50.67
     - 47.64 to 49.82
     - 798.39 to 801.68
     - 8 and 9
     - 2.55, 2 to 4
     - 28.5, 41.8
     - 9.5

The rows duty_cycle and duty_frequency hold at all three corners, every
sample inside 796 to 804 MHz. The 60 samples took 1360 CPU-s (22.7 minutes)
against about 20 in the CI budget. At tt the search never leaves band 4 and
takes the same steps as the bench with the fixed slope of 0.08 did. At ss and
ff the second run now lands within 1.1 % of 800 MHz, and within 0.25 % for 12
and 10 of the 20 samples. In the 20-sample runs of the previous search, with
the fixed slope, it landed 3.7 to 4.6 % fast at ff, ss and ff took 2.95 and
3.70 runs a sample, and the 60 samples took 33.4 CPU-minutes.

The third runs that remain come from the fine gain. Between runs 23 to 98
codes apart in one band it read 0.7e-4 to 1.7e-4 at ff and 0.7e-4 to 1.5e-4
at ss, so no start value lands every sample within 0.25 %. We have not
separated the cause, but every 32-code segment of the DAC carries its own
mismatch. A sample of one run took about 12 CPU-s at tt, and each further
run added about 7 CPU-s at tt and 11 at ff.
