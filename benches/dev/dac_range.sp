fine DAC range: band 2 frequency at fine codes 0, 512 and 1023
.lib dac_corners.lib tt
.include ../../analog/bias.spice
.include ../../analog/dco_core.spice
.include ../../analog/fine_dac.spice
.include ../../analog/d2s_buffer.spice
.param fine=512
.options method=trap

* CORNER
* Section ss or tt of dac_corners.lib sets the models, temperature and vdd. Run from this folder
* with SPICE_USERINIT_DIR pointing at spiceinit.

* SUPPLY
vsupply vdd 0 {vdd}
.ic v(r0p)=1.2 v(r0n)=0.2

* BAND 2
vband0 band0 0 0
vband1 band1 0 {vdd}
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 0

* CODE LINES
vt0 t0 0 {vdd*min(max(floor(fine/32)-0,0),1)}
vt1 t1 0 {vdd*min(max(floor(fine/32)-1,0),1)}
vt2 t2 0 {vdd*min(max(floor(fine/32)-2,0),1)}
vt3 t3 0 {vdd*min(max(floor(fine/32)-3,0),1)}
vt4 t4 0 {vdd*min(max(floor(fine/32)-4,0),1)}
vt5 t5 0 {vdd*min(max(floor(fine/32)-5,0),1)}
vt6 t6 0 {vdd*min(max(floor(fine/32)-6,0),1)}
vt7 t7 0 {vdd*min(max(floor(fine/32)-7,0),1)}
vt8 t8 0 {vdd*min(max(floor(fine/32)-8,0),1)}
vt9 t9 0 {vdd*min(max(floor(fine/32)-9,0),1)}
vt10 t10 0 {vdd*min(max(floor(fine/32)-10,0),1)}
vt11 t11 0 {vdd*min(max(floor(fine/32)-11,0),1)}
vt12 t12 0 {vdd*min(max(floor(fine/32)-12,0),1)}
vt13 t13 0 {vdd*min(max(floor(fine/32)-13,0),1)}
vt14 t14 0 {vdd*min(max(floor(fine/32)-14,0),1)}
vt15 t15 0 {vdd*min(max(floor(fine/32)-15,0),1)}
vt16 t16 0 {vdd*min(max(floor(fine/32)-16,0),1)}
vt17 t17 0 {vdd*min(max(floor(fine/32)-17,0),1)}
vt18 t18 0 {vdd*min(max(floor(fine/32)-18,0),1)}
vt19 t19 0 {vdd*min(max(floor(fine/32)-19,0),1)}
vt20 t20 0 {vdd*min(max(floor(fine/32)-20,0),1)}
vt21 t21 0 {vdd*min(max(floor(fine/32)-21,0),1)}
vt22 t22 0 {vdd*min(max(floor(fine/32)-22,0),1)}
vt23 t23 0 {vdd*min(max(floor(fine/32)-23,0),1)}
vt24 t24 0 {vdd*min(max(floor(fine/32)-24,0),1)}
vt25 t25 0 {vdd*min(max(floor(fine/32)-25,0),1)}
vt26 t26 0 {vdd*min(max(floor(fine/32)-26,0),1)}
vt27 t27 0 {vdd*min(max(floor(fine/32)-27,0),1)}
vt28 t28 0 {vdd*min(max(floor(fine/32)-28,0),1)}
vt29 t29 0 {vdd*min(max(floor(fine/32)-29,0),1)}
vt30 t30 0 {vdd*min(max(floor(fine/32)-30,0),1)}
vb0 b0 0 {vdd*(floor(fine/1)-2*floor(fine/2))}
vb1 b1 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
vb2 b2 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
vb3 b3 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
vb4 b4 0 {vdd*(floor(fine/16)-2*floor(fine/32))}

* OSCILLATOR
xbias vdd 0 vdd pbias nbias bias
xdco vdd 0 vdd pbias vring band0 band1 band2 band3 band4 r0p r0n r1p r1n r2p r2n r3p r3n dco_core
xdac vdd 0 vdd pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 b4 vring fine_dac
cw_vring vring 0 5f
cw_pbias pbias 0 10f
xnbias_load vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutput vdd 0 vdd r0p r0n clk_out d2s_buffer
cload clk_out 0 100f

.control
set num_threads=1
foreach code 0 512 1023
  alterparam fine = $code
  reset
  tran 20p 20n 0 20p
  meas tran cross_first when v(r0p)=v(r0n) rise=1 from=10n
  meas tran cross_last when v(r0p)=v(r0n) rise=6 from=10n
  let frequency_mhz = 5e-6 / (cross_last - cross_first)
  echo fine $code
  print frequency_mhz
end
.endc
.end
