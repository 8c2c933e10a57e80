Divider testbench: tspc_div2 and div_counter from a standard-cell clock driver into the detector load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/tspc_div2.spice
.include ../analog/div_counter.spice

.param vdd=1.8
.options method=trap

* SUPPLIES
vdrivers drivers 0 {vdd}
vdivider divider 0 {vdd}

* CLOCK DRIVER
vclock clock_source 0 pulse(0 {vdd} 0 40p 40p 272.5p 625p)
xclock clock_source 0 0 drivers drivers clock sky130_fd_sc_hd__inv_4

* CONTROL INPUTS
vsel0 sel0_source 0 0
vsel1 sel1_source 0 0
vsync sync_source 0 pulse({vdd} 0 5n 40p 40p 1 2)
xsel0 sel0_source 0 0 drivers drivers sel0 sky130_fd_sc_hd__buf_1
xsel1 sel1_source 0 0 drivers drivers sel1 sky130_fd_sc_hd__buf_1
xsync sync_source 0 0 drivers drivers sync sky130_fd_sc_hd__buf_2

* DIVIDER
xprescaler divider 0 divider clock prescaled tspc_div2
xcounter divider 0 divider prescaled sel0 sel1 sync fb fbb div_counter

* DETECTOR INPUT PAIR AND WIRE
xload_fb 0 fb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_fbb 0 fbb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_fb fb 0 3f
cwire_fbb fbb 0 3f

.control
set num_threads=1
let supply = @vdivider[dc]
let half = supply / 2
set supply = "$&supply"
set count_errors = 0
set duty_min = 100
set duty_max = 0
set skew_max = 0
set current = 0

* RATIO AND DUTY
* One run per input frequency and ratio. The fb periods 2 to 9 after the
* sync release at 5 ns are checked one at a time, so a single wrong period
* cannot hide in an average. Every run starts from zero node voltages (uic)
* because the floating TSPC outputs leave the operating point singular, so
* edges are only counted after 5 ns.
foreach frequency 1.6e9 0.8e9
  let period_in = 1 / $frequency
  let width = period_in / 2 - 40p
  let step = period_in / 50
  set width = "$&width"
  set period_in = "$&period_in"
  set step = "$&step"
  alter @vclock[pulse] = [ 0 $supply 0 40p 40p $width $period_in ]
  foreach ratio 6 8 10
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
    let stop = 5n + 10 * 2 * $ratio / $frequency
    set stop = "$&stop"
    tran $step $stop 0 $step uic

    * Every measured time starts at an impossible value, so a measure that
    * finds nothing gives a figure out of range instead of a stale one.
    let bad = 0
    let index = 2
    while index <= 9
      let later = index + 1
      let rise_this = 0
      let rise_next = -1
      let fall_this = 1
      meas tran rise_this when v(fb)=$&half rise=$&index td=5n
      meas tran rise_next when v(fb)=$&half rise=$&later td=5n
      meas tran fall_this when v(fb)=$&half fall=1 td=$&rise_this
      let edges = (rise_next - rise_this) * $frequency
      if abs(edges - 2 * $ratio) > 0.5
        let bad = 1
      end
      let duty = 100 * (fall_this - rise_this) / (rise_next - rise_this)
      if duty < $duty_min
        set duty_min = "$&duty"
      end
      if duty > $duty_max
        set duty_max = "$&duty"
      end
      let index = index + 1
    end
    let total = $count_errors + bad
    set count_errors = "$&total"

    * Skew of the fbb fall against the fb rise that the detector locks to
    let early = rise_this - 300p
    let fbb_fall = 1
    meas tran fbb_fall when v(fbb)=$&half fall=1 td=$&early
    let skew = 1e12 * abs(fbb_fall - rise_this)
    if skew > $skew_max
      set skew_max = "$&skew"
    end

    * Supply current over eight fb periods at 800 MHz, N = 20
    if $frequency = 0.8e9
      if $ratio = 10
        let first = 0
        let last = 1n
        let supply_average = 1
        meas tran first when v(fb)=$&half rise=2 td=5n
        meas tran last when v(fb)=$&half rise=10 td=5n
        meas tran supply_average avg i(vdivider) from=$&first to=$&last
        let microamps = -1e6 * supply_average
        set current = "$&microamps"
      end
    end
  end
end

* SYNC RELEASE SWEEP
* 800 MHz in, N/2 = 10. The sync period is ten prescaled periods plus one
* eighth, so the release walks through one prescaled period in eight steps.
* Sync is high for 8.3 ns, which is enough to clear the divider and to
* bring fb low, and for the first 10 ns after power-up. Latency runs from
* the sync pin to the first fb rise, less N/4 = 5 prescaled periods.
alter @vclock[pulse] = [ 0 $supply 0 40p 40p 585p 1.25n ]
alter @vsel0[dc] = 0
alter @vsel1[dc] = $supply
alter @vsync[pulse] = [ $supply 0 10n 40p 40p 17n 25.3125n ]
tran 25p 207n 0 25p uic

set latency_max = -100
set latency_min = 100
let pulse = 1
while pulse <= 8
  let release = 0
  let first_rise = -1
  meas tran release when v(sync)=$&half fall=$&pulse td=5n
  meas tran first_rise when v(fb)=$&half rise=1 td=$&release
  let latency = 1e9 * (first_rise - release - 5 * 2.5n)
  if latency > $latency_max
    set latency_max = "$&latency"
  end
  if latency < $latency_min
    set latency_min = "$&latency"
  end
  let pulse = pulse + 1
end

* FIGURES
let count_errors = $count_errors
let fb_duty_min_pct = $duty_min
let fb_duty_max_pct = $duty_max
let fb_skew_max_ps = $skew_max
let sync_latency_max_ns = $latency_max
let sync_latency_min_ns = $latency_min
let sync_latency_spread_ps = 1000 * ($latency_max - $latency_min)
let supply_current_ua = $current
print count_errors fb_duty_min_pct fb_duty_max_pct fb_skew_max_ps
print sync_latency_max_ns sync_latency_min_ns sync_latency_spread_ps supply_current_ua
.endc

.end
