detector offset and metastability of strongarm_bbpd
* signoff drops the next line and loads the models of each corner itself
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/strongarm_bbpd.spice

.param vdd=1.8
.param skew=0

* SUPPLY
vsupply vdd 0 {vdd}

* DRIVERS
* The deck starts precharged, with the last decision late, and fb rises near the one clock edge.
* skew moves both fb sources together.
vclock clock_source 0 pwl 0 {vdd} 200p {vdd} 280p 0
vfb fb_source 0 pwl 0 {vdd} '200p+skew' {vdd} '280p+skew' 0
vfbb fbb_source 0 pwl 0 0 '200p+skew' 0 '280p+skew' {vdd}
xclock_driver clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xfb_driver fb_source 0 0 vdd vdd inp sky130_fd_sc_hd__inv_2
xfbb_driver fbb_source 0 0 vdd vdd inn sky130_fd_sc_hd__inv_2
croute_clk clk 0 5f
croute_inp inp 0 5f
croute_inn inn 0 5f

* DETECTOR AND LOADS
xdut vdd 0 clk inp inn early late strongarm_bbpd
xearly_buffer early 0 0 vdd vdd early_out sky130_fd_sc_hd__buf_2
xlate_buffer late 0 0 vdd vdd late_out sky130_fd_sc_hd__buf_2
croute_early early_out 0 10f
croute_late late_out 0 10f
.ic v(early)=0 v(late)={vdd}

.options method=trap

.control
set num_threads=1

* Each run measures lead (clk minus fb at the pins, ps), resolve (clk to a split of vdd/2
* between the latch outputs, ps) and decision (1 for early). The 2 ps step moves the flip by
* under 0.01 ps against a 0.5 ps step, while 5 ps moves it by 0.3 ps at ff. The bracket holds
* early at low and late at high.
set span = 80e-12
set steps = 12

* BISECTION
let k = 0
while k < $steps + 2
  if k = 0
    let s = -$span
  end
  if k = 1
    let s = $span
  end
  if k > 1
    let s = ($low + $high)/2
  end
  alterparam skew = $&s
  reset
  tran 2p 1400p
  meas tran supply find v(vdd) at=50p
  let half = supply/2
  let difference = v(inp)-v(inn)
  let split = abs(v(xdut.set_b)-v(xdut.reset_b))
  meas tran clock_edge when v(clk)=$&half rise=1
  meas tran fb_edge when difference=0 rise=1
  meas tran split_edge when split=$&half rise=1
  meas tran early_end find v(early) at=1390p
  meas tran late_end find v(late) at=1390p
  let lead = (clock_edge - fb_edge)*1e12
  let resolve = (split_edge - clock_edge)*1e12
  let decision = early_end gt late_end
  if abs(early_end - late_end) lt half
    echo "Error: the decision at skew $&s is unresolved at the end of the run"
  end
  if k = 0
    if decision = 0
      echo "Error: fb leading clk by the whole span gave late"
    end
    set far_resolve = "$&resolve"
  end
  if k = 1
    if decision = 1
      echo "Error: fb lagging clk by the whole span gave early"
    end
  end
  if decision = 1
    set low = "$&s"
    set low_lead = "$&lead"
  else
    set high = "$&s"
    set high_lead = "$&lead"
  end
  destroy all
  let k = k + 1
end
let offset = ($low_lead + $high_lead)/2
let center = ($low + $high)/2
set flip = "$&offset"
set flip_shift = "$&center"

* METASTABILITY
* The decision times at 4 ps and at 0.4 ps from the flip, each averaged over both sides, give
* the regeneration time constant. The window is the skew range in which the latch takes twice
* as long as in the first run, where fb leads by the whole span.
set near_sum = 0
set close_sum = 0
foreach distance 4e-12 -4e-12 0.4e-12 -0.4e-12
  let s = $flip_shift + $distance
  alterparam skew = $&s
  reset
  tran 2p 1400p
  meas tran supply find v(vdd) at=50p
  let half = supply/2
  let split = abs(v(xdut.set_b)-v(xdut.reset_b))
  meas tran clock_edge when v(clk)=$&half rise=1
  meas tran split_edge when split=$&half rise=1
  let resolve = (split_edge - clock_edge)*1e12
  if abs($distance) gt 1e-12
    let total = $near_sum + resolve
    set near_sum = "$&total"
  else
    let total = $close_sum + resolve
    set close_sum = "$&total"
  end
  destroy all
end
let near = $near_sum/2
let close = $close_sum/2
let tau = (close - near)/ln(10)
let window = 0.8*exp(-(2*$far_resolve - close)/tau)

* FIGURES
echo "offset_ps = $flip"
echo "tau_ps = $&tau"
echo "resolve_ps = $far_resolve"
echo "meta_window_ps = $&window"
.endc
.end
