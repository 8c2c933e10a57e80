Crossing corners
================

The sign-off corners pair slow devices with heat and fast devices with cold,
which hides what the ring current does with temperature. We keep four more
corners in ``benches/crossings.toml``, which includes the main configuration
and adds:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - ``ss_cold``
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ``ff_hot``
     - ff
     - 1.71 V
     - 125 C
     - low
   * - ``ss_low_passives``
     - ss
     - 1.71 V
     - 125 C
     - low
   * - ``ff_high_passives``
     - ff
     - 1.89 V
     - -40 C
     - high

``make crossings`` runs each block's shortest bench there (divider, detector,
duty, bias, d2s, ref_buffer, standby, dco_start and dco) with four mismatch
samples for the rows that take samples, and leaves the tables under
``build/crossings/``. Every row of the main configuration is judged at these
corners as well, so a block that stops working or misses a row there shows
as a failed row.

Results
-------

The figures below come from ``make crossings`` on the schematics before the
DCO readings were settled and before the fixed ring load went from 1.8 to
1.55 um (wire loads, no extraction). The duty bench failed in that run at
every corner (see below) and was run again at the four corners once mended.
The ``dco`` bench was stopped after its band ends at ``ss_cold`` and
``ff_hot``, and run again at the two passive skews (sweep at 25 ps, KLU).
The band ends at ``ss_cold`` are also given settled, on this revision, from
the cold case of the ``dco_drift`` sim at ss, which runs exactly that
corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - At the crossings
     - Verdict
   * - divider_count, duty, sync latency
     - 0 errors, 48 to 52 %, 3 ns
     - 0 errors, 49.99 to 50.02 %, 1.17 to 1.31 ns
     - met
   * - static_phase_error (4 samples)
     - +/-50 ps, 3 sigma
     - -34.4 to +19.4 ps
     - met
   * - duty_cycle and its frequency (4 samples)
     - 46 to 54 %, 796 to 804 MHz
     - 47.6 to 52.2 %, 798.8 to 801.9 MHz
     - met
   * - bias_unit_current
     - 9 to 12 uA
     - 8.58 uA (ff, high passives) to 12.46 uA (ss, low passives)
     - missed, listed
   * - bias_settling
     - 2000 ns
     - 1167 to 1716 ns
     - met
   * - d2s_duty, rise, fall
     - 48 to 52 %, 120 ps
     - 49.1 to 50.7 %, 72.9 ps, 70.1 ps
     - met
   * - reference_match
     - +/-10 ps
     - -5.4 to -2.2 ps
     - met
   * - standby_current (and at 125 C)
     - 10 uA
     - 0.011 to 6.65 uA (9.10 uA at 125 C)
     - met
   * - ring_start
     - 2000 ns
     - 678 to 952 ns
     - met
   * - band_low and band_high (band ends)
     - 480 MHz or less, 800 MHz or more
     - ss_cold 199.9 / 854.4 MHz, ff_hot 427.5 / 1261.7 MHz,
       ss_low_passives 400.0 / 1133.0 MHz; settled on this revision,
       ss_cold 198.4 / 875.7 MHz
     - met
   * - band_overlap, fine_range, fine_lsb (ss_low_passives)
     - 20 %, 1.2, 200 ppm
     - 64.2 %, 1.61, 93.8 ppm
     - met

The ``dco`` bench did not finish at ``ff_high_passives`` in that run,
because its table windows were sized from a period estimate stretched by
process only. The bench now sizes every sweep window from the measured band
ends.

Later runs, one bench at one crossing each with ``signoff sim
benches/crossings.toml`` (schematics, no extraction):

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figures
     - Verdict
   * - ``dco``, ``ff_high_passives``
     - band_low 213.83 MHz, band_high 983.65 MHz, overlap 34.41 %,
       fine_lsb 111.38 ppm, fine_range 1.343 (1345 CPU-s)
     - met
   * - ``duty``, four crossings, 4 samples each
     - 3 sigma 48.0 to 51.4 % (``ss_cold``), 49.0 to 51.4 % (``ff_hot``),
       49.6 to 52.1 % (``ss_low_passives``), 47.7 to 50.8 %
       (``ff_high_passives``), frequency 798.3 to 802.0 MHz
     - met
   * - ``divider``, ``ff_high_passives``, at 1.4 GHz and 190 MHz
     - 0 errors, duty 49.96 to 50.06 %, sync latency 1.32 ns
     - met
   * - ``bias``, ff, -40 C, 1.71 V, with the core start-up leg and the
       supply trim
     - unit 11.94 uA, header within 2 % at 750 ns, ring within 0.2 % at
       1250 ns
     - met

The ``dco``, ``duty`` and ``divider`` runs above were made on the bias
before its supply trim and start-up leg, the ``bias`` run on the present
one. The other crossings of the bias bench have not been run with it.

What the run found and what was done:

- The duty bench looked its starting codes up by corner name and had none for
  the crossings. It has since dropped the table and finds its own band and
  fine code in every run, and that search meets the row at the four
  crossings (above). With passives against transistors the ring ran at 1090 MHz (ss, low passives)
  in the band that gives 800 MHz at ss, and below 570 MHz at ff with high
  passives, so the probes now need only two periods.
- The unit current follows the resistor corner, because both the PTAT and the
  CTAT share are set by res_high_po. At the passive skews it leaves the own
  row's 9 to 12 uA. The ring's bands absorb it (the band rows hold there), so
  the current is left as it is and the miss is listed in ``signoff/pending``.
- Away from these four corners, the ``bias`` sim at 1.71 V with ``--at``
  once found the header current settling in 2061 to 3107 ns at tt and ff
  from -40 to 27 C, because the core filled its gate capacitance slowly and
  the start-up bypass ended before the bias had settled. The start-up leg on
  ``core_n`` mends this at ff, -40 C, 1.71 V (above).
