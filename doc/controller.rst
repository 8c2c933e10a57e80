Controller
==========

The controller is synthesisable SystemVerilog in ``rtl/`` (top ``controller``,
one module a file). It runs on the 40 MHz reference. Registers and the
start-up sequencer use the rising edge, while the loop filter, the gear logic
and ``div_sync`` use the falling edge, so the detector decision made on the
rising edge is taken half a cycle later (loop delay D = 1/2). ``rst_n`` is
asserted asynchronously and released through a two-flop synchroniser.

Normal operation
----------------

With the start state set to gear 0 and ``enable`` written, the sequencer
raises ``bias_en`` and ``ring_en`` together with the BAND preset on
``band``, waits for the bias and the ring to settle, and passes through SYNC
into tracking. In SYNC,
``div_sync`` is high for exactly one reference cycle and falls on a falling
edge. The decision that the release edge would take was made while the
divider was held, so it is skipped and the first filter update is on the
next falling edge. Until then the integral register
holds the FINE preset and the fine code equals it.

The bias wait is set in reference cycles by the CTRL field. The sequencer
leaves the wait exactly that number of cycles after ``bias_en`` rises, except that a wait of
0 takes one cycle like a wait of 1. The count is compared with
greater-or-equal, so a shorter wait written during the count ends it on the
next edge and a longer one extends it.

The reset value of 120 cycles (3 us) is the limit of the own row
``ring_settling``. It covers the ring's start from its latched state and its
frequency settling to 0.2 % with ``bias_en`` and ``ring_en`` rising together
at tt (2150 ns) and at ss, -40 C, 1.71 V with high passives (2500 ns), but not
at ff, -40 C, 1.71 V, where the ring still drifts after 4.2 us (``signoff
sim`` of the bias bench, schematic). The ring is enabled with the bias, so
the wait covers the ring's start and its settling, and the divider is
released only after it. A check that the feedback count advances before the
release is not built yet.

On every update the detector bit gives e = -1 when ``early`` is high and +1
otherwise, and we compute

- I_next = I + alpha e, saturated to 0 to 1023.75 (I carries two fractional
  bits),
- fine = floor(I_next) + beta e, saturated to 0 to 1023,

and register both. A higher fine code means a higher frequency. The fine
code drives ``fine_therm`` (its 5 MSBs as a thermometer code, line k high
when the MSBs exceed k) and ``fine_bin`` (its 5 LSBs).

Each gear runs in windows of its own length. At the end of a window the gear
steps on when all three hold:

- the integral ripple over the window (largest minus smallest I after each
  update) is under the threshold times alpha,
- both detector signs were seen in the window,
- the integer part of I is more than beta + 32 from 0 and from 1023.

A window that fails is followed by a new one in the same gear. In gear 3 a
passing window sets ``lock``. Clearing ``enable`` returns to idle, clears
gear and lock, and reloads the presets.

The final-gear start (start state 3) runs exactly as the gear-0 start, except
that tracking begins in gear 3 with the FINE preset in the integral. It is
meant for runs that begin in lock. A write to GEAR_SELECT while tracking puts
the gear in its data field on the next falling edge, starts a new window and
clears ``lock``. The integral register is kept, and the filter update on
that edge still uses the old gear, so the new gains act from the next update.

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
     - preset fine code
     - 0x0200
   * - 3 to 6
     - GEAR0 to GEAR3
     - 2:0
     - beta shift, beta = 2^n
     - 0x43F6, 0x43E4, 0x43D2, 0x47C0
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
     - 2:0
     - state: 0 idle, 1 bias wait, 2 band search, 3 acquisition, 4 sync,
       5 tracking
     - 0x1000
   * -
     -
     - 4:3
     - gear
     -
   * -
     -
     - 5, 6, 7
     - lock, loss_of_lock, cal_fail
     -
   * -
     -
     - 12:8
     - band
     -
   * - 8
     - CODE (read)
     - 9:0
     - fine code
     - FINE while idle
   * - 9
     - GEAR_SELECT (write)
     - 1:0
     - gear to enter while tracking, reads 0
     -

The gear reset values give (beta, alpha) = (64, 16), (16, 4), (4, 1) and
(1, 1/4), a threshold of 4 alpha, and windows of 16, 16, 16 and 32 updates.

Outputs
-------

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Meaning
   * - ``bias_en``, ``ring_en``
     - 1
     - registered enables for the bias and the ring
   * - ``band``
     - 5
     - coarse band, reset 16
   * - ``fine_therm``, ``fine_bin``
     - 31, 5
     - fine DAC lines, all zero at code 0
   * - ``n_sel``
     - 2
     - 00, 01, 10 for N/2 = 6, 8, 10
   * - ``div_sync``
     - 1
     - divider restart, falling-edge register
   * - ``lock``, ``loss_of_lock``, ``cal_fail``
     - 1
     - status
   * - ``gear``, ``fine``
     - 2, 10
     - monitors for the testbenches
   * - ``integral``, ``window_cycles``
     - 12, 6
     - monitors: the integral register in quarter LSB, and the updates into
       the present gear window

Not built yet
-------------

Band search, frequency acquisition, the rail guard, loss-of-lock detection,
state timeouts and the restart on a write to N, BAND or the override enable
are not built. The sequencer stops in the band search or acquisition state
when the start state asks for it, ``band`` keeps 16 unless the override or
the gear-0 start loads BAND, and ``loss_of_lock`` and ``cal_fail`` are tied
low. The auto-relock bit is stored but has no effect yet.

Co-simulation
-------------

ngspice runs the controller through d_cosim with Icarus Verilog
(``simulation="ivlng"``). ``make cosim`` compiles ``rtl/controller_cosim.sv``
and the RTL into ``build/cosim/controller.vvp``. The wrapper adds a 1 ps
timescale, because the Icarus shim reports output times in the top module's
time unit, and passes the reset parameters on to ``controller``. d_cosim
maps its input vector onto the wrapper's inputs in declaration order and its
output vector onto the outputs, each port MSB first. Each port must stay
within 32 bits. The Verilator route was not taken because its shim cannot
carry an output vector wider than 32 bits.

``benches/controller_link.spice`` wraps the d_cosim instance for decks.
An adc_bridge draws no current, so ``ref_clk`` is loaded by a
``sky130_fd_sc_hd__clkbuf_4`` (the root of the controller's clock tree) and
``early`` by a ``sky130_fd_sc_hd__buf_1`` (its input buffer), as on silicon.
These two cells form the subcircuit ``controller_inputs``, and their outputs
enter the adc_bridges at half the supply with a 1 ps delay. Note that an adc_bridge reports a crossing at the first time
point after it, so an edge can move by up to one time step. The d_cosim
output delay is 300 ps, and every output that reaches an analog block goes
through a dac_bridge (100 ps edges) and a ``sky130_fd_sc_hd__buf_2``. The
status and monitor outputs have a dac_bridge only. d_cosim looks for
``build/cosim/controller.vvp`` relative to the directory that ngspice runs
in.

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
     - 0x43F6, 0x43E4, 0x43D2, 0x47C0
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
in gear 0 or in gear 3 as the start state in ``CTRL_RESET`` says.
``CTRL_RESET`` must hold an enabled gear-0 or final-gear start (0x504D or
0x506D for N = 20), because the sequencer otherwise drops to idle on the
first edge after the release. With ``START_AT_RESET`` clear, ``band`` resets to 16 and the fine
code to 0 whatever the other parameters are.

Verification
------------

``make rtl-test`` runs ``rtl/tb/controller_tb.sv`` in Icarus. It checks
register reset values and writes, every fine code through the decoder, the
filter against a real-valued model and hand-worked values in each gear
(including both rails), the ``div_sync`` pulse and the first update after
it, the bias wait for 0, 1, 13, 120 (reset) and 255 cycles and for writes during
the count, and closed-loop gear stepping against a phase-domain loop model
with 98 ppm a code. A shadow of the gear rule checks the gear and lock at every
update. Negative cases hold the detector at one sign, pin the integral at the
rail and park it inside the rail margin, and none of them may leave gear 0.
The reset test fails on any unknown output. A second instance, built through
``controller_cosim`` with ``START_AT_RESET`` set, checks the outputs, the
state and the integral in reset, the ``div_sync`` pulse after the release and
the gear steps to lock. A final-gear start is checked for its first update
(one quarter LSB on the integral and one code of proportional step), and a
GEAR_SELECT write while tracking for the gear, the window count and the
integral on the edge that takes it and for the gear-0 steps after it. The last line reads ``N passed, N failed`` and the
exit code is non-zero on a failure.
``make rtl-lint`` runs Verilator ``--lint-only -Wall`` and a Yosys read and
synthesis through ``read_slang``.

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

The run below used the tt models for the standard cells, a 20 ps step limit
and trap integration.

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
