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
