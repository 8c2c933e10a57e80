fine DAC full scale and levels into a fixed output
.lib dac_corners.lib tt
.include ../../analog/bias.spice
.include ../../analog/fine_dac.spice
.param fine=1023

* CORNER
* A section of dac_corners.lib (tt, ss, ss_cold, ff, ff_hot) sets the models, temperature and
* vdd. Run from this folder with SPICE_USERINIT_DIR pointing at spiceinit.

* SUPPLY AND OUTPUT
vsupply vdd 0 {vdd}
voutput iout 0 1.4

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

xbias vdd 0 vdd pbias nbias bias
xdac vdd 0 vdd pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 b4 iout fine_dac

.control
foreach code 0 512 1023
  alterparam fine = $code
  reset
  op
  let iout_ua = 1e6 * i(voutput)
  echo code $code
  print iout_ua v(xdac.sum) v(xdac.nref) v(xdac.steer) v(xdac.sum_replica)
end
.endc
.end
