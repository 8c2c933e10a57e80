Divider testbench: tspc_div2 and div_counter between a d2s_buffer copy and the detector
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/d2s_buffer.spice
.include ../analog/tspc_div2.spice
.include ../analog/div_counter.spice
.include ../analog/ref_buffer.spice
.include ../analog/strongarm_bbpd.spice

.param vdd=1.8
.options method=trap klu

* SUPPLIES
vdrivers drivers 0 {vdd}
vbuffer buffer 0 {vdd}
vdivider divider 0 {vdd}
vdetector detector 0 {vdd}

* RING NODES
* Each node swings from 0 V to vdd - 0.4 V behind about 1 kohm of poly and 30 fF of ring wiring.
* inn is inp delayed by half a period, which for this symmetric pulse is the level less inp, so
* it is drawn from the same source and the solver meets half the breakpoints.
vlevel level 0 {vdd-0.4}
vnode_p source_p 0 pulse(0 {vdd-0.4} 0 120p 120p 505p 1.25n)
enode_n source_n level 0 source_p 1
xsource_p source_p inp 0 sky130_fd_pr__res_high_po_0p69 l=2
xsource_n source_n inn 0 sky130_fd_pr__res_high_po_0p69 l=2
cw_ring_p inp 0 30f
cw_ring_n inn 0 30f

* DIVIDER COPY OF THE OUTPUT BUFFER
xbuffer buffer 0 buffer inp inn div_in d2s_buffer
cw_div_in div_in 0 4f

* CONTROL INPUTS
vsel0 sel0_source 0 0
vsel1 sel1_source 0 0
vsync sync_source 0 pulse({vdd} 0 5n 40p 40p 1 2)
xsel0 sel0_source 0 0 drivers drivers sel0 sky130_fd_sc_hd__buf_1
xsel1 sel1_source 0 0 drivers drivers sel1 sky130_fd_sc_hd__buf_1
xsync sync_source 0 0 drivers drivers sync sky130_fd_sc_hd__buf_2

* DIVIDER
xprescaler divider 0 divider div_in prescaled tspc_div2
xcounter divider 0 divider prescaled sel0 sel1 sync fb fbb div_counter
cw_prescaled prescaled 0 3f
cw_fb fb 0 3f
cw_fbb fbb 0 3f

* REFERENCE PATH
* 40 MHz with 200 ps edges behind a standard-cell inverter
vreference reference_source 0 pulse({vdd} 0 2n 200p 200p 12.3n 25n)
xreference_pad reference_source 0 0 drivers drivers ref_in sky130_fd_sc_hd__inv_2
xref_buffer detector 0 ref_in ref_clk ref_buffer
xcontroller ref_clk 0 0 drivers drivers controller_clock sky130_fd_sc_hd__clkbuf_2
cw_controller controller_clock 0 10f
cw_ref_clk ref_clk 0 10f

* DETECTOR
xdetector detector 0 ref_clk fb fbb early_raw late strongarm_bbpd
xearly_driver early_raw 0 0 drivers drivers early sky130_fd_sc_hd__buf_2
cw_early early 0 10f

.control
set num_threads=1
let supply = @vdivider[dc]
let half = supply / 2
let level = supply - 0.4
set supply = "$&supply"
set level = "$&level"
set count_errors = 0
set duty_min = 100
set duty_max = 0
set skew_max = 0

* Step bound in points per input period. Twice as many points moved the duty by up to 0.12 %
* and the latency by 0.02 ns at tt and ff, and the edges of the logic set most steps anyway.
set points = 12

* RATIO AND DUTY
* The divider must count right from the fastest to the slowest oscillator. Band 0 at fine 1023
* is fastest at ff, 125 C, 1.89 V with low passives (1334.1 MHz), and band 31 at fine 0 slowest
* at ss, -40 C, 1.71 V with high passives (198.4 MHz, both settled in the dco_drift sims). A
* deck cannot tell its corner, so every corner runs 1.4 GHz at N = 12, 16 and 20 and 190 MHz
* at N = 20, which lie outside both. The two fb periods from the first rise after the sync
* release at 5 ns are checked one at a time, so a single wrong period cannot hide in an
* average. Every run starts from zero node voltages (uic), because the floating TSPC outputs
* leave the operating point singular, and edges are only counted after 5 ns. Ring edges take
* a tenth of the period, and no less than 100 ps.
foreach frequency 1.4e9 190e6
  let period_in = 1 / $frequency
  let edge = period_in / 10
  if edge lt 100p
    let edge = 100p
  end
  let width = period_in / 2 - edge
  let step = period_in / $points
  set edge = "$&edge"
  set width = "$&width"
  set period_in = "$&period_in"
  set step = "$&step"
  alter @vnode_p[pulse] = [ 0 $level 0 $edge $edge $width $period_in ]
  set ratios = ( 6 8 10 )
  if $frequency lt 1e9
    set ratios = ( 10 )
  end
  foreach ratio $ratios
    if $ratio = 8
      alter @vsel0[dc] = $supply
    else
      alter @vsel0[dc] = 0
    end
    if $ratio = 10
      alter @vsel1[dc] = $supply
    else
      alter @vsel1[dc] = 0
    end
    * The run ends 4 ns after the third fb rise is due, so a divider later than that counts wrong.
    * The first rise may come one prescaled period late, after a release just past its edge.
    let stop = 9n + (2.5 * 2 * $ratio + 2) / $frequency
    set stop = "$&stop"
    tran $step $stop 0 $step uic

    * Every measured time starts at an impossible value, so a measure that
    * finds nothing gives a figure out of range instead of a stale one.
    let bad = 0
    let index = 1
    while index le 2
      let later = index + 1
      let rise_this = 0
      let rise_next = -1
      let fall_this = 1
      meas tran rise_this when v(fb)=$&half rise=$&index td=5n
      meas tran rise_next when v(fb)=$&half rise=$&later td=5n
      meas tran fall_this when v(fb)=$&half fall=1 td=$&rise_this
      let edges = (rise_next - rise_this) * $frequency
      if abs(edges - 2 * $ratio) gt 0.5
        let bad = 1
      end
      let duty = 100 * (fall_this - rise_this) / (rise_next - rise_this)
      if duty lt $duty_min
        set duty_min = "$&duty"
      end
      if duty gt $duty_max
        set duty_max = "$&duty"
      end
      let index = index + 1
    end
    let total = $count_errors + bad
    set count_errors = "$&total"

    * Skew of the fbb fall against the fb rise that the detector locks to
    let early_limit = rise_this - 300p
    let fbb_fall = 1
    meas tran fbb_fall when v(fbb)=$&half fall=1 td=$&early_limit
    let skew = 1e12 * abs(fbb_fall - rise_this)
    if skew gt $skew_max
      set skew_max = "$&skew"
    end
    destroy all
  end
end

* SYNC RELEASE SWEEP
* 800 MHz in, N/2 = 10. The sync period is nine prescaled periods plus one eighth, so the
* release walks through one prescaled period in eight steps. Sync is low for 15 ns, past the
* latest first fb rise (12.5 ns and the latency), and high for the other 7.8 ns, which clears
* the divider and brings fb low, and for the first 8 ns after power-up. fb must be low at every
* release, or the restart was not cleared. Latency runs from the sync pin to the first fb
* rise, less N/4 = 5 prescaled periods.
let step = 1.25n / $points
set step = "$&step"
alter @vnode_p[pulse] = [ 0 $level 0 120p 120p 505p 1.25n ]
alter @vsel0[dc] = 0
alter @vsel1[dc] = $supply
alter @vsync[pulse] = [ $supply 0 8n 40p 40p 15n 22.8125n ]
tran $step 183n 0 $step uic

set latency_max = -100
set latency_min = 100
let pulse = 1
while pulse le 8
  let release = 0
  let first_rise = -1
  let fb_released = $supply
  meas tran release when v(sync)=$&half fall=$&pulse td=5n
  meas tran fb_released find v(fb) at=$&release
  if fb_released gt half
    echo "Error: fb is high at sync release $&pulse, so the restart did not clear the divider"
  end
  meas tran first_rise when v(fb)=$&half rise=1 td=$&release
  let latency = 1e9 * (first_rise - release - 5 * 2.5n)
  if latency gt $latency_max
    set latency_max = "$&latency"
  end
  if latency lt $latency_min
    set latency_min = "$&latency"
  end
  let pulse = pulse + 1
end

* CPU TIME
* ngspice keeps the user CPU time of its analyses, summed over the runs of this circuit, and
* prints it only as a sentence, so the number is read back from a file.
rusage time > cpu_time.txt
set cpu_seconds = `tr -dc 0-9. < cpu_time.txt`

* FIGURES
let count_errors = $count_errors
let fb_duty_min_pct = $duty_min
let fb_duty_max_pct = $duty_max
let fb_skew_max_ps = $skew_max
let sync_latency_max_ns = $latency_max
let sync_latency_min_ns = $latency_min
let sync_latency_spread_ps = 1000 * ($latency_max - $latency_min)
let cpu_s = $cpu_seconds
print count_errors fb_duty_min_pct fb_duty_max_pct fb_skew_max_ps
print sync_latency_max_ns sync_latency_min_ns sync_latency_spread_ps cpu_s
.endc

.end
