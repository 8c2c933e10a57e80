ref_buffer testbench: delay against the feedback driver
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/ref_buffer.spice
.include ../analog/strongarm_bbpd.spice
.param vdd=1.8
.options method=trap

vsupply vdd 0 {vdd}

* REFERENCE SOURCE
* 40 MHz with 200 ps edges behind a standard-cell inverter
vreference source 0 pulse(0 {vdd} 5n 200p 200p 12.3n 25n)
xsource source 0 0 vdd vdd reference sky130_fd_sc_hd__inv_2

xdut vdd 0 reference ref_clk ref_buffer

* DETECTOR AND CONTROLLER LOAD
* ref_clk drives the detector clock pin, the controller clock buffer and the route of the
* assembly; fb and fbb reach the detector through a copy of the divider output stage (flop
* output inverter, then the fb inverter), driven exactly as the reference is.
xdetector vdd 0 ref_clk fb fbb early_raw late strongarm_bbpd
xearly early_raw 0 0 vdd vdd early sky130_fd_sc_hd__buf_2
cw_early early 0 10f
cw_late late 0 2f
xcontroller ref_clk 0 0 vdd vdd controller_clock sky130_fd_sc_hd__clkbuf_2
cw_controller controller_clock 0 10f
cw_ref_clk ref_clk 0 10f

* FEEDBACK DRIVER
vreference_b source_b_in 0 pulse({vdd} 0 5n 200p 200p 12.3n 25n)
xsource_b source 0 0 vdd vdd source_b sky130_fd_sc_hd__inv_2
xsource_bb source_b_in 0 0 vdd vdd source_bb sky130_fd_sc_hd__inv_2
xflop_p state source_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xflop_n state source_b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdriver_p fb state vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xdriver_n fb state 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflop_b_p state_b source_bb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xflop_b_n state_b source_bb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdriver_b_p fbb state_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xdriver_b_n fbb state_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_fb fb 0 4f
cw_fbb fbb 0 4f

.control
set num_threads=1
tran 2p 60n
meas tran supply_level find v(vdd) at=1n
let level_half = supply_level * 0.5
let level_low = supply_level * 0.2
let level_high = supply_level * 0.8
meas tran ref_rise_delay trig v(reference) val=level_half rise=2 targ v(ref_clk) val=level_half rise=2
meas tran ref_fall_delay trig v(reference) val=level_half fall=2 targ v(ref_clk) val=level_half fall=2
meas tran ref_rise_time trig v(ref_clk) val=level_low rise=2 targ v(ref_clk) val=level_high rise=2
meas tran ref_fall_time trig v(ref_clk) val=level_high fall=2 targ v(ref_clk) val=level_low fall=2
meas tran fb_rise_delay trig v(source_b) val=level_half rise=2 targ v(fb) val=level_half rise=2
meas tran fb_fall_delay trig v(source_b) val=level_half fall=2 targ v(fb) val=level_half fall=2
meas tran fb_rise_time trig v(fb) val=level_low rise=2 targ v(fb) val=level_high rise=2
meas tran fb_fall_time trig v(fb) val=level_high fall=2 targ v(fb) val=level_low fall=2
let ref_delay_ps = ref_rise_delay * 1e12
let ref_fall_delay_ps = ref_fall_delay * 1e12
let ref_rise_ps = ref_rise_time * 1e12
let ref_fall_ps = ref_fall_time * 1e12
let fb_delay_ps = fb_rise_delay * 1e12
let fb_rise_ps = fb_rise_time * 1e12
let fb_fall_ps = fb_fall_time * 1e12
let delay_mismatch_ps = ref_delay_ps - fb_delay_ps
print ref_delay_ps ref_fall_delay_ps ref_rise_ps ref_fall_ps fb_delay_ps fb_rise_ps fb_fall_ps delay_mismatch_ps
.endc
.end
