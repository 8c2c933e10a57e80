Oscillator tuning
=================

The DCO is ``dco_core`` (four pseudo-differential stages and the 5-bit MIM
bank on all eight ring nodes) fed by ``bias`` and ``fine_dac``. Band 0 is the
fastest band and band 31 the slowest, and a higher fine code adds ring
current, so it raises the frequency.

DCO bench
---------

``benches/dco.py`` runs as the signoff command bench ``dco``. One transient
steps the code lines of ``pll_core`` through kit ``buf_2`` drivers, and
``bg_measure dco`` reads the frequency of ``clk_out`` (the output copy into
100 fF) in each window.

- Bias and ring are enabled at the operating point, and the first window
  starts 30 ns in, after the ring has settled.
- Fine code 0 is swept over every band, then fine code 1023 back down, so the
  fine code changes as seldom as possible. The DAC's output mirror settles
  slowest after a large code step.
- Bands 31 and 0 are also measured at fine code 512, which gives the spread
  S between corners at both ends of the bank.
- The adjacent codes 511/512 (major carry) and 479/480 (a minor carry) of
  band 0 give the LSB. Their windows are cut to whole divider cycles, because
  the divider copy loads the ring in a pattern that repeats every 20 ring
  periods and moves single periods by about 0.1 %.
- The bench fails if ``pbias`` starts within 0.5 V of vdd (the beta
  multiplier's zero-current state) or drifts by more than 10 mV.

The LSB pairs resolve about 30 ppm, because each edge carries about 0.5 ps of
numerical noise at the 25 ps step limit.

Results
-------

The figures below come from the schematic (wire loads, no extraction), in
the local ``signoff run signoff/buttress_gear.toml`` of the revision that
added the DCO bench and the charge-cancelling fine DAC. Frequencies are in
MHz and LSB in ppm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 31, fine 0
     - Band 0, fine 1023
     - Band 0, fine 512
     - Band 31, fine 512
     - Least overlap (%)
     - Largest LSB
     - Range over step
   * - tt, 1.8 V, 27 C
     - 331.8
     - 1055.2
     - 1003.6
     - 351.6
     - 93.8
     - 180
     - 1.91
   * - ss, 1.71 V, 125 C
     - 271.2
     - 966.3
     - 924.4
     - 286.0
     - 49.2
     - 107
     - 1.48
   * - ff, 1.89 V, -40 C
     - 415.3
     - 1163.1
     - 1102.5
     - 441.1
     - 139.6
     - 229
     - 2.35
   * - ss, 1.71 V, -40 C
     - 177.4
     - 683.4
     - 644.9
     - 189.0
     - 74.0
     - 126
     - 1.72
   * - ff, 1.89 V, 125 C
     - 574.0
     - 1487.5
     - 1423.9
     - 605.1
     - 129.2
     - 120
     - 2.26

Rows 1 hold at the three sign-off corners except the LSB at ff, where the
511/512 carry of band 0 is 229 ppm against a mean of 112 ppm over codes 480
to 512. The carry DNL of the DAC is about one LSB there.

At the two temperature crossings the bands miss 480 to 800 MHz by far. Band 0
reaches only 683 MHz at ss and -40 C, and band 31 stays at 574 MHz at ff and
125 C, because the ring current follows the beta multiplier's PTAT current.
The PTAT and CTAT mix that fixes this is not built yet, and both rows stand
in ``signoff/pending``.

Spread between corners
----------------------

S is the frequency at ff over the one at ss, at the same codes (fine 512).
From the run above it is 1102.5 / 924.4 = 1.19 at band 0 and
441.1 / 286.0 = 1.54 at band 31, as the MIM units follow the cap corner and
so widen the spread at the slow end of the bank. Between the two crossings
(ff at 125 C over ss at -40 C) it grows to 2.21 at band 0 and 3.20 at
band 31.
