Controller
==========

The controller is synthesisable SystemVerilog in ``rtl/`` (top ``controller``,
one module a file). It runs on the 40 MHz reference. The register file takes
bus writes on the rising edge. Everything else runs on the falling edge: the
sequencer, band search, acquisition, the loop filter, the gear logic, the
feedback count and ``div_sync``. The detector decides on the rising edge, so
its decision is taken half a cycle later (loop delay D = 1/2). ``rst_n`` is
asserted asynchronously and released through a two-flop synchroniser.

Feedback count
--------------

``fb`` clocks nothing but a 4-bit Gray counter (``feedback_counter``). The
controller samples it on the falling reference edge through two flops,
converts it to binary and takes the difference of successive samples, which
gives the feedback edges of each reference cycle (``feedback_sampler``). In
lock the feedback edge sits near the rising edge, 12.5 ns from the sample, so
the count is exact there. Band search, acquisition, the gear windows and
loss of lock all read this count.

``div_sync`` is delayed through as many stages as the Gray word, so the
cycle in which the divider was held is marked in step with its missing edge.
Each cycle thus carries a reference count of 1, or 0 for the held cycle. A
count taken after a restart begins with the first cycle after that mark,
because the divider phase before the restart is unknown.

A slip is a difference between the reference and feedback counts of 2, or
of 1 held for two cycles. A difference of 1 that is gone on the next cycle is
a feedback edge sampled on either side of the falling edge and is ignored.

Start-up
--------

On ``enable`` the sequencer raises ``bias_en`` and ``ring_en`` together,
with BAND on ``band`` when the override or a preset start asks for it, and
waits the bias wait (CTRL bits 15:8, in reference cycles). The wait covers
the ring's start from its latched state and its frequency settling. The
count is compared with greater-or-equal, so a shorter wait written during the
count ends it on the next edge, and a wait of 0 takes one cycle like a wait
of 1.

The ring check follows. It counts feedback edges in windows of 8 cycles and
passes on the first window with 2 edges or more. No loop is released onto a
ring that is not running, and a ring that never runs ends in ``cal_fail`` at
the timeout. On a running ring the check takes exactly 8 cycles.

The start state then chooses the next step:

- band search (0), the normal start,
- acquisition in the present band (1),
- gear 0 (2) or the final gear (3) from the BAND and FINE presets, through
  one ``div_sync``.

The final-gear start needs FINE at the lock code. With the ring 2 % off it
does not lock and ends in ``cal_fail`` at the timeout.

The band override skips the search in starts 0 and 1 and acquires in BAND.

Band search
-----------

Band search is a successive approximation over ``band[4:0]`` at fine code
512. Each trial band settles for 4 cycles, the divider is restarted with
``div_sync``, and the feedback edges are counted over the search window
(ACQ, 64 cycles by default). Since ``fb`` runs at f_out/N, a ring on target
gives exactly as many edges as the window has cycles. A trial band that
counts the target or more is fast enough, so its bit stays set and the
search goes on among the slower bands (band 0 is the fastest).

The five trials leave the slowest band that is still fast enough. Two more
windows then count that band and the next slower one, and the band whose
count is nearer the target is kept. Their count difference is kept as the
measured band step in feedback edges per window (``band_step`` and the STEP
register). Both counts start from ``div_sync``, so each is off by less than
one edge.

The search fails into ``cal_fail`` when the chosen band is band 0 or band 31
and its count is more than one band step from the target, since the target
then lies outside the bands. A search takes 7 windows of about 70 cycles.

Acquisition
-----------

Acquisition runs with the integral path off. Every slip moves the fine code
by beta_FA (ACQ, 128 by default) toward the reference, and by twice that for
a difference of 2. The integral follows the code. Acquisition ends when no
slip is seen for the quiet window (ACQ, 32 cycles), which leaves at most
about 3 % of frequency error. The controller then pulses ``div_sync`` and
starts tracking in gear 0 with the integral loaded from the acquired code.

Note that after a slip the feedback edge sits at the sampling edge, and the
code step that answers the slip drives the phase back across it. Counted as
a slip, that return would undo the step on the next cycle and no quiet window
would ever pass. In acquisition a slip opposite to the last one therefore
counts only once the difference has reached 2, that is after a whole cycle.

Tracking and gears
------------------

On every update the detector bit gives e = -1 when ``early`` is high and +1
otherwise, and we compute

- I_next = I + alpha e, saturated to 0 to 1023.75 (I carries two fractional
  bits),
- fine = floor(I_next) + beta e, saturated to 0 to 1023,

and register both. A higher fine code means a higher frequency. The first
update comes one falling edge after ``div_sync`` falls, because the decision
that the release edge takes was made while the divider was held.

Each gear runs in windows of its own length (GEAR0 to GEAR3). A window passes
when all of these hold:

- the feedback count over the window equals its reference count,
- the integral ripple over the window (largest minus smallest I) is under the
  gear's threshold times alpha,
- both detector signs were seen,
- the mean of I over the window is clear of both rails by more than the
  margin of the rail guard.

A passing window steps to the next gear, and a passing window in gear 3 sets
``lock``. A failing window is followed by another in the same gear. The
window count is compared with greater-or-equal, so a window shortened by a
write ends on the next update. A loop that slips cycles at a frequency error
(N = 16 in the band for 800 MHz reads early, early, late, late with a small
ripple) fails every window on its count, stays in gear 0 and ends in the
timeout.

The final gear's threshold resets to 15 alpha. A threshold of 4 alpha failed
with 2 to 5 ps of detector noise, and 15 alpha locked every noisy case of
the plan's study. The value will be set from the model's fitted detector and
ring noise of each corner.

A write to GEAR_SELECT while tracking puts the gear in its data field on the
next falling edge, starts a new window and clears ``lock``. The integral is
kept, and the filter update on that edge still uses the old gear.

Rail guard and band steps
-------------------------

Before lock the rail guard moves the band by one and restarts acquisition
at code 512. I at the top means the ring is too slow, so the band goes down
to a faster one, and at the bottom it goes up. The guard acts
twice at most between band searches. A third request, or one with no band
left, ends in ``cal_fail``.

The guard never acts on a passing value of I, because a pull-in can overshoot
into the clearance of a band that holds the target. On a slow part 800 MHz
can sit near code 120 of band 0 and code 900 of band 1, and a gear-0 pull-in
overshoots by about 144 codes, so a guard on the instantaneous I bounced
between the two bands until ``cal_fail``. The guard therefore acts as
follows:

- In acquisition the code moves in steps of beta_FA and saturates at 0 and
  1023. A hop is made only on a slip that pushes a code already at a rail
  further out, which shows that the target lies beyond the band.
- In the gears I saturates at the rails and is judged once a window, on the
  mean of I over that window. A window whose ripple passed the gear's
  threshold and whose mean lies within the margin of a rail makes a hop. I
  held at a rail for a whole window has no ripple, so it counts as settled.
- The margin is the clearance plus the final gear's beta (GEAR3 bits 2:0),
  because the final gear's fine code swings by beta about I. It is 49 codes
  at reset.

A gear window passes only when its mean of I is outside the margin, so a
settled window either passes on its other tests or makes a hop.

The clearance is the GUARD field, 48 codes by default. It must be set to at
most half the measured overlap of two adjacent bands in fine codes, or a
target can lie inside the clearance of both bands and never settle.
The default holds at every corner. In the CI run of 705f38e the least
overlap was 30.8 % of a step at ss, where the fine range is 1.29 steps, so a
step spans about 790 codes and the overlap about 240. Half of it is about 120
codes, against the 49 codes of the clearance and the final gear's beta. At
tt and ff half the overlap is about 195 and 240 codes.

The band override holds the band. With it set the guard makes no hop and no
band step, so a loop that cannot reach the target in BAND ends in its
timeout and ``cal_fail``.

After lock, in the final gear, I within the clearance of a rail makes a band
step: the band moves by one as above, I moves the other way by the measured
band step times the fine codes per edge (GUARD, 160 by default), and the loop
re-enters gear 0 and descends through every gear window. ``lock`` stays
asserted unless a slip occurs. We take the codes per edge from a register,
because the logic does not know the fine gain. Acquisition's own figure is
no help, as it only moves in steps of beta_FA. The default is one edge in a
64-cycle window (1.56 %) over an LSB of 98 ppm. The measured step is good to
about one edge, so gear 0 must absorb a residue of up to about 160 codes.
With the band override, or after a start from preset codes, band search has
not run and there is no measured step. Such a loop makes no band step in lock.
It tracks on until I reaches a rail, declares loss of lock, and with
auto-relock returns to acquisition. After a preset start the rail guard of
acquisition then moves the band, while with the override the band stays
and the relock ends in the timeout. A band
step with no measured step would move the band alone and leave the ring about
one band step off, which slipped 12.5 ns within 16 cycles in the model at tt.

Loss of lock and calibration failure
------------------------------------

After lock a slip is a loss of lock, and so is I at a rail (code 0 or 1023)
where no band step can be made, with no band left or during the descent
that follows a band step. It clears ``lock`` and sets ``loss_of_lock``. With auto-relock
(CTRL bit 3) the controller returns to acquisition from the present code.
Without it the loop keeps tracking under the rules that apply before lock.
``loss_of_lock`` is cleared when ``lock`` is next asserted.

Each state before lock has a timeout (TIMEOUT, in reference cycles, 1024 by
default). The timer restarts on entering a state, on each band-search trial,
on each gear change and on each rail hop. A timeout, a failed search or a
rail guard with no band left sets ``cal_fail`` and ``loss_of_lock``, clears
``lock`` and holds the controller in the failed state, out of tracking, with
bias and ring running. Only a reset, a CTRL write that clears ``enable`` or a
restart write leaves it.

A write that changes N, BAND or the override enable restarts band search, or
acquisition in BAND with the override set. The divider takes the new N/2 at
its terminal count, so ``n_sel`` simply changes. Writes in idle, in the bias
wait and in the ring check take effect when the start reaches the search.

Fine DAC lines
--------------

The 36 DAC lines (``fine_therm``, the 5 MSBs as a thermometer code with line
k high when the MSBs exceed k, and ``fine_bin``, the 5 LSBs) are decoded from
the next fine code and registered together on the falling edge, with the fine
code. A step from 511 to 512 therefore reaches the DAC in one piece, with no
transient code.

States
------

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Leaves for
   * - 0
     - idle
     - bias wait, when ``enable`` is set
   * - 1
     - bias wait
     - ring check
   * - 6
     - ring check
     - band search, acquisition or sync, as the start state says
   * - 2
     - band search
     - acquisition
   * - 3
     - acquisition
     - sync, or acquisition in the next band
   * - 4
     - sync (``div_sync`` on the next edge)
     - tracking
   * - 5
     - tracking, gears and lock
     - acquisition
   * - 7
     - calibration failed
     - band search or acquisition on a restart write

Clearing ``enable`` returns every state to idle, drops ``bias_en``,
``ring_en``, ``lock`` and the flags, and reloads the presets.

Registers
---------

Writes are sampled on the rising reference edge when ``reg_write`` is high.
``reg_rdata`` is a combinational read of ``reg_addr``. Unmapped addresses
read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Field
     - Reset
   * - 0
     - CTRL
     - 0
     - enable
     - 0x780C
   * -
     -
     - 2:1
     - N select: 0 for N = 12, 1 for 16, 2 for 20 (3 runs as 20)
     -
   * -
     -
     - 3
     - auto-relock
     -
   * -
     -
     - 4
     - band override enable
     -
   * -
     -
     - 6:5
     - start state: 0 band search, 1 acquisition, 2 gear 0, 3 final gear
     -
   * -
     -
     - 7
     - reserved, reads 0
     -
   * -
     -
     - 15:8
     - bias wait in reference cycles, reset 120
     -
   * - 1
     - BAND
     - 4:0
     - override and preset band
     - 0x0010
   * - 2
     - FINE
     - 9:0
     - preset fine code for the gear-0 and final-gear starts
     - 0x0200
   * - 3 to 6
     - GEAR0 to GEAR3
     - 2:0
     - beta shift, beta = 2^n
     - 0x43F6, 0x43E4, 0x43D2, 0xF7C0
   * -
     -
     - 5:3
     - alpha shift, alpha = 2^n / 4
     -
   * -
     -
     - 11:6
     - window length minus 1, in updates
     -
   * -
     -
     - 15:12
     - ripple threshold in units of alpha
     -
   * - 7
     - STATUS (read)
     - 3:0
     - state
     - 0x2000
   * -
     -
     - 5:4
     - gear
     -
   * -
     -
     - 6, 7, 8
     - lock, loss_of_lock, cal_fail
     -
   * -
     -
     - 13:9
     - band
     -
   * - 8
     - CODE (read)
     - 9:0
     - fine code
     -
   * - 9
     - GEAR_SELECT (write)
     - 1:0
     - gear to enter while tracking, reads 0
     -
   * - 10
     - ACQ
     - 3:0
     - beta_FA shift, beta_FA = 2^n
     - 0xFDF7
   * -
     -
     - 9:4
     - quiet window minus 1, in cycles
     -
   * -
     -
     - 15:10
     - band-search window minus 1, in cycles
     -
   * - 11
     - TIMEOUT
     - 15:0
     - state timeout in reference cycles
     - 0x0400
   * - 12
     - GUARD
     - 7:0
     - rail clearance in fine codes, at most half the band overlap
     - 0xA030
   * -
     -
     - 15:8
     - fine codes per feedback edge of the search window
     -
   * - 13
     - STEP (read)
     - 6:0
     - measured band step, feedback edges per search window
     -

The gear reset values give (beta, alpha) = (64, 16), (16, 4), (4, 1) and
(1, 1/4), thresholds of 4, 4, 4 and 15 alpha, and windows of 16, 16, 16 and
32 updates. ACQ resets to beta_FA = 128, a quiet window of 32 cycles and a
search window of 64 cycles.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Width
     - Meaning
   * - ``ref_clk``, ``rst_n``
     - in
     - 1
     - reference clock, asynchronous reset
   * - ``reg_addr``, ``reg_wdata``, ``reg_write``
     - in
     - 4, 16, 1
     - register bus
   * - ``reg_rdata``
     - out
     - 16
     - register read data
   * - ``early``
     - in
     - 1
     - detector decision, high when the feedback edge came first
   * - ``fb``
     - in
     - 1
     - divided clock, clocks the Gray counter only
   * - ``bias_en``, ``ring_en``
     - out
     - 1
     - registered enables for the bias and the ring
   * - ``band``
     - out
     - 5
     - coarse band, reset 16
   * - ``fine_therm``, ``fine_bin``
     - out
     - 31, 5
     - fine DAC lines, all zero at code 0
   * - ``n_sel``
     - out
     - 2
     - 00, 01, 10 for N/2 = 6, 8, 10
   * - ``div_sync``
     - out
     - 1
     - divider restart, one cycle, falling-edge register
   * - ``lock``, ``loss_of_lock``, ``cal_fail``
     - out
     - 1
     - status
   * - ``gear``, ``fine``
     - out
     - 2, 10
     - monitors, gear and fine code
   * - ``integral``, ``window_cycles``
     - out
     - 12, 6
     - monitors, the integral in quarter LSB and the updates into the gear
       window
   * - ``state``, ``band_step``
     - out
     - 4, 7
     - monitors, the state code and the measured band step

Co-simulation
-------------

ngspice runs the controller through d_cosim with Icarus Verilog
(``simulation="ivlng"``). ``make cosim`` compiles ``rtl/controller_cosim.sv``
and the RTL into ``build/cosim/controller.vvp``. The wrapper adds a 1 ps
timescale, because the Icarus shim reports output times in the top module's
time unit, and passes the reset parameters on to ``controller``. d_cosim
maps its input vector onto the wrapper's inputs in declaration order
(``rst_n``, ``ref_clk``, ``early``, ``fb``, ``reg_write``, ``reg_addr``,
``reg_wdata``) and its output vector onto the outputs, each port MSB first.
Each port must stay within 32 bits. The Verilator route was not taken
because its shim cannot carry an output vector wider than 32 bits.

``benches/controller_link.spice`` wraps the d_cosim instance for decks.
An adc_bridge draws no current, so each input is loaded by the kit cell that
receives it on silicon: ``ref_clk`` by a ``sky130_fd_sc_hd__clkbuf_4`` (the
root of the controller's clock tree), ``fb`` by a
``sky130_fd_sc_hd__clkbuf_1`` (the Gray counter's clock) and ``early`` by a
``sky130_fd_sc_hd__buf_1``. These cells form the subcircuit
``controller_inputs``, and their outputs enter the adc_bridges at half the
supply with a 1 ps delay. Note that an adc_bridge reports a crossing at the
first time point after it, so an edge can move by up to one time step. The
d_cosim output delay is 300 ps, and every output that reaches an analog
block goes through a dac_bridge (100 ps edges) and a
``sky130_fd_sc_hd__buf_2``. The status and monitor outputs have a dac_bridge
only. ``pll_core`` brings ``fb`` out after ``early`` for the link. d_cosim
looks for ``build/cosim/controller.vvp`` relative to the directory that
ngspice runs in.

Reset parameters
----------------

The reset values of the writable registers are parameters of ``controller``
and ``controller_cosim``. A bench can compile its own image with other values
through ``-P controller_cosim.NAME=value``. The defaults give the reset values
in the register table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Type
     - Default
   * - ``CTRL_RESET``
     - ``logic [15:0]``
     - 0x780C
   * - ``BAND_RESET``
     - ``logic [4:0]``
     - 16
   * - ``FINE_RESET``
     - ``logic [9:0]``
     - 512
   * - ``GEAR0_RESET`` to ``GEAR3_RESET``
     - ``logic [15:0]``
     - 0x43F6, 0x43E4, 0x43D2, 0xF7C0
   * - ``ACQ_RESET``, ``TIMEOUT_RESET``, ``GUARD_RESET``
     - ``logic [15:0]``
     - 0xFDF7, 1024, 0xA030
   * - ``START_AT_RESET``
     - ``bit``
     - 0

``START_AT_RESET`` is meant for transistor runs that start every block at its
operating point from preset voltages. When it is set, the controller stands
in reset where a gear-0 or final-gear start reaches SYNC:

- ``bias_en`` and ``ring_en`` are high and ``band`` is ``BAND_RESET``,
- the integral is ``FINE_RESET`` times 4 and the fine code is ``FINE_RESET``,
- the gear is 0 and ``div_sync`` is low.

On the first falling edge after the synchronised release ``div_sync`` rises
for one reference cycle, and tracking starts as it does after a normal start,
in gear 0 or in gear 3 as the start state in ``CTRL_RESET`` says. The bias
wait and the ring check are skipped. ``CTRL_RESET`` must hold an enabled
gear-0 or final-gear start (0x504D or 0x506D for N = 20). With
``START_AT_RESET`` clear, ``band`` resets to 16 and the fine code to 0
whatever the other parameters are.

After a CTRL write that starts a gear-0 or final-gear start on a running
ring, ``div_sync`` falls max(bias wait, 1) + 10 cycles after the rising edge
that takes the write, half a cycle later.

Verification
------------

``make rtl-test`` runs ``rtl/tb/controller_tb.sv`` in Icarus. Its loop model
has a ring whose period grows by 3.5 % a band and whose frequency rises by
98 ppm a code, a divider that is held by ``div_sync`` and restarts 400 ps
late, and a detector that compares the rising reference edge with the nearest
feedback edge, so the phase wraps every feedback cycle. The ring walks by
0.5 ps rms a half cycle and the detector adds 2 ps rms, both from a fixed
seed. The cases are:

- register reset values, writes and reads, and the bias wait for 0, 1, 13,
  120 and 255 cycles and for writes during the count,
- every fine code through the decoder, whose lines wait for the falling edge,
- the filter against a real-valued model and hand-worked values in each gear
  and at both rails, and acquisition steps of 128 and 256,
- the ``START_AT_RESET`` instance, its reset state, the ``div_sync`` pulse and
  the gear steps to lock,
- band search and lock at 640 MHz, at 800 MHz with a ring 7 % slow and at
  480 MHz with a ring 2 % fast (band, measured band step, frequency and
  phase in lock),
- acquisition from 2 % off with the override, 4000 cycles of lock without a
  loss, and a stuck detector after lock with and without auto-relock,
- the rail guard for a target 10 codes above code 1023, for a target 4.5 %
  below a band's centre, and with no band left (``cal_fail`` from a gear-0
  start 1 % fast at code 0 of band 31, before the timeout),
- the target above code 1023 with the band override, which must keep the
  band and end in the timeout,
- a target midway between bands 0 and 1 of a ring with a 7.8 % band step
  (N = 20, near code 135 of band 0 and code 899 of band 1), which must lock
  in one of them with no rail hop,
- a search beyond the slowest band (``cal_fail``) and the restart by a write
  of N,
- N = 16 in the band for 800 MHz, which must never leave gear 0 and must
  end in the timeout,
- N written in lock from 20 to 12 and to 16, relocking each time,
- an in-lock band step from a slowly drifting ring, which must keep
  ``lock``, move I by the measured step and descend from gear 0 again,
- a gear-0 window shortened from 64 to 8 after 30 updates,
- the final-gear start and a GEAR_SELECT write,
- a ring that gives no feedback edge, and disable and reset,
- every change of the 36 DAC lines at a falling edge and equal to the decoded
  fine code.

The last line reads ``N passed, N failed`` and the exit code is non-zero on a
failure. ``make logic-reset`` runs ``rtl/tb/reset_tb.sv``, which releases
reset four times with random bus inputs, detector bits and feedback period,
for a normal and a ``START_AT_RESET`` instance. Reset is low from the start
and ``fb`` stays idle until the first release, as in d_cosim, so nothing but
the reset may clear the feedback counter. It counts every output bit
that is X or Z at both clock phases over 400 cycles after each release, prints
``unknown_outputs = N`` and passes only on a finished run with N = 0.
``make rtl-lint`` runs Verilator ``--lint-only -Wall`` and a Yosys read and
synthesis through ``read_slang``.

Results
-------

``make rtl-test`` passes its 148 checks, ``make logic-reset`` reads
``unknown_outputs = 0`` over 3200 samples, and ``make rtl-lint`` gives no
warning.

The loop bench at tt (``signoff sim signoff/buttress_gear.toml loop --corner
tt``, schematic of every block, commit 9aba747) gave the figures below. It
has not been run since the rail guard moved to settled windows. The
settling run starts in gear 0 from the preset codes and the transistor run
in the final gear, both through ``START_AT_RESET``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Settling run: gears 1, 2, 3 entered (cycles after the release)
     - 32, 40, 64
   * - Settling run: lock flag (cycles after the release), ``locked_cycles``
     - 96, 53
   * - Transistor run: judged decisions, of them in the final gear
     - 18, 6
   * - Transistor run: ``count_errors``, ``wrong_corrections``
     - 0, 0
   * - CPU time: tuning, placement, settling run, transistor run
     - 531, 176, 96, 906 s

We replayed the recorded feedback edges and decisions of the settling run
through the controller in Icarus. Every window was decided as in ngspice, and
each window that failed did so on its ripple or on one missing detector sign,
never on its feedback count. The same replay of a settling run with the
earlier controller (no feedback count, no load on ``fb``, same tuning, run in
the same folder) gave the same window decisions from the new gear rule as
from the old one. That run locked at cycle 75 with 77 locked cycles. The later
lock of the present run comes from the clock buffer that now loads ``fb``.
The first feedback edges of the two records lie 0.8 to 1.5 ps apart, the
detector decisions part within a few cycles, and the final gear needed two
more windows before its ripple passed.

Behavioural loop
----------------

``benches/dev/loop_behavioural.py`` closes the loop in ngspice around the
co-simulated controller with the behavioural blocks of
``benches/dev/behavioural.spice``, which have the ports of the transistor
blocks. It starts in gear 0 from BAND 16 and FINE 512 (18 codes below the
800 MHz code of the behavioural ring) with 8-update windows. After
``div_sync`` the divider lands anywhere within one prescaled period of the
reference edge, so a first short run finds the landing and the reference
step is sized to leave the first decision exactly 500 ps early. ``--cost``
runs ``cosim_cost.sp`` with and without the controller and takes the
difference. ``make dev-test`` checks the edge and phase helpers of the
script.

The run below was made on the controller before the feedback count and the
calibration states were added, and it has not been repeated since. It used
the tt models for the standard cells, a 20 ps step limit and trap
integration.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - divider landing after the restart (feedback early)
     - 1342 ps
   * - phase error at the first decision
     - 498.3 ps
   * - reference cycles from the release to ``lock``
     - 55.96
   * - worst phase error over the 16 cycles after lock
     - 8.1 ps
   * - time points per reference cycle (100 cycles)
     - 1661
   * - transient CPU per reference cycle, whole loop
     - 15.0 s
   * - transient CPU per reference cycle, co-simulation alone
     - 37.7 ms

Almost all of the loop's CPU time goes to the 46 ``buf_2`` cells. A 950 ns
stretch of the same deck took about 6 ms a time point with them and 0.7 ms
with resistors in their place.
