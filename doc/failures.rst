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

Transistor loop
---------------

**No lock at tt**
   *Cause.* The sequencer enables the ring after an 8-cycle bias wait
   (200 ns), while the bias needs about 490 ns. The ring started slow, the
   integral ran into the rail at 1023 before the bias settled, and from there
   the phase swung between +5 and -9.8 ns with a 47-cycle period.

   *Fix.* The bias wait is a CTRL field (bits 15:8, 80 cycles at reset), and
   the whole loop programs 24 cycles. The whole loop has not been run again.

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

**Supply pushing at ff, band 0, -40 C**
   *Attempts.* (1) Header at l=2 with the first bias: 1.2 to 1.5 % per
   100 mV. (2) Header at l=3 and cascodes in the bias: 0.96 to 1.05 % per
   100 mV at ff, band 0.

   *Cause.* What is left comes mostly from the DAC's output mirror at
   l=0.25.
