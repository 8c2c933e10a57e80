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

``make crossings`` runs each block's shortest bench there without mismatch
(divider, detector, duty, bias, d2s, ref_buffer, standby, dco_start and dco)
and leaves the tables under ``build/crossings/``. Every row of the main
configuration is judged at these corners as well, so a block that stops
working or misses a row there shows as a failed row.

Results
-------

The target has not been run on the present circuits yet, and stands in
``signoff/pending`` until it is. What we have at the crossings so far comes
from other runs:

- The ``dco_drift`` bench runs the band ends of every sign-off corner at both
  temperature ends and both supply ends in CI, which covers the DCO at
  ``ss_cold`` and at ff, 125 C (at 1.89 V rather than 1.71 V). Band 0 at fine
  1023 reaches 844.5 MHz at ss, -40 C, and band 31 at fine 0 runs at 491 MHz
  at ff, 125 C, 1.89 V (``dco_drift`` sim at tt, ss and ff).
- The ring starts from its latched state in 903 ns at ss, -40 C and in
  570 ns at ff, 125 C, 1.89 V (dev deck ``benches/dev/ring_start.sp``, with
  a 100 kohm header filter that the start-up bypass shorts).
- The divider counts right at ss, -40 C and ff, 125 C, with a fb duty of
  50.00 % and a restart latency under 1.3 ns (``divider`` sim with
  ``--at temp``).
- The disabled core draws 0.011 uA at ss, -40 C and 9.1 uA at ff, 125 C
  (``standby`` sim with ``--at temp``).
