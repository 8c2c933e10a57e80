Buttress-Gear behavioural loop around the co-simulated controller

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include behavioural.spice
.include ../controller_link.spice
* written by loop_behavioural.py into the run directory: step_time,
* step_delay, stop_time and the register_bus model
.include loop_stimulus.spice

.param supply=1.8
* Breakpoints from the pulse sources and the bridges can fall within 1e-23 s
* of each other, which stops the run with a time step too small, so closer
* breakpoints are merged.
.options method=trap minbreak=0.1p
.tran 5p {stop_time} 0 20p
.save v(vdd) v(ref) v(fb) v(div_sync) v(lock) v(gear0) v(gear1)
+ v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(fine8) v(fine9)

vdd vdd 0 {supply}

* REFERENCE
* The reference moves to a copy step_delay later at step_time, in the low
* half that follows the divider restart. The divider lands anywhere within
* one prescaled period of the reference edge, so step_delay is sized from a
* first short run to put the first feedback edge 500 ps early.
vreference ref_a 0 pulse(0 {supply} 0 50p 50p 12.45n 25n)
vreference_late ref_b 0 pulse(0 {supply} {step_delay} 50p 50p 12.45n 25n)
bstep ref_in 0 v = time < {step_time} ? v(ref_a) : v(ref_b)
xref_buffer vdd 0 ref_in ref ref_buffer

* REGISTER BUS
abus [rst_n reg_write reg_addr3 reg_addr2 reg_addr1 reg_addr0
+ reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12 reg_wdata11 reg_wdata10 reg_wdata9
+ reg_wdata8 reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1
+ reg_wdata0] register_bus

* CONTROLLER
xcontroller vdd 0 ref early fb rst_n reg_write
+ reg_addr0 reg_addr1 reg_addr2 reg_addr3 reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3
+ reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7 reg_wdata8 reg_wdata9 reg_wdata10 reg_wdata11
+ reg_wdata12 reg_wdata13 reg_wdata14 reg_wdata15 bias_en ring_en band0 band1 band2 band3
+ band4 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 b4 sel0 sel1 div_sync lock loss_of_lock
+ cal_fail gear0 gear1 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ integral0 integral1 integral2 integral3 integral4 integral5 integral6 integral7 integral8
+ integral9 integral10 integral11 window0 window1 window2 window3 window4 window5
+ state0 state1 state2 state3 band_step0 band_step1 band_step2 band_step3 band_step4
+ band_step5 band_step6 controller_link supply={supply}

* ANALOG BLOCKS
xbias vdd 0 bias_en pbias nbias bias
xfine_dac vdd 0 ring_en pbias
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 b4 vring fine_dac
xdco vdd 0 ring_en pbias vring band0 band1 band2 band3 band4 r0p r0n r1p r1n r2p r2n r3p r3n dco_core
xd2s_divider vdd 0 r0p r0n ring_clk d2s_buffer
xd2s_output vdd 0 r0p r0n clk_out d2s_buffer
cload clk_out 0 100f
xprescaler vdd 0 ring_clk half_clk tspc_div2
xcounter vdd 0 half_clk sel0 sel1 div_sync fb fbb div_counter
xdetector vdd 0 ref fb fbb early late strongarm_bbpd

.control
set num_threads=1
run
rusage trantime traniter
let points = length(time)
echo "time_points = $&points"

* LOCK
meas tran release when v(div_sync)=0.9 fall=1
meas tran locked when v(lock)=0.9 rise=1
let lock_cycles = (locked - release) / 25n
echo "release_time = $&release"
echo "lock_cycles = $&lock_cycles"

* TRACES
let gear = (v(gear0) + 2*v(gear1)) / v(vdd)
let code_low = v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4)
let code_high = 32*v(fine5) + 64*v(fine6) + 128*v(fine7) + 256*v(fine8) + 512*v(fine9)
let code = (code_low + code_high) / v(vdd)
set wr_singlescale
set wr_vecnames
wrdata loop_behavioural.txt gear code v(lock) v(ref) v(fb)
.endc

.end
