detector path offset and metastability: ref_buffer and div_counter into strongarm_bbpd
* signoff drops the next lines and loads the models and cells of each corner itself
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/ref_buffer.spice
.include ../analog/tspc_div2.spice
.include ../analog/div_counter.spice
.include ../analog/strongarm_bbpd.spice

.param vdd=1.8

* SUPPLY
vsupply vdd 0 {vdd}

* REFERENCE PATH
* One reference edge with 200 ps edges behind a standard-cell inverter
vreference reference_source 0 pwl 0 {vdd} 180p {vdd} 380p 0
xreference_pad reference_source 0 0 vdd vdd ref_in sky130_fd_sc_hd__inv_2
xref_buffer vdd 0 ref_in ref_clk ref_buffer
xcontroller ref_clk 0 0 vdd vdd controller_clock sky130_fd_sc_hd__clkbuf_2
cw_controller controller_clock 0 10f
cw_ref_clk ref_clk 0 10f

* FEEDBACK PATH
* One input edge with 800 MHz edge rates toggles the prescaler, whose falling output clocks the
* output flops of the counter. Each run moves this edge.
vclock clock_source 0 pwl 0 {vdd} 150p {vdd} 190p 0
xclock_driver clock_source 0 0 vdd vdd divider_clock sky130_fd_sc_hd__inv_4
xprescaler vdd 0 vdd divider_clock prescaled tspc_div2
vsel0 sel0 0 0
vsel1 sel1 0 {vdd}
vsync sync 0 0
xcounter vdd 0 vdd prescaled sel0 sel1 sync fb fbb div_counter
cw_div_in divider_clock 0 4f
cw_prescaled prescaled 0 3f
cw_fb fb 0 3f
cw_fbb fbb 0 3f

* DETECTOR AND LOADS
xdut vdd 0 ref_clk fb fbb early late strongarm_bbpd
xearly_buffer early 0 0 vdd vdd early_out sky130_fd_sc_hd__buf_2
cw_early early_out 0 10f
cw_late late 0 2f

* START STATE
* Each run starts from the operating point one prescaled edge before fb rises. The counter holds
* its terminal count with fb low, the prescaler output is high, and the detector is precharged
* with the SR latch at late. The dynamic and kept nodes below have no DC path, so they are set
* here or the operating point is singular. From this state the prescaled edge reaches fb within
* 0.2 ps of the delay of a divider running at 800 MHz (tt).
.ic v(xprescaler.state)={vdd}
.ic v(xcounter.sync_dynamic)={vdd} v(xcounter.term_dynamic)=0
.ic v(xcounter.state)=0 v(xcounter.state_n)={vdd}
.ic v(early)=0 v(late)={vdd}

* reltol 1e-3 with a 6 ps step limit reads the flip within 0.01 ps of reltol 1e-4 at tt, ss and ff.
.options method=trap reltol=1e-3

.control
set num_threads=1

* Each run measures advance (ref_in rising minus prescaled falling, both at mid-supply, ps),
* resolve (ref_clk to a split of vdd/2 between the latch outputs, ps) and decision (1 for early).
* Zero advance is the divider's nominal timing, where the reference edge at ref_in meets the
* prescaled edge that launches fb.
let supply_level = @vsupply[dc]
set supply_level = "$&supply_level"
set stop_time = 1250p
set span = 80e-12
set steps = 6
let run_advance = vector(16)
let run_resolve = vector(16)

* BISECTION
* The first run has fb ahead by the whole span and must decide early. The advance moves one for
* one with the skew, so that run places the bracket between advances of 30 ps and -45 ps, which
* hold the flip at every corner with a wide margin. An end counts only once a run has decided
* there, and a flip outside the bracket stops the bench. Six halvings leave 1.2 ps between the
* ends, so the offset is read to within 0.6 ps, under a twentieth of the row's least margin
* over the corners.
* The later runs end four times the first run's resolve time after the clock, which by the fitted
* tau leaves only a run within about 1e-6 ps of the flip unresolved. Such a run stops the bench.
let k = 0
while k < $steps + 1
  if k = 0
    let s = -$span
  else
    let s = ($low + $high)/2
  end
  let edge_start = 150p + s
  let edge_end = 190p + s
  set edge_start = "$&edge_start"
  set edge_end = "$&edge_end"
  alter @vclock[pwl] = [ 0 $supply_level $edge_start $supply_level $edge_end 0 ]
  tran 6p $stop_time
  meas tran supply find v(vdd) at=50p
  let half = supply/2
  let split = abs(v(xdut.set_b)-v(xdut.reset_b))
  meas tran reference_edge when v(ref_in)=$&half rise=1
  meas tran prescaled_edge when v(prescaled)=$&half fall=1
  meas tran clock_edge when v(ref_clk)=$&half rise=1
  meas tran split_edge when split=$&half rise=1
  let probe_time = $stop_time - 10p
  meas tran early_end find v(early) at=$&probe_time
  meas tran late_end find v(late) at=$&probe_time
  let advance = (reference_edge - prescaled_edge)*1e12
  let resolve = (split_edge - clock_edge)*1e12
  let decision = early_end gt late_end
  if abs(early_end - late_end) lt half
    echo "Error: the decision at skew $&s is unresolved at the end of the run"
  end
  let const.run_advance[k] = advance
  let const.run_resolve[k] = resolve
  if k = 0
    if decision = 0
      echo "Error: fb ahead of the reference by the whole span gave late"
    end
    set far_resolve = "$&resolve"
    let run_stop = clock_edge + 4e-12 * resolve
    set stop_time = "$&run_stop"
    let bracket_low = s + (advance - 30)*1e-12
    if bracket_low lt -$span
      let bracket_low = -$span
    end
    let bracket_high = s + (advance + 45)*1e-12
    set low = "$&bracket_low"
    set high = "$&bracket_high"
    set low_seen = 0
    set high_seen = 0
  end
  if decision = 1
    if s ge $low
      set low = "$&s"
      set low_advance = "$&advance"
      set low_seen = 1
    end
  else
    set high = "$&s"
    set high_advance = "$&advance"
    set high_seen = 1
  end
  destroy all
  let k = k + 1
end
if $low_seen = 0
  echo "Error: no run decided early inside the bracket, so the flip lies below it"
end
if $high_seen = 0
  echo "Error: no run decided late inside the bracket, so the flip lies above it"
end
let offset = ($low_advance + $high_advance)/2
set flip = "$&offset"

* METASTABILITY
* Near the flip the resolve time falls by tau for each e-fold of distance, so tau and the
* intercept are fitted to the halvings that landed 2 to 32 ps from the flip, since closer runs
* carry the 0.6 ps uncertainty of the flip. The window is the advance range in which the latch
* takes twice as long as in the first run.
let count = 0
let sum_x = 0
let sum_y = 0
let sum_xx = 0
let sum_xy = 0
let index = 1
while index < $steps + 1
  let distance = abs(run_advance[index] - offset)
  if distance ge 2
    if distance le 32
      let x = ln(distance)
      let count = count + 1
      let sum_x = sum_x + x
      let sum_y = sum_y + run_resolve[index]
      let sum_xx = sum_xx + x*x
      let sum_xy = sum_xy + x*run_resolve[index]
    end
  end
  let index = index + 1
end
let spread = count*sum_xx - sum_x*sum_x
if count ge 2
  if spread gt 0.25*count*count
    let tau = -(count*sum_xy - sum_x*sum_y)/spread
    let intercept = (sum_y + tau*sum_x)/count
    let window = 2*exp((intercept - 2*$far_resolve)/tau)
    echo "tau_ps = $&tau"
    echo "meta_window_ps = $&window"
    echo "tau_runs = $&count"
  else
    echo "tau and window not fitted: the runs 2 to 32 ps from the flip span too little distance"
  end
else
  echo "tau and window not fitted: fewer than two runs landed 2 to 32 ps from the flip"
end

* CPU TIME
* ngspice keeps the user CPU time of its analyses, summed over the runs of this circuit, and
* prints it only as a sentence, so the number is read back from a file.
rusage time > cpu_time.txt
set cpu_seconds = `tr -dc 0-9. < cpu_time.txt`

* FIGURES
echo "offset_ps = $flip"
echo "resolve_ps = $far_resolve"
echo "cpu_s = $cpu_seconds"
.endc
.end
