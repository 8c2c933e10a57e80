duty testbench: DCO and output buffer at 800 MHz into 100 fF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/bias.spice
.include ../analog/dco_core.spice
.include ../analog/fine_dac.spice
.include ../analog/d2s_buffer.spice
.include ../analog/tspc_div2.spice
.param vdd=1.8
.param band=16 fine=512
.options method=trap

* SUPPLY
* Bias and ring stay enabled. Each run starts from the operating point with stage 0 pushed
* apart, so the ring is at its final frequency within about 3 ns.
vsupply vdd 0 {vdd}
.ic v(r0p)=1.2 v(r0n)=0.2

* CODE LINES
* Static levels from the band and fine parameters, each behind about 1 kohm of poly as the
* controller's flops would be. Bit k of a code is floor(code / 2^k) - 2 floor(code / 2^(k+1)).
vband0 band0_source 0 {vdd*(floor(band/1)-2*floor(band/2))}
xband0 band0_source band0 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vband1 band1_source 0 {vdd*(floor(band/2)-2*floor(band/4))}
xband1 band1_source band1 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vband2 band2_source 0 {vdd*(floor(band/4)-2*floor(band/8))}
xband2 band2_source band2 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vband3 band3_source 0 {vdd*(floor(band/8)-2*floor(band/16))}
xband3 band3_source band3 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vband4 band4_source 0 {vdd*(floor(band/16)-2*floor(band/32))}
xband4 band4_source band4 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer0 t0_source 0 {vdd*min(max(floor(fine/32)-0,0),1)}
xthermometer0 t0_source t0 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer1 t1_source 0 {vdd*min(max(floor(fine/32)-1,0),1)}
xthermometer1 t1_source t1 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer2 t2_source 0 {vdd*min(max(floor(fine/32)-2,0),1)}
xthermometer2 t2_source t2 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer3 t3_source 0 {vdd*min(max(floor(fine/32)-3,0),1)}
xthermometer3 t3_source t3 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer4 t4_source 0 {vdd*min(max(floor(fine/32)-4,0),1)}
xthermometer4 t4_source t4 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer5 t5_source 0 {vdd*min(max(floor(fine/32)-5,0),1)}
xthermometer5 t5_source t5 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer6 t6_source 0 {vdd*min(max(floor(fine/32)-6,0),1)}
xthermometer6 t6_source t6 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer7 t7_source 0 {vdd*min(max(floor(fine/32)-7,0),1)}
xthermometer7 t7_source t7 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer8 t8_source 0 {vdd*min(max(floor(fine/32)-8,0),1)}
xthermometer8 t8_source t8 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer9 t9_source 0 {vdd*min(max(floor(fine/32)-9,0),1)}
xthermometer9 t9_source t9 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer10 t10_source 0 {vdd*min(max(floor(fine/32)-10,0),1)}
xthermometer10 t10_source t10 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer11 t11_source 0 {vdd*min(max(floor(fine/32)-11,0),1)}
xthermometer11 t11_source t11 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer12 t12_source 0 {vdd*min(max(floor(fine/32)-12,0),1)}
xthermometer12 t12_source t12 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer13 t13_source 0 {vdd*min(max(floor(fine/32)-13,0),1)}
xthermometer13 t13_source t13 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer14 t14_source 0 {vdd*min(max(floor(fine/32)-14,0),1)}
xthermometer14 t14_source t14 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer15 t15_source 0 {vdd*min(max(floor(fine/32)-15,0),1)}
xthermometer15 t15_source t15 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer16 t16_source 0 {vdd*min(max(floor(fine/32)-16,0),1)}
xthermometer16 t16_source t16 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer17 t17_source 0 {vdd*min(max(floor(fine/32)-17,0),1)}
xthermometer17 t17_source t17 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer18 t18_source 0 {vdd*min(max(floor(fine/32)-18,0),1)}
xthermometer18 t18_source t18 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer19 t19_source 0 {vdd*min(max(floor(fine/32)-19,0),1)}
xthermometer19 t19_source t19 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer20 t20_source 0 {vdd*min(max(floor(fine/32)-20,0),1)}
xthermometer20 t20_source t20 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer21 t21_source 0 {vdd*min(max(floor(fine/32)-21,0),1)}
xthermometer21 t21_source t21 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer22 t22_source 0 {vdd*min(max(floor(fine/32)-22,0),1)}
xthermometer22 t22_source t22 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer23 t23_source 0 {vdd*min(max(floor(fine/32)-23,0),1)}
xthermometer23 t23_source t23 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer24 t24_source 0 {vdd*min(max(floor(fine/32)-24,0),1)}
xthermometer24 t24_source t24 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer25 t25_source 0 {vdd*min(max(floor(fine/32)-25,0),1)}
xthermometer25 t25_source t25 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer26 t26_source 0 {vdd*min(max(floor(fine/32)-26,0),1)}
xthermometer26 t26_source t26 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer27 t27_source 0 {vdd*min(max(floor(fine/32)-27,0),1)}
xthermometer27 t27_source t27 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer28 t28_source 0 {vdd*min(max(floor(fine/32)-28,0),1)}
xthermometer28 t28_source t28 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer29 t29_source 0 {vdd*min(max(floor(fine/32)-29,0),1)}
xthermometer29 t29_source t29 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vthermometer30 t30_source 0 {vdd*min(max(floor(fine/32)-30,0),1)}
xthermometer30 t30_source t30 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vbinary0 b0_source 0 {vdd*(floor(fine/1)-2*floor(fine/2))}
xbinary0 b0_source b0 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vbinary1 b1_source 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
xbinary1 b1_source b1 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vbinary2 b2_source 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
xbinary2 b2_source b2 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vbinary3 b3_source 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
xbinary3 b3_source b3 0 sky130_fd_pr__res_high_po_0p35 l=0.5
vbinary4 b4_source 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
xbinary4 b4_source b4 0 sky130_fd_pr__res_high_po_0p35 l=0.5

* OSCILLATOR
xbias vdd 0 vdd pbias nbias bias
xdco vdd 0 vdd pbias vring band0 band1 band2 band3 band4 r0p r0n r1p r1n r2p r2n r3p r3n dco_core
xdac vdd 0 vdd pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 b4 vring fine_dac
cw_vring vring 0 5f
cw_pbias pbias 0 10f
xnbias_load vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BUFFERS
* The output copy drives the 100 fF root-buffer load; the divider copy drives its prescaler.
xoutput vdd 0 r0p r0n clk_out d2s_buffer
cload clk_out 0 100f
cw_clk_out clk_out 0 5f
xdivider_copy vdd 0 r2p r2n div_in d2s_buffer
cw_div_in div_in 0 4f
xprescaler vdd 0 div_in prescaled tspc_div2
cw_prescaled prescaled 0 3f

.control
set num_threads=1

* BAND SEARCH
* Successive approximation at fine code 512, timed on the ring nodes. A larger band code adds
* bank capacitance, so a bit is kept while the ring still runs above 800 MHz. The last band kept
* and the last band dropped are remembered with their frequencies.
set band_code = 0
set kept_frequency = 0
set dropped_band = -1
set dropped_frequency = 0
set weight = 16
while $weight >= 1
  let trial = $band_code + $weight
  set trial = "$&trial"
  alterparam band = $trial
  alterparam fine = 512
  reset
  tran 20p 9n
  meas tran cross_first when v(r0p)=v(r0n) rise=1 from=3n
  meas tran cross_last when v(r0p)=v(r0n) rise=2 from=3n
  let frequency = 1 / (cross_last - cross_first)
  if frequency > 800e6
    set band_code = $trial
    set kept_frequency = "$&frequency"
  else
    set dropped_band = $trial
    set dropped_frequency = "$&frequency"
  end
  let half_weight = floor($weight / 2)
  set weight = "$&half_weight"
end

* BAND CHOICE
* Of the last band above 800 MHz and the next band up, the one nearer 800 MHz at fine code 512
* is kept. Either may still need a run of its own.
let next = $band_code + 1
set next_band = "$&next"
if $kept_frequency = 0
  alterparam band = $band_code
  reset
  tran 20p 9n
  meas tran cross_first when v(r0p)=v(r0n) rise=1 from=3n
  meas tran cross_last when v(r0p)=v(r0n) rise=2 from=3n
  let frequency = 1 / (cross_last - cross_first)
  set kept_frequency = "$&frequency"
end
if $next_band <= 31
  if $dropped_band <> $next_band
    alterparam band = $next_band
    reset
    tran 20p 9n
    meas tran cross_first when v(r0p)=v(r0n) rise=1 from=3n
    meas tran cross_last when v(r0p)=v(r0n) rise=2 from=3n
    let frequency = 1 / (cross_last - cross_first)
    set dropped_frequency = "$&frequency"
  end
  if abs($dropped_frequency - 800e6) < abs($kept_frequency - 800e6)
    set band_code = $next_band
    set kept_frequency = $dropped_frequency
  end
end

* FINE CODE
* A run at fine code 1023 gives the slope, and the code for 800 MHz is interpolated from 512.
alterparam band = $band_code
alterparam fine = 1023
reset
tran 20p 9n
meas tran cross_first when v(r0p)=v(r0n) rise=1 from=3n
meas tran cross_last when v(r0p)=v(r0n) rise=4 from=3n
let frequency = 3 / (cross_last - cross_first)
let slope = (frequency - $kept_frequency) / 511
let code = floor(512 + (800e6 - $kept_frequency) / slope + 0.5)
if code > 1023
  let code = 1023
end
if code < 0
  let code = 0
end
set fine_code = "$&code"

* DUTY CYCLE
alterparam fine = $fine_code
reset
tran 20p 12.5n
meas tran supply_level find v(vdd) at=0.5n
let level_half = supply_level / 2
meas tran rise_first when v(clk_out)=level_half rise=1 from=3n
meas tran rise_at when v(clk_out)=level_half rise=6 from=3n
meas tran fall_at when v(clk_out)=level_half fall=6 from=3n
meas tran next_rise_at when v(clk_out)=level_half rise=7 from=3n
let cycle = next_rise_at - rise_at
let high = fall_at - rise_at
* fold a fall that precedes the rise into the same cycle
let high = high + cycle * (abs(high) - high) / (2 * abs(high))
let duty_pct = 100 * high / cycle
let frequency_mhz = 6e-6 / (next_rise_at - rise_first)
let band_used = $band_code
let fine_used = $fine_code
print duty_pct frequency_mhz band_used fine_used
.endc
.end
