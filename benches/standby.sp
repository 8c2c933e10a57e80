standby testbench: supply current of the pll_core assembly with bias and ring disabled
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/bias.spice
.include ../analog/dco_core.spice
.include ../analog/fine_dac.spice
.include ../analog/d2s_buffer.spice
.include ../analog/tspc_div2.spice
.include ../analog/div_counter.spice
.include ../analog/strongarm_bbpd.spice
.include ../analog/ref_buffer.spice
.include ../analog/pll_core.spice
.param vdd=1.8
.param band=16 fine=0
.options method=trap

* SUPPLY
vsupply vdd 0 {vdd}

* CONTROL LINES
* Ideal sources, so the supply carries the core alone. The levels are the controller's idle
* state after reset: both enables low, band 16, fine 0, divide by 20, no div_sync.
vbias_en bias_en 0 0
vring_en ring_en 0 0
vreference ref_in 0 0
vsel0 sel0 0 0
vsel1 sel1 0 {vdd}
vdiv_sync div_sync 0 0
vband0 band0 0 {vdd*(floor(band/1)-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband4 band4 0 {vdd*(floor(band/16)-2*floor(band/32))}
vthermometer0 t0 0 {vdd*min(max(floor(fine/32)-0,0),1)}
vthermometer1 t1 0 {vdd*min(max(floor(fine/32)-1,0),1)}
vthermometer2 t2 0 {vdd*min(max(floor(fine/32)-2,0),1)}
vthermometer3 t3 0 {vdd*min(max(floor(fine/32)-3,0),1)}
vthermometer4 t4 0 {vdd*min(max(floor(fine/32)-4,0),1)}
vthermometer5 t5 0 {vdd*min(max(floor(fine/32)-5,0),1)}
vthermometer6 t6 0 {vdd*min(max(floor(fine/32)-6,0),1)}
vthermometer7 t7 0 {vdd*min(max(floor(fine/32)-7,0),1)}
vthermometer8 t8 0 {vdd*min(max(floor(fine/32)-8,0),1)}
vthermometer9 t9 0 {vdd*min(max(floor(fine/32)-9,0),1)}
vthermometer10 t10 0 {vdd*min(max(floor(fine/32)-10,0),1)}
vthermometer11 t11 0 {vdd*min(max(floor(fine/32)-11,0),1)}
vthermometer12 t12 0 {vdd*min(max(floor(fine/32)-12,0),1)}
vthermometer13 t13 0 {vdd*min(max(floor(fine/32)-13,0),1)}
vthermometer14 t14 0 {vdd*min(max(floor(fine/32)-14,0),1)}
vthermometer15 t15 0 {vdd*min(max(floor(fine/32)-15,0),1)}
vthermometer16 t16 0 {vdd*min(max(floor(fine/32)-16,0),1)}
vthermometer17 t17 0 {vdd*min(max(floor(fine/32)-17,0),1)}
vthermometer18 t18 0 {vdd*min(max(floor(fine/32)-18,0),1)}
vthermometer19 t19 0 {vdd*min(max(floor(fine/32)-19,0),1)}
vthermometer20 t20 0 {vdd*min(max(floor(fine/32)-20,0),1)}
vthermometer21 t21 0 {vdd*min(max(floor(fine/32)-21,0),1)}
vthermometer22 t22 0 {vdd*min(max(floor(fine/32)-22,0),1)}
vthermometer23 t23 0 {vdd*min(max(floor(fine/32)-23,0),1)}
vthermometer24 t24 0 {vdd*min(max(floor(fine/32)-24,0),1)}
vthermometer25 t25 0 {vdd*min(max(floor(fine/32)-25,0),1)}
vthermometer26 t26 0 {vdd*min(max(floor(fine/32)-26,0),1)}
vthermometer27 t27 0 {vdd*min(max(floor(fine/32)-27,0),1)}
vthermometer28 t28 0 {vdd*min(max(floor(fine/32)-28,0),1)}
vthermometer29 t29 0 {vdd*min(max(floor(fine/32)-29,0),1)}
vthermometer30 t30 0 {vdd*min(max(floor(fine/32)-30,0),1)}
vbinary0 b0 0 {vdd*(floor(fine/1)-2*floor(fine/2))}
vbinary1 b1 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
vbinary2 b2 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
vbinary3 b3 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
vbinary4 b4 0 {vdd*(floor(fine/16)-2*floor(fine/32))}

xcore vdd 0 ref_in bias_en ring_en band0 band1 band2 band3 band4
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ b0 b1 b2 b3 b4 sel0 sel1 div_sync
+ clk_out ref_clk early fb pll_core
cload clk_out 0 100f

.control
set num_threads=1
tran 1n 1u
meas tran standby_avg avg i(vsupply) from=500n to=1u
let current_ua = -standby_avg * 1e6
print current_ua

* CPU TIME
* ngspice keeps the user CPU time of its analyses, summed over the runs of this circuit, and
* prints it only as a sentence, so the number is read back from a file.
rusage time > cpu_time.txt
set cpu_seconds = `tr -dc 0-9. < cpu_time.txt`
echo "cpu_s = $cpu_seconds"
.endc
.end
