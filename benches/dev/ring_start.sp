ring start from the latched state, bias and ring enables released together
.lib dac_corners.lib tt
.include ../../analog/bias.spice
.include ../../analog/dco_core.spice
.include ../../analog/fine_dac.spice
.include ../../analog/d2s_buffer.spice
.include ../../analog/tspc_div2.spice
.param supply=1.8 band=31 fine=0
.options method=trap

* CORNER
* Pick the section of dac_corners.lib for the process and passives, and set the temperature
* and supply below. Run from this folder with SPICE_USERINIT_DIR pointing at spiceinit.

* SUPPLY AND ENABLE
* Both enables rise at 10 ns. Until then every block is off and the ring sits in its latched
* DC state, with each rkp equal to its rkn.
vsupply vdd 0 {supply}
venable en 0 pwl(0 0 10n 0 10.1n {supply})

* CODE LINES
vband0 band0 0 {supply*(floor(band/1)-2*floor(band/2))}
vband1 band1 0 {supply*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {supply*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {supply*(floor(band/8)-2*floor(band/16))}
vband4 band4 0 {supply*(floor(band/16)-2*floor(band/32))}
vt0 t0 0 {supply*min(max(floor(fine/32)-0,0),1)}
vt1 t1 0 {supply*min(max(floor(fine/32)-1,0),1)}
vt2 t2 0 {supply*min(max(floor(fine/32)-2,0),1)}
vt3 t3 0 {supply*min(max(floor(fine/32)-3,0),1)}
vt4 t4 0 {supply*min(max(floor(fine/32)-4,0),1)}
vt5 t5 0 {supply*min(max(floor(fine/32)-5,0),1)}
vt6 t6 0 {supply*min(max(floor(fine/32)-6,0),1)}
vt7 t7 0 {supply*min(max(floor(fine/32)-7,0),1)}
vt8 t8 0 {supply*min(max(floor(fine/32)-8,0),1)}
vt9 t9 0 {supply*min(max(floor(fine/32)-9,0),1)}
vt10 t10 0 {supply*min(max(floor(fine/32)-10,0),1)}
vt11 t11 0 {supply*min(max(floor(fine/32)-11,0),1)}
vt12 t12 0 {supply*min(max(floor(fine/32)-12,0),1)}
vt13 t13 0 {supply*min(max(floor(fine/32)-13,0),1)}
vt14 t14 0 {supply*min(max(floor(fine/32)-14,0),1)}
vt15 t15 0 {supply*min(max(floor(fine/32)-15,0),1)}
vt16 t16 0 {supply*min(max(floor(fine/32)-16,0),1)}
vt17 t17 0 {supply*min(max(floor(fine/32)-17,0),1)}
vt18 t18 0 {supply*min(max(floor(fine/32)-18,0),1)}
vt19 t19 0 {supply*min(max(floor(fine/32)-19,0),1)}
vt20 t20 0 {supply*min(max(floor(fine/32)-20,0),1)}
vt21 t21 0 {supply*min(max(floor(fine/32)-21,0),1)}
vt22 t22 0 {supply*min(max(floor(fine/32)-22,0),1)}
vt23 t23 0 {supply*min(max(floor(fine/32)-23,0),1)}
vt24 t24 0 {supply*min(max(floor(fine/32)-24,0),1)}
vt25 t25 0 {supply*min(max(floor(fine/32)-25,0),1)}
vt26 t26 0 {supply*min(max(floor(fine/32)-26,0),1)}
vt27 t27 0 {supply*min(max(floor(fine/32)-27,0),1)}
vt28 t28 0 {supply*min(max(floor(fine/32)-28,0),1)}
vt29 t29 0 {supply*min(max(floor(fine/32)-29,0),1)}
vt30 t30 0 {supply*min(max(floor(fine/32)-30,0),1)}
vb0 b0 0 {supply*(floor(fine/1)-2*floor(fine/2))}
vb1 b1 0 {supply*(floor(fine/2)-2*floor(fine/4))}
vb2 b2 0 {supply*(floor(fine/4)-2*floor(fine/8))}
vb3 b3 0 {supply*(floor(fine/8)-2*floor(fine/16))}
vb4 b4 0 {supply*(floor(fine/16)-2*floor(fine/32))}

* OSCILLATOR
xbias vdd 0 en pbias nbias bias
xdco vdd 0 en pbias vring band0 band1 band2 band3 band4 r0p r0n r1p r1n r2p r2n r3p r3n dco_core
xdac vdd 0 en pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 b4 vring fine_dac
cw_vring vring 0 5f
cw_pbias pbias 0 10f
xnbias_load vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BUFFERS
xoutput vdd 0 en r0p r0n clk_out d2s_buffer
cload clk_out 0 105f
xdivider_copy vdd 0 en r2p r2n div_in d2s_buffer
cw_div_in div_in 0 4f
xprescaler vdd 0 en div_in prescaled tspc_div2
cw_prescaled prescaled 0 3f

.control
set num_threads=1
option temp=27

* START AND SETTLING
* A start is a swing of 0.3 V between r0p and r0n. The header gate within 1 mV of its final
* level is about 1.5 % of the ring current, and the frequency near 2 us is compared with the
* one 250 ns later.
tran 50p 2.3u 0 50p
let swing = abs(v(r0p) - v(r0n))
meas tran start_at when swing=0.3 rise=1 from=10n
meas tran bypass_end when v(xdco.bypass)=0.9 fall=1 from=20n
meas tran gate_final find v(xdco.header_gate) at=2.29u
let gate_error = abs(v(xdco.header_gate) - gate_final)
meas tran gate_settled when gate_error=1m cross=last from=20n to=2.29u
meas tran early_first when v(r0p)=v(r0n) rise=1 from=1.95u
meas tran early_last when v(r0p)=v(r0n) rise=11 from=1.95u
meas tran late_first when v(r0p)=v(r0n) rise=1 from=2.2u
meas tran late_last when v(r0p)=v(r0n) rise=11 from=2.2u
let start_ns = (start_at - 10n) * 1e9
let bypass_ns = (bypass_end - 10n) * 1e9
let gate_settle_ns = (gate_settled - 10n) * 1e9
let early_mhz = 10e-6 / (early_last - early_first)
let late_mhz = 10e-6 / (late_last - late_first)
let drift_pct = 100 * (early_mhz / late_mhz - 1)
print start_ns bypass_ns gate_settle_ns early_mhz late_mhz drift_pct
.endc
.end
