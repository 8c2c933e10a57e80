Design failures
===============

We note here each design failure met while building the blocks, with its cause and its fix.

bias
----

**Start-up leg stuck on at ff, -40 C with high resistors**
   *Cause.* In the crossing run the sense device watched ``core_n``, a gate in
   weak inversion near threshold when cold, and could not overpower the
   pull-up. The kick device kept pulling ``core_p`` and the unit currents
   wandered by 5 %.

   *Fix.* The sense device now watches ``nbias`` (0.25 V higher, in strong
   inversion) and the pull-up is lengthened to l=16. The kick node now sits
   under 5 mV at every corner and crossing.

**pbias only 0.13 to 0.4 V above vss**
   *Cause.* The unit PMOS (w=2 l=2) needs a VSG of about 1.5 V for 10 uA. A
   diode on ``pbias`` inside the beta-multiplier branch left no headroom for
   the degenerated NMOS.

   *Fix.* The core runs on a separate PMOS of 4x density, and ``pbias`` and
   ``nbias`` are made by separate output branches. The ``pbias`` sink uses the
   weak-inversion density of ``core_n`` for a low VDSAT.

**Ring followed the beta multiplier's PTAT current**
   *Cause.* The ring current was a mirror of the beta multiplier alone,
   which rises with temperature, so the ring gained about 0.24 % a degree.
   Band 0 at fine 1023 ran at 683 MHz at ss and -40 C, and band 31 at fine 0
   at 574 MHz at ff and 125 C, while every sign-off corner passed.

   *Fix.* pbias carries the sum of three PTAT sinks and a CTAT branch (the
   VGS of a wide NMOS held across its own res_high_po by a follower), weighted
   so that the ring rises with temperature at every corner.

**Temperature rise followed the resistor corner**
   *Cause.* In moderate or strong inversion the PTAT share goes partly as one
   over R squared, so its rise moved by 2.4 % (W/L 5) to 10 % (W/L 0.5)
   between the resistor corners.

   *Fix.* The core runs in deep weak inversion (w=60 l=4, K = 8), where it
   goes as one over R, and the rise of the unit current stays within 0.8 %
   over the five corners.

**pbias units at W/L 6 still only 0.37 V above vss**
   *Cause.* The standard PMOS needs about 1.34 V of VSG for 10 uA at W/L 6 at
   ss and -40 C, which left the CTAT follower no room.

   *Fix.* The pbias unit and every unit on pbias are pfet_01v8_lvt w=24 l=4,
   so pbias stays 0.8 V or more above vss at 1.71 V.

**Unit current moved 0.7 % per 100 mV**
   *Cause.* The drains of the degenerated device and the PTAT sinks followed
   vdd, and in weak inversion DIBL moves their current exponentially.

   *Fix.* NMOS cascodes gated by nbias hold both drains. The unit current now
   moves 0.1 to 0.2 % per 100 mV.

**Operating point failed with the cascode gate on ctat_gate**
   *Cause.* That gate coupled the CTAT loop into the core, gmin and source
   stepping failed and ngspice fell back to a slow transient operating point.

   *Fix.* The cascode gate is nbias.

**Core stuck near a tenth of its current**
   *Cause.* The start-up sense device (w=2 l=0.5) let go at nbias near
   0.55 V, about 0.2 uA, and the larger core then grew over more than 4 us.

   *Fix.* The sense device is w=0.42 l=4, so the kick holds until nbias is
   near 0.8 V.

**CTAT follower oscillated over microseconds**
   *Cause.* ctat_gate had only wiring capacitance while ctat_foot carried
   2.7 pF of sense gate, so the second pole sat below unity gain. pbias moved
   by 82 mV and the unit current swung from 5 to 11 uA, which 50 ns runs from
   the operating point did not show.

   *Fix.* A 1.6 pF MIM on ctat_gate makes it the dominant pole.

**Bias settling measured on a frozen ring**
   *Cause.* The bias bench held every ring node with 1 nF and read the
   header current through a behavioural copy of the header gate. The ring
   never swung and ``vring`` never stepped, so the start of the ring and the
   tail of the filtered header gate were missing.

   *Fix.* The bench runs the ring, the DAC at code 512 and both d2s copies
   from the enables, latched, and reads the header's own device current and
   the ring frequency from ``clk_out``. At tt the header settles to 2 % in
   1350 ns and the ring to 0.2 % in 2150 ns, and at ss, -40 C, 1.71 V with
   high passives in 1550 and 2500 ns.

**Bias bench too costly for every corner**
   *Cause.* The running-ring bench cost 20 to 30 CPU-minutes a corner
   (5 us at a 50 ps step bound, 13 to 26 ms a time point).

   *Fix.* The run is 4 us at a 100 ps step bound, which reads 1350 ns and
   2000 ns at tt (1350 and 2150 before) in 661 CPU-seconds, and 620 s at
   ss. A 200 ps bound scattered the ring windows by the whole 0.2 % band.
   At ff, -40 C, 1.71 V a point costs 26 ms, and the run still takes about
   26 minutes there.

**Bypass opens before the bias has settled at ff, -40 C**
   *Cause.* The bypass timer charges from the chain current, which is
   largest at ff and cold, so the bypass opened 1110 ns after the enables
   while the unit current was still about 19 % low and the header current
   25 % low. The rest of the error
   drained through the 30 kohm filter with a time constant near 1 us, and
   the header took 3200 ns to reach 2 %, the ring over 4200 ns to reach
   0.2 % (ff, -40 C, 1.71 V).

   *Attempt.* The timer must follow the settling of the bias, since a
   longer timer alone trips 1.5 times later at ss and -40 C. One attempt
   follows. A trip that waits for the header current to reach its level is
   the next one.

**Larger bypass timer capacitor**
   *Attempt.* The timer capacitor was enlarged 1.6 times to hold the bypass
   until the bias has settled at ff, -40 C, 1.71 V. The bypass opened at
   1379 ns instead of 1112 ns, and the header reached 2 % at 2050 ns, with
   the ring still drifting by 0.21 % over the last 0.8 us of a 4 us run.
   At ss, 125 C, 1.71 V the same timer opened the bypass at 3167 ns, after
   the 3 us bias wait.
   The committed timer already opens at 2384 ns at ss, 125 C, 1.71 V, so a
   timer scaled from the chain current cannot serve both ends. The
   capacitor is kept at w=11 l=11.

**Running-ring bias bench over its time limit**
   *Cause.* Seven microseconds of running ring with 43 kit buffers on the
   code lines and without KLU cost 16 ms a time point, and the bench did not
   finish within 30 minutes at tt.

   *Fix.* The fixed code lines are tied through 1 kohm, only the two
   enables keep their buffers, the deck uses KLU and the run is 5 us. A run
   now costs 20 to 26 CPU-minutes for about 105,000 time points, which is
   still large for CI.

**Unit current outside 9 to 12 uA at the passive crossings**
   *Cause.* Both shares of the unit current go as one over a
   ``res_high_po`` resistance, whose corner alone moves the current by a
   ratio of 1.32 against the window's 1.33.

   *Attempts.* An n-diffusion CTAT resistor (8.89 to 11.74 uA, the unit
   current falling 7.8 % from -40 to 125 C), n-diffusion for both resistors
   (9.25 to 11.12 uA, falling 14.6 %), and the first attempt with the PTAT
   share raised (8.74 to 12.03 uA, falling 3.9 %). None keeps the flat
   temperature behaviour that the ring's rows need, so the design is kept
   and the row stays unmet (8.57 and 12.46 uA).

**Ring current pushed up by vdd through the mirror drains**
   *Cause.* The drains of the header unit, the header sink, the header and
   the DAC output mirror follow vdd while their diodes do not. With vring
   held at 1.3 V at ff, -40 C, the ring current rose by 1.74 % per 100 mV
   at band 0, fine 1023 and by 1.18 % at band 31, fine 0. The DAC output
   mirror at l=0.25 alone rose by 5.1 % per 100 mV, and the header unit by
   0.6 %. Read settled, the ring moved by 1.14 % (tt) and 1.32 % (ff) per
   100 mV.

   *Fix.* A res_high_po from vdd into ``ctat_foot`` takes about 11 uA
   from the CTAT follower at tt, so a unit on pbias falls by 1.2 % per
   100 mV instead of rising by 0.4 %. The pbias diode has five units
   instead of six to keep the unit current. The ``dco_supply`` sims read
   0.478, 0.500 and 0.382 % per 100 mV at tt, ss and ff.

**Core took 1.3 us to reach its current at ff, -40 C, 1.71 V**
   *Cause.* The start-up kick let go about 100 ns after en, once ``nbias``
   was up, but the core then filled about 22 pF of gate on ``core_n`` from
   one mirror current. Its current grew exponentially, and the unit current
   was still 36 % low at 700 ns and 19 % low at 1100 ns, when the bypass
   timer opened.

   *Fix.* A second leg, a source follower from vdd into ``core_n``, is
   gated by a node that a sense device of a quarter of the diode pulls low
   once the core passes about 4 uA. The unit current is within 1.2 % at
   700 ns there, and the ``bias`` sims read bias_settling 800 ns (tt) and
   1000 ns (ss), 1350 and 1700 ns before.

**Bias bench at a 250 ps step bound**
   *Attempt.* To cut the bench's CPU, the tt deck ran at a 250 ps step bound
   with the frequency read from the crossings of ``r0p`` against ``r0n``
   instead of the sharp ``clk_out`` edges. The run took 34,342 points
   against 50,733 but 669 CPU-s against 582, and the 50 ns windows of the
   final part scattered by 0.13 % (ring nodes) and 0.15 % (``clk_out``) sd
   against 0.03 % at 100 ps, so the drift check failed. Gear at 250 ps was
   stopped after 16 CPU-minutes without finishing. The bound stays at
   100 ps. The scatter is in the simulated ring, not in the interpolation.

**Bias bench run of 3.4 us failed its own coverage check**
   *Cause.* The final window starts at the stop time less the final part,
   and 3.4 us less 0.6 us plus 0.6 us ends a rounding error past the last
   point, so ``window_means`` reported the wave as too short.

   *Fix.* The coverage check allows 1 fs, and the unit tests hold a window
   0.1 ns past the wave (fails) and the final window at the stop time
   (passes).

   *Fix (met).* The supply trim and the flatter mix of the bias (bias
   section above) read ...

- ``pbias`` carries the sum of a PTAT sink of 2.5 core currents from the
  beta multiplier and a CTAT branch, the VGS of a wide NMOS held across its
  own res_high_po by a follower, less a supply trim current. The beta
  multiplier runs in deep weak inversion, where its current goes as one
  over R, so the rise of the mix hardly moves with the resistor corner. The
  PTAT share and the CTAT resistor's length (l=28.2) set the mix, and a unit
  falls by 0.5 to 2.2 % from -40 to 125 C (dev deck at 1.8 V). The ring
  still rises with temperature, because at a constant current its supply
  falls with the threshold voltage when hot. Read settled, the rise is 0.29
  to 9.38 % at ss and ff (``dco_drift`` sims).
- The drains of the header chain and of the DAC output mirror follow vdd,
  which raised the ring current by 1.2 to 1.7 % per 100 mV. A res_high_po
  of about 115 kohm from vdd into the CTAT foot takes about 11 uA from the
  follower at tt, so a unit on ``pbias`` falls by 1.2 % per 100 mV, and
  the ring moves by 0.38 to 0.50 % per 100 mV (``dco_supply`` sims at tt,
  ss and ff). A PMOS on ``disable`` opens the trim in standby.
- Every unit on ``pbias`` is a low-threshold PMOS at W/L 6, and the
  ``pbias`` diode has five of them, so ``pbias`` sits 0.8 V or more above
  vss at 1.71 V and every sink below a unit stays saturated.

dco_core
--------

**Fine DAC current mostly lost in the header**
   *Cause.* The header was a copy of the ``pbias`` unit (w=2 l=2), whose VSG
   of about 1.5 V leaves it in triode at the 0.3 to 0.4 V it gets below
   ``vdd``. It gave back about a third of every DAC step as ``vring`` rose.

   *Fix.* The header runs from a diode of its own, a 10 uA unit mirrored into a
   w=16 l=1 PMOS with a VDSAT near 0.15 V. It stays saturated at ss with the
   fine code at 1023.

**Frequency drift of about 500 ppm per us after every band change**
   *Cause.* Open bank switches left the MIM bottom plates floating. Their DC
   level settled on junction leakage and moved the junction capacitance for
   microseconds.

   *Fix.* The gate of an open switch is driven to ``bank_low`` instead of
   ``vss``, so each switch sinks a mirrored 0.2 uA per um and the plates settle
   within about 20 ns.

**Band 0 about 16 % slower than needed**
   *Cause.* The bank switches scaled with their bits, and the off-state drain
   junction in series with each MIM added about 10 fF on every ring node.

   *Fix.* Switches above bit 1 are narrower than unit scaling. Bit 4 is
   2.7 um wide, which gives about 20 ps of RC when on.

**Fine range at ss only two thirds of the range at ff**
   *Cause.* At ss with the fine code at 1023, ``vring`` sat near 1.52 V and
   left the header under 0.2 V.

   *Fix.* The main and cross-coupled devices were widened by a quarter, which
   lowers ``vring`` by about 90 mV at the same current.

**Bias-chain flicker set the ring's phase noise**
   *Cause.* The header mirrored 60 uA from a chain of short devices onto
   500 uA, and their flicker reached the ring current directly. The ring read
   -72, -76 and -69 dBc/Hz at 1 MHz from 800 MHz at tt, ss and ff.

   *Fix.* Long devices (l=4) in the chain, a diode-to-header ratio of 4, and
   the header gate behind a 30 kohm res_high_po with 3 pF of MIM beside the
   header's own gate, a corner near 170 kHz. The ring now reads about -91 dBc/Hz.

**Ring quieter than its noise window**
   *Cause.* With a 100 kohm filter the ring read -95.3, -94.6 and
   -95.2 dBc/Hz, under the -94 dBc/Hz floor that the final bandwidth assumes.

   *Fix.* The filter resistor is 30 kohm.

**Filter bypass never closed after power-up with en high**
   *Cause.* The first timer was precharged only while en was low, so after
   power-up it started expired and the header gate crept through the filter
   for microseconds.

   *Fix.* The timer charges from vss through a copy of the header diode and
   is reset while en is low.

**PMOS bypass switch nearly off**
   *Cause.* The header gate sits 0.6 to 1.1 V above vss, under the PMOS
   threshold, so it lagged its diode by 0.2 V when the bypass opened.

   *Fix.* The switch is an NMOS, driven by a NOR of en_b and the timer.

**Header at l=2 pushed the ring by 1.2 to 1.5 % per 100 mV**
   *Cause.* The header's VSD follows vdd while its diode's does not.

   *Fix.* Header and diode at l=3, W/L 24, with the bias cascodes above.

fine_dac
--------

**Code jumps overshot by about 1.5 % and settled over 20 ns**
   *Cause.* A cell turning on moved its source device from triode to
   saturation. The change of gate charge kicked ``nref``, which carries the
   gates of all 1815 units behind a 10 uA diode.

   *Fix.* Cells that are off steer their current to ``vdd`` through a dump
   device, so the sources stay saturated. The reference runs at 40 uA for a
   faster ``nref``.

**A 5 ns tail after every code step**
   *Cause.* The output mirror at l=1 put a slow pole on the sum node.

   *Fix.* The mirror devices are at l=0.5 with a W/L of 32 per unit, and they
   still saturate above ``vring`` at ss.

**Every code step first moved the ring the wrong way**
   *Cause.* The transistor run at ss counted 3 wrong corrections. A step of
   -16 codes, which should lengthen the ring period by about 2 ps, first
   shortened it by about 3 ps and recovered over some 5 ns. Two charges
   reached ``sum``, the gate of the output mirror. A switch turning off
   coupled its gate edge through its overlap and channel, and a cell turning
   on pulled its tail, which sat half a volt below ``sum`` while the cell was
   off, up to the ``sum`` level. Both briefly gave the ring more current.

   *Fix.* Each line drives a cancel device of as many units as its switch,
   with drain and source on ``sum``, from the inverted line. The dump gate of
   an off cell is driven to ``steer``, one dump VGS above a replica of
   ``sum``, so a tail stays at the ``sum`` level whether its cell is on or
   off. The unit current is three times larger, for a ``sum`` pole near 2 ns.
   The wrong-way excursion is now at most 2 % of the step at ss and 13 % at
   tt (``benches/dev/dac_step.sp``), and the transistor run counts no wrong
   correction at tt, ss or ff. The DAC has 232 devices instead of 123 and
   draws 138 uA more.

**Code steps not monotonic under mismatch**
   *Cause.* The units (w=0.5 l=1, 150 nA, weak inversion) had 16 % current
   sigma, and a segment carry switches 63 of them, so the carry had a sigma
   of about 1.2 LSB. The kit also drew one mismatch sample for each
   instance of m units, which made the netlist read 8.8 LSB.

   *Fix.* Units of w=1 l=8 near 0.5 uA (1.35 % sigma) with the reference
   and mirror diodes rescaled, and mult=m on every multi-unit device. The
   dac bench reads 136.8, 132.8 and 138.4 ppm for the largest step (mean
   plus 3 sigma) and 61.3, 67.8 and 50.9 ppm for the smallest (mean minus
   3 sigma) at tt, ss and ff.

**DAC reaches its current about 0.45 us later after enable**
   *Cause.* The long units put about 80 pF on nref, which the 33 uA
   reference charges.

   *Fix.* None in the DAC. With the bias enabled together, iout reaches
   99 % 1.83 us after enable at tt instead of 1.38 us, and the bias wait must
   cover it.

d2s_buffer
----------

**Duty cycle followed the ring common mode**
   *Cause.* The first version sensed each ring node with a plain inverter plus
   cross-coupled keepers, and the inverter PMOS gets only ``vdd - vring`` of
   overdrive. As ``vring`` fell from ``vdd - 0.2 V`` to ``vdd - 0.6 V``, the
   duty went from 49.0 % to 52.7 % at tt (56.7 % at ss).

   *Fix.* An NMOS-only comparator now pulls each node down by one input and up
   by a mirror of the other, so switching follows the rising edges of both ring
   nodes. The duty now moves under 0.3 % over that range.

**DCVSL front end gave 27 to 36 % duty**
   *Cause.* The cross-coupled PMOS pull-up regenerates far more slowly than the
   NMOS pull-down, and the skew scales with the corner.

   *Fix.* The DCVSL front end was dropped in favour of the mirrored
   comparator.

**Keepers on the comparator nodes latched**
   *Cause.* Cross-coupled inverters on ``first_inv`` and ``first_true``
   overpowered the 60 uA comparator at ss with ``vring = vdd - 0.6 V``, and
   the output stopped toggling.

   *Fix.* Keepers are placed only on the second and third stages.

**Disabled core drew 1.06 mA at tt**
   *Cause.* With bias and ring disabled the ring nodes settle near 0.16 V, so
   both inputs of each copy sat there, the comparator nodes stayed mid-rail
   and both cross-coupled stages fought, about 0.5 mA a copy.

   *Fix.* The buffer takes ``en``. Low, it turns the comparator mirrors off
   and forces the first nodes to opposite rails, so every stage agrees with
   its keepers. A copy then draws 1.5 nA at tt.

**Output parked low leaked 3.7 uA a copy at ff, 125 C**
   *Cause.* The off 17 um driver PMOS leaks through to the low output.

   *Fix.* The disabled buffer parks its output high, which leaves 1.26 uA a
   copy at that corner.

ref_buffer
----------

**Rising edge did not track the feedback driver**
   *Cause.* The first version was two inverters of standard-cell size (inv_1,
   then 3/2 um) and reached the detector 40 ps after ``fb`` at tt. Upsizing it
   to match at tt left a fast, sharp output stage whose delay moved differently
   from the weak ``fb`` inverter, 4 to 9 ps apart over corners once the real
   detector pins were the load.

   *Fix.* Both stages are the ``fb`` path (flop output inverter, then ``fb``
   driver) scaled by about 3.4, the ratio of the two loads. The rising delay is
   now within 3 ps of the ``fb`` copy at tt, ss and ff.

**ref_buffer 127 ps short of the real feedback stage**
   *Cause.* The two-inverter buffer (74 ps at tt) was matched to an inverter
   copy of the fb driver, while the counter's own stage (clock inverter,
   stacked flop output, fb driver) takes 201.6 ps from the prescaled edge.
   The whole path then read near +120 ps.

   *Fix.* Four stages copy the stacked output and the driver behind two long
   inverters, within -2.0, -3.1 and -5.4 ps of the stage at tt, ss and ff.

**Stack loading pulled ss away from ff**
   *Cause.* Delay added by loading the stacked stage's output, or by its
   junction areas, slowed ss by 7 to 15 ps more than the feedback stage, the
   two-device stack being the most corner-sensitive stage.

   *Fix.* The delay is taken in the output pull-up, which moves tt, ss and
   ff alike, and the stack node drives only a 1 um NMOS.

tspc_div2 and div_counter
-------------------------

**Standard-cell counter too slow to simulate**
   *Cause.* The first counter used kit flip-flops and gates (238 transistors)
   and cost about 5 ms per time point at tt, too much for the 2 us transistor
   loop.

   *Fix.* It was rebuilt from TSPC flops and static gates (130 transistors),
   and the whole divider bench now runs at about 2.7 ms per point.

**Duty of 51.7 % on fb and 125 ps output skew**
   *Cause.* One TSPC output flop rises a stage later than it falls, and the
   pass-gate splitter with a cross-coupled latch behind it added more skew
   between ``fb`` and ``fbb``.

   *Fix.* Two mirrored output flops take complementary data and each drives
   one output inverter, with a long-channel keeper between their outputs.

**Hold race in the output flop**
   *Cause.* With the output flop on the same clock edge as the terminal flop,
   the terminal pulse moved the output flop's data while its dynamic node was
   still evaluating. This delayed or corrupted the ``fb`` edge.

   *Fix.* The output flops sample on the falling edge of the prescaled clock,
   half a period away from the terminal pulse, which also centres the sync
   latency.

**Charge sharing through a pass-gate XOR**
   *Cause.* A transmission-gate XOR read the floating TSPC output nodes, and
   each switch of the terminal pulse pulled a held 0 up to 0.6 V.

   *Fix.* The next state comes from a static and-or-invert gate, and no pass
   gate touches a dynamic node.

**Held-high TSPC outputs dip at each clock edge**
   *Cause.* A TSPC output that holds 1 dips until its dynamic node discharges,
   so an idle-high ``hold_n`` or ``terminal_n`` would pulse the counter clear.

   *Fix.* The sync and terminal flops idle at 0 (``hold`` and ``terminal`` are
   active high). The dip on ``hold`` while the divider is held only meets a
   precharge that the clock already has off.

**Setup failure at ss, -40 C, 1.71 V**
   *Cause.* The run at the slow and cold crossing gave ``fbb`` 350 ps behind
   ``fb`` at 1.6 GHz. The next-state gate had three p-channel devices in series
   and missed half a prescaled period.

   *Fix.* Hold reaches ``fb`` through one extra terminal pulse, and the next
   state comes from a plain and-or-invert XOR with two devices in series. The
   skew is under 10 ps at every corner.

**Lock-up with fb equal to fbb**
   *Cause.* With a separate XNOR gate for the ``fbb`` flop, a start with both
   flop outputs high fed both flops a 0 and held that state at ff, -40 C.

   *Fix.* Both flops take their data from one gate and its inverter, so an
   illegal state lasts one clock at most.

**Select latches kept their power-up value through sync**
   *Cause.* The ``sel`` latches loaded only on a terminal pulse, so a sync from
   power-up with ``fb`` low left them in a random mode. At ss the first ``fb``
   edge came two prescaled periods early.

   *Fix.* The latches are open whenever ``clear`` is high, which covers the
   terminal pulse and the whole sync hold.

**Disabled divider drew 24 to 540 uA**
   *Cause.* With the ring stopped and the d2s copy parked, the dynamic nodes
   of ``tspc_div2`` and ``div_counter`` floated to 0.3 to 1.1 V and conducted
   through the gates they drive. The detector added more as ``fb`` and
   ``fbb`` went mid-rail.

   *Fix.* Both blocks take ``en`` and park every undriven node with a
   minimum clamp, each against its drivers for either held counter state. The
   disabled core draws 0.02 to 0.35 uA at tt, ss and ff and 9.1 uA at ff,
   125 C.

**Clamp on fb_latch dropped as redundant**
   *Cause.* Its own input seemed to hold ``fb_latch`` low, but a high
   ``fb_latch`` holds ``fb_dynamic`` low against its clamp, and the parked
   counter settled with ``state`` and ``state_n`` both near 1.5 V (665 uA at
   tt).

   *Fix.* The clamp is back, with its twin on ``fbb_latch`` so both flops
   carry the same load.

strongarm_bbpd
--------------

**Plain StrongARM on full-swing fb and fbb**
   *Cause.* When ``fbb`` fell before ``fb`` rose, the input device of the
   leading side turned off and left its latch half without a pull-down. The
   outputs hung near 0.9 V for 500 ps, and the decision flipped only when
   ``fb`` lagged ``clk`` by 55 ps.

   *Fix.* Foot devices from both drain nodes to ground, switched about 60 ps
   after the tail, finish the regeneration whatever the inputs do.

**Track-and-hold in front of the latch**
   *Cause.* The tail node falls by 1.1 V at each evaluation, and its charge,
   coupled through the input gates, pulled the held nodes to -0.4 V and 0.6 V.
   Both input devices then sat near threshold and the latch stalled.

   *Fix.* The held front end was dropped. The input pair is driven by
   inverters, and the aperture is matched by a four-stage data delay.

**Foot devices on the clock itself**
   *Cause.* With no enable delay, the tail node (precharged to 1.1 V) kept the
   input pair off while the feet already started the latch. The latch then
   decided on its own mismatch (10 ps sigma over 8 seeds).

   *Fix.* The feet are enabled by ``NOR(clock_b, delayed_b)`` about 60 ps
   after the tail, and the sigma fell to about 3.5 ps.

**Unaligned data edges**
   *Cause.* ``data_n`` fell 25 ps before ``data_p`` rose and they crossed at
   0.27 V, so both gates were low during the aperture. The aperture then moved
   with the P/N ratio of each corner.

   *Fix.* Cross-coupled aligner inverters sit on ``data_p`` and ``data_n``,
   and the crossing is at 0.8 to 0.95 V over tt, ss and ff.

Controller and co-simulation
----------------------------

**Reset check failed on a clean design**
   *Cause.* In Icarus 13, ``$isunknown`` reports 1 for a fully known vector
   wider than 64 bits.

   *Fix.* The testbench tests the XOR reduction of the outputs against x,
   which is exact at any width.

**Behavioural loop stopped at 75 ns with "timestep too small" (2.5e-23 s)**
   *Cause.* Once kit buf_2 cells sat behind the ``dac_bridges``, pulse and
   bridge breakpoints fell within 1e-23 s of each other.

   *Fix.* ``.options minbreak=0.1p`` merges them.

**Singular operating point of the behavioural DCO**
   *Cause.* The behavioural DCO phase integrator (a current into a capacitor)
   has no DC path.

   *Fix.* A 1 Tohm leak gives it one, at a relative phase error below 1e-8.

**First behavioural loop started 1.8 ns off instead of 500 ps**
   *Cause.* After ``div_sync`` the divider lands anywhere within one prescaled
   period (2.5 ns at 800 MHz).

   *Fix.* The bench measures the landing in a short first run and sizes the
   reference step from it.

**Acquisition never went quiet**
   *Cause.* After a slip the feedback edge sits at the falling edge that
   samples the count, and the beta_FA step that answers the slip drives the
   phase straight back across it. The detector counted the return as a slip
   the other way, so the code swung between two steps 128 apart every 6 to
   22 cycles (N = 20, band 7 in the testbench), no 32-cycle quiet window
   passed and acquisition ended in its timeout and cal_fail.

   *Fix.* In acquisition a slip opposite to the last one counts only once
   the count difference reaches 2, that is after a whole feedback cycle. The
   same case now hands over to gear 0 and locks within 500 ppm of 800 MHz.

**Settling run never left gear 0**
   *Cause.* The Gray counter was cleared by ``rst_n`` alone. d_cosim starts
   with ``rst_n`` already low and ``fb`` idle, so the counter saw no reset
   edge and stayed unknown. Every gear window then failed its count check,
   and the settling run at tt stayed in gear 0 (locked_cycles 0) while the
   transistor run passed.

   *Fix.* The counter is cleared by the synchronised reset, which falls on
   the first reference edge. The reset test now keeps ``fb`` idle until the
   first release and failed on the old counter (5712 unknown output bits).

**Loop bench could not compile the controller**
   *Cause.* benches/loop.py compiles its own controller images from a list of
   source files, which did not name the two new modules. The first tt run
   stopped with "Unknown module type: slip_detector" after its tuning run
   (8 min 24 s).

   *Fix.* The list names every source of rtl/rtl.mk.

**Rail guard bounced between two usable bands at ss (DR2-1)**
   *Cause.* The guard acted on the instantaneous I during pull-in. With the
   ss plant scaled so that 800 MHz sits at code 157 of band 0 and code 890 of
   band 1, gear 0's pull-in carried I into the 48-code clearance of band 0,
   the guard moved to band 1, the pull-in there reached the top clearance and
   the guard moved back. The third trip set ``cal_fail`` 21.6 us after the
   enable (``rail_bounce_ss``). The model bench's fitted ss plant gave the
   same ending in ``rail_bounce_ss``, ``overlap_code940_ss``,
   ``overlap_code88_ss`` and ``drift_ss``. In the same run 4 of 36 noisy
   starts of ``noisy_lock_ss`` never locked (N = 16, 2 % fast). We did not
   trace their cause, and all 36 lock with the new guard.

   *Fix.* In the gears the guard now acts only at the end of a window whose
   ripple passed, when the window mean of I lies within the clearance plus
   the final gear's beta of a rail. In acquisition it hops only when a slip
   pushes a code already at a rail further out. Every case of the controller
   bench passes on the hand-made plants (41 cases) and on the fitted tt and
   ss plants (36 cases). The Icarus testbench's midway target (7.8 % band
   step) took I down to code 0 in pull-in and locked in band 0 at code 135
   with no hop. The previous RTL failed that case with two hops.

**Rail guard moved the band under the override**
   *Cause.* The guard ignored the band override. With the fitted tt plant,
   ``slipping_30pct_tt`` (ring 30 % fast in band 4, gear-0 start) hopped the
   band and ended in ``cal_fail`` from acquisition instead of the gear-0
   timeout.

   *Fix.* No hop and no in-lock band step is made with the override set, so
   a loop that cannot reach the target in BAND ends in its timeout. The case
   now ends from gear 0 at 28.9 us on both plant sets.

Transistor loop
---------------

**No lock at tt**
   *Cause.* The sequencer enables the ring after an 8-cycle bias wait
   (200 ns), while the bias needs about 490 ns. The ring started slow, the
   integral ran into the rail at 1023 before the bias settled, and from there
   the phase swung between +5 and -9.8 ns with a 47-cycle period.

   *Fix.* The bias wait is a CTRL field (bits 15:8, 120 cycles at reset), and
   the whole loop programs 96 cycles. The sequencer raises ``ring_en``
   together with ``bias_en``, so the wait also covers the ring's start from
   its latched state. On that sequencer the whole loop at tt locked at
   reference cycle 173, 1.6 us after the release (``make loop CORNER=tt``
   on the circuits of d2d3093, doc/loop.rst).

**30 ms a time point**
   *Cause.* The 25 ps step limit binds before and after the ring starts, and
   the kit devices set the cost. The 46 interface ``buf_2`` cells alone took
   6.2 ms a point in the behavioural loop.

   *Fix.* The two-run scheme stands for the whole loop in CI. The settling run
   replaces the ring and dividers by a phase model and costs about 1 ms a
   point, and the transistor run starts at the operating point in the SYNC
   state, so it needs only 4 reference cycles before tracking.

**Tuning missed 800 MHz by 1.6 %**
   *Cause.* A straight line in 1/f through bands 0, 16 and 31 put band 5 at
   code 636 for 800 MHz, where the ring ran at 787 MHz at tt.

   *Fix.* A parabola in 1/f through the three bands, and a second transient
   that measures the chosen band about its preset and is repeated once about
   a new centre.

**Tuning windows read during the ring's first 30 ns**
   *Cause.* From the operating point the ring starts fast and settles over
   about 30 ns (888 MHz in its first 4 ns to 795 MHz after 25 ns at ss), and
   the first tuning window began at 15 ns. At ss the three fine codes then read
   798.6, 798.0 and 802.7 MHz, and the bench stopped with a fine code that
   does not raise the frequency.

   *Fix.* The first window starts 30 ns into the run.

**Settling run slipped cycles with a parabolic fine gain**
   *Cause.* A parabola through the three tuning codes took its curvature from
   a first window that was still settling (6.5e-4 MHz per code squared at tt),
   so the modelled frequency fell again below code 382. The phase model's gain
   changed sign there, and the loop slipped every 25 cycles with no lock.

   *Fix.* The phase model uses a straight line on each side of the centre
   code, and the tuning run stops unless both slopes are positive.

**No operating point at ss with the ring pushed apart**
   *Cause.* ``.ic v(xcore.r0p)=1.2 v(xcore.r0n)=0.2`` made gmin and source
   stepping fail at ss, and the transient operating point of ngspice was still
   running after ten minutes. The first tuning runs also named the nodes
   inside ``dco_core`` (``xcore.xdco.r0p``), which ngspice ignored with a
   warning.

   *Fix.* No ``.ic`` on the ring. Source stepping then converges at ss, and the
   ring leaves the operating point within about 2 ns.

**Controller lines low at the operating point**
   *Cause.* d_cosim gives its outputs only after its first input event, so a
   controller that resets into a running start still showed ``bias_en`` low
   at the operating point and for 1.5 ns after it. The bias clamps would have
   discharged the settled bias in that time.

   *Fix.* The transistor run ties the two enables high through kit buffers of
   its own and requires the controller's enables to be high from 10 ns on.

**Unknown subcircuit under signoff**
   *Cause.* The controller link's instance passed its parameter with the
   ``params:`` keyword, which ngspice refused.

   *Fix.* The subcircuit and its instances give ``supply=1.8`` without the
   keyword.

**Transistor run drifted out of lock in the final gear**
   *Cause.* The preset came from ring_core started at its own codes, while the
   transistor run's lines leave the operating point at band 0 and code 0
   (d_cosim gives no output before its first event). At tt the whole core ran
   0.17 % slow at the preset (798.62 MHz against 800), so the phase climbed
   about 50 ps a cycle in the final gear, from 0.2 ps at the first edge to
   300 ps after 7 cycles, and the pre-step baseline spread over 197 ps.

   *Fix.* The curve deck leaves the operating point as the transistor run
   does (code 0 and band 0, switched at 1.5 ns), and the placement deck's ring
   reading scales the curve and, where that moves the preset, places again.

**Curve fit with one time constant read a 243 % tail at ss**
   *Cause.* The first window after a 160-code step read 0.4 MHz low, a quick
   settling of about 8 ns that the slow tail could not follow, and the fit
   ran its time constant to the grid's end (rms 95 ppm). Starting the deck at
   band 0 and code 0 then added a quick rise of about 0.05 % over the first
   20 ns (rms 68 and 100 ppm at tt and ss).

   *Fix.* A quick tail with its own time constant (2 to 16 ns) and drift
   windows from 30 ns on, which bring the rms to 16 and 9 ppm on the same
   records.

**Settling run left the fitted curve at ss**
   *Cause.* The table spanned 128 codes either side of the band placement's
   estimate (831), which lay 74 codes above the preset, and the settling run
   reached code 645 against a table from 672.

   *Fix.* The table spans 192 codes either side of the estimate, and a run
   that leaves it gives no locked_cycles.

**Correction test blind to an inverted detector**
   *Cause.* The transistor run judged each decision only by the code step
   and the ring period that followed it. Both follow EARLY, so a detector
   with early and late (or fb and fbb) swapped passed with no wrong
   correction while the phase ran away. A record in which EARLY never
   changed stopped on the reader's swing guard instead of failing a row.

   *Fix.* Each decision is also judged against the sign of the phase error
   at the detector inputs wherever that error exceeds 50 ps, and EARLY is
   sliced at the midpoint of REF. The inverted-detector records of the
   measurement tests give 9 and 10 wrong phase signs.

**Undershoot taken over the whole record**
   *Cause.* The settling reader took the largest excursion of the opposite
   sign anywhere in the record, and the record had no baseline before the
   step and no check that it reached the second zero crossing.

   *Fix.* The step reader subtracts the mean of the last 5 cycles before
   the step, interpolates the first and second zero crossings, bounds the
   undershoot by the second crossing, and fails when the record ends before
   it.

**Settling run did not lock at tt**
   *Cause.* Every loop deck started the ring from its stalled operating
   point, where ``vring`` sat 86 mV above its running level (1.427 V against
   1.340 V at tt, band 4, code 441). When the ring started, ``vring`` fell and
   pulled the filtered header gate 0.7 mV down through the header's overlap
   capacitance, and the gate recovered through the filter over microseconds.
   A scratch deck started this way drifted by -4.9 ppm a ns over 200 ns, which
   the curve fit read as -3.15 to -3.77 ppm a ns at tt. That is about 0.9 code
   a cycle, against the quarter code a cycle of the final gear's integral
   path, and the settling run reached gear 3 but never set lock. The held
   header bypass of the DCO benches settles the gate in about 130 ns, but it
   also shorts the filter and with it the slow tail of a code step.

   *Fix.* Every loop deck presets ``vring`` to its running level. The curve
   deck takes it from the tuning windows, and the placement and transistor
   decks from the curve deck at its start code. The transistor decks also
   preset the controller's lines, which d_cosim leaves low until its first
   event. The scratch deck then held 799.50 MHz within 0.03 MHz over 200 ns.
   The settling run locks at tt, ss and ff (69, 53 and 61 locked
   cycles, loop sim).

**Final-gear decisions judged only by the code steps**
   *Cause.* With the first feedback edge placed within 1.3 ps of its
   reference edge, the phase stayed within 17 to 28 ps in the final gear, under
   the 50 ps at which a decision is judged against the phase. With alpha 1/4
   the code moved on only some decisions, so 3, 3 and 2 of 7 were judged.

   *Fix.* The reference is placed so that the first feedback edge lands 85 ps
   late (86.0, 90.5 and 87.5 ps at tt, ss and ff), still within the 100 ps
   of a start in lock, and the bench fails beyond 100 ps. The phase then stays
   above 50 ps through the final gear, and all 6 final-gear decisions were
   judged at tt, ss and ff.

**Loop bench over its CPU budget**
   *Cause.* The loop bench took 2378, 2281 and 2605 CPU-s at tt, ss and ff
   (CI on 14f712a), 121 CPU-minutes against a budget of 45. The transistor
   run (about 1230 s) and a second placement run at every corner (about
   230 s) led.

   *Attempt.* The step bound goes from 1/80 to 1/64 of a ring period in the
   curve, placement and transistor decks, which then read the period about
   0.05 % longer alike. At tt the whole bench at both bounds gave the same
   judged decisions and lock, and step crossings within 0.4 % (79.00 and
   79.27 ns, 151.45 and 151.01 ns), but the transistor run took 19 % fewer
   points for about the same CPU time (957 against 969 s). A moved preset
   moves the placement by the fitted frequency ratio instead of running it
   again (first edges 1.0, 5.5 and 2.5 ps off the target at tt, ss and ff).
   The transistor run takes 6 final-gear and 12 gear-0 decisions instead of
   7 and 13. The bench now takes 1729, 1651 and 1882 CPU-s, 88 CPU-minutes
   over the three corners, still over the budget. The transistor run is
   about 950 s a corner of it, at 33 ms a time point.

   A second attempt, not committed, released the reset at 0.5 ns, before
   the first reference edge, to cut a reference cycle from the placement
   deck and the transistor run (with the curve deck's start windows cut from
   80 to 60 ns). At tt the controller's lines never left their idle levels
   (fine code 0 and ``div_sync`` low through the 80 ns placement deck), so
   the bench stopped on the missing release. The cause was not looked into.

**Settling run stayed in gear 0 with the new controller**
   *Cause.* The register bus held ``rst_n`` low from time 0. Under d_cosim
   that gives the co-simulated flops no falling edge of the reset. The flops
   clocked by the reference were cleared at its first edge in reset, but the
   feedback Gray counter is clocked by ``fb`` alone, which has no edge in
   reset, so it stayed unknown, and so did every feedback count and the
   window's count compare. No gear window passed. The settling run at tt
   (loop sim with the controller of h/rtl 303a18e) stayed in a gear-0 limit
   cycle for 150 cycles and read ``locked_cycles`` 0 with 213.9 ps at the
   end. A copy of its deck with the controller's internal signals dumped
   showed the Gray word unknown from the start.

   *Fix.* The bench's bus starts with ``rst_n`` high and pulls it low at
   0.2 ns (``RESET_ASSERT`` in ``benches/loop.py``). The same copy of the
   deck then entered gear 1 at cycle 36 and gear 2 at cycle 44, and the loop
   sims at tt, ss and ff read ``locked_cycles`` 69, 77 and 85. The
   controller now also clears the counter from the synchronised reset
   (h/rtl 9aba747), which the loop sims above did not include.

Loop model
----------

**No lock flag with a final-gear threshold of 4 alpha**
   *Cause.* With the corner's ring and detector noise (hand-made tt, ss and
   ff plants) a final-gear threshold of 4 alpha never lets a window pass, so
   the lock flag stays low while the phase stays within 100 ps. The model's
   drift run at tt reads ``lock_flag_at_start = 0`` with
   ``--final-threshold 4`` (finding R-5).

   *Fix.* The controller's reset threshold of the final gear is 15 alpha,
   with which the drift run reads 1 and every noisy start of the lock
   scenario locks at every corner.

**In-lock band step from a preset start slipped**
   *Cause.* Started in gear 0 from preset codes, the controller never runs
   band search, so its measured band step is 0. At tt the bandstep run moved
   the band from 4 to 5 with the integral left at 48.75, the ring ran 5 %
   slow and the phase slipped by 12.5 ns within 16 cycles.

   *Fix.* The drift and bandstep scenarios start from band search, and every
   corner then steps the band once without a slip. The controller makes no
   band step in lock while its measured step is 0. It tracks on to the rail
   and relocks through acquisition (logic bench cases ``preset_relock_tt``
   and ``preset_relock_ss``).

**Noise record one sample short**
   *Cause.* The record starts on a falling reference edge, which is also a
   sample instant. Rounding put the sample index just above the whole number
   in some cycles, so the record held 4 x 2^15 - 1 samples and the noise
   scenario stopped with "the record holds fewer samples than its cycles".
   With the fine LSB halved this happened at tt. It was taken for a lost lock,
   but the loop was locked with no slip.

   *Fix.* A sample within 1 fs of a reference edge is taken after the edge, at
   the start and at the end of a record alike. A test starts the record at 400
   successive cycles and needs exactly 12 samples in 3 cycles each time.

**A loop that lost lock stopped the model**
   *Cause.* The lock scenario exited non-zero when a case never locked, and
   the noise, drift and bandstep scenarios when the loop did not lock within
   4000 cycles. A planted slip that stops the loop locking was then a crash of
   the model bench and not a failed row.

   On the plant that the model bench fitted at tt with the fine DAC's
   reference at two units, the drift run stopped this way. It starts from
   band search at -40 C and 1.89 V and did not lock before the ramp.

   *Fix.* The scenarios go on and report it. A lock case that never locks
   counts at its run's length. The noise runs report slips and lock_lost and
   read jitter and spur over the whole record. The ramps report
   locked_at_start. The model bench on that patched copy then finished
   and missed lock_time (18.225 us against 12).

**Doubled fine LSB does not move a row**
   *Attempt.* The fine curve scaled by 2 about code 512 in the plant files of
   tests/cases/logic moves final_bw_mhz to 3.868, 3.779 and 3.914 MHz at tt,
   ss and ff (model, against 4 MHz), and lock_us falls to about 5 us. It was
   not kept as a fault.

**Planted DAC slip failed the model bench at ss**
   *Attempt.* The fine DAC's reference drawn with two units where four are
   meant halves the DAC current. The model bench on patched copies missed
   lock_time at tt (18.23 us) and ff (16.98 us), but at ss it stopped in the
   code-step measurement, whose step up and step down read delays of 0.76
   and 1.60 ns against an agreement of 0.5 ns (1.08 and 1.52 ns clean). A
   stopped bench is no failed row.

   *Fix.* The planted circuit slip is the header filter's resistor drawn at
   3 um, which leaves every block measurement running and fails
   ring_phase_noise at tt, ss and ff (-81.8, -81.4 and -82.3 dBc/Hz).

Benches
-------

D2S testbench
~~~~~~~~~~~~~

**False duty shift with unequal rise and fall edges**
   *Cause.* The two ring-node sources started their edges together, so ``inn``
   was not ``inp`` delayed by half a period as it is in a ring. The buffer
   showed plus or minus 2 %.

   *Fix.* ``inn`` is the same pulse as ``inp`` delayed by half a period.

Divider bench
~~~~~~~~~~~~~

**Stale values after a failed measure**
   *Cause.* With a deliberately swapped decode, failed measures kept old values
   and the duty figure read a plausible 100 %.

   *Fix.* Every measured time starts at an impossible value, so a measure that
   finds nothing drives its figure out of range.

**Operating point only through the transient fallback**
   *Cause.* The floating TSPC outputs leave the DC solution singular, so at ss
   every run needed the transient operating point of ngspice. With uic the sync
   buffer output crossed mid-supply at t = 0.

   *Fix.* Every run starts with uic, and ``fb`` and sync edges are counted only
   after 5 ns.

**Real driver and load cost more than the old bench**
   *Cause.* With the d2s_buffer copy, the detector and the reference path the
   deck has about 300 devices, and its seven runs took 303.9 CPU-s at tt
   against 283.6 for the old bench (shell user time).

   *Fix.* Three checked periods a run instead of eight, and N = 12 and 16
   only at the upper frequency (32,300 time points and 226.6 CPU-s at tt, from
   40,100 points), with KLU.


**ngspice prints its CPU time only as a sentence**
   *Cause.* ``rusage time`` prints "Total analysis time (seconds) = ..." and no
   vector holds the figure. Reading it from the shell failed three ways:
   ``$PPID`` is an ngspice error, ``//`` starts a comment inside a control
   line, and ``=`` inside a backquote is split off by ``set``.

   *Fix.* The decks write ``rusage time`` to a file in the run folder and read
   the number back with ``tr -dc 0-9.`` in a backquote.

**Divider restart not cleared in 5.3 ns**
   *Cause.* A sync sweep of eight prescaled periods per restart left sync
   high for 5.3 ns, and fb was still high at the last three releases, so
   their latencies were read from the wrong edge.

   *Fix.* Nine prescaled periods per restart (7.8 ns high), and the bench
   now fails when fb is high at a release.

**Divider run at 190 MHz ended before its last fb rise**
   *Cause.* The run length allowed 4 ns for the latency after the release,
   but at 190 MHz the first fb rise can come one prescaled period (10.5 ns)
   late, so the last checked rise fell outside the run and the count failed.

   *Fix.* Every run is two input periods longer.

DCO bench
~~~~~~~~~

**LSB pairs read up to twice the LSB**
   *Cause.* At the 25 ps step limit each ring period carried about 0.3 ps of
   numerical noise, which averages only as one over the root of the window,
   so a 20-period window scattered by about 60 ppm and a pair by as much as
   the 110 ppm LSB. The first pair also started 27 ns after the step from
   1023 to 512, with the ring still about 30 ppm fast. An operating point of
   the DAC alone puts both carries within 0.002 LSB of their neighbours, so
   the 229 ppm at ff was the bench, not the DAC.

   *Fix.* A 10 ps step with reltol 5e-4, pair windows of two divider
   cycles, 60 ns after the half-range step, and a 50 ppm limit on the drift
   between the halves of a pair window.

**Second pair read 119.6 ppm after the 32-code step**
   *Cause.* With the pairs in a run of their own, the step from 512 to 480
   was still settling 8 ns later, and the LSB of that pair read 119.6 ppm
   at ff against 103.5 ppm before, while the curvature check read only
   3.9 ppm. The check's statistic is exactly zero for a drift that is
   quadratic in time, and such a drift biases the LSB by twice its
   coefficient.

   *Fix.* The second pair waits 60 ns after the step (20 ns still bent by
   31 ppm at ff with the larger bank). The blind spot of the check stays
   open and is listed in ``signoff/pending``.

**10 ps transient stopped at ff**
   *Cause.* With the default reltol ngspice stopped on a time step too small
   at the band 1 to 2 step (41 ns, ff, -40 C).

   *Fix.* reltol 5e-4.

**Frequencies 11 % fast from the operating point**
   *Cause.* The operating point leaves the ring stalled with ``vring`` near
   vdd. At the start ``vring`` falls by about half a volt, which reaches the
   filtered header gate through the header's overlap capacitance, and the
   filter holds that error for microseconds. Band 0 at fine 1023 read
   1169 MHz at 30 ns and 1116 MHz at 600 ns, against about 1052 MHz.

   *Fix.* Stage 0 is pushed apart at the operating point, which starts
   ``vring`` near its running level. The ring then reads 1054.4 MHz at 30 ns
   and 1052.1 MHz at 600 ns.

**Pairs drifting by more than an LSB**
   *Cause.* After the step to the first pair the ring drifts by a few ppm a
   ns for microseconds, as the filtered header recovers, which is several
   LSB over a pair's windows.

   *Fix.* Each pair is read as A, B, B, A at equal spacing, which cancels a
   linear drift, and the bench fails when the drift bends by more than 25 ppm
   within a pair.

**Divider nets left floating in the ring assembly**
   *Cause.* The first ring assembly for the DCO benches dropped the divider
   and detector but kept their wire loads, so ``fb``, ``fbb``, ``ref_clk`` and
   ``early`` had no DC path. The operating point failed and the transient
   fallback ran for over 25 minutes.

   *Fix.* The assembly drops the wire loads of nets that no kept block drives.

**Operating point of the whole core failed**
   *Cause.* With the divider's enable high, its parked dynamic nodes have no
   DC path, and gmin and source stepping both failed on the whole core. The
   loop bench's tuning run fell back to a transient operating point of over
   28 minutes.

   *Fix.* The loop bench's decks add 1 Gohm from every node to ground
   (rshunt), which draws a few nA from each node.

**DCO readings taken before the header gate had settled**
   *Cause.* Every DCO bench read the ring tens of nanoseconds after the
   operating point, with stage 0 pushed apart. The jump of ``vring`` at the
   start still reached the filtered header gate through the header's overlap
   capacitance, and the gate recovers through 30 kohm with a time constant
   near 1 us. Band 0 at fine 1023 at ss, -40 C, 1.71 V read 854.5 MHz at
   55 ns against 830.7 MHz settled.

   *Fix.* Every DCO run starts the bypass timer at vss as well, as it is
   just after ``en`` rises, so the filter resistor stays shorted and the gate
   follows ``vring`` with a time constant near 32 ns. Band 0 there read
   839.2 MHz at 30 ns, 831.7 MHz at 100 ns and 830.45 MHz from 340 to 510 ns
   (one 1.5 us run with the bypass held). The bypass opens again when the
   timer trips (600 to 1000 ns at ss, -40 C, near 400 ns at ff, 125 C), so
   every run ends within 380 ns of its start and the bench checks the bypass
   gate to the last window. Each band end is read in two windows 40 ns apart
   that must agree within 1000 ppm.

**Bypass held to the end of a long run**
   *Cause.* A first plan read the whole band sweep (about 1 us at ss) in one
   run from the settled start. The bypass opened between 600 and 1000 ns at
   ss, -40 C (gate at 1.709 V at 600 ns, at 0 V at 1000 ns), and the reading
   after the release moved by 0.06 % as the released switch nudged the gate.

   *Fix.* The sweep is cut into runs of at most 380 ns, each from its own
   settled start.

**Pair check blind to a quadratic drift**
   *Cause.* The A B B A order cancels a linear drift, and its curvature
   statistic reads zero for a drift that is quadratic in time, which biases
   the LSB by twice the quadratic coefficient.

   *Fix.* The pair is read as A B B A B A A B from the settled start. The
   whole order cancels linear and quadratic drift, and its halves carry the
   quadratic part with opposite signs, so the bench fails when their LSBs
   differ by more than 25 ppm.

**Fault run gave no value: band ends not settled with the CTAT resistor halved**
   *Cause.* A reading started from the operating point with stage 0 pushed
   apart, so ``vring`` fell from 1.600 to 1.533 V at the start and the header's
   overlap capacitance kicked the filtered gate down by 6 mV. The gate recovered
   with a time constant near 40 ns, and band 31 at fine 0 (ss, -40 C, fault
   ``ctat_resistor_half``) still read 1816 ppm apart between the windows at 120
   and 175 ns, against 1000 ppm, so ``dco_drift`` exited with an error.

   *Fix.* A 30 ns start run gives the running level of ``vring``, fitted per
   period against the gate's offset, and presets ``vring``, the ring nodes and
   the bank's bottom plates of a second run, whose two windows 20 ns apart must
   agree within 300 ppm. With the fault every corner gives a value and
   temperature_rise_low fails at each (-6.9, -3.1 and -8.4 % at tt, ss, ff).

**Preset of vring alone left band 0 unsettled**
   *Cause.* With only ``vring`` preset, band 0 at fine 1023 still drifted 600 ppm
   in 45 ns (ss, -40 C, fault). Its open bank switches leave the bottom plates
   at 0 V at the operating point, while they run near 0.6 V, and their charging
   raised ``vring`` by 20 mV in the first nanosecond and kicked the gate again.

   *Fix.* The settled run also presets every net of ``dco_core`` outside the
   header chain, the timer and the bypass, from the start run's last sample.

**Default reltol misread band 0 by 400 ppm**
   *Attempt.* The static band-end runs at reltol 1e-3 cost half as much per
   point, but band 0 at fine 1023 (tt, -40 C, hand runs of the bench's decks)
   read 1066.2 MHz against 1066.70 MHz at 5e-4, and its 10 ns windows
   scattered by up to 800 ppm.

   *Result.* Every band-end run keeps reltol 5e-4.

**Chained sweep run read band 31 high**
   *Cause.* The sweep's later runs start from the last state of the run
   before, and the new code meets that state only at the operating point, with
   the nodes held. The first window of the second run, band 31 at fine 0 read
   2.5 ns in, was 1735 ppm above its settled end (ff, -40 C, 1.89 V, high
   passives), against 1500 ppm.

   *Fix.* The first window of every later sweep run waits 20 ns, as after a
   fine-code step.

**Preset pair start left the LSB halves apart**
   *Attempt.* The 512/511 pair run preset from a start run, with its first
   window 15 ns in, read its halves 17.95 ppm apart at tt (2.69 ppm from the
   settled start) and 18.91 ppm at ff, -40 C, 1.89 V, high passives, against a
   limit of 25 ppm.

   *Result.* The pair keeps its run from the settled start with 150 ns before
   the first window.

Start bench
~~~~~~~~~~~

**Breakpoint on a difference of two nodes**
   *Cause.* ``stop when v(a) - v(b) > 0.3`` is not parsed, so the run went on
   to its 2 us end with the ring running, 9 minutes at tt.

   *Fix.* A behavioural source carries the difference and the breakpoint
   watches it.

Detector bench
~~~~~~~~~~~~~~

**Compressed precharge**
   *Cause.* A second clock edge 0.5 ns after the first left ``reset_b`` at
   1.58 V and the tail node unsettled at ss. This moved the offset by 2 to 3 ps
   against a settled start.

   *Fix.* The deck starts from the precharged operating point, with ``.ic``
   holding the SR latch at late, and has a single clock edge.

**Output step too coarse**
   *Cause.* With ``tran 5p`` the step control moved the flip by 0.3 ps at ff,
   so the 0.4 ps metastability points landed on the wrong side and tau came out
   30 % high.

   *Fix.* Every run uses ``tran 2p``, and the flip agrees with a ``0.5p`` step
   to 0.01 ps.

**ngspice control language**
   *Cause.* ``let d = e > l`` redirected output to a file named ``l``, and
   vectors made by ``let`` after a ``tran`` vanished with the next ``reset``.
   The first bisection lost its bracket.

   *Fix.* Comparisons use ``gt`` and ``lt``, and the bisection state is kept in
   ``set`` variables.

**Plain ngspice without the kit start-up file**
   *Cause.* A run from the repository root without ``ngbehavior=hsa`` read
   ``nf`` differently and moved the offset by 2 ps. It also wrote
   ``bsim4v5.out`` into the tree.

   *Fix.* Plain runs point ``SPICE_USERINIT_DIR`` at a ``.spiceinit`` with the
   same settings as signoff.

**Shorter detector runs left decisions unresolved at ss**
   *Cause.* With every run ending at 1250 ps in place of 1600 ps, two runs near
   the flip at ss (skews of -30.1 and -30.7 ps) had not resolved, because the
   ss clock edge comes at 612 ps and tau is 39 ps there. The bench's error line
   voided the run.

   *Fix.* Each run after the first ends a multiple of the first run's resolve
   time after the clock.

**A sample voided at tt with runs ending 3.5 resolve times after the clock**
   *Cause.* In 30 samples at tt with reltol 1e-3, sample 5 had a run at a skew
   of 11.2 ps whose latch split 460 ps after the clock, about 0.004 ps from
   the flip by the fitted tau, and its SR latch was still switching (early
   0.51 V, late 0.03 V) at the end of the run, 1181 ps. The row then had no
   value at tt. The 90 samples at reltol 1e-4 had not met such a run.

   *Fix.* The runs end five times the first run's resolve time after the
   clock, which leaves only a run within about 1e-5 ps of the flip
   unresolved, for about 21 % more time points.

**Stopping each run at the decision cost more than it saved**
   *Cause.* Runs stopped 150 ps after ``set`` or ``reset`` passed 0.9 vdd ended
   at 1.0 to 1.1 ns at tt against 1.17 ns, under a tenth of the points, and
   the sample read 10.2 CPU-s against 9.5 in runs minutes apart, with the same
   offset. The gain was within the noise that the machine's load puts on CPU
   time.

   *Fix.* Not kept; the runs end at the time set from the first run.

**Coarser step limit moved the flip and tau**
   *Cause.* At a 10 ps limit the flip at ff read 3.75 ps at reltol 1e-4 and
   3.22 ps at 1e-5, 0.8 ps off the 4 ps runs. At 8 ps tau at ff read 27.3 ps
   against 24.0 to 24.5 ps.

   *Fix.* A 6 ps limit at reltol 1e-3, within 0.002 ps of reltol 1e-4 and
   0.3 ps of reltol 1e-5 at tt, ss and ff.

**Detector tau lost with six halvings**
   *Cause.* With six halvings the flip is known to 0.6 ps, so runs within
   2 ps of it were left out of the fit. The window of 2 to 16 ps then held
   too few runs, and tau was missing in 16 of 30 samples at tt.

   *Fix.* The window reaches 32 ps. Tau is fitted in 28 of 30 samples at ss
   and 23 of 30 at ff.

Duty and detector cost
~~~~~~~~~~~~~~~~~~~~~~

**Duty search cost four times the old bench**
   *Cause.* Every sample searched band and fine code with 7 to 9 transients,
   each with 50 ns of settling, about 130 CPU-minutes for the 60 samples.

   *Fix.* ``benches/duty.py`` starts each sample from the corner's codes in
   ``benches/duty_codes.txt`` (written by ``benches/duty_codes.py`` with the
   full search), sets the fine code with short probes, and times one run after
   50 ns. A probe from 5 to 10 ns held only three whole periods at tt, so
   probes run to 12 ns, and a correction step taken from one slope landed 0.6
   to 1.2 % short at low codes, so probes repeat with the gain of the last two.

**Detector bench cost three times the old deck**
   *Cause.* Every run carries the prescaler and counter, and 14 runs a sample
   cost 776 to 914 CPU-s a corner.

   *Fix.* Eight halvings at a 4 ps step, and tau fitted from the resolve times
   of the halvings near the flip instead of four extra runs (338 to 389 CPU-s
   a corner).

**Detector runs ended before near-flip decisions resolved**
   *Cause.* With the clock edge 550 ps into a 1 ns run the latch was still
   unresolved at the end, and the bisection read a false +48 ps.

   *Fix.* Earlier edges and a run that ends 1.05 ns after the clock.

**Duty search in one transient did not settle**
   *Cause.* After a fine step of 89 codes the ring swung between 785 and
   800 MHz for over 60 ns, and a 512-code step read 0.23 % off a settled run.

   *Fix.* Every timed code runs from its own operating point with 50 ns of
   settling.

**CI over its CPU aim**
   *Cause.* With the drift, start, noise and duty benches CI took about 270
   CPU-minutes, against an aim of 180. The transistor run of the loop bench
   took 90 points a ring period at a 25 ps limit, and 30 % of its points were
   rejected, because ngspice cuts trtol from 7 to 1 in any deck with XSPICE
   devices. The duty bench parsed its deck and solved the operating point
   again for every probe and run of a sample. The DCO table ran the whole
   sweep at the 10 ps step that only the LSB pairs need. A fault aimed at the
   temperature rise reran the supply ends too.

   *Fix.* The transistor deck sets ``xtrtol=7``, limits the step to 1/80 of
   a ring period and uses KLU (27 to 51 % less CPU, the counted figures
   unchanged). The duty bench runs every probe and run of a sample in one
   interactive ngspice process and alters the code sources between them
   (about 25 % less). The DCO table sweeps the bands at 25 ps and reads the
   pairs in a 10 ps run of their own. ``dco_drift`` and ``dco_supply`` are
   separate benches. The next CI run took 223 CPU-minutes, still over the
   aim (listed in ``signoff/pending``). The DCO and loop-tuning decks then
   took KLU as well, and a second CI run, with one crossing simulation
   sharing the machine, took 229 CPU-minutes.

Standby bench
~~~~~~~~~~~~~

**Operating point on the counter's balanced keeper**
   *Cause.* Before the divider parked itself, the operating point found the
   counter's keeper pair balanced, with ``fb`` and ``fbb`` near vdd and the
   detector fighting them, and read 640 uA.

   *Fix.* The divider's enable clamps set the counter state, so the bench
   needs no initial condition.

Ring noise script
~~~~~~~~~~~~~~~~~

**Reference period taken while the ring still settled**
   *Cause.* The reference stretch began 12 ns after the ``vring`` initial
   condition, with the period still moving by 0.25 ps a cycle, so every kick
   read about 0.5 ps late.

   *Fix.* The reference starts at 30 ns and the phase fit carries a
   quadratic drift term.

**Kicks of opposite sign disagreed by 16 to 33 % at ss**
   *Cause.* Each kick leaves a slow tail of about 0.02 ps that the next
   segments take up. Tighter tolerances did not change it and the error fell
   as one over the charge, so it was not nonlinearity.

   *Fix.* Kicks of 0.6 fC at 200 points a period, and the linearity check
   compares only kicks whose predecessor had the same sign.

**Ring-current noise converted through the ISF of one node**
   *Cause.* Taken through the mean ISF of ``r0p`` the ``vring`` noise read 6
   to 7 dB low, because the ring current enters a node through its PMOS
   while the node rises, where the ISF is largest.

   *Fix.* The script weights each node's ISF by its PMOS conductance over the
   cycle. That route agrees with the frequency step of a small DAC step to
   within 1 to 6 %.

**Kicks of opposite sign disagreed by 11 % at ss with the larger bank**
   *Cause.* With the 1.1 um bank units the ring reaches 800 MHz at ss in
   band 1 near fine 820, and the check of negative against positive kicks
   read 11 % of the peak ISF at 0.6 fC (limit 10 %). At 0.4 fC it read 16 %,
   so the charge-independent slow tail of each kick, not the kick's size,
   sets what is left.

   *Fix.* Kicks of 0.9 fC, about 1.3 % of the node's charge swing. The check
   reads 2.4, 7.9 and 6.7 % at tt, ss and ff, and L(1 MHz) moved by under
   0.1 dB at tt and ff.

**Search read 7 % fast on the filtered header**
   *Cause.* The drop of ``vring`` at the start reaches the filtered header
   gate through the header's overlap capacitance and recovers over
   microseconds.

   *Fix.* Every transient of the script starts with ``vring`` near its
   running level.

**Ring ISF at 100 points a period**
   *Attempt.* Halving the ISF run's points (about 190 CPU-s saved a corner)
   made kicks of opposite sign differ by 13 % of the peak ISF with 16 phases
   and 14 % with 24 phases at tt, against the 10 % check and 1.5 % at 200
   points. The edge fit's residual stayed at 0.025 ps, which points at the
   kick's own response rather than the edge fit. The run keeps 200 points a
   period and 24 phases.

**Ring ISF at three cycles a kick**
   *Attempt.* Three ring cycles a kick instead of four and 20 ns of settling
   instead of 30 cut the ISF run from 379 to 261 CPU-s at tt, but the two
   signs then differed by 4.9 % of the peak (1.5 % before) and L(1 MHz) read
   -91.34 against -91.50 dBc/Hz, 11 % of its margin towards -90. The kicks'
   slow tails reach further into the next segment, so four cycles are kept.

**Ring noise at 12 frozen phases**
   *Attempt.* Rerun on the CI run's ISF wave at tt, 12 phases read
   L(1 MHz) -91.46 against -91.50 dBc/Hz (16 phases, which reproduced the
   CI figure), 19 % less CPU, but the node flicker part moved from -126.6 to
   -107.1 dBc/Hz, so the phase sum is under-sampled. 16 phases are kept.

**ISF check failed at ff after the bias trim**
   *Cause.* With the supply trim in the bias, the CI run's ``ring_noise`` at
   ff stopped on its sign check: the negative kick at phase 0.95 read 12.7 %
   of the peak ISF above the positive ISF interpolated there, against 10 %.
   The ISF at ff rises from 17 to 98 % of its peak between phases 0.87 and
   0.97, and the checked kick lands about 0.01 of a cycle from its positive
   twin, because the ring runs 0.12 % faster in the ISF run than the gain run
   predicts. A kick of 1.8 fC read 11 %, and 300 points a period 11 %, so
   neither the kick's size nor the time step set the figure.

   *Fix.* 48 phases instead of 24. The check then reads 2.1 % at ff, and
   L(1 MHz) reads -91.27, -91.32 and -90.87 dBc/Hz at tt, ss and ff (was
   -91.03 and -91.46 at tt and ss with 24 phases), for 894, 844 and
   1057 CPU-s (``ring_noise`` sims). Six cycles between kicks at 24 phases
   also passed at ff (-91.04 dBc/Hz, 973 CPU-s) but was not run at tt and ss.

DAC bench
~~~~~~~~~

**Gain per ampere taken from two decks with different bias samples**
   *Cause.* The first dac bench multiplied the cell currents of the DC deck
   by the ring's gain per ampere of its own DAC current. Each deck draws its
   own mismatch, bias included, and the two DAC currents differed by up to
   13 % in a sample, which read straight into the steps. That version read
   145.5 and 60.8 ppm for the two rows at tt.

   *Fix.* The gain is the ring's rise between the two codes divided by the
   cells' own current between the same codes. The ring's own DAC current is
   kept as a check, and the bench fails if the two differ by more than 25 %.

**A deck rerun by hand drew another mismatch sample**
   *Cause.* A dac run folder rerun with plain ngspice read the ring's DAC
   current 10 % higher than the signoff run of the same seed. signoff's own
   .spiceinit sets ngbehavior=hsa, and without it the draws came out
   different.

   *Fix.* Reruns set SPICE_USERINIT_DIR to the spice folder of the signoff
   run, and then reproduce the run exactly.

Duty bench
~~~~~~~~~~

**Start codes from a table at a development corner**
   *Cause.* Each sample started from band and fine codes that a separate script
   wrote at the nominal corners of a development library and that were kept in
   the tree, keyed by a fingerprint of the ring netlists. The codes were a cache
   shared between runs, at corners other than the sign-off ones.

   *Fix.* Every run finds its own codes. Band 4 at mid-code gives the band from
   its period and the band slope of the ``dco`` bench, and the fine code then
   steps by the gain measured in the band. The table and its script are gone.

**Settling check read the prescaler's pattern**
   *Cause.* The first check compared the first half of the window with the
   second, one period against two. The prescaler loads the divider copy
   differently on alternate periods, so neighbouring periods differ by up to
   0.1 %, and a settled ring at tt read 0.108 %.

   *Fix.* Frequency, duty and the check all use whole pairs of periods.

**Ring still fast at the start of the window at ss**
   *Cause.* With the window from 5 ns, the first pair of periods at ss read
   796.4 MHz against 795.5 MHz for the last (0.12 %), because the fourth and
   fifth periods after the start still run 0.4 % fast there.

   *Fix.* The window starts at 6 ns, and the pairs then agree within 0.03 %.

**First band move four percent fast at ff**
   *Cause.* The search took the band slope of the ``dco`` bench's plan (8 % of
   the band-0 period a band) at every corner. At ff the period grows by about
   5.8 % a band, so the move from band 4 landed 3.7 to 4.6 % fast and most ff
   samples needed four runs.

   *Fix.* The first slope scales with the band-0 period of the first run, as
   the band ends of the ``dco`` bench show at tt, ss and ff, and after a second
   band the slope is measured. The bench then runs the band whose expected
   miss is least. The ff samples took 2.55 runs against 3.70, and the 60
   samples 22.7 CPU-minutes against 33.4.

Model bench
~~~~~~~~~~~

**Model bench over its CPU budget**
   *Cause.* The bench costs 1483 CPU-s at ss and 1868 CPU-s at tt
   (``make plants``, machine shared), against about 15 CPU-minutes a corner.
   The ring-noise ISF run alone takes 569 to 724 CPU-s, the DCO table 343 to
   359 and the code-step deck 220 to 326. Each ngspice start of a deck with
   the kit header costs about 20 s of parsing and model expansion before its
   operating point.

   *Attempts.* Poly lines in place of the 43 kit buffers cut the table from
   494 to 302 CPU-s (tt, development runs) and moved no band by more than
   0.05 %. The code-step record was cut from 380 to 280 ns (300 to 254
   CPU-s). The supply and temperature readings compare against the table
   rather than a settled reading of their own, which saves two decks. The
   ISF run was not cut, because its 48 kick phases hold its own sign check
   at ff.

**Divider deck stalled at ff**
   *Cause.* The whole pll_core at ff, started with stage 0 pushed apart,
   spent 28 CPU-minutes without finishing its operating point or the first
   steps.

   *Fix.* The deck takes ``rshunt=1e9`` as the loop decks do. It now runs in
   26 to 72 CPU-s.

**Detector window not fitted at ff**
   *Cause.* The detector deck's bisection points are fixed relative to its
   bracket. At ff (with signoff's spice init) the flip fell where only runs
   at too similar distances landed 2 to 32 ps from it, so no window was
   printed and the bench stopped.

   *Fix.* The bench reruns the deck with the bracket shifted (25 and 50 ps,
   then 35 and 40 ps) until a window is fitted. ff fits on the second
   bracket (0.317 ps in a development run with the ff run's header and
   netlist).

**Slow tail of a code step not resolved**
   *Cause.* A 280 ns record cannot separate the tail's size from its time
   constant, as in the loop bench (slow_tail_fit). The fit ends at the 2 us
   end of its search and gives 0 % at tt (a negative fit, written as 0) and
   1.9 % at ss.

   *Fix.* None. The plant carries the figures as fitted.


Temperature crossings
---------------------

**Band 31 at 491 MHz at ff, 125 C**
   *Cause.* Band 31 at fine 0 ran at 491 MHz at ff, 125 C, 1.89 V, against
   480 MHz (``dco`` sim at ff, 125 C). The ring's speed at fixed codes
   spreads by a factor of 1.85 between ss, -40 C with high passives and ff,
   125 C with low passives, and the bank of 1 um by 1 um units covered 3.2
   at one corner, fine range included.

   *Fix.* Bank units of 1.1 um by 1.1 um (about 20 % more capacitance).
   Band 31 at ff, 125 C fell to 437 MHz, and band 0 at ss, -40 C moved from
   844.5 to 844.0 MHz, because an open switch's junction is in series with
   its unit. The largest coarse step grows with the unit, to 6.8 % at tt and
   8.1 % at ss against the plan's 6.5 %, while fine_range keeps the
   specification's 1.2 (1.32 at ss).

**Rise of 11.8 % from -40 to 125 C at ss**
   *Cause.* Band 31 at ss rose by 11.8 % and band 0 at ff by 3.0 % (the
   attempts before are in the next section). At a constant current the ring
   itself rises by about -0.7 % (ff, band 0) to 9.4 % (ss, band 31), because
   its supply falls with the threshold voltage hot. The unit current rose by
   another 2.4 to 3.7 %, which put ss over 10 %.

   *Fix.* The PTAT share went from 2.76 to 2.5 core currents and the CTAT
   resistor from l=31.8 to l=29.6, so the unit current moves by 0.1 to
   1.3 % from -40 to 125 C at the three corners (``bias`` sim at -40, 27
   and 125 C). With the larger bank the rise is 1.0 to 9.5 % (``dco_drift``
   sim at tt, ss and ff), and 0.8 to 9.2 % with the header sinks at l=6
   (CI). A first step to 2.28 core currents and l=27.8
   overshot to a unit current falling by 2.1 to 3.2 %.

Crossing corners
----------------

**Duty bench without codes at the crossings**
   *Cause.* The bench took its starting codes from the table by corner name,
   and a one-band step from there took five runs to move from 1090 MHz (ss
   with low passives) toward 800 MHz and gave up.

   *Fix.* A corner outside the table starts from its process's codes, and
   where the fine range ends the band is estimated from the measured period,
   which is close to linear in the band code. Probes need two periods, not
   four.

**DCO table windows too short at ff with high passives**
   *Cause.* The windows are sized from a period estimate stretched by process
   only, and ff with high passives ran slower than the ff estimate.

   *Fix.* The pair windows are sized from band 0 in the sweep. A second run
   with the tt stretch tried at ff still stopped at band 0, where the ring
   runs slower than the tt estimate, so the ff stretch was put back and the
   sweep windows still need sizing from a measured period (listed).

Rows not met
------------

**Temperature rise of 0 to 10 % at fixed codes (met at the fourth attempt)**
   *Attempts.* (1) A PTAT and CTAT sum with the core at W/L 5 moved the
   unit current's rise by 2.4 % between the resistor corners. (2) At W/L 0.5
   the rise moved by 10 %. (3) The core in deep weak inversion (W/L 15) holds
   the current's rise within 0.8 % over the five corners, and the mix was
   centred between the worst band ends of a dev deck (band 31 at ss 11.1 %,
   band 0 at ff -1.2 %). The bench then read 11.8 % and 3.0 % (``dco_drift``
   sim). (4) A flatter mix, described above, met the row at 0.8 to 9.2 %.

   *Cause of the third.* The dev deck set the temperature after reset and
   read the ring's drift 1 to 5 % away from the bench, a spread of 12.3 %
   where the bench reads 8.8 %, so the mix was centred on wrong figures.

**Band 0 at 900 MHz at ss, -40 C (own row band_high_cold_margin)**
   *Attempts.* (1) One weighting of the mix, analysed against the bank:
   845 MHz. (2) Bank units of 1.1 um (above): band 31 at ff, 125 C fell to
   437 MHz but band 0 at ss, -40 C stayed at 844 MHz. (3) The header at 27
   units in place of 24 (12.5 % more ring current), with the bank of (2) and
   the flatter mix: band 0 at ss, -40 C reached 931.5 MHz, but band 31 at ff,
   125 C rose to 464 MHz (own row band_low_hot_margin, at most 440) and band
   0 at ff fell by 0.3 % from -40 to 125 C (temperature_rise_low)
   (``dco_drift`` sim at tt, ss and ff). The design keeps 24 units: 854.4 MHz
   at ss, -40 C and 431.2 MHz at ff, 125 C with the header sinks at l=6
   (CI).

   *Cause.* Both margins together ask for a ratio of 900 to 440, 2.05,
   between band 0 at ss, -40 C and band 31 at ff, 125 C. At fixed codes the
   ring spreads by 1.85 between those corners, so the bank and fine range
   must cover 3.8 at one corner against 3.2 with 1.1 um units. More bank
   ratio at five bits means larger coarse steps, and fine_range then needs a
   larger fine LSB than the noise window of the final gear was planned for
   (about 100 ppm). A sixth bank bit or lower-spread units would be needed.

   *Settled readings and the balance.* Read settled, the ring with the 8 fF
   fixed load gave 830.6 MHz (band 0, ss, -40 C, 1.71 V) and 432.7 MHz
   (band 31, ff, 125 C, 1.89 V), margins of 3.8 % over 800 MHz and 10.9 %
   under 480 MHz (``dco`` sim at ss with ``--at temp=-40`` and at ff with
   ``--at temp=125``). Extraction slows the ring, so band 0 keeps at least
   the margin of band 31, and the fixed MIM load on each ring node is the
   trim. (4) Fixed load at 1.5 um: 884.8 and 439.95 MHz, margins of 10.6 and
   9.1 % (same sims). (5) Fixed load at 1.55 um, kept: 875.7 MHz
   (``dco_drift`` sim at ss) and 438.8 MHz (``dco`` sim at ff with
   ``--at temp=125``, and the ``dco_drift`` sim at ff), margins of 9.5 and
   9.4 %. band_low_hot_margin holds and band_high_cold_margin misses by
   24.3 MHz. Both margins ask for a ratio of 2.05 between the two corners,
   and the settled ring gives 2.00. A larger bank ratio would help both
   ends, but a smaller fixed load already raises the largest coarse step by
   the fraction that it raises band 0, and fine_range had about 10 %
   headroom at ss before the trim.

   (6) The flatter mix of the bias (temperature_rise_high below) gives more
   current cold and less hot, so both ends move the right way: band 0 at
   ss, -40 C, 1.71 V reads 903.0 MHz and band 31 at ff, 125 C 437.7 MHz
   (``dco_drift`` sims at ss and ff), and the row is met with 0.3 % to spare.

**Supply pushing at ff, band 0, -40 C**
   *Attempts.* (1) Header at l=2 with the first bias: 1.2 to 1.5 % per
   100 mV. (2) Header at l=3 and cascodes in the bias: 0.96 to 1.05 % per
   100 mV at ff, band 0.

   *Cause.* What is left comes mostly from the DAC's output mirror at
   l=0.25.

**Supply pushing of 1.46 % per 100 mV at ff, settled (supply_pushing)**
   *Cause.* Read settled, band 0 at fine 1023 at ff, -40 C moves from
   1283.4 to 1317.7 MHz between 1.71 and 1.89 V, 1.46 % per 100 mV, and at
   ss, 125 C by 1.04 % (``dco_supply`` sim at ff and ss), where the earlier
   bench read 0.95 and 0.88 %. The ring with the 1.8 um fixed load reads
   1.41 % at ff settled (``dco_supply`` sim of that netlist), so the settled
   reading, not the trim, moved the figure. The earlier readings were taken
   while the header gate still recovered from the start, by an amount that
   depends on the supply.

   *Fix (met at the third attempt).* A supply trim from vdd into the CTAT
   foot of the bias (bias section above) makes a unit on ``pbias`` fall by
   1.2 % per 100 mV, which cancels the rise through the mirror drains. The
   ``dco_supply`` sims read 0.478, 0.500 and 0.382 % per 100 mV at tt, ss
   and ff.

**Rise of 11.1 % from -40 to 125 C at ss, settled (temperature_rise_high)**
   *Cause.* Read settled, band 31 at fine 0 at ss rises from 198.4 to
   220.4 MHz (11.1 %) against 10 %, where the earlier bench read 9.2 %. The
   earlier reading at -40 C was fast by up to 3 %, so the rise read low.
   The least rise is 1.2 % (band 0 at ff, 1317.7 to 1334.1 MHz), so the
   spread over the corners is 9.9 % against the 10 % window (``dco_drift``
   sim at tt, ss and ff; tt reads 3.6 to 9.4 %).

   *Fix (met).* The CTAT resistor at l=28.2 instead of 29.6, with the supply
   trim, lowers the unit current's change from -40 to 125 C by about 1.3 %
   at tt and ss. The ``dco_drift`` sims read a rise of 2.14 to 8.18 % at
   tt, 3.59 to 9.38 % at ss and 0.29 to 6.18 % at ff, so temperature_rise_low
   keeps only 0.29 % at ff.
