Loop model
==========

The loop model is an event-driven C++ loop around the Verilated controller
(``model/``, built by ``make all`` into ``build/bin/bg_model``). The ring,
the divider and the detector are written as their equations, fitted at each
corner to a plant file, and the controller is the RTL of ``rtl/`` itself.
One reference cycle costs a handful of events, so a lock case takes a few
milliseconds and the long noise runs well under a second.

Events of a reference cycle
---------------------------

Each call of ``Loop::step`` runs one reference cycle:

- The rising reference edge clocks the controller. A register write queued
  for the cycle is on the bus at that edge.
- A quarter period later the detector's decision for that edge is put on
  ``early``. By then every fb edge near the sampling instant is known, and
  the controller reads ``early`` only on the falling edge.
- The falling edge clocks the loop filter. New band and fine codes, read
  from the DAC lines (``fine_therm``, ``fine_bin``), reach the ring
  ``code_delay_ns`` later. A fall of ``div_sync`` restarts the divider.

Between these edges the model handles, in time order, the arrivals of code
changes, the divider's terminal counts, the fb edges and the phase samples
of the noise scenario. Every change of the ring's frequency is an event, so
the ring's phase has a closed form between any two of them.

Ring
~~~~

The settled frequency of band b at fine code k is

    F(b, k) = band_mhz[b] x r(b, k) x (1 + s_V (V - V0)) x (1 + s_T (T - T0))

where r(b, k) is the fine curve, interpolated linearly in the code and then
by band index between bands 0, 16 and 31, and s_V and s_T are the plant's
supply and temperature sensitivities about the corner's own V0 and T0.

A code step of F by dF arrives ``code_delay_ns`` after the falling edge
that registers it. A part (1 - a) dF arrives at once and the rest a dF
through a first-order tail with time constant tau (``tail_fraction``,
``tail_tau_ns``). With R the part of past steps still to arrive and y the
fractional frequency noise of the present cycle, the ring runs at

    f(t) = (F - R exp(-(t - t0)/tau)) (1 + y)

and its phase in cycles is

    phi(t) = phi(t0) + (1 + y) (F (t - t0) - R tau (1 - exp(-(t - t0)/tau)))

A band change arrives in the same way and with the same tail, because it
moves ``vring`` through the same filtered header. The plant gives no
separate figure for it. The phase is monotone, so the time at which it
reaches the next terminal count is solved by Newton's method on this closed
form, to 1e-17 s.

Divider
~~~~~~~

fb rises ``divider_delay_ps`` after the ring's phase crosses each multiple
of N cycles. It falls ``fb_duty`` of N ring periods later. While
``div_sync`` is high the divider is held and fb stays low. At the fall of
``div_sync`` the count restarts from the next ring edge, and the first
period is N/2 ring periods, so the first fb edge lands near the next rising
reference edge. A new N is taken at the next terminal count. Before the
first restart the divider counts freely from time 0.

Detector
~~~~~~~~

The StrongARM samples the fb waveform at ref + ``detector_offset_ps`` less a
Gaussian draw of ``detector_noise_ps``. fb high at that instant reads as
early, so early holds when t_fb - t_ref + n < offset, and a duty far from
50 % shows when the phase error is large. When an fb edge, rising or
falling, lies within half of ``detector_window_ps`` of the sampling instant,
the decision is a seeded coin flip. The error seen by the detector is the
nearest fb rising edge less the reference edge, plus the same noise draw.
``fb_edge_ps`` is read and checked, but the measured offset and window
already carry the edge, so it does not enter the decision.

Noise
~~~~~

The ring's noise is a fractional frequency offset y, drawn once per
reference cycle and held over it.

- White FM: c = 10^(L_w/10) (1 MHz)^2 / f0^2 from ``ring_white_dbc`` at
  ``ring_noise_mhz``. A cycle of length T gets a Gaussian y of variance c/T,
  so its timing error has variance c T.
- Flicker FM: the rest of ``ring_l1mhz_dbc`` is taken as 1/f^3 at 1 MHz,
  which gives S_y(f) = h/f with h = 2 L_f (1 MHz)^3 / f0^2. It is the sum of
  nine first-order processes with corners at two a decade from 1 kHz to
  10 MHz and equal variances h ln(sqrt(10)), each updated exactly once a
  cycle. The sum follows h/f within about 1 dB between the corners.

Both are read at ``ring_noise_mhz`` and applied as fractional frequency
noise in every band. Holding y over a cycle leaves out the ring's noise
above about 20 MHz. The reference is ideal 40 MHz edges, which can be moved
by a phase step or a phase offset. Reference noise is out of scope. Every
draw comes from a seeded ``std::mt19937_64``, and each scenario prints its
base seed and the seeds of its worst case.

Controller harness
------------------

The controller is Verilated from ``rtl/`` with its reset parameters and
programmed only through the register bus, so the model runs the same
register sequence as a chip. The harness holds reset for two cycles, then
writes FINE, BAND, the gear words it needs and CTRL, one a cycle, with a
bias wait of one cycle. The ring runs from time 0 at the preset codes, as
it would after the bias wait, and follows the controller's lines once
``ring_en`` is high. The controller's ``fb`` input is driven from the
model's fb edges in time order, so its Gray counter, the ring-alive check,
band search, acquisition and the window counts see the model's divider.

The model's parts are a small C++ API that a second program can use:

.. list-table::
   :header-rows: 1

   * - Header
     - Contents
   * - ``model/plant.hpp``
     - ``Plant``, ``read_plant``, ``ring_frequency``, the noise constants
   * - ``model/ring.hpp``, ``model/noise.hpp``
     - ``Ring`` (closed-form phase, codes, supply, temperature, trim),
       ``RingNoise``
   * - ``model/divider.hpp``, ``model/detector.hpp``
     - ``Divider``, ``Detector`` and its ``Decision``
   * - ``model/controller.hpp``
     - ``Controller`` (edges, bus writes and reads, output and DAC lines,
       an observer called after every evaluation), register addresses and
       ``gear_word``
   * - ``model/loop.hpp``
     - ``Loop``: one reference cycle a ``step()``, with its ``CycleRecord``,
       reference shifts, environment changes and a forced decision (a stuck
       detector)
   * - ``model/session.hpp``
     - ``Session``: a ``Loop`` with its start-up register writes and the
       lock criterion, ``Program``, the preset helpers
   * - ``model/measure.hpp``
     - lock detection, worst and median over cases, spectra, jitter, tones,
       step response

Scenarios
---------

``bg_model PLANT SCENARIO [--option value ...]`` prints its figures as
``name = number`` lines, and notes and traces as lines starting with ``#``.
It exits non-zero when the plant file is wrong, an option is unknown, or a
scenario cannot give its figures. A loop that never locks or slips cycles
is a result, not an error, so the scenario still prints its figures and
the rows judge them. ``--seed`` sets the base seed of every
scenario and ``--trace FILE`` writes one line a reference cycle (time,
phase error, decision, state, gear, band, code, integral, lock flag, ring
frequency). Every scenario prints ``cpu_us_per_cycle``, the model's CPU
time per reference cycle.

Lock is 16 consecutive reference cycles in the final gear with the fb
rising edge within 100 ps of its reference edge. Lock time runs from the
cycle in which ``ring_en`` rises to the end of the 16th such cycle.

.. list-table::
   :header-rows: 1

   * - Scenario
     - Run
     - Figures
   * - ``lock``
     - N = 12, 16 and 20. Acquisition start with the band override on the
       band whose ``band_mhz`` is nearest the target. The ring's table is
       trimmed so that it runs 2 % above or below the target at the
       acquisition's fine code of 512. 8 initial ring phases (spread over a
       feedback period and a ring period) and 4 seeds, up to 2000 cycles
       each.
     - ``lock_us`` (worst), ``lock_us_median``, ``lock_cases``,
       ``lock_failures``. Fails if no band runs within 10 % of the target.
   * - ``noise``
     - N = 16. Lock from the target code, then 2^15 cycles with ring and
       detector noise, and the same without noise.
     - ``jitter_ps``, ``detector_sigma_ps``, ``spur_dbc``, ``spur_mhz``,
       ``final_bw_mhz``, ``loop_gain_per_cycle``, ``l_1mhz_dbc``,
       ``slips``, ``lock_lost`` and the same two for the noise-free run
       (``quiet_slips``, ``quiet_lock_lost``)
   * - ``gains``
     - The plant's table and the controller's reset gear table.
     - ``acq_gain``, ``k_dco_khz_per_lsb``, ``loop_delay_cycles``,
       ``gear_ratio_min``
   * - ``step``
     - The transistor run's start and step, see below.
     - ``settle_ns``, ``undershoot_ps``, ``second_crossing_ns``,
       ``baseline_ps``, ``step_ps``, the state at the step, a phase trace
   * - ``drift``
     - Lock from band search at -40 C and 1.89 V, 400 cycles, then a ramp
       to 125 C and 1.71 V over 200 us and 400 cycles more.
     - ``lock_drops``, ``band_steps``, ``slips``, ``worst_phase_ps``,
       ``locked_at_start``, ``lock_flag_at_start``
   * - ``bandstep``
     - Lock from band search at the corner, then the temperature rises at
       the drift ramp's rate, past 125 C if need be, for up to 1000 us.
     - ``band_step_phase_ps``, ``band_step_frequency_ppm`` (largest over
       the 400 cycles from the step), ``lock_dropped``,
       ``locked_at_start``. Fails when the loop locked and no band step
       happens.

``--start gear0`` runs the lock cases from a gear-0 start with the fine
code that puts the ring 2 % off, for comparison. The drift and bandstep
runs start from band search, because the in-lock band step moves the
integral by the band step that band search measures, and a preset start
leaves it at zero. ``--final-threshold`` writes the final gear's ripple
threshold (in units of alpha) for the lock, noise, drift and bandstep runs.
The controller's reset value is 15 alpha. With 4 alpha no final-gear window
passes at the corner's noise (finding R-5), and the lock flag stays low
(drift at tt, ``lock_flag_at_start = 0``), although the lock criterion
above holds.

The drift ramp is 825 C a millisecond, 100 times faster than a die that
warms across the range in 20 ms.

Lost lock
~~~~~~~~~

A scenario whose loop does not lock goes on and reports it:

- In ``lock`` a case that never locks counts at the length of its run
  (``--cycles``, 2000 by default, about 50 us), so ``lock_us`` and
  ``lock_us_median`` are then lower bounds and ``lock_failures`` counts
  the cases.
- In ``noise`` each run starts its record at lock, or after 4000 cycles
  when the lock criterion never held. ``lock_lost`` is set when it never
  held or a cycle slipped in the record. The jitter and the spur are read
  over the whole record, slips included. A slip moves the timing error by
  a whole reference period, so it dominates ``jitter_ps``.
  ``final_bw_mhz`` is then no loop bandwidth, because the sigma it is
  linearised at is that of an unlocked loop, so the model bench prints no
  ``final_bw_mhz`` and row final_bandwidth reads no value, which fails it.
- In ``drift`` and ``bandstep`` the ramp starts after the 4000 cycles of
  the lock search with ``locked_at_start = 0``. ``bandstep`` then reads its
  figures from the start of the ramp and sets ``lock_dropped``.

A slip is a cycle without an fb rise within half a reference period of its
edge, or a jump of more than half a period between the errors of two
cycles, which is the nearest fb rise changing. A run of cycles without a
rise counts once.

Noise figures
~~~~~~~~~~~~~

The output phase is sampled four times a reference cycle as the ring's
timing error x(t) = t - phi(t) T_ref / N, over 2^15 cycles (a resolution of
1.2 kHz). ``jitter_ps`` integrates its Hann-window spectrum from 10 kHz to
20 MHz. ``detector_sigma_ps`` is the rms about the mean of the error seen by
the detector, detector noise included.

``spur_dbc`` is the largest line between 100 kHz and 40 MHz of the
noise-free run, read with a flat-top window, as one sideband of phase
modulation: 20 log10(pi f0 x_peak). The metastable decisions stay random in
that run, so its lines sit on a low floor.

``final_bw_mhz`` linearises the final gear at the detector sigma. A decision
of +1 or -1 on a Gaussian error of sigma has a mean of sqrt(2/pi) x/sigma
for small x, so

    K_BB = 2 / (sqrt(2 pi) sigma)
    G = beta (K_DCO / f) T_ref K_BB
    f_BW = G f_ref / (2 pi)

with beta of the programmed final gear and K_DCO/f the plant's fine gain at
the mean lock code. The factor 2 against the 1/(sqrt(2 pi) sigma) of a 0/1
detector is the one that the architecture's noise-window table uses (-92
dBc/Hz, 6.3 ps, 1.9 MHz).

Gains
~~~~~

``acq_gain`` is K_DCO beta_FA / (N f_ref) at the steepest segment of the
fine curve in any band, at N = 12, with beta_FA read from the controller's
ACQ register (``acq_beta``, 128 at reset). ``gear_ratio_min`` is the least
beta/alpha of the controller's gear table over (2D + 1)/2, with the loop
delay D = 1/2 + code_delay / T_ref (``loop_delay_cycles``).

Step
~~~~

The ``step`` scenario replays the loop bench's transistor run: N = 20, the
ring trimmed to 800 MHz at the start code, a final-gear start with gear
windows of 64, 64, 64 and 32 updates, and the reference edges after the
divider restart placed so that the first fb edge lands 85 ps late. After
six decisions a GEAR_SELECT write puts the controller in gear 0, and 3 ns
after that falling edge the reference steps 500 ps late. The response is
read by ``bg_measure``'s own step reader (``meas/step.cpp``): the baseline
over the five cycles before the step, the interpolated first and second
zero crossings and the undershoot between them.

The loop bench fits the start code, the fine gain at the lock code and the
divider delay in its tuning run, so they can be given as ``--code``,
``--band``, ``--fine-gain-ppm`` (a straight line through the start code)
and ``--divider-delay-ps``. ``--start-error-ps`` and ``--step-ps`` set the
placement and the step.

Plant file
----------

The model bench writes one plant file a corner from the block measurements
of its own run. It is plain text, one ``key = value [value ...]`` a line,
with ``#`` comments. Every key is required. A missing, unknown or repeated
key, a wrong count of values or a value that does not parse stops the model
with the file and line. A line ``# generated by ...`` at the top names the
run that made the file, and the model prints it.

.. list-table::
   :header-rows: 1

   * - Key
     - Values
     - Meaning
   * - ``corner``
     - 1 word
     - corner name, printed back
   * - ``vdd_v``, ``temp_c``
     - 1 each
     - supply and temperature of the corner
   * - ``band_mhz``
     - 32
     - ring frequency at fine code 512, bands 0 to 31, settled within about
       0.3 %
   * - ``fine_codes``
     - K, at least 5
     - ascending codes of the fine curve, from 0 to 1023, including 512
   * - ``fine_band0``, ``fine_band16``, ``fine_band31``
     - K each
     - f(band, code) / f(band, 512) at ``fine_codes``, rising
   * - ``supply_ppm_per_mv``
     - 1
     - df/f per mV of supply at fixed codes, signed
   * - ``temperature_ppm_per_c``
     - 1
     - df/f per degree at fixed codes, signed
   * - ``code_delay_ns``
     - 1
     - falling reference edge to the start of the ring's change, 0 to 25 ns
   * - ``tail_fraction``, ``tail_tau_ns``
     - 1 each
     - part of a code step that arrives slowly (0 if none), its time
       constant
   * - ``divider_delay_ps``
     - 1
     - ring edge of the terminal count to the fb crossing at the detector,
       not negative
   * - ``fb_duty``, ``fb_edge_ps``
     - 1 each
     - fb high time over its period, fb 20-80 % edge at the detector
   * - ``detector_offset_ps``
     - 1
     - t_fb - t_ref at which the decision flips (early below it)
   * - ``detector_window_ps``
     - 1
     - full width of the metastability window
   * - ``detector_noise_ps``
     - 1
     - rms input-referred timing noise of the detector path
   * - ``ring_l1mhz_dbc``, ``ring_noise_mhz``
     - 1 each
     - ring L(1 MHz), flicker included, and the ring frequency it was read at
   * - ``ring_white_dbc``
     - 1
     - the white (1/f^2) part alone at 1 MHz, equal to ``ring_l1mhz_dbc``
       if not separated

Measurements
------------

The model bench (``benches/model.py``, sign-off bench ``model``) measures
every figure of the plant file at its corner on the transistor netlists that
signoff supplies, writes ``plant.txt`` in its run folder and then runs the
model's scenarios on it. Nothing is kept from another bench or another run.

DCO table
~~~~~~~~~

Band readings come from ring_core (pll_core without the divider and
detector) with the header bypass held and the ring preset to a running state
from a 30 ns start run, as in the DCO bench. Two chained transients step
band 0 to 31 at fine 512 and then the fine codes 768, 1023, 256 and 0 over
bands 31, 16 and 0, so the DAC settles once for each code (20 ns) and the
bands step around it (2.5 ns). Each window holds 3.2 estimated periods. The
code lines sit behind about 1 kohm of poly instead of kit buffers, because
only settled windows are read and the buffers cost about a fifth of every
time point.

- At 25 ps a step the readings near 1 GHz are 0.15 to 0.2 % slow against
  a 10 ps step, less at lower frequencies, and the window noise is about
  100 ppm. We take the table as good to 0.3 %.
- The same table with kit-buffer lines read every band within 0.05 % of the
  poly-line table (development runs at tt).
- The fine curve is stored as f(code) / f(512) at codes 0, 256, 512, 768
  and 1023 in bands 0, 16 and 31.

Supply and temperature
~~~~~~~~~~~~~~~~~~~~~~

The sensitivities are read at fine 512 in the band whose mid-code reading
is nearest 640 MHz. Two settled band-end readings (start run, then a preset
run read in two windows within 300 ppm) are taken from copies of the
corner's model header at a shifted temperature and supply, and compared with
the table's reading of that band. The temperature goes to the far end of the
range (tt and ff to 125 C, ss to -40 C) and the supply by 90 mV toward
1.8 V (tt up to 1.89 V). The table reads up to about 450 ppm apart from a
settled band end, which is about 5 ppm per mV and 4 ppm per degree.

Code step
~~~~~~~~~

A ring_core deck with the kit buffers on the lines, vring preset to its
running level and the header filter active steps the code of that band from
384 to 640 at 40 ns and back at 160 ns, and runs to 280 ns.

- The code delay is read from the edges of clk_out. A parabola is fitted to
  the phase over 40 ns before the step and another over 40 ns starting
  20 ns after it, and both are taken to the time at which the line switches.
  The gap between them divided by the frequency change is the delay of an
  ideal step with the same phase, so a first-order lag reads as its time
  constant. It includes the line buffers, the DAC and vring, but not the
  controller's own clock-to-output. The step up and the step down must agree
  within 0.5 ns, and the plant takes their mean.
- The slow tail and its time constant come from the loop bench's curve fit
  over 10 ns windows. A 280 ns record cannot separate the two, so the time
  constant lands at the 2 us end of the search, as in the loop bench, and a
  negative fitted fraction is written as 0.

Divider and fb
~~~~~~~~~~~~~~

The whole pll_core runs at the code nearest 800 MHz with static lines, a
40 MHz reference through 50 ohm and the controller's input cells on ref_clk,
early and fb. div_sync is released at 6 ns with N = 12. Each fb rise is
traced back through the falling prescaled edge that launched it to the
rising div_in edge before that, and the divider delay is the mean of these
intervals. fb duty is read over the first whole fb period and the fb edge is
the slower 20 to 80 % rise.

Detector
~~~~~~~~

The detector bench's own deck (``benches/detector.sp``) runs with the
corner's models and netlists in place of its model and block lines. It gives
the flip point of t_fb - t_ref through the reference buffer, the divider's
output stage and the StrongARM (offset), the regeneration time constant,
and the window in which the latch takes twice as long as far from the flip
(window). Where its bisection leaves too few runs 2 to 32 ps from the flip to
fit the window, the deck runs again with its bracket shifted (25 and 50 ps,
then 35 and 40 ps), and the offset is kept from the first run.

The detector noise is an estimate, because devices are silent in transient.
Each node on the path to the latch (the three reference-buffer stages and
ref_clk, the counter's state and state_n, fb and fbb) carries a thermal noise
of sqrt(kT/C) when it switches, and this is turned into time by its slope at
mid-supply. C is read by an ac analysis at 1 GHz (enables low) and the slope
from the divider deck's transient (25 ps step bound, so the slope is a
secant and the estimate errs high). fb and fbb reach the latch
as a difference, so their noise and their slopes add. The latch's own input
noise is not included. The estimate is under 0.1 ps, well below the ring's
share of the detector sigma.

Ring noise
~~~~~~~~~~

The ring-noise script (ISF from 48 kicks, noise at 16 frozen phases) runs at
800 MHz inside the bench and gives L(1 MHz) with flicker, which is also the
own row ring_phase_noise. The white part is the ring's own node noise plus
the white floor of the ring-current noise (header and DAC), read at 1 GHz in
the same frozen-phase runs and carried to 1 MHz through the supply ISF.

Figures of the plant runs
~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from the model bench runs of ``make plants`` at tt,
ss and ff on the schematic netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band 0 / band 31 at fine 512 (MHz)
     - 1051.5 / 317.6
     - 890.8 / 236.5
     - 1257.1 / 436.4
   * - Supply (ppm per mV) / temperature (ppm per degree)
     - -31.0 / 205.5
     - -27.2 / 374.1
     - -22.7 / 292.1
   * - Code delay, up and down (ns)
     - 1.12, 1.23
     - 1.08, 1.52
     - 0.98, 0.97
   * - Slow tail (%, time constant in ns)
     - 0, 2000
     - 1.9, 2000
     - 3.6, 1099
   * - Divider delay (ps), fb duty, fb edge (ps)
     - 343, 0.500, 75
     - 457, 0.500, 102
     - 282, 0.500, 80
   * - Detector offset, window, noise (ps)
     - -6.97, 0.040, 0.086
     - -8.15, 0.149, 0.129
     - 1.27, 0.317, 0.057
   * - Ring L(1 MHz), white part (dBc/Hz)
     - -91.27, -99.35
     - -91.32, -98.13
     - -90.87, -99.99
   * - Bench CPU (s)
     - 1868
     - 1483
     - 1397

Results
-------

Sign-off figures
~~~~~~~~~~~~~~~~

The model bench fitted the model at tt, ss and ff in the CI run of f4534dd
(schematic netlists). Every loop row of the model is met at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - ``lock_us`` (worst of 192), median
     - 5.85, 4.40
     - 7.05, 4.61
     - 6.65, 4.49
     - 12 us (stretch 8)
   * - ``jitter_ps`` (estimate), detector sigma (ps)
     - 7.68, 7.65
     - 10.21, 10.17
     - 8.58, 8.64
     - 15 ps (stretch 12)
   * - ``spur_dbc``
     - -48.6
     - -46.0
     - -55.1
     - -35 dBc
   * - ``final_bw_mhz``
     - 1.79
     - 1.16
     - 1.59
     - 4 MHz
   * - ``acq_gain``
     - 0.031
     - 0.027
     - 0.036
     - 1
   * - ``gear_ratio_min`` (loop delay, cycles)
     - 3.82 (0.547)
     - 3.80 (0.552)
     - 3.85 (0.539)
     - above 1
   * - Ring L(1 MHz) (dBc/Hz)
     - -91.27
     - -91.32
     - -90.87
     - -94 to -90
   * - In-lock band step, phase (ps) and frequency (%)
     - 1070, 1.72
     - 178, 0.80
     - 211, 0.94
     - no lock drop
   * - Drift after lock: lock drops, band steps, worst phase (ps)
     - 0, 0, 79
     - 0, 1, 201
     - 0, 1, 359
     -
   * - Model CPU per reference cycle (us)
     - 7.9
     - 7.3
     - 10.1
     -
   * - Model bench CPU (s)
     - 1146
     - 1033
     - 1420
     -

The transistor run of the loop bench in the same CI run took 737, 654 and
779 CPU-s for about 20 reference cycles, some 35 s a cycle, so the model runs
a reference cycle about four million times faster.

Hand-made plants
~~~~~~~~~~~~~~~~

Before the model bench wrote plant files, the model ran on hand-made plant
files for tt, ss and ff in ``tests/cases/model/``. Their band ends, fine
gains, sensitivities, tails, divider duty, detector offset and ring noise
come from the project's recorded schematic runs, each named in the file.
The shape of the fine curve and the code delay are plan figures, and the
metastability window and detector noise (1 ps each) are assumed, because no
run has recorded them. Every figure below is from the model on these files,
with the default seed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - ``lock_us`` (worst of 192), median
     - 8.58, 4.71
     - 7.38, 4.65
     - 8.15, 5.05
     - 12 us
   * - ``jitter_ps``
     - 8.03
     - 7.85
     - 8.73
     - 15 ps
   * - ``spur_dbc``
     - -44.8
     - -59.3
     - -55.5
     - -35 dBc
   * - ``detector_sigma_ps``
     - 8.13
     - 7.88
     - 9.00
     -
   * - ``final_bw_mhz``
     - 1.73
     - 1.89
     - 1.51
     - 4 MHz
   * - ``acq_gain``
     - 0.031
     - 0.027
     - 0.037
     - 1
   * - ``gear_ratio_min`` (``loop_delay_cycles``)
     - 3.53 (0.632)
     - 3.51 (0.640)
     - 3.56 (0.624)
     - 1
   * - ``drift``: lock drops, band steps, worst phase (ps)
     - 0, 0, 47
     - 0, 0, 78
     - 0, 0, 49
     -
   * - ``bandstep``: phase (ps), frequency (ppm), lock dropped
     - 700, 13,410, no
     - 360, 10,982, no
     - 725, 13,943, no
     -

Every lock case locks, within the 12 us row and over the 8 us stretch row at
tt and ff. A 2 % offset at N = 16 slips an edge only every 50 cycles, so
the acquisition's quiet window of 32 cycles passes before the first slip,
and gear 0 then pulls in the whole offset. The lock time is mostly the gear
windows and this pull-in.

In the drift runs the supply's fall offsets most of the temperature's rise
at every corner, so the fine code never nears a rail and no band step is
needed. In the bandstep runs the band moves once at each corner, lock stays
set and no edge slips. The frequency excursion is what the integral's move
by the measured band step leaves of the band's own step, together with gear
0's proportional steps of 64 codes.

Step against the transistor run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran ``step`` with the lock code and the settled fine gain of the loop
bench's tuning run at each corner (``--code`` and ``--fine-gain-ppm``), on
the hand-made plant of that corner, and set the result beside the
transistor run of the same bench (both from the ``signoff sim`` runs in the
Transistor loop note, Results, on the schematics before the bias's supply
trim).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt model
     - tt transistors
     - ss model
     - ss transistors
     - ff model
     - ff transistors
   * - Code, fine gain (ppm)
     - 452, 115.7
     -
     - 368, 108.9
     -
     - 371, 114.9
     -
   * - Integral at the step (LSB)
     - 453.50
     - 453.50
     - 369.50
     - 369.50
     - 372.50
     - 372.50
   * - First zero crossing (ns)
     - 80.63
     - 79.27
     - 81.46
     - 80.83
     - 81.75
     - 78.92
   * - Undershoot (ps)
     - 199.4
     - 202
     - 190.8
     - 189
     - 179.7
     - 198
   * - Second zero crossing (ns)
     - 152.3
     - 151.0
     - 151.2
     - 150.3
     - 149.7
     - 150.0

The settling agrees within 4 % and the undershoot within 10 % at every
corner. At ff the tuning run's fit put 69 % of a code step in a 2 ns tail,
which the hand-made plant leaves out. With the plant's own curve instead of
the tuning run's gain (108.7 ppm at tt, 6 % lower) the undershoot reads
157 ps, 21 % less, so the fine gain at the lock code must come from the
same tuning run as the transistor run.

Cost
~~~~

The model's CPU time per reference cycle on this machine, with other
simulations running, is 9 to 11 us in the lock cases, 4 to 7 us in the
noise, drift and bandstep runs and 13 to 25 us in the step run, which is
mostly its start-up. The six scenarios together took 0.93, 0.92 and
1.00 CPU-seconds at tt, ss and ff, of which lock and noise took 0.4 s each.

Planted fault
-------------

``tests/faults/filter_resistor_short.patch`` draws the header filter's
resistor 3 um long where 30 um is meant, about 3 kohm in place of 30 kohm.
The filter corner moves from near 170 kHz to near 1.7 MHz, so the bias
chain's noise reaches the ring current at 1 MHz. Its [[fault]] entry must
fail the row ``ring_phase_noise``.

We ran the model bench on patched copies at tt, ss and ff
(``signoff sim signoff/buttress_gear.toml model --corner CORNER``,
schematic netlists, model figures on the plant that each run fitted). The
clean figures are those of the CI run of f4534dd:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt clean, patched
     - ss clean, patched
     - ff clean, patched
   * - ``l_1mhz_dbc`` (dBc/Hz)
     - -91.27, -81.76
     - -91.32, -81.39
     - -90.87, -82.33
   * - ``lock_us`` (worst of 192)
     - 5.85, 49.85 (1 case never locks)
     - 7.05, 49.85 (22 never lock)
     - 6.65, 24.65
   * - ``jitter_ps``
     - 7.68, 161.7
     - 10.21, 1833 (23 slips)
     - 8.58, 136.6

Each patched run finished and missed ``ring_phase_noise``, ``lock_time``
and ``jitter``. At ss the noise record lost lock, so no
``final_bw_mhz`` was printed.

Two slips of the fine DAC were tried first and not kept. With the fine
curve doubled about code 512 in the plant files of ``tests/cases/logic``,
``final_bw_mhz`` reads 3.78 to 3.91 MHz, under its 4 MHz limit. With the
DAC's reference drawn with two units where four are meant, the model bench
missed ``lock_time`` at tt (18.23 us) and ff (16.98 us), but at ss it
stopped in its code-step measurement (delays of 0.76 ns up and 1.60 ns
down, against an agreement of 0.5 ns), which is a failed bench and not a
failed row.

Tests
-----

``make model-test`` (part of ``make test``) runs ``tests/model/``: plant
files with a missing key, a bad number and a wrong count, which must fail,
and known answers for the ring's closed form and tail, the noise
constants, the white and flicker spectra, the free-running ring's L(f)
from 0.5 to 2 MHz against the plant's (within 7 %), the divider restart, the
detector's sign, duty and window, the free-running fb drift, the sign of
the first correction in the loop, lock detection, worst and median in both
orders, jitter and tone reading, the sideband level and the step reader.
A plant with round figures gives known gains, a bandwidth that follows its
formula from the printed sigma, a lock at 800 MHz, a refused lock at
480 MHz, where no band reaches, and an in-lock band step.

The slip count is checked on fb edges that walk either way by 7 % and 14 %
of a period a cycle, on errors near lock and across the wrap, and on
missing edges, and it must fail on an error beyond half a period or a bad
period. The output record must hold exactly four samples a cycle from any
starting cycle. The round plant with its fine range cut to 1 % either side
cannot lock: every lock case must count at its run's length, the noise run
must report the slips of its 684 MHz ring against 640 MHz within 2 % and
a jitter above 1 ns, and ``bg_model`` must exit zero on it.
