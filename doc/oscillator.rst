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

- ``pbias`` carries the sum of three PTAT sinks from the beta multiplier and
  a CTAT branch, the VGS of a wide NMOS held across its own res_high_po by a
  follower. The beta multiplier runs in deep weak inversion, where its
  current goes as one over R, so the rise of the mix hardly moves with the
  resistor corner. The CTAT resistor's length sets the mix.
- Every unit on ``pbias`` is a low-threshold PMOS at W/L 6, so ``pbias`` sits
  0.8 V or more above vss at 1.71 V and every sink below a unit stays
  saturated. NMOS cascodes on ``nbias`` hold the drains of the degenerated
  device and the PTAT sinks, which keeps the unit current within 0.2 % per
  100 mV.
- The header chain uses long devices (l=4 sinks, l=3 diode and header) and a
  diode-to-header ratio of 4, and the header gate sits behind a 30 kohm
  res_high_po with 3 pF of MIM beside the header's own 29 pF, a corner near
  170 kHz. Without the filter, flicker of the chain set the ring's noise
  (-72 dBc/Hz at 1 MHz at tt).
- An NMOS switch shorts the filter resistor after enable, until a timer
  charged from a copy of the header diode crosses the NOR threshold, about
  1.1 us at tt. The bias and header then settle within 2 us.

The filter has one side effect that every bench must respect. The header's
gate-drain overlap couples ``vring`` into the filtered gate, so a large jump
of ``vring`` leaves the header current off for microseconds. From a plain
operating point the ring sits stalled with ``vring`` near vdd, and band 0 at
fine 1023 read 1169 MHz at 30 ns and 1116 MHz at 600 ns, against about
1052 MHz settled. Every bench that starts the ring at the operating point
therefore pushes stage 0 apart there (``.ic`` on ``r0p`` and ``r0n``), which
starts ``vring`` near its running level. The ring then reads 1054.4 MHz at
30 ns and 1052.1 MHz at 600 ns. A fine-code step leaves a small tail of the
same kind, a few percent of the step over about a microsecond.

DCO benches
-----------

Four signoff command benches measure the oscillator. The first three build
``pll_core`` without its divider and detector (``ring_core``), because those
do not load the ring and cost half of each run.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Rows
   * - ``dco``
     - One transient at a 10 ps step through kit ``buf_2`` drivers: fine 0 over
       every band, fine 1023 back down, bands 0 and 31 at fine 512, and the
       pairs 512/511 and 480/479 of band 0. Away from the corner's own
       temperature, only the two band ends.
     - band_low, band_high, band_high_cold, band_low_hot, band_overlap,
       fine_lsb, fine_range
   * - ``dco_drift``
     - Band 31 at fine 0 and band 0 at fine 1023, each a run of its own, at
       -40 and 125 C at the corner's supply and at 1.71 and 1.89 V at the
       corner's temperature
     - temperature_rise_low, temperature_rise_high, supply_pushing,
       band_high_cold_margin, band_low_hot_margin
   * - ``dco_start``
     - The whole ``pll_core`` from its disabled state, bias and ring enables
       rising together, band 31 at fine 0, until the first swing and 80 ns
       on; the prescaler must halve the ring
     - ring_start
   * - ``ring_noise``
     - ``benches/ring_noise.py``: 32 charge kicks of 0.6 fC on ``r0p`` in one
       transient for the ISF, and ``.noise`` at 16 frozen phases of the cycle
     - ring_phase_noise

In the ``dco`` bench the LSB pairs are read as A, B, B, A at equal spacing.
After the step to the first pair the ring drifts by a few ppm a ns for
microseconds, which that order cancels to first order, and the bench fails
when the drift bends by more than 25 ppm within a pair. The pair windows are
cut to whole divider cycles, because the divider copy loads the ring in a
pattern that repeats every 20 periods. At the 25 ps step of the first bench
each ring period carried about 0.3 ps of numerical noise, enough to misread a
pair by the LSB itself, so the table runs at 10 ps.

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

Results
-------

The figures below come from ``signoff sim`` of the ``dco_drift``,
``dco_start`` and ``ring_noise`` benches at tt, ss and ff on this revision's
schematics (wire loads, no extraction). Frequencies are in MHz, band 31 at
fine 0 and band 0 at fine 1023.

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
     - 311.7 / 1015.4
     - 345.8 / 1071.9
     - 329.6 / 1047.2
     - 333.1 / 1064.6
     - 10.9 / 5.6 %
     - 0.92
   * - ss, 1.71 V, 125 C, passives high
     - 221.5 / 844.5
     - 247.6 / 895.7
     - 247.6 / 895.7
     - 250.1 / 910.7
     - 11.8 / 6.1 %
     - 0.92
   * - ff, 1.89 V, -40 C, passives low
     - 454.6 / 1261.8
     - 491.0 / 1299.5
     - 449.3 / 1239.4
     - 454.6 / 1261.8
     - 8.0 / 3.0 %
     - 1.00

Band 0 now reaches 844.5 MHz at ss and -40 C (683 MHz before the mix), and
band 31 runs at 491 MHz at ff and 125 C (574 MHz before). The second still
misses 480 MHz, and neither reaches the 900 and 440 MHz margins that the
plan keeps for extraction. The ring at a constant current moves by -3.0 to
+6.6 % over temperature depending on the MOS corner and the band end, so a
resistor-weighted mix cannot hold all six band ends inside 0 to 10 %, and
the bank ratio is held to about 1.8 by the resistor and MIM spread, against
2.05 needed (doc/failures.rst, rows not met).

A development deck (``benches/dev/ring_frequency.sp``, which sets the
temperature with ``option temp`` after a reset) read band 31 at ff, 125 C,
1.89 V at 465 MHz and band 0 at tt, 125 C at 1058.6 MHz, 1 to 5 % below the
bench, which takes the corner's model header with its ``.temp`` line
replaced. The two agree at each corner's own temperature. We have not found
the cause, and the rows are judged on the bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start from the latched state (ns)
     - L(1 MHz) at 800 MHz (dBc/Hz)
     - White part (dBc/Hz)
   * - tt
     - 692.9
     - -91.4
     - -101.6
   * - ss
     - 975.3
     - -91.6
     - -100.7
   * - ff
     - 518.1
     - -90.9
     - -101.9

The noise figures come from the ``ring_noise`` sim at tt, ss and ff. With a
100 kohm filter
the ring read -95.3, -94.6 and -95.2 dBc/Hz, quieter than the window that the
final bandwidth is sized to, so the filter resistor is 30 kohm. On the first
ring the same script gives -71.7, -74.7 and -70.5 dBc/Hz, within 1.7 dB of the
review's figures.

The ``dco`` sim at tt gives band 31 at fine 0 at 330.9 MHz, band 0 at fine
1023 at 1052.0 MHz, a least overlap of 87.8 % of a step, a fine range of
1.85 times the largest step and a largest LSB of 111.9 ppm. The pairs
512/511 and 480/479 give 105.7 and 111.9 ppm. Read from their first two
windows alone they would give 164 and 166 ppm, the difference being the
drift, and the drift bent by 8.2 ppm within a pair. That run cost 1309 CPU-s, 104,150
points at the 10 ps step. The table at ss and ff is read in the CI run.
