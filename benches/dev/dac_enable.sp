fine DAC settling after a joint enable of bias and DAC
.lib dac_corners.lib tt
.include ../../analog/bias.spice
.include ../../analog/fine_dac.spice

* CORNER
* A section of dac_corners.lib (tt, ss, ss_cold, ff, ff_hot) sets the models, temperature and
* vdd. Run from this folder with SPICE_USERINIT_DIR pointing at spiceinit.

* SUPPLY, ENABLE AND OUTPUT
* Both enables rise at 10 ns, and the output is held near the running vring at code 512.
vsupply vdd 0 {vdd}
venable en 0 pwl(0 0 10n 0 10.1n {vdd})
voutput iout 0 1.33

* CODE 512
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 {vdd}
vt5 t5 0 {vdd}
vt6 t6 0 {vdd}
vt7 t7 0 {vdd}
vt8 t8 0 {vdd}
vt9 t9 0 {vdd}
vt10 t10 0 {vdd}
vt11 t11 0 {vdd}
vt12 t12 0 {vdd}
vt13 t13 0 {vdd}
vt14 t14 0 {vdd}
vt15 t15 0 {vdd}
vt16 t16 0 {0}
vt17 t17 0 {0}
vt18 t18 0 {0}
vt19 t19 0 {0}
vt20 t20 0 {0}
vt21 t21 0 {0}
vt22 t22 0 {0}
vt23 t23 0 {0}
vt24 t24 0 {0}
vt25 t25 0 {0}
vt26 t26 0 {0}
vt27 t27 0 {0}
vt28 t28 0 {0}
vt29 t29 0 {0}
vt30 t30 0 {0}
vb0 b0 0 {0}
vb1 b1 0 {0}
vb2 b2 0 {0}
vb3 b3 0 {0}
vb4 b4 0 {0}

xbias vdd 0 en pbias nbias bias
xdac vdd 0 en pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 b4 iout fine_dac

.control
tran 1n 4u
let final = i(voutput)[length(time) - 1]
meas tran settle_99 when i(voutput)=final*0.99 rise=1
meas tran settle_999 when i(voutput)=final*0.999 rise=1
let final_ua = 1e6 * final
print final_ua
.endc
.end
