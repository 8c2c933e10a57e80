ref_buffer testbench: delay against the divider's output stage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/ref_buffer.spice
.include ../analog/tspc_div2.spice
.include ../analog/div_counter.spice
.include ../analog/strongarm_bbpd.spice
.param vdd=1.8
.options method=trap

vsupply vdd 0 {vdd}

* REFERENCE SOURCE
* 200 ps edges behind a standard-cell inverter, one rising and one falling edge at ref_in
vreference source 0 pwl 0 {vdd} 200p {vdd} 400p 0 2.2n 0 2.4n {vdd}
xsource source 0 0 vdd vdd ref_in sky130_fd_sc_hd__inv_2
xdut vdd 0 ref_in ref_clk ref_buffer

* DETECTOR AND CONTROLLER LOAD
* ref_clk drives the detector clock pin, the controller clock buffer and the route of the
* assembly. fb and fbb come from the divider's own output stage into the detector inputs.
xdetector vdd 0 ref_clk fb fbb early_raw late strongarm_bbpd
xearly early_raw 0 0 vdd vdd early sky130_fd_sc_hd__buf_2
cw_early early 0 10f
cw_late late 0 2f
xcontroller ref_clk 0 0 vdd vdd controller_clock sky130_fd_sc_hd__clkbuf_2
cw_controller controller_clock 0 10f
cw_ref_clk ref_clk 0 10f

* FEEDBACK PATH
* One 800 MHz edge toggles the prescaler, and its falling output clocks the counter's output
* flops, as in the detector bench.
vclock clock_source 0 pwl 0 {vdd} 200p {vdd} 240p 0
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

* START STATE
* The counter holds its terminal count with fb low and the prescaler output high, so the first
* prescaled fall raises fb. The dynamic and kept nodes below have no DC path.
.ic v(xprescaler.state)={vdd}
.ic v(xcounter.sync_dynamic)={vdd} v(xcounter.term_dynamic)=0
.ic v(xcounter.state)=0 v(xcounter.state_n)={vdd}
.ic v(early_raw)=0 v(late)={vdd}

.control
set num_threads=1
tran 2p 4n
meas tran supply_level find v(vdd) at=100p
let level_half = supply_level * 0.5
let level_low = supply_level * 0.2
let level_high = supply_level * 0.8
meas tran ref_rise_delay trig v(ref_in) val=level_half rise=1 targ v(ref_clk) val=level_half rise=1
meas tran ref_fall_delay trig v(ref_in) val=level_half fall=1 targ v(ref_clk) val=level_half fall=1
meas tran ref_rise_time trig v(ref_clk) val=level_low rise=1 targ v(ref_clk) val=level_high rise=1
meas tran ref_fall_time trig v(ref_clk) val=level_high fall=1 targ v(ref_clk) val=level_low fall=1
meas tran fb_rise_delay trig v(prescaled) val=level_half fall=1 targ v(fb) val=level_half rise=1
meas tran fbb_fall_delay trig v(prescaled) val=level_half fall=1 targ v(fbb) val=level_half fall=1
meas tran fb_rise_time trig v(fb) val=level_low rise=1 targ v(fb) val=level_high rise=1
meas tran fbb_fall_time trig v(fbb) val=level_high fall=1 targ v(fbb) val=level_low fall=1
let ref_delay_ps = ref_rise_delay * 1e12
let ref_fall_delay_ps = ref_fall_delay * 1e12
let ref_rise_ps = ref_rise_time * 1e12
let ref_fall_ps = ref_fall_time * 1e12
let fb_delay_ps = fb_rise_delay * 1e12
let fbb_delay_ps = fbb_fall_delay * 1e12
let fb_rise_ps = fb_rise_time * 1e12
let fbb_fall_ps = fbb_fall_time * 1e12
let delay_mismatch_ps = ref_delay_ps - fb_delay_ps
print ref_delay_ps ref_fall_delay_ps ref_rise_ps ref_fall_ps fb_delay_ps fbb_delay_ps fb_rise_ps fbb_fall_ps delay_mismatch_ps

* CPU TIME
* ngspice keeps the user CPU time of its analyses, summed over the runs of this circuit, and
* prints it only as a sentence, so the number is read back from a file.
rusage time > cpu_time.txt
set cpu_seconds = `tr -dc 0-9. < cpu_time.txt`
echo "cpu_s = $cpu_seconds"
.endc
.end
